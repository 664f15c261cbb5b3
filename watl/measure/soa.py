import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from watl import pdk
from watl.hand import card
from watl.netlist import NetlistError, logical_lines, read_subckt

from .inputs import MeasureError, series

SCHEMATICS = Path(__file__).resolve().parents[2] / "cells"
GROUND = ("0", "gnd")       # ngspice reads gnd as node 0


@dataclass(frozen=True)
class Kind:
    name: str
    high: str               # pin whose voltage counts positive
    low: str
    magnitude: bool = False


HBT = (Kind("vce", "c", "e"), Kind("vbe", "b", "e"), Kind("veb", "e", "b"))
MOS = (Kind("vds", "d", "s", True), Kind("vgs", "g", "s", True), Kind("vgd", "g", "d", True))

# KIT DEVICES
# model: the file that defines it and the voltages held on it; resistors and capacitors carry none
KIT_DEVICES = {
    "npn13g2": ("sg13g2_hbt_mod.lib", HBT),
    "sg13_hv_nmos": ("sg13g2_moshv_mod.lib", MOS),
    "sg13_hv_pmos": ("sg13g2_moshv_mod.lib", MOS),
    "rppd": ("resistors_mod.lib", ()),
    "rhigh": ("resistors_mod.lib", ()),
    "rsil": ("resistors_mod.lib", ()),
    "cap_cmim": ("capacitors_mod.lib", ()),
    "cap_rfcmim": ("capacitors_mod.lib", ()),
}
MOS_CARDS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}
MOS_PARAMETERS = "sg13g2_moshv_parm.lib"
HBT_PARAMETERS = {"vce": "vce_max", "vbe": "vbe_max"}
MOS_LIMITS = {"vds": "vds_max", "vgs": "vgs_max", "vgd": "vgd_max"}

# The card sets no reverse base-emitter limit, so V_EB is held to the minimum BV_EBO instead.
BV_EBO = 1.0                # V, SG13G2 Process Specification, section 3.1


@dataclass(frozen=True)
class Device:
    path: str               # instance path below the cell, lower case (xg.xq3)
    model: str              # lower case
    nets: dict              # pin: net below the cell (xg.x_p), or 0 for ground
    parameters: dict = field(default_factory=dict)      # as the schematic writes them, keys lower case (l: 2u)


@dataclass(frozen=True)
class Limit:
    value: float            # V
    source: str


@dataclass(frozen=True)
class Figure:
    device: Device
    kind: str
    value: float            # V, the largest over the record
    limit: Limit

    @property
    def name(self):
        return f"{self.kind}_{self.device.path.replace('.', '_')}"


# KIT FILES

def _models():
    return pdk.kit_root() / "libs.tech" / "ngspice" / "models"


@lru_cache(maxsize=None)
def kit_pins(model):
    """Pin names of a kit device, from its .subckt line."""
    filename, _ = KIT_DEVICES[model]
    path = _models() / filename
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise MeasureError(f"{model}: can't read {path} ({error})") from None
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(model)}\s+([^\n]*)$", text)
    if not found:
        raise MeasureError(f"{model}: {path.name} has no subcircuit of that name")
    return tuple(word.lower() for word in found.group(1).split() if "=" not in word)


def _mos_card(model):
    name = MOS_CARDS[model]
    path = _models() / MOS_PARAMETERS
    try:
        text = path.read_text(encoding="latin-1")
    except OSError as error:
        raise MeasureError(f"{model}: can't read {path} ({error})") from None
    for statement in logical_lines(text):
        words = statement.split()
        if words[0].lower() == ".model" and len(words) > 2 and words[1].lower() == name:
            values = re.findall(r"(\w+)\s*=\s*([^\s=]+)", statement)
            return {key.lower(): value for key, value in values}, f"{name} in {path.name}"
    raise MeasureError(f"{model}: {path.name} has no model {name}")


@lru_cache(maxsize=None)
def limit(model, kind):
    """The voltage that a kind of figure is held to, with the card parameter or document it comes from."""
    if model == "npn13g2" and kind == "veb":
        return Limit(BV_EBO, "BV_EBO minimum of npn13G2, SG13G2 Process Specification section 3.1")
    if model == "npn13g2" and kind in HBT_PARAMETERS:
        filename = KIT_DEVICES[model][0]
        try:
            _, values = card.subcircuit(_models() / filename, "npn13G2")
        except card.CardError as error:
            raise MeasureError(f"{model}: {error}") from None
        parameter = HBT_PARAMETERS[kind]
        if parameter not in values:
            raise MeasureError(f"{model}: the card in {filename} has no {parameter}")
        value = card.evaluate(values[parameter], {}, f"{filename} npn13G2 {parameter}")
        return Limit(value, f"{parameter} of npn13G2 in {filename}")
    if model in MOS_CARDS and kind in MOS_LIMITS:
        values, where = _mos_card(model)
        parameter = MOS_LIMITS[kind]
        if parameter not in values:
            raise MeasureError(f"{model}: {where} has no {parameter.upper()}")
        return Limit(card.evaluate(values[parameter], {}, where), f"{parameter.upper()} of {where}")
    raise MeasureError(f"{model}: no limit for {kind}")


# SCHEMATICS

def _subckt(cell, schematics, where):
    path = Path(schematics) / f"{cell}.spice"
    if not path.is_file():
        raise MeasureError(f"{where}: no schematic {path} for {cell}")
    try:
        return read_subckt(path, cell)
    except (NetlistError, OSError) as error:
        raise MeasureError(f"{where}: {error}") from None


def ports(cell, schematics=SCHEMATICS):
    return [port.lower() for port in _subckt(cell, schematics, cell).ports]


def devices(cell, schematics=SCHEMATICS):
    """Every kit device below a cell, flattened through the project's schematics."""
    found = []

    def inner(name, prefix, outer, stack):
        subckt = _subckt(name, schematics, prefix.rstrip(".") or name)
        if name.lower() in stack:
            raise MeasureError(f"{prefix.rstrip('.')}: {name} instantiates itself")
        if outer is not None and len(outer) != len(subckt.ports):
            raise MeasureError(f"{prefix.rstrip('.')}: {len(outer)} nets for the {len(subckt.ports)} ports of "
                               f"{name} ({' '.join(subckt.ports)})")
        mapping = dict(zip((port.lower() for port in subckt.ports), outer or []))

        def net(word):
            word = word.lower()
            if word in GROUND:
                return "0"
            if word in mapping:
                return mapping[word]
            return prefix + word

        for instance in subckt.instances:
            path = prefix + instance.name.lower()
            model = instance.model.lower()
            nets = [net(word) for word in instance.nets]
            if model in KIT_DEVICES:
                pins = kit_pins(model)
                if len(nets) != len(pins):
                    raise MeasureError(f"{path}: {instance.model} takes {len(pins)} nets ({' '.join(pins)}), "
                                       f"the schematic gives {len(nets)}")
                parameters = {key.lower(): value for key, value in instance.params.items()}
                found.append(Device(path, model, dict(zip(pins, nets)), parameters))
            elif (Path(schematics) / f"{instance.model}.spice").is_file():
                inner(instance.model, path + ".", nets, stack + (name.lower(),))
            else:
                raise MeasureError(f"{path}: {instance.model} is not a kit device known here and has no schematic "
                                   f"{Path(schematics) / (instance.model + '.spice')}")

    inner(cell, "", None, ())
    return found


# BENCH

def instance(deck, cell, ports):
    """Name and {port: bench net} of the one instance of a cell at the top of a deck."""
    lines = deck.splitlines()[1:]       # the title
    try:
        statements = logical_lines("\n".join(lines))
    except NetlistError as error:
        raise MeasureError(f"deck: {error}") from None
    found, depth, control = [], 0, False
    for statement in statements:
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif not control and depth == 0 and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word and word.lower() != "params:"]
            if plain[-1].lower() == cell.lower():
                found.append(plain)
    if not found:
        raise MeasureError(f"deck: no instance of {cell}")
    if len(found) > 1:
        raise MeasureError(f"deck: {len(found)} instances of {cell} ({', '.join(words[0] for words in found)}), "
                           f"one is needed")
    name, nets = found[0][0].lower(), found[0][1:-1]
    if len(nets) != len(ports):
        raise MeasureError(f"deck: {found[0][0]} gives {len(nets)} nets for the {len(ports)} ports of {cell} "
                           f"({' '.join(ports)})")
    return name, dict(zip(ports, (word.lower() for word in nets)))


def columns(net, name, bench):
    """The record columns that can hold a net below the cell, or () for ground.

    Once a cell is extracted, signoff flattens the instance path of an inner net, so the schematic's
    v(xdut.xg.x_p) is written as v(xdut.xg_x_p). Both names are tried.
    """
    if net == "0":
        return ()
    if net in bench:
        outside = bench[net]
        return () if outside in GROUND else (f"v({outside})",)
    names = (f"v({name}.{net})",)
    if "." in net:
        names += (f"v({name}.{net.replace('.', '_')})",)
    return names


def voltage(table, device, pin, name, bench):
    net = device.nets[pin]
    names = columns(net, name, bench)
    if not names:
        return None
    present = [column for column in names if column in table]
    if not present:
        raise MeasureError(f"{device.path}: no column for its {pin} net {net} ({' or '.join(names)})")
    if len(present) > 1:
        raise MeasureError(f"{device.path}: its {pin} net {net} has two columns ({' and '.join(present)})")
    return series(present[0], table[present[0]])


# FIGURES

def device_voltages(table, deck, cell, schematics=SCHEMATICS):
    """The largest voltage of every kind on every device of the cell over the whole record, by net name.

    V_CE, V_BE and V_EB of an HBT are signed, so V_EB stays negative while the junction is forward
    biased. V_DS, V_GS and V_GD of a MOS device are magnitudes, which serve NMOS and PMOS alike.
    """
    table = {key.lower(): value for key, value in table.items()}
    name, bench = instance(deck, cell, ports(cell, schematics))
    figures = []
    for device in devices(cell, schematics):
        _, kinds = KIT_DEVICES[device.model]
        for kind in kinds:
            high = voltage(table, device, kind.high, name, bench)
            low = voltage(table, device, kind.low, name, bench)
            if high is None and low is None:
                difference = np.zeros(1)
            elif high is None or low is None:
                difference = -low if high is None else high
            else:
                if high.size != low.size:
                    raise MeasureError(f"{device.path}: {high.size} samples against {low.size}")
                difference = high - low
            if kind.magnitude:
                difference = np.abs(difference)
            figures.append(Figure(device, kind.name, float(np.max(difference)), limit(device.model, kind.name)))
    return figures


def worst(figures):
    """{kind: the figure with the largest value}, in the order the kinds first appear."""
    found = {}
    for figure in figures:
        if figure.kind not in found or figure.value > found[figure.kind].value:
            found[figure.kind] = figure
    return found


def printed(figures):
    """{name: value} of each kind's largest figure (vce_max) and then of every device (vce_xg_xq3)."""
    values = {f"{kind}_max": figure.value for kind, figure in worst(figures).items()}
    values.update((figure.name, figure.value) for figure in figures)
    return values


def report(figures):
    """One line for each kind: the device that sets its largest value, and the limit that holds it."""
    lines = []
    for kind, figure in worst(figures).items():
        state = "over" if figure.value > figure.limit.value else "within"
        lines.append(f"{kind}: {figure.value:.4f} V at {figure.device.path}, {state} {figure.limit.value:g} V "
                     f"({figure.limit.source})")
    return lines
