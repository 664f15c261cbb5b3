import argparse
import math
import re
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from watl import pdk
from watl.hand.peak_ft import BAND, BandError, figure, load_bands, write_report
from watl.netlist import NetlistError, integer, read_subckt
from watl.sim import Deck, SimError, corner_libs, run_many, version as ngspice_version

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make quad-bias"
LIMITS = ROOT / "signoff" / "mixif.limits.toml"
BENCH = ROOT / "benches" / "rfport.sp"
MIXER = ROOT / "cells" / "mixer.spice"
GILBERT = ROOT / "cells" / "gilbert.spice"
BIAS_CELL = ROOT / "cells" / "bias.spice"

QUAD = ("XQ3", "XQ4", "XQ5", "XQ6")
DEVICE = "npn13g2"
INNER = "qnpn13g2"              # the VBIC element inside the kit's npn13G2
PARAMS = ("rg", "rf", "vocm", "vsteer")
PORTS = ("out_p", "out_n", "rf_in", "lo_p", "lo_n", "ibias", "lob_p", "lob_n", "vdd", "vss")
TOP = ("out_p", "out_n", "rf_in", "lo_p", "lo_n", "ibias_i", "lob_p", "lob_n", "vdd", "0")   # the deck's nets on PORTS
HOLDER = "xdut"
SIDES = ("p", "n")              # which lob port is steered high
SECTIONS = ("hbt", "res", "cap")     # beside the MOS process
# A device counts as on when it carries this share of its emitter node's current, so a quad that does not
# switch fully is refused rather than judged.
ON_SHARE = 0.9

# BIAS AS IN THE RFPORT BENCH
# The lines of benches/rfport.sp that bias the mixer, with the quad steered to lob_p. A bench without any
# of them is refused, because the decks would then no longer bias the mixer as the bench does.
BIAS_LINES = (
    "XB ibias lob idp1 idp2 idn1 idn2 vddb 0 bias",
    "Vsupb vddb 0 {vdd}",
    "Vdp1 idp1 0 {vdd / 2}",
    "Vdp2 idp2 0 {vdd / 2}",
    "Vdn1 idn1 0 {vdd / 2}",
    "Vdn2 idn2 0 {vdd / 2}",
)
STEER_LINES = ("Vsteer_p lob_p lob {{{sign}vsteer}}", "Vsteer_n lob lob_n {{{sign}vsteer}}")


class QuadError(RuntimeError):
    """A deck, schematic or corner table that the check can't use; the message names the file."""


# CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float


def read_corners(path=LIMITS):
    """The [[corner]] table of the limits file. A missing hbt, res or cap is typ, as signoff reads it."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise QuadError(f"{path}: can't read ({error.strerror or error})") from None
    except tomllib.TOMLDecodeError as error:
        raise QuadError(f"{path}: not TOML ({error})") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise QuadError(f"{path}: no [[corner]] table")
    corners = []
    for count, entry in enumerate(entries):
        where = f"{path}: corner {entry.get('name', count)!r}"
        for key in ("name", "process", "vdd", "temp"):
            if key not in entry:
                raise QuadError(f"{where}: no key '{key}'")
        for key in ("vdd", "temp"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise QuadError(f"{where}: {key} is {value!r}, not a number")
        corners.append(Corner(entry["name"], entry["process"], *(entry.get(part, "typ") for part in SECTIONS),
                              float(entry["vdd"]), float(entry["temp"])))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise QuadError(f"{path}: two corners share a name")
    return corners


# SCHEMATIC

@dataclass(frozen=True)
class Device:
    name: str                   # as in the gilbert, XQ3
    nx: int
    copies: int                 # m
    element: str                # the VBIC element, q.xdut.xg.xq3.qnpn13g2
    collector: str              # deck node
    base: str
    emitter: str

    @property
    def emitters(self):
        return self.nx * self.copies


def quad_devices(mixer=MIXER, gilbert=GILBERT):
    """The quad's devices with their nodes as the deck names them, from the two schematics."""
    try:
        outer = read_subckt(mixer, "mixer")
        inner = read_subckt(gilbert, "gilbert")
    except (OSError, NetlistError) as error:
        raise QuadError(str(error)) from None
    if [port.lower() for port in outer.ports] != list(PORTS):
        raise QuadError(f"{mixer}: the mixer's ports are {' '.join(outer.ports)}, not {' '.join(PORTS)}")
    holders = [instance for instance in outer.instances if instance.model.lower() == "gilbert"]
    if len(holders) != 1:
        raise QuadError(f"{mixer}: mixer holds {len(holders)} gilbert instances, not one")
    holder = holders[0]
    if len(holder.nets) != len(inner.ports):
        raise QuadError(f"{mixer}: {holder.name} connects {len(holder.nets)} nets to the gilbert's "
                        f"{len(inner.ports)} ports")

    top = dict(zip((port.lower() for port in outer.ports), TOP))
    in_mixer = {port.lower(): top.get(net.lower(), f"{HOLDER}.{net.lower()}")
                for port, net in zip(inner.ports, holder.nets)}
    prefix = f"{HOLDER}.{holder.name.lower()}"

    def node(net):
        return in_mixer.get(net.lower(), f"{prefix}.{net.lower()}")

    found = {instance.name.upper(): instance for instance in inner.instances}
    devices = []
    for name in QUAD:
        instance = found.get(name)
        if instance is None:
            raise QuadError(f"{gilbert}: no quad device {name}")
        if instance.model.lower() != DEVICE or len(instance.nets) < 3:
            raise QuadError(f"{gilbert}: {name} is {instance.model} on {len(instance.nets)} nets, not {DEVICE}")
        try:
            nx = integer(instance, "Nx")
            copies = integer(instance, "m") if any(key.lower() == "m" for key in instance.params) else 1
        except NetlistError as error:
            raise QuadError(f"{gilbert}: {error}") from None
        if nx < 1 or copies < 1:
            raise QuadError(f"{gilbert}: {name} has Nx={nx} m={copies}")
        collector, base, emitter = (node(net) for net in instance.nets[:3])
        devices.append(Device(name, nx, copies, f"q.{prefix}.{name.lower()}.{INNER}", collector, base, emitter))
    return devices


# BENCH VALUES

def _spaced(line):
    return " ".join(line.lower().split())


def bench_params(path=BENCH):
    """The .param lines of the rfport bench that load and steer the mixer, as written there. The bench must
    bias the mixer by the lines that the decks use."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise QuadError(f"{path}: can't read ({error.strerror or error})") from None
    found = {}
    for line in text.splitlines():
        written = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S.*?)\s*$", line, re.IGNORECASE)
        if written and written.group(1).lower() in PARAMS:
            name = written.group(1).lower()
            if name in found:
                raise QuadError(f"{path}: .param {name} is set twice")
            found[name] = written.group(2)
    missing = [name for name in PARAMS if name not in found]
    if missing:
        raise QuadError(f"{path}: no .param {', '.join(missing)}")

    bench = {_spaced(line) for line in text.splitlines()}
    for line in BIAS_LINES + tuple(steer.format(sign="") for steer in STEER_LINES):
        if _spaced(line) not in bench:
            raise QuadError(f"{path}: no line '{line}', so the decks would not bias the mixer as the bench does")
    return found


# DECKS

def deck_name(corner, side):
    return f"quad-{corner.name}-lob_{side}"


def steered_deck(corner, side, devices, params):
    """The rfport bench's circuit without its AC source, with lob_{side} vsteer above the bias cell's lob and the
    other below."""
    name = deck_name(corner, side)
    sign = {"p": "", "n": "-"}[side]
    lines = "\n".join(f".param {key} = {params[key]}" for key in PARAMS)
    bias = "\n".join(BIAS_LINES + tuple(steer.format(sign=sign) for steer in STEER_LINES))
    probes = "\n".join(f"let ic_{device.name.lower()} = @{device.element}[ic]\n"
                       f"let vce_{device.name.lower()} = v({device.collector}) - v({device.emitter})"
                       for device in devices)
    columns = " ".join(f"ic_{device.name.lower()} vce_{device.name.lower()}" for device in devices)
    return Deck(name, f"""{name}: mixer at its DC point with the LO steered to lob_{side}, {corner.name}
{corner_libs(mos=corner.mos, res=corner.res, cap=corner.cap, hbt=corner.hbt)}
.temp {corner.temp:g}
.param vdd = {corner.vdd:g}
{lines}
.include {GILBERT}
.include {MIXER}
.include {BIAS_CELL}

{HOLDER} {" ".join(TOP)} mixer

* Newton's first pass from 0 V overheats the HBTs' thermal nodes and can then find the inner nodes of
* the gilbert's dummies singular, which fails the run. Gmin stepping from the start finds the same point.
.option noopiter

Vsup vdd 0 {{vdd}}

* BIAS
{bias}
* Vib reads ibias only. In the bench the cell's output goes straight to the mixer.
Vib ibias ibias_i 0

Rg_p out_p in_p {{rg}}
Rg_n out_n in_n {{rg}}
Rf_p in_p ocm {{rf}}
Rf_n in_n ocm {{rf}}
Cin_p in_p 0 1
Cin_n in_n 0 1
Vocm ocm 0 {{vocm}}

Rrf rf_in 0 50
Rlo_p lo_p 0 50
Rlo_n lo_n 0 50

.control
set wr_vecnames
set wr_singlescale
op
{probes}
let ibias_ua = i(vib) * 1e6
let lob_v = v(lob)
wrdata {name}.txt ibias_ua lob_v {columns}
.endc
.end
""")


# READING

@dataclass
class Reading:
    corner: str
    hbt: str
    temp: float
    device: str
    side: str                   # the lob port steered high
    nx: int
    ma_per_emitter: float
    vce: float
    low: float = math.nan       # band edges at vce, mA per emitter
    high: float = math.nan
    miss: str = ""

    @property
    def margins(self):
        """Margin to the low and to the high edge in %, positive inside the band."""
        return 100 * (self.ma_per_emitter / self.low - 1), 100 * (1 - self.ma_per_emitter / self.high)


@dataclass(frozen=True)
class Point:
    corner: str
    side: str
    ibias_ua: float             # sourced by the bias cell into the mixer
    lob_v: float


def bias_point(columns, corner, side, where):
    """The bias that the cell gave the mixer in one deck."""
    for key in ("ibias_ua", "lob_v"):
        if key not in columns:
            raise SimError(f"{where}: no column {key} was written")
    return Point(corner.name, side, figure(float(columns["ibias_ua"][0])), figure(float(columns["lob_v"][0])))


def on_devices(columns, devices, corner, side, where):
    """The devices that the steered LO turns on, one per emitter node, with their current and V_CE."""
    values = {}
    for device in devices:
        for key in (f"ic_{device.name.lower()}", f"vce_{device.name.lower()}"):
            if key not in columns:
                raise SimError(f"{where}: no column {key} was written")
        values[device.name] = (float(columns[f"ic_{device.name.lower()}"][0]),
                               float(columns[f"vce_{device.name.lower()}"][0]))
    readings = []
    for emitter in sorted({device.emitter for device in devices}):
        sharing = [device for device in devices if device.emitter == emitter]
        total = sum(values[device.name][0] for device in sharing)
        if not total > 0:
            raise SimError(f"{where}: the quad devices on {emitter} carry {total:.4g} A")
        chosen = max(sharing, key=lambda device: values[device.name][0])
        current, vce = values[chosen.name]
        if current < ON_SHARE * total:
            raise SimError(f"{where}: {chosen.name} carries only {current / total:.1%} of the current on {emitter}, "
                           f"so the LO offset does not switch the quad")
        readings.append(Reading(corner.name, corner.hbt, corner.temp, chosen.name, side, chosen.nx,
                                figure(current * 1e3 / chosen.emitters), figure(vce)))
    return readings


def measure(corners, devices, params, work, workers=None):
    plan = [(corner, side) for corner in corners for side in SIDES]
    decks = [steered_deck(corner, side, devices, params) for corner, side in plan]
    results = run_many(decks, work, workers=workers)
    readings, points = [], []
    for (corner, side), result in zip(plan, results):
        columns = result.table(f"{result.deck.name}.txt")
        points.append(bias_point(columns, corner, side, f"{result.deck.name}.cir"))
        readings += on_devices(columns, devices, corner, side, f"{result.deck.name}.cir")
    for corner in corners:
        seen = sorted(reading.device for reading in readings if reading.corner == corner.name)
        if seen != sorted(device.name for device in devices):
            raise SimError(f"{corner.name}: the two offsets turn on {', '.join(seen)}, not each quad device once")
    order = [corner.name for corner in corners]
    return sorted(readings, key=lambda reading: (order.index(reading.corner), reading.device)), points


# BAND

def swept(records, hbt, temp, nx):
    """The sweeps of one HBT corner, temperature and Nx, by rising V_CE; two or more, one a V_CE."""
    found = [entry for entry in records if entry["corner"] == hbt and entry["temp_c"] == temp and entry["nx"] == nx]
    if not found:
        raise BandError(f"the band record has no sweep for hbt_{hbt}, {temp:g} C, Nx={nx}")
    found = sorted(found, key=lambda entry: entry["vce_v"])
    values = [entry["vce_v"] for entry in found]
    if len(set(values)) != len(values):
        raise BandError(f"the band record has two sweeps for hbt_{hbt}, {temp:g} C, Nx={nx} at one V_CE")
    if len(values) < 2:
        raise BandError(f"the band record has one V_CE only for hbt_{hbt}, {temp:g} C, Nx={nx}")
    return found


def band_at(records, hbt, temp, nx, vce):
    """Band edges at vce, linear in V_CE between the swept values, and the swept range; no edges outside it."""
    sweeps = swept(records, hbt, temp, nx)
    values = [entry["vce_v"] for entry in sweeps]
    if not values[0] <= vce <= values[-1]:
        return None, (values[0], values[-1])
    upper = next(index for index in range(1, len(values)) if vce <= values[index])
    below, above = sweeps[upper - 1], sweeps[upper]
    share = (vce - below["vce_v"]) / (above["vce_v"] - below["vce_v"])
    edges = tuple(below["band_ma"][side] + share * (above["band_ma"][side] - below["band_ma"][side])
                  for side in (0, 1))
    return edges, (values[0], values[-1])


def hold(reading, records):
    """Fills in the band at the reading's V_CE and its miss, if any."""
    edges, limits = band_at(records, reading.hbt, reading.temp, reading.nx, reading.vce)
    where = f"{reading.corner} {reading.device}"
    if edges is None:
        reading.miss = (f"{where}: V_CE {reading.vce:.4g} V is outside the swept range, "
                        f"{limits[0]:g} to {limits[1]:g} V")
        return reading
    reading.low, reading.high = edges
    if reading.ma_per_emitter < reading.low:
        reading.miss = (f"{where}: {reading.ma_per_emitter:.4g} mA per emitter is below the band's low edge, "
                        f"{reading.low:.4g} mA at V_CE {reading.vce:.4g} V")
    elif reading.ma_per_emitter > reading.high:
        reading.miss = (f"{where}: {reading.ma_per_emitter:.4g} mA per emitter is above the band's high edge, "
                        f"{reading.high:.4g} mA at V_CE {reading.vce:.4g} V")
    return reading


def worst(readings):
    """The reading and edge with the least margin, and that margin in %; of equal margins the first."""
    held = [reading for reading in readings if not math.isnan(reading.low)]
    if not held:
        raise QuadError("no reading has a band to hold it to")
    return min(((reading, edge, margin) for reading in held
                for edge, margin in zip(("low", "high"), reading.margins)), key=lambda item: item[2])


# REPORT

def _f(value, digits=4):
    return f"{value:.{digits}g}"


def report(readings, points, params, version):
    misses = [reading for reading in readings if reading.miss]
    lines = ["# Bias of the switching quad", "",
             "Generated by `make quad-bias` (watl.hand.quad_bias) and not to be edited by hand.", "",
             f"Every figure below comes from `{COMMAND}` on {version.split(' :')[0]}, with the band of "
             f"`runs/peak-ft.json`.", "",
             f"Each quad device must carry a current per emitter inside the band where fT is at least {BAND:.0%} "
             f"of its peak, at the device's own V_CE. The mixer of `cells/mixer.spice` is biased by the bias cell of "
             "`cells/bias.spice` as in the rfport bench. The cell has a supply source of its own at vdd, and the "
             "driver's four currents end at half of vdd. The driver's input network and the LO offset take these "
             "values from the `.param` lines of `benches/rfport.sp`.", "",
             "| parameter | value |", "|---|---|"]
    lines += [f"| {key} | `{params[key]}` |" for key in PARAMS]
    lines += [
        "",
        "The LO ports see 50 Ohm to ground and no signal. Instead lob_p is set vsteer above the cell's lob "
        "and lob_n vsteer below, as in the bench, which steers the quad to one side as the LO's peak does. A "
        "second deck reverses the offset, so every quad device is read once as the on device. The on device of "
        f"an emitter node is the one with the larger current, and it must carry at least {ON_SHARE:.0%} of that "
        "node's current.", "",
        "The bias that the cell gave the mixer in each deck is listed below. ibias is the current sourced into "
        "the mixer's ibias port, read by a 0 V source in series, and lob is the cell's quad base bias between "
        "the two offsets.", "",
        "| corner | high side | ibias (uA) | lob (V) |", "|---|---|---|---|"]
    lines += [f"| {point.corner} | lob_{point.side} | {_f(point.ibias_ua)} | {point.lob_v:.3f} |" for point in points]
    lines += [
        "",
        "Current per emitter is the operating point's collector current over Nx times m. V_CE is read between "
        "the collector and emitter nodes. Both band edges are interpolated linearly in V_CE between the swept "
        "values of the corner's HBT section, temperature and Nx, and a V_CE outside the swept range is a miss.",
        "",
        "Each margin is the distance to that edge as a share of the edge, positive inside the band.", "",
        "| corner | device | high side | current (mA per emitter) | V_CE (V) | band low (mA) | band high (mA) "
        "| margin to low (%) | margin to high (%) |",
        "|---|---|---|---|---|---|---|---|---|"]
    for reading in readings:
        if math.isnan(reading.low):
            band = "| outside the sweep | | | |"
        else:
            low, high = reading.margins
            band = f"| {_f(reading.low)} | {_f(reading.high)} | {low:.1f} | {high:.1f} |"
        lines.append(f"| {reading.corner} | {reading.device} | lob_{reading.side} | {_f(reading.ma_per_emitter)} "
                     f"| {reading.vce:.3f} {band}")
    if any(not math.isnan(reading.low) for reading in readings):
        reading, edge, margin = worst(readings)
        lines += ["", f"The worst margin is {margin:.1f}% to the {edge} edge ({reading.corner}, {reading.device}, "
                      f"{_f(reading.ma_per_emitter)} mA per emitter at V_CE {reading.vce:.3f} V).", ""]
    if misses:
        lines += ["## Misses", ""] + [f"- {reading.miss}" for reading in misses] + [""]
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m watl.hand.quad_bias",
                                     description="The quad's on-state density against its fT band at every corner")
    parser.add_argument("--out", required=True, help="folder for quad-bias.md")
    parser.add_argument("--work", required=True, help="folder for the decks and their output")
    parser.add_argument("--band", help="peak-ft.json to read (default: OUT/peak-ft.json)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable; the report is not written)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: all cores)")
    arguments = parser.parse_args(argv)
    if arguments.workers is not None and arguments.workers < 1:
        parser.error(f"--workers {arguments.workers}: 1 or more")

    start = time.monotonic()
    out, work = Path(arguments.out), Path(arguments.work)
    for stale in work.glob("w*/quad-*"):
        stale.unlink()
    try:
        records = load_bands(arguments.band or out / "peak-ft.json")
        corners = read_corners()
        if arguments.corner:
            unknown = [name for name in arguments.corner if name not in [corner.name for corner in corners]]
            if unknown:
                raise QuadError(f"{LIMITS}: no corner {', '.join(unknown)}")
            corners = [corner for corner in corners if corner.name in arguments.corner]
        devices = quad_devices()
        for corner in corners:
            for nx in sorted({device.nx for device in devices}):
                swept(records, corner.hbt, corner.temp, nx)
        params = bench_params()
        version = ngspice_version()
        measured, points = measure(corners, devices, params, work, arguments.workers)
        readings = [hold(reading, records) for reading in measured]
    except (SimError, BandError, QuadError, pdk.KitError) as error:
        print(f"quad-bias: {error}", file=sys.stderr)
        return 1

    if not arguments.corner:
        out.mkdir(parents=True, exist_ok=True)
        write_report(out / "quad-bias.md", report(readings, points, params, version))
    for reading in readings:
        if reading.miss:
            print(f"quad-bias: {reading.miss}", file=sys.stderr)
    if any(reading.miss for reading in readings):
        return 1
    reading, edge, margin = worst(readings)
    print(f"quad-bias: {len(readings)} on devices at {len(corners)} corner{'s' if len(corners) > 1 else ''} inside "
          f"the band, worst margin "
          f"{margin:.1f}% to the {edge} edge at {reading.corner} {reading.device} "
          f"({_f(reading.ma_per_emitter)} mA per emitter, V_CE {reading.vce:.3f} V) in "
          f"{time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
