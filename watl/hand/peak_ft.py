import argparse
import json
import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from watl import pdk
from watl.hand.card import DEVICE, emitter_area, valid_ic_ma
from watl.sim import Deck, SimError, corner_libs, run, run_many, version as ngspice_version

ROOT = Path(__file__).resolve().parents[2]
INSTANCE = "q.x1.qnpn13g2"      # the VBIC element inside X1
COMMAND = "make peak-ft"
UNIT = "mA per emitter"

CORNERS = ("typ", "wcs", "bcs")
TEMPERATURES = (-40, 27, 125)   # C
VCES = (0.6, 0.8, 1.0, 1.5)     # V
NXS = (1, 2, 4)

# AC GRID AND READING
AC_SWEEP = "dec 40 0.2g 2t"
READ_AT = 20e9                  # Hz, on the grid
SLOPE_SPAN = 0.05               # decades either side of READ_AT
SLOPE = -20.0                   # dB/dec
SLOPE_TOLERANCE = 1.5           # dB/dec; at 18.5 a single pole reads 4 % low
ON_GRID = 1e-6                  # relative

# DENSITY GRID
EMITTER_LOW_MA = 0.1            # per emitter
PER_DECADE = 24
# The grid stops at 5.62 mA per emitter, past every band's high edge, because near 6 mA the card's direct
# Newton meets singular matrices, which the runner counts as a failed run. Below 1 V it stops lower, still past
# every high edge at that V_CE: at 0.6 V |h21| falls at less than 18.5 dB/dec at 20 GHz from 4.2 mA, and at
# 0.8 V the singular matrices start at 5.1 mA.
STEPS = {0.6: 38, 0.8: 40, 1.0: 42, 1.5: 42}        # last step, by V_CE
BAND = 0.9

# LOCKED CORNERS FOR THE QUAD
QUAD_NX = 2
LOCKED = {("wcs", -40): "slow_cold", ("wcs", 125): "slow_hot", ("bcs", -40): "fast_cold", ("bcs", 125): "fast_hot",
          ("typ", 27): "typ"}

OPERATING = ("ic", "gm", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "rise")
SWEEP_KEYS = ("corner", "temp_c", "vce_v", "nx", "peak_ma", "peak_ft_ghz", "crossing_at_peak_ghz", "band_ma",
              "points")
TOP_KEYS = ("command", "unit", "method", "ngspice", "sweeps")
POINT_COLUMNS = ("ma_per_emitter", "ic_ma_total", "ft_ghz", "crossing_ghz", "slope_db_per_decade")
METHOD = (f"fT is f |h21| at {READ_AT / 1e9:g} GHz, where |h21| must fall at {-SLOPE:g} +- {SLOPE_TOLERANCE:g} "
          f"dB/dec, with the emitter current set by a source and the collector held at V_CE above the emitter, "
          f"and the density is the operating point's collector current divided by Nx.")


class FtError(RuntimeError):
    """A sweep or point whose fT can't be read; the message names the sweep and the point."""


class BandError(RuntimeError):
    """A peak-ft.json that can't be used; the message names the file."""


# NGSPICE

# DECKS

def emitter_grid(vce):
    return [EMITTER_LOW_MA * 10 ** (step / PER_DECADE) for step in range(STEPS[vce] + 1)]


def sweep_name(hbt, temp, vce, nx):
    return f"ft-{hbt}-t{temp:g}-v{vce:g}-nx{nx}"


def sweep_deck(nx, vce, hbt, temp, emitter_ma, name=None):
    """One deck that steps the emitter current through `emitter_ma` (per emitter) and writes op and h21."""
    name = name or sweep_name(hbt, temp, vce, nx)
    currents = " ".join(f"{value * nx * 1e-3:.6e}" for value in emitter_ma)
    probes = "\n".join(f"  let {value} = @{INSTANCE}[{value}]" for value in OPERATING[1:-1])

    # Each op starts from scratch. Above about 100 C the card's direct Newton fails at every bias and dynamic
    # gmin stepping takes over, and at the default factor of 10 it passes through singular matrices on the
    # way. The nodeset (the thermal node included) and a gentle gmin factor keep every step regular.
    text = f"""{name}: {DEVICE} h21 against emitter current, Nx={nx}, V_CE={vce:g} V, hbt_{hbt}, {temp:g} C
{corner_libs(hbt=hbt)}
.temp {temp:g}

X1 c b e 0 {DEVICE} Nx={nx}
Ie e 0 dc {emitter_ma[0] * nx * 1e-3:.6e}
Ce e 0 1
Lb b 0 1
Ib 0 b dc 0 ac 1
Vc c cf dc {vce:g}
Ec cf 0 e 0 1
.nodeset v(e)=-0.85 v(c)={vce - 0.85:g} v(x1.t)=10
.options gminfactor=1.2

.control
set wr_vecnames
set wr_singlescale
let k = 0
foreach current {currents}
  alter ie dc = $current
  op
  let ic = -i(vc)
{probes}
  let rise = v(x1.t)
  wrdata {name}-op-{{$&k}}.txt {" ".join(OPERATING)}
  ac {AC_SWEEP}
  let h21_re = real(-i(vc))
  let h21_im = imag(-i(vc))
  wrdata {name}-h21-{{$&k}}.txt h21_re h21_im
  let k = k + 1
end
.endc
.end
"""
    return Deck(name, text)


# READING ONE POINT

def _checked(frequency, h21, where):
    frequency = np.asarray(frequency, dtype=float)
    h21 = np.abs(np.asarray(h21))
    if frequency.ndim != 1 or frequency.shape != h21.shape or frequency.size < 3:
        raise FtError(f"{where}: frequency and |h21| are not two columns of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(h21))) or np.any(h21 <= 0):
        raise FtError(f"{where}: a frequency or |h21| is not a finite positive number")
    if np.any(np.diff(frequency) <= 0):
        raise FtError(f"{where}: the frequencies do not rise")
    return frequency, h21


def _on_grid(frequency, target, where):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > ON_GRID * target:
        raise FtError(f"{where}: {target / 1e9:.4g} GHz is not on the AC grid")
    return index


def h21_reading(frequency, h21, where="point"):
    """f |h21| at READ_AT in Hz and the slope of |h21| there in dB/dec; a slope off SLOPE is an error."""
    frequency, h21 = _checked(frequency, h21, where)
    index = _on_grid(frequency, READ_AT, where)
    low = _on_grid(frequency, READ_AT / 10 ** SLOPE_SPAN, where)
    high = _on_grid(frequency, READ_AT * 10 ** SLOPE_SPAN, where)
    slope = 20 * math.log10(h21[high] / h21[low]) / math.log10(frequency[high] / frequency[low])
    if abs(slope - SLOPE) > SLOPE_TOLERANCE:
        raise FtError(f"{where}: |h21| falls at {-slope:.3f} dB/dec at {READ_AT / 1e9:g} GHz, "
                      f"not {-SLOPE:g} +- {SLOPE_TOLERANCE:g}")
    return float(frequency[index] * h21[index]), float(slope)


def crossing(frequency, h21, where="point"):
    """The first frequency where |h21| falls through 1, interpolated in log-log."""
    frequency, h21 = _checked(frequency, h21, where)
    if h21[0] <= 1:
        raise FtError(f"{where}: |h21| is {h21[0]:.4g} at the first frequency, {frequency[0] / 1e9:.4g} GHz")
    below = np.nonzero(h21 < 1)[0]
    if below.size == 0:
        raise FtError(f"{where}: |h21| does not cross 1 below {frequency[-1] / 1e9:.4g} GHz")
    index = int(below[0])
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = math.log10(h21[index - 1]), math.log10(h21[index])
    return float(10 ** (x0 - y0 * (x1 - x0) / (y1 - y0)))


@dataclass
class Point:
    nx: int
    vce: float
    hbt: str
    temp: float
    emitter_ma: float           # set, per emitter
    ic_ma: float                # collector, whole device
    ft_ghz: float               # f |h21| at READ_AT
    crossing_ghz: float         # |h21| = 1
    slope: float                # dB/dec at READ_AT
    operating: dict = field(default_factory=dict)
    h21_low: float = math.nan   # |h21| at the first frequency
    corner_ghz: float = math.nan    # where |h21| is 3 dB below that

    @property
    def ma_per_emitter(self):
        return self.ic_ma / self.nx


def read_point(result, index, nx, vce, hbt, temp, emitter_ma):
    where = f"{result.deck.name} point {index} ({emitter_ma:.4g} mA per emitter set)"
    try:
        table = result.table(f"{result.deck.name}-op-{index}.txt")
        operating = {name: float(column[0]) for name, column in table.items() if name in OPERATING}
        ac = result.table(f"{result.deck.name}-h21-{index}.txt")
    except SimError as error:
        raise FtError(f"{where}: {error}") from None
    missing = [name for name in OPERATING if name not in operating]
    missing += [name for name in ("frequency", "h21_re", "h21_im") if name not in ac]
    if missing:
        raise FtError(f"{where}: no column {', '.join(missing)} was written")
    if not operating["ic"] > 0:
        raise FtError(f"{where}: the collector current is {operating['ic']:.4g} A")
    h21 = np.hypot(ac["h21_re"], ac["h21_im"])
    ft, slope = h21_reading(ac["frequency"], h21, where)
    cross = crossing(ac["frequency"], h21, where)
    corner = ac["frequency"][int(np.argmax(h21 < h21[0] / math.sqrt(2)))]
    return Point(nx, vce, hbt, temp, emitter_ma, operating["ic"] * 1e3, ft / 1e9, cross / 1e9, slope, operating,
                 float(h21[0]), float(corner) / 1e9)


def ft_point(nx, vce, emitter_ma, hbt="typ", temp=27, folder=None):
    """fT of npn13G2 at one bias by the sweep's own deck; `emitter_ma` is the emitter current per emitter in mA.

    The result's ic_ma is the collector current of the whole device from the operating point, ft_ghz is
    f |h21| at 20 GHz with its slope checked, crossing_ghz is where |h21| crosses 1, slope is in dB/dec and
    `operating` holds the operating-point values of the VBIC element (gm in S, capacitances in F, rise in K).
    """
    folder = Path(folder) if folder is not None else ROOT / "build" / "peak-ft" / "point"
    name = sweep_name(hbt, temp, vce, nx) + "-point"
    result = run(sweep_deck(nx, vce, hbt, temp, [emitter_ma], name=name), folder)
    return read_point(result, 0, nx, vce, hbt, temp, emitter_ma)


# PEAK AND BAND

def _curve(density, ft, where):
    density = np.asarray(density, dtype=float)
    ft = np.asarray(ft, dtype=float)
    if density.ndim != 1 or density.shape != ft.shape or density.size < 3:
        raise FtError(f"{where}: density and fT are not two columns of equal length, three points or more")
    if not (np.all(np.isfinite(density)) and np.all(np.isfinite(ft))):
        raise FtError(f"{where}: a density or fT is not a finite number")
    if np.any(density <= 0) or np.any(np.diff(density) <= 0):
        raise FtError(f"{where}: the densities are not positive and rising")
    return np.log10(density), ft


def refine_peak(density, ft, where="sweep"):
    """Peak density and fT from a parabola in log density through the highest point and its two neighbours."""
    x, y = _curve(density, ft, where)
    top = int(np.argmax(y))
    if top == 0 or top == len(y) - 1:
        side = "first" if top == 0 else "last"
        raise FtError(f"{where}: fT peaks at the {side} point ({10 ** x[top]:.4g} mA), so the sweep misses the peak")
    # The first of equal maxima is taken, so its left neighbour is lower and the parabola opens downwards
    a, b, c = np.polyfit(x[top - 1:top + 2], y[top - 1:top + 2], 2)
    vertex = -b / (2 * a)
    return float(10 ** vertex), float(c - b * b / (4 * a))


def band_edges(density, ft, peak_ft, where="sweep"):
    """Densities either side of the peak where fT falls through BAND times the peak, by interpolation in log density."""
    x, y = _curve(density, ft, where)
    level = BAND * peak_ft
    top = int(np.argmax(y))
    edges = []
    for steps, side in ((range(top - 1, -1, -1), "below"), (range(top + 1, len(y)), "above")):
        outside = next((index for index in steps if y[index] < level), None)
        if outside is None:
            raise FtError(f"{where}: fT stays above {BAND:.0%} of its peak ({level:.4g} GHz) {side} the peak "
                          f"up to the sweep's end at {10 ** x[0 if side == 'below' else -1]:.4g} mA")
        inside = outside + 1 if side == "below" else outside - 1
        u = x[inside] + (level - y[inside]) * (x[outside] - x[inside]) / (y[outside] - y[inside])
        edges.append(float(10 ** u))
    return edges[0], edges[1]


@dataclass
class Sweep:
    corner: str
    temp: float
    vce: float
    nx: int
    points: list
    peak_ma: float = None
    peak_ft_ghz: float = None
    crossing_at_peak_ghz: float = None
    band_ma: tuple = None

    @property
    def name(self):
        return sweep_name(self.corner, self.temp, self.vce, self.nx)


def analyse(sweep):
    density = [point.ma_per_emitter for point in sweep.points]
    ft = [point.ft_ghz for point in sweep.points]
    sweep.peak_ma, sweep.peak_ft_ghz = refine_peak(density, ft, sweep.name)
    sweep.band_ma = band_edges(density, ft, sweep.peak_ft_ghz, sweep.name)
    sweep.crossing_at_peak_ghz = float(np.interp(math.log10(sweep.peak_ma), np.log10(density),
                                                 [point.crossing_ghz for point in sweep.points]))
    return sweep


def run_sweeps(work, workers=None):
    plan = [(corner, temp, vce, nx) for corner in CORNERS for temp in TEMPERATURES for vce in VCES for nx in NXS]
    decks = [sweep_deck(nx, vce, corner, temp, emitter_grid(vce)) for corner, temp, vce, nx in plan]
    results = run_many(decks, work, workers=workers)
    sweeps = []
    for (corner, temp, vce, nx), result in zip(plan, results):
        points = [read_point(result, index, nx, vce, corner, temp, value)
                  for index, value in enumerate(emitter_grid(vce))]
        sweeps.append(analyse(Sweep(corner, temp, vce, nx, points)))
    return sweeps


# RECORD

def figure(value):
    """Four significant digits, so that a rerun writes the same bytes."""
    return float(f"{value:.4g}")


def record(sweeps, version, area):
    entries = []
    for sweep in sweeps:
        entries.append({
            "corner": sweep.corner, "temp_c": sweep.temp, "vce_v": sweep.vce, "nx": sweep.nx,
            "peak_ma": figure(sweep.peak_ma), "peak_ma_per_um2": figure(sweep.peak_ma / area),
            "peak_ft_ghz": figure(sweep.peak_ft_ghz), "crossing_at_peak_ghz": figure(sweep.crossing_at_peak_ghz),
            "band_ma": [figure(edge) for edge in sweep.band_ma],
            "band_ma_per_um2": [figure(edge / area) for edge in sweep.band_ma],
            "points": [[figure(point.ma_per_emitter), figure(point.ic_ma),
                        figure(point.ft_ghz), figure(point.crossing_ghz), figure(point.slope)]
                       for point in sweep.points],
        })
    return {"command": COMMAND, "unit": UNIT, "method": METHOD, "ngspice": version,
            "emitter_area_um2": figure(area), "point_columns": list(POINT_COLUMNS),
            "sweeps": entries}


def dumps(value, depth=0):
    """JSON with sorted keys, one point a line."""
    pad = " " * depth
    if isinstance(value, dict):
        items = [f'{pad} {json.dumps(key)}: {dumps(value[key], depth + 1).lstrip()}' for key in sorted(value)]
        return pad + "{\n" + ",\n".join(items) + "\n" + pad + "}"
    if isinstance(value, list) and value and all(isinstance(item, (list, dict)) for item in value):
        return pad + "[\n" + ",\n".join(dumps(item, depth + 1) for item in value) + "\n" + pad + "]"
    return pad + json.dumps(value)


def load_bands(path):
    """The sweep records of a peak-ft.json; anything missing, garbled or inverted raises BandError."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise BandError(f"{path}: can't read ({error.strerror or error})") from None
    except ValueError as error:
        raise BandError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise BandError(f"{path}: the top level is not an object")
    for key in TOP_KEYS:
        if key not in data:
            raise BandError(f"{path}: no key '{key}'")
    if data["unit"] != UNIT:
        raise BandError(f"{path}: unit is {data['unit']!r}, not {UNIT!r}")
    if not isinstance(data["sweeps"], list) or not data["sweeps"]:
        raise BandError(f"{path}: 'sweeps' is not a list of records")

    def number(entry, key, where, positive=True):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or (positive and value <= 0):
            raise BandError(f"{path}: {where}: {key} is {value!r}, not a {'positive ' if positive else ''}number")
        return float(value)

    for count, entry in enumerate(data["sweeps"]):
        where = f"sweep {count}"
        if not isinstance(entry, dict):
            raise BandError(f"{path}: {where} is not an object")
        for key in SWEEP_KEYS:
            if key not in entry:
                raise BandError(f"{path}: {where}: no key '{key}'")
        if entry["corner"] not in CORNERS:
            raise BandError(f"{path}: {where}: corner {entry['corner']!r} is not one of {', '.join(CORNERS)}")
        number(entry, "temp_c", where, positive=False)
        where = f"sweep {count} ({entry['corner']}, {entry['temp_c']} C)"
        for key in ("vce_v", "nx", "peak_ma", "peak_ft_ghz", "crossing_at_peak_ghz"):
            number(entry, key, where)
        band = entry["band_ma"]
        if not isinstance(band, list) or len(band) != 2:
            raise BandError(f"{path}: {where}: band_ma is {band!r}, not [low, high]")
        low = number({"band_ma low": band[0]}, "band_ma low", where)
        high = number({"band_ma high": band[1]}, "band_ma high", where)
        if not low < high:
            raise BandError(f"{path}: {where}: band_ma low {low:g} is not below high {high:g}")
        if not low <= entry["peak_ma"] <= high:
            raise BandError(f"{path}: {where}: peak_ma {entry['peak_ma']:g} lies outside the band {low:g} to {high:g}")
        if not isinstance(entry["points"], list) or not entry["points"]:
            raise BandError(f"{path}: {where}: points is not a list")
        for row in entry["points"]:
            if not isinstance(row, list) or len(row) != 5:
                raise BandError(f"{path}: {where}: point {row!r} is not five numbers")
            for value in row:
                number({"point": value}, "point", where, positive=False)
    return data["sweeps"]


def find_band(records, corner, temp_c, vce_v, nx):
    """The one record of a corner, temperature, V_CE and Nx."""
    found = [entry for entry in records if entry["corner"] == corner and entry["temp_c"] == temp_c
             and entry["vce_v"] == vce_v and entry["nx"] == nx]
    if len(found) != 1:
        raise BandError(f"{len(found)} records for {corner}, {temp_c} C, {vce_v} V, Nx={nx}")
    return found[0]


# REPORT

def _f(value, digits=4):
    return f"{value:.{digits}g}"


def _listed(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


def _order(sweeps):
    return sorted(sweeps, key=lambda sweep: (CORNERS.index(sweep.corner), sweep.temp, sweep.nx))


def quad_rows(sweeps):
    rows = [sweep for sweep in sweeps if sweep.nx == QUAD_NX and (sweep.corner, sweep.temp) in LOCKED]
    return sorted(rows, key=lambda sweep: (list(LOCKED).index((sweep.corner, sweep.temp)), sweep.vce))


def report(sweeps, version, area, valid_ma):
    lines = ["# Peak fT of npn13G2", "",
             "Generated by `make peak-ft` (watl.hand.peak_ft) and not to be edited by hand.", ""]

    # RESULTS
    lines += [f"Every figure below comes from `{COMMAND}` on {version.split(' :')[0]}. Densities are collector "
              f"current per emitter (mA), and one emitter has a mask area of {_f(area, 3)} um2 in the card's "
              f"header, so 1 mA per emitter is {_f(1 / area)} mA/um2. The band is where fT is at least "
              f"{BAND:.0%} of the peak.", ""]
    for vce in VCES:
        lines += [f"## V_CE = {vce:g} V", "",
                  "| corner | temperature (C) | Nx | peak (mA) | peak (mA/um2) | peak fT (GHz) | band low (mA) "
                  "| band high (mA) | crossing at peak (GHz) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for sweep in _order([sweep for sweep in sweeps if sweep.vce == vce]):
            lines.append(f"| {sweep.corner} | {sweep.temp:g} | {sweep.nx} | {_f(sweep.peak_ma)} "
                         f"| {_f(sweep.peak_ma / area)} | {_f(sweep.peak_ft_ghz)} | {_f(sweep.band_ma[0])} "
                         f"| {_f(sweep.band_ma[1])} | {_f(sweep.crossing_at_peak_ghz)} |")
        lines.append("")

    # METHOD
    points = [point for sweep in sweeps for point in sweep.points]
    slopes = [point.slope for point in points]
    flattest = max(points, key=lambda point: point.slope)
    ratios = [(sweep.crossing_at_peak_ghz / sweep.peak_ft_ghz, sweep) for sweep in sweeps]
    low_ratio, high_ratio = min(ratios, key=lambda item: item[0]), max(ratios, key=lambda item: item[0])
    tops = {}
    for vce in VCES:
        tops.setdefault(emitter_grid(vce)[-1], []).append(f"{vce:g}")
    reach = _listed([f"{_f(top, 3)} mA at {' and '.join(names)} V" for top, names in tops.items()])
    highest_edge = {vce: max(sweep.band_ma[1] for sweep in sweeps if sweep.vce == vce) for vce in VCES}
    hottest = max(((point.operating["rise"], point) for point in points), key=lambda item: item[0])
    lines += [
        "## How fT was read", "",
        f"The emitter of one npn13G2 is fed by a DC current source and AC-grounded by 1 F. The base is "
        f"grounded at DC through 1 H and driven by a 1 A AC current source. The collector is held {'V_CE'} above "
        f"the emitter by a voltage source in series with a unity VCVS that follows the emitter, so the collector "
        f"is AC-grounded and its AC current over the base's is h21. One deck a sweep steps the emitter current "
        f"in a loop (`alter`, `op`, `ac`) from {_f(EMITTER_LOW_MA, 3)} mA per emitter with {PER_DECADE} points "
        f"a decade, up to {reach}. Density is the collector current of the operating point divided by Nx, so "
        f"the base current is not counted.", "",
        f"Below 1 V the full grid can't be read to its top. There the slope rule below or a singular matrix in "
        f"the card's Newton would stop the run, so the grid stops lower. Each top still lies above every high "
        f"edge at its V_CE (the highest is "
        + _listed([f"{_f(highest_edge[vce])} mA at {vce:g} V" for vce in VCES]) + ").", "",
        f"The AC grid is `ac {AC_SWEEP}`, which has {READ_AT / 1e9:g} GHz on it. fT is f |h21| there. The "
        f"slope of |h21| between {READ_AT / 1e9:g} GHz / 10^{SLOPE_SPAN:g} and {READ_AT / 1e9:g} GHz x "
        f"10^{SLOPE_SPAN:g} must be {SLOPE:g} dB/dec within {SLOPE_TOLERANCE:g} dB/dec at every point, and a point "
        f"outside that stops the run with an error. For a single pole, |h21| falling at s dB/dec means that "
        f"f |h21| reads sqrt(s / 20) of the asymptote, so the tolerance allows "
        f"{1 - math.sqrt(1 - SLOPE_TOLERANCE / 20):.1%} low. Over the {len(points)} points the slope lay "
        f"between {_f(min(slopes))} and {_f(max(slopes))} dB/dec. "
        f"The flattest was at {flattest.hbt}, {flattest.temp:g} C, {flattest.vce:g} V, Nx={flattest.nx} and "
        f"{_f(flattest.ma_per_emitter, 3)} mA per emitter. There |h21| at 0.2 GHz has fallen to "
        f"{_f(flattest.h21_low, 3)} and its 3 dB corner lies at about {_f(flattest.corner_ghz, 2)} GHz.", "",
        "The frequency where |h21| crosses 1 (log-log interpolation on the AC grid) is reported beside fT. "
        f"At the peak the crossing lies {_f(low_ratio[0], 3)} to {_f(high_ratio[0], 3)} times f |h21|, the lowest "
        f"at {low_ratio[1].corner}, {low_ratio[1].temp:g} C, {low_ratio[1].vce:g} V, Nx={low_ratio[1].nx} and "
        f"the highest at {high_ratio[1].corner}, {high_ratio[1].temp:g} C, {high_ratio[1].vce:g} V, "
        f"Nx={high_ratio[1].nx}. Nothing else in this note is read from the crossing.", "",
        "The peak is placed by a parabola in log density through the highest point and its two neighbours. "
        f"Each band edge is interpolated linearly in log density between the last point at or above "
        f"{BAND:.0%} of that peak and the first point below it. A sweep whose highest point is its first or "
        f"last, or whose fT does not fall below {BAND:.0%} of the peak on both sides, is an error.", ""]

    # QUAD
    quad = quad_rows(sweeps)
    highest_low = max(quad, key=lambda sweep: sweep.band_ma[0])
    lowest_high = min(quad, key=lambda sweep: sweep.band_ma[1])
    low_vce, high_vce = min(VCES), max(VCES)
    falls = {0: [], 1: []}
    for sweep in quad:
        if sweep.vce == low_vce:
            top = next(other for other in quad if (other.corner, other.temp, other.vce) ==
                       (sweep.corner, sweep.temp, high_vce))
            for side in falls:
                falls[side].append(1 - sweep.band_ma[side] / top.band_ma[side])

    def named(sweep):
        return f"{LOCKED[(sweep.corner, sweep.temp)]}, {sweep.vce:g} V"

    lines += [
        "## Band for the quad", "",
        f"Each quad device is one Nx={QUAD_NX} unit. Its band at the locked corners is as follows.", "",
        "| corner | HBT | temperature (C) | V_CE (V) | band low (mA) | band high (mA) | peak (mA) |",
        "|---|---|---|---|---|---|---|"]
    for sweep in quad:
        lines.append(f"| {LOCKED[(sweep.corner, sweep.temp)]} | {sweep.corner} | {sweep.temp:g} "
                     f"| {sweep.vce:g} | {_f(sweep.band_ma[0])} | {_f(sweep.band_ma[1])} | {_f(sweep.peak_ma)} |")
    lines += [
        "",
        f"From {high_vce:g} V down to {low_vce:g} V the low edge falls by {min(falls[0]):.0%} to {max(falls[0]):.0%} "
        f"and the high edge by {min(falls[1]):.0%} to {max(falls[1]):.0%} over the locked corners. The quad's "
        f"check (`make quad-bias`) therefore reads the band at the V_CE the quad has, interpolating both edges "
        f"linearly in V_CE between the swept values, and a V_CE outside {low_vce:g} to {high_vce:g} V fails it.", "",
        f"A density inside the band at every locked corner and every swept V_CE lies above the largest low edge "
        f"in the table, {_f(highest_low.band_ma[0])} mA per emitter ({named(highest_low)}), and below the "
        f"smallest high edge, {_f(lowest_high.band_ma[1])} mA per emitter ({named(lowest_high)}).", ""]

    # MODEL
    beyond = [sweep for sweep in sweeps if sweep.band_ma[1] > valid_ma]
    peaks = [sweep.peak_ma for sweep in sweeps]
    spread = max(max(sweep.peak_ft_ghz for sweep in group) / min(sweep.peak_ft_ghz for sweep in group) - 1
                 for group in _groups(sweeps))
    if beyond:
        which = "every band" if len(beyond) == len(sweeps) else f"{len(beyond)} of the {len(sweeps)} bands"
        edges = (f"but the high edge of {which} lies beyond it, at {_f(min(sweep.band_ma[1] for sweep in beyond))} "
                 f"to {_f(max(sweep.band_ma[1] for sweep in beyond))} mA per emitter. Those edges rest on the card "
                 f"outside its stated range.")
    else:
        edges = "and so does every band."
    lines += [
        "## Range of the model card", "",
        f"The card's header gives a valid range of ic below {_f(valid_ma, 3)} mA times Nx, which is "
        f"{_f(valid_ma, 3)} mA per emitter. Every peak lies inside it ({_f(min(peaks))} to {_f(max(peaks))} mA), "
        f"{edges}", "",
        f"The card scales its currents and capacitances with Nx, a few with an exponent slightly below 1, so "
        f"the three Nx of one corner, temperature and "
        f"V_CE give nearly one curve (peak fT within {spread:.1%}). The card's self-heating is on, and at the top "
        f"of the grid the junction runs up to {_f(hottest[0], 3)} K above ambient ({hottest[1].hbt}, "
        f"{hottest[1].temp:g} C, {hottest[1].vce:g} V, Nx={hottest[1].nx}).", ""]
    return "\n".join(lines)


def _groups(sweeps):
    groups = {}
    for sweep in sweeps:
        groups.setdefault((sweep.corner, sweep.temp, sweep.vce), []).append(sweep)
    return groups.values()


# FIGURE

def figure_svg(sweeps):
    width, height = 720, 480
    left, right, top, bottom = 80, 30, 40, 70
    x_low, x_high = -1.0, 1.0
    chosen = [sweep for sweep in sweeps if sweep.corner == "typ" and sweep.temp == 27]
    y_high = 50 * math.ceil(max(point.ft_ghz for sweep in chosen for point in sweep.points) / 50)

    def x_at(density):
        return left + (math.log10(density) - x_low) / (x_high - x_low) * (width - left - right)

    def y_at(ft):
        return height - bottom - ft / y_high * (height - top - bottom)

    colours = {1: "#1f77b4", 2: "#d62728", 4: "#2ca02c"}
    widths = {1: 5.0, 2: 3.0, 4: 1.2}        # the three Nx nearly coincide, so the wider lie underneath
    dashes = {1.5: "", 1.0: ' stroke-dasharray="6 4"', 0.8: ' stroke-dasharray="3 3"',
              0.6: ' stroke-dasharray="8 3 2 3"'}
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
           f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>']

    # BAND
    band = next(sweep for sweep in chosen if sweep.nx == QUAD_NX and sweep.vce == 1.5)
    x0, x1 = x_at(band.band_ma[0]), x_at(band.band_ma[1])
    out.append(f'<rect x="{x0:.2f}" y="{top}" width="{x1 - x0:.2f}" height="{height - top - bottom}" '
               f'fill="#d62728" fill-opacity="0.10"/>')
    out.append(f'<line x1="{x0:.2f}" y1="{y_at(BAND * band.peak_ft_ghz):.2f}" x2="{x1:.2f}" '
               f'y2="{y_at(BAND * band.peak_ft_ghz):.2f}" stroke="#d62728" stroke-width="1"/>')
    out.append(f'<text x="{(x0 + x1) / 2:.2f}" y="{top + 16}" text-anchor="middle" fill="#d62728">'
               f'{BAND:.0%} band, Nx={QUAD_NX}, V_CE 1.5 V: {_f(band.band_ma[0], 3)} to '
               f'{_f(band.band_ma[1], 3)} mA</text>')

    # AXES
    for decade in (0.1, 1, 10):
        for step in (1, 2, 5):
            value = decade * step
            if value > 10 ** x_high * 1.0001:
                continue
            x = x_at(value)
            out.append(f'<line x1="{x:.2f}" y1="{top}" x2="{x:.2f}" y2="{height - bottom}" stroke="#dddddd"/>')
            out.append(f'<text x="{x:.2f}" y="{height - bottom + 18}" text-anchor="middle">{value:g}</text>')
    for ft in range(0, int(y_high) + 1, 50):
        y = y_at(ft)
        out.append(f'<line x1="{left}" y1="{y:.2f}" x2="{width - right}" y2="{y:.2f}" stroke="#dddddd"/>')
        out.append(f'<text x="{left - 8}" y="{y + 4:.2f}" text-anchor="end">{ft}</text>')
    out.append(f'<rect x="{left}" y="{top}" width="{width - left - right}" height="{height - top - bottom}" '
               f'fill="none" stroke="black"/>')
    out.append(f'<text x="{(left + width - right) / 2:.2f}" y="{height - 25}" text-anchor="middle">'
               f'collector current density (mA per emitter)</text>')
    out.append(f'<text x="22" y="{(top + height - bottom) / 2:.2f}" text-anchor="middle" '
               f'transform="rotate(-90 22 {(top + height - bottom) / 2:.2f})">fT = f |h21| at 20 GHz (GHz)</text>')
    out.append(f'<text x="{left}" y="{top - 14}">npn13G2, hbt_typ, 27 C</text>')

    # CURVES
    for sweep in sorted(chosen, key=lambda sweep: (sweep.vce, sweep.nx)):
        path = " ".join(f"{x_at(point.ma_per_emitter):.2f},{y_at(point.ft_ghz):.2f}" for point in sweep.points)
        out.append(f'<polyline points="{path}" fill="none" stroke="{colours[sweep.nx]}" '
                   f'stroke-width="{widths[sweep.nx]}"{dashes[sweep.vce]}/>')

    # LEGEND
    x = left + 110
    y = height - bottom - 20 - 18 * (len(NXS) + len(VCES) - 1)
    for nx in NXS:
        out.append(f'<line x1="{x}" y1="{y - 4}" x2="{x + 30}" y2="{y - 4}" stroke="{colours[nx]}" '
                   f'stroke-width="{widths[nx]}"/>')
        out.append(f'<text x="{x + 38}" y="{y}">Nx={nx}</text>')
        y += 18
    for vce in sorted(VCES, reverse=True):
        out.append(f'<line x1="{x}" y1="{y - 4}" x2="{x + 30}" y2="{y - 4}" stroke="black" '
                   f'stroke-width="1.2"{dashes[vce]}/>')
        out.append(f'<text x="{x + 38}" y="{y}">V_CE {vce:g} V</text>')
        y += 18
    out.append("</svg>")
    return "\n".join(out) + "\n"


# COMMAND LINE

def write_report(path, text):
    """Writes a report in one step, so that an interrupted run leaves the last one whole."""
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m watl.hand.peak_ft",
                                     description="npn13G2 fT against collector current density, with its peak and band")
    parser.add_argument("--out", required=True, help="folder for peak-ft.md, peak-ft.json and peak-ft.svg")
    parser.add_argument("--work", required=True, help="folder for the decks and their output")
    parser.add_argument("--workers", type=int, default=None, help="ngspice processes at once (default: all cores)")
    arguments = parser.parse_args(argv)
    if arguments.workers is not None and arguments.workers < 1:
        parser.error(f"--workers {arguments.workers}: 1 or more")

    start = time.monotonic()
    out, work = Path(arguments.out), Path(arguments.work)
    for stale in work.glob("w*/ft-*"):
        stale.unlink()
    try:
        area, valid_ma, version = emitter_area(), valid_ic_ma(), ngspice_version()
        sweeps = run_sweeps(work, arguments.workers)
    except (SimError, FtError, pdk.KitError) as error:
        print(f"peak-ft: {error}", file=sys.stderr)
        return 1

    out.mkdir(parents=True, exist_ok=True)
    write_report(out / "peak-ft.json", dumps(record(sweeps, version, area)) + "\n")
    write_report(out / "peak-ft.md", report(sweeps, version, area, valid_ma))
    write_report(out / "peak-ft.svg", figure_svg(sweeps))

    for sweep in quad_rows(sweeps):
        print(f"{LOCKED[(sweep.corner, sweep.temp)]:>9}  V_CE {sweep.vce:g} V  Nx={sweep.nx}  "
              f"peak {_f(sweep.peak_ma)} mA  {_f(sweep.peak_ft_ghz)} GHz  "
              f"band {_f(sweep.band_ma[0])} to {_f(sweep.band_ma[1])} mA")
    print(f"{len(sweeps)} sweeps written to {out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
