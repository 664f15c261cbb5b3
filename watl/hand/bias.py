"""The bias cell's reference current by hand, from its equation and the kit's cards."""
import math
import re
from dataclasses import dataclass
from pathlib import Path

from watl.netlist import NetlistError, read_subckt

from . import card

ROOT = Path(__file__).resolve().parents[2]
SCHEMATIC = ROOT / "cells" / "bias.spice"
RESISTORS = "resistors_mod.lib"
RESISTOR_CORNERS = "cornerRES.lib"

BOLTZMANN = 1.380649e-23    # J/K
CHARGE = 1.602176634e-19    # C


class BiasError(ValueError):
    """A schematic or card value that the hand calculation can't use; the message names it."""


@dataclass(frozen=True)
class Reference:
    r1: float                   # Ohm
    r2: float                   # Ohm
    ratio: float                # emitter area of Q2 over Q1
    ptat: float                 # A, V_T ln(ratio) / R1
    vbe: float                  # V, Q1 at the PTAT current
    ctat: float                 # A, vbe / R2
    mirror: float               # ibias over the sum

    @property
    def total(self):
        return self.ptat + self.ctat

    @property
    def ibias(self):
        return self.mirror * self.total


# KIT FILES

def sheet_resistance(corner="typ", folder=None):
    """rsh_rppd of the section res_{corner} of cornerRES.lib."""
    path = Path(folder or card.models_folder()) / RESISTOR_CORNERS
    inside = False
    for statement in card._statements(card._read(path).splitlines()):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == f"res_{corner}"
        elif keyword == ".endl":
            inside = False
        elif inside and keyword == ".param":
            values = card._assignments(statement[len(words[0]):])
            if "rsh_rppd" in values:
                return card.evaluate(values["rsh_rppd"], {}, f"{path.name} res_{corner} rsh_rppd")
    raise BiasError(f"{path.name}: no rsh_rppd in res_{corner}")


def rppd_ohm(width, length, corner="typ", folder=None):
    """Resistance of an rppd of one segment (b=0) at 27 C: the body over its effective width, and both heads."""
    folder = Path(folder or card.models_folder())
    defaults, model = card.subcircuit(folder / RESISTORS, "rppd")
    names = {"w": width, "l": length, "b": 0.0}
    for name in ("weff", "leff", "rz"):
        if name not in defaults:
            raise BiasError(f"{RESISTORS}: rppd has no .param {name}")
    for name in ("kappa", "ps", "rzspec"):
        names[name] = card.evaluate(defaults[name], names, f"{RESISTORS} rppd {name}")
    names["weff"] = weff = card.evaluate(defaults["weff"], names, f"{RESISTORS} rppd weff")
    leff = card.evaluate(defaults["leff"], names, f"{RESISTORS} rppd leff")
    # rz holds a term that only post-layout netlists switch on
    if not defaults["rz"].replace(" ", "").lower().startswith("rzspec/w"):
        raise BiasError(f"{RESISTORS}: rppd's rz = {defaults['rz']} is not rzspec/w")
    head = names["rzspec"] / width
    # r3_cmc widens the body by xw again, in microns
    widening = card.evaluate(model.get("xw", "0"), {}, f"{RESISTORS} res_rppd xw") * 1e-6
    return sheet_resistance(corner, folder) * leff / (weff + widening) + 2 * head


# SCHEMATIC

def _size(instance, key):
    for given, value in instance.params.items():
        if given.lower() == key:
            found = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)(u?)", value.strip(), re.IGNORECASE)
            if not found:
                raise BiasError(f"{instance.name}: {key}={value} is not a plain size")
            return float(found.group(1)) * (1e-6 if found.group(2) else 1.0)
    raise BiasError(f"{instance.name}: no {key}=")


def _emitters(instances, node):
    """Emitter count of the diode-connected npn13G2 lines on a node."""
    count = 0
    for instance in instances:
        if instance.model.lower() == "npn13g2" and [net.lower() for net in instance.nets[:2]] == [node, node]:
            count += _size(instance, "nx") * _size(instance, "m")
    if not count:
        raise BiasError(f"no diode-connected npn13G2 on {node}")
    return count


def reference(schematic=SCHEMATIC, folder=None):
    """The reference's equation at typ and 27 C: V_T ln(N) / R1 + V_BE / R2, times the output mirror's ratio.

    V_BE is Q1's, from the card's saturation current at the PTAT current, and MN3 is taken to copy it
    onto R2 exactly. Base currents and the MOS output conductance are left out.
    """
    try:
        subckt = read_subckt(schematic, "bias")
    except (NetlistError, OSError) as error:
        raise BiasError(f"{schematic}: {error}") from None
    by_name = {instance.name.upper(): instance for instance in subckt.instances}
    for name in ("XR1", "XR2", "XMPS"):
        if name not in by_name:
            raise BiasError(f"{schematic}: no {name}")

    r1 = rppd_ohm(_size(by_name["XR1"], "w"), _size(by_name["XR1"], "l"), "typ", folder)
    r2 = rppd_ohm(_size(by_name["XR2"], "w"), _size(by_name["XR2"], "l"), "typ", folder)
    emitters_q1 = _emitters(subckt.instances, "na")
    ratio = _emitters(subckt.instances, "ne") / emitters_q1
    outputs = [instance for instance in subckt.instances
               if instance.model.lower() == "sg13_hv_pmos" and [net.lower() for net in instance.nets[:2]] == ["ibias", "ps"]]
    if not outputs:
        raise BiasError(f"{schematic}: no sg13_hv_pmos from ps into ibias")
    mirror = sum(_size(instance, "m") for instance in outputs) / _size(by_name["XMPS"], "m")

    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    ptat = thermal * math.log(ratio) / r1
    hbt = card.parameters(("is", "nf"), 1, "typ", 27, folder)
    vbe = hbt["nf"] * thermal * math.log(ptat / (emitters_q1 * hbt["is"]))
    return Reference(r1, r2, ratio, ptat, vbe, vbe / r2, mirror)
