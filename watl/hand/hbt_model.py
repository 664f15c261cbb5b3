import argparse
import cmath
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from watl import pdk
from watl.hand.card import DEVICE, CardError, read_card
from watl.hand.peak_ft import BandError, FtError, find_band, ft_point, load_bands
from watl.sim import Deck, SimError, corner_libs, run_many

INSTANCE = "q.x1.qnpn13g2"     # the VBIC element inside X1

# STUDY POINT
FREQUENCY = 5.8e9               # Hz
NX = 2
VCE = 1.5                       # V
CORNER = "typ"
TEMP = 27                       # C
LOAD_OHM = 400.0                # R_P, the order of the mixer's load
STEP_V = 1e-3                   # V_BE step of the finite difference

# TOLERANCES
RELATIVE = 0.20
GAIN_DB = 1.0
PHASE_DEG = 10.0

# SELF-CHECKS OF THE DECKS
SAME_BIAS = 1e-3                # relative, collector current between decks of one bias
SAME_MATCH = 1e-3               # relative, stage input against its design

# Chokes and couplings stay at 1 mH and 10 nF because 1 H and 1 F leave the AC matrix too ill-conditioned
# to hold the designed input match to 0.1 %
CHOKE_H = 1e-3
COUPLING_F = 1e-8

# The default reltol of 1e-3 is too coarse for the 2 % change of I_C over the finite-difference step
OPTIONS = ".options reltol=1e-7 abstol=1e-16 vntol=1e-10"


# PAPER EQUATIONS

def input_impedance(base_ohm, emitter_ohm, gm_eff, ft_hz, frequency):
    """Eq. (8)."""
    return base_ohm + emitter_ohm + ft_hz / (1j * frequency * gm_eff)


def current_gain(ft_hz, frequency):
    """Eq. (9), with i_sc leaving the collector, so A_I = -h21."""
    return -ft_hz / (1j * frequency)


def stage_gain(load_ohm, source_ohm, ft_hz, frequency):
    """Eq. (11), as a power ratio."""
    return 0.25 * load_ohm / source_ohm * (ft_hz / frequency) ** 2


# R_PI BESIDE THE PAPER

def input_impedance_rpi(base_ohm, emitter_ohm, gm_eff, ft_hz, frequency, beta):
    """Eq. (8) with r_pi = beta / gm_eff across the input capacitance gm_eff / omega_T."""
    capacitance = gm_eff / (2 * math.pi * ft_hz)
    r_pi = beta / gm_eff
    return base_ohm + emitter_ohm + r_pi / (1 + 1j * 2 * math.pi * frequency * capacitance * r_pi)


def current_gain_rpi(ft_hz, frequency, beta):
    return -beta / (1 + 1j * beta * frequency / ft_hz)


# FINITE DIFFERENCE

def central_difference(x, y):
    """Slope at the middle of three points."""
    if len(x) != 3 or len(y) != 3:
        raise SimError(f"a central difference needs 3 points, got {len(x)} and {len(y)}")
    if not (x[0] < x[1] < x[2]) or not all(math.isfinite(value) for value in (*x, *y)):
        raise SimError("the finite-difference points are not finite and rising")
    return (y[2] - y[0]) / (x[2] - x[0])


# TWO-PORTS

def rollett(y11, y12, y21, y22):
    product = y12 * y21
    if product == 0:
        return math.inf
    return (2 * y11.real * y22.real - product.real) / abs(product)


@dataclass
class Match:
    z_in: complex               # input of the loaded stage
    series: complex             # source impedance, Z_0 + jX
    shunt: float                # S, susceptance that resonates the output
    y_out: complex              # output of the device with the source applied

    def elements(self, frequency):
        omega = 2 * math.pi * frequency
        reactance = self.series.imag
        series = ("L", reactance / omega) if reactance > 0 else ("C", -1 / (omega * reactance))
        shunt = ("L", -1 / (omega * self.shunt)) if self.shunt < 0 else ("C", self.shunt / omega)
        return series, shunt


def match(y, load_ohm):
    """Source conjugate to the loaded stage's input; the output inductor resonates the device's own C_out."""
    y11, y12, y21, y22 = y
    shunt = -y22.imag
    y_in = y11 - y12 * y21 / (y22 + 2 / load_ohm + 1j * shunt)
    z_in = 1 / y_in
    if not z_in.real > 0:
        raise SimError(f"the loaded stage's input resistance is {z_in.real:.4g} Ohm, so no conjugate match exists")
    source = z_in.conjugate()
    return Match(z_in, source, shunt, y22 - y12 * y21 / (y11 + 1 / source))


# DECKS

@dataclass(frozen=True)
class Device:
    models: str                 # .lib lines or subcircuits
    line: str                   # instance with nodes c, b and {e}
    label: str

    def instance(self, emitter="0"):
        return self.line.format(e=emitter)


def hbt(nx=NX, corner=CORNER):
    return Device(corner_libs(hbt=corner), f"X1 c b {{e}} 0 {DEVICE} Nx={nx}", f"{DEVICE} Nx={nx}")


def isothermal(device, rise):
    return Device(device.models, f"{device.line} selft=0 dtemp={rise:.9g}", device.label)


def _deck(name, title, device, temp, body, control):
    text = f"""{name}: {title}
{device.models}
.temp {temp:g}
{OPTIONS}

{body}

.control
set wr_vecnames
set wr_singlescale
{control}
.endc
.end
"""
    return Deck(name, text)


def operating_deck(name, device, vce, emitter_a, temp=TEMP):
    """The sweep's bias: emitter current set, base at 0 V, collector V_CE above the emitter."""
    body = f"""{device.instance("e")}
Ie e 0 dc {emitter_a:.9e}
Vb b 0 dc 0
Vc c cf dc {vce:g}
Ec cf 0 e 0 1"""
    control = f"""op
let ic = -i(vc)
let ib = -i(vb)
let vbe = v(b) - v(e)
let rise = v(x1.t)
let gm = @{INSTANCE}[gm]
let gpi = @{INSTANCE}[gpi]
wrdata {name}.txt ic ib vbe rise gm gpi"""
    return _deck(name, f"{device.label} operating point", device, temp, body, control)


def gm_deck(name, device, vce, vbe, step=STEP_V, temp=TEMP):
    """Collector current at V_BE - step, V_BE and V_BE + step on the pins."""
    body = f"""{device.instance()}
Vb b 0 dc {vbe:.9g}
Vc c 0 dc {vce:g}"""
    # The sweep ends half a step past the third point so that rounding can't add or drop one
    control = f"""dc vb {vbe - step:.9g} {vbe + 1.5 * step:.9g} {step:.9g}
let ic = -i(vc)
wrdata {name}.txt ic"""
    return _deck(name, f"{device.label} collector current against V_BE", device, temp, body, control)


def y_deck(name, device, vce, vbe, frequency=FREQUENCY, temp=TEMP):
    body = f"""{device.instance()}
Vb b 0 dc {vbe:.9g} ac 1
Vc c 0 dc {vce:g} ac 0"""
    control = f"""op
let ic = -i(vc)
wrdata {name}-op.txt ic
ac lin 1 {frequency:.9g} {frequency:.9g}
let y11_re = real(-i(vb))
let y11_im = imag(-i(vb))
let y21_re = real(-i(vc))
let y21_im = imag(-i(vc))
wrdata {name}-1.txt y11_re y11_im y21_re y21_im
alter vb ac = 0
alter vc ac = 1
ac lin 1 {frequency:.9g} {frequency:.9g}
let y12_re = real(-i(vb))
let y12_im = imag(-i(vb))
let y22_re = real(-i(vc))
let y22_im = imag(-i(vc))
wrdata {name}-2.txt y12_re y12_im y22_re y22_im"""
    return _deck(name, f"{device.label} y-parameters", device, temp, body, control)


def _element(kind, name, first, second, value):
    return f"{kind}{name} {first} {second} {value:.12g}"


def stage_deck(name, device, vce, vbe, design, load_ohm=LOAD_OHM, frequency=FREQUENCY, temp=TEMP):
    """CE stage: conjugate source, output resonated and loaded by R_P and R_L = R_P, ideal bias feeds."""
    (series_kind, series_value), (shunt_kind, shunt_value) = design.elements(frequency)
    body = f"""{device.instance()}
Vbias bias 0 dc {vbe:.9g}
Lbias bias b {CHOKE_H:g}
Vcc cc 0 dc {vce:g}
Lcc cc c {CHOKE_H:g}

Vs s 0 dc 0 ac 1
Rs s m {design.series.real:.12g}
{_element(series_kind, "s", "m", "n", series_value)}
Vin n i dc 0
Cin i b {COUPLING_F:g}

Cout c o {COUPLING_F:g}
Rp o 0 {load_ohm:.12g}
Rl o 0 {load_ohm:.12g}
{_element(shunt_kind, "o", "o", "0", shunt_value)}"""
    control = f"""ac lin 1 {frequency:.9g} {frequency:.9g}
let out_re = real(v(o))
let out_im = imag(v(o))
let zin_re = real(v(n) / i(vin))
let zin_im = imag(v(n) / i(vin))
wrdata {name}.txt out_re out_im zin_re zin_im"""
    return _deck(name, f"{device.label} common-emitter stage", device, temp, body, control)


def _row(result, filename):
    columns = result.table(filename)
    return {name: float(column[0]) for name, column in columns.items()}


def _columns(result, filename, names):
    columns = result.table(filename)
    missing = [name for name in names if name not in columns]
    if missing:
        raise SimError(f"{result.deck.name}.cir: {filename} lacks {', '.join(missing)}")
    return columns


def read_gm(result):
    columns = _columns(result, f"{result.deck.name}.txt", ("v-sweep", "ic"))
    return central_difference(list(columns["v-sweep"]), list(columns["ic"])), float(columns["ic"][1])


def read_y(result):
    name = result.deck.name
    port1 = _columns(result, f"{name}-1.txt", ("y11_re", "y11_im", "y21_re", "y21_im"))
    port2 = _columns(result, f"{name}-2.txt", ("y12_re", "y12_im", "y22_re", "y22_im"))
    values = {**port1, **port2}
    y = tuple(complex(values[f"{key}_re"][0], values[f"{key}_im"][0]) for key in ("y11", "y12", "y21", "y22"))
    return y, _row(result, f"{name}-op.txt")["ic"]


def read_stage(result, source_ohm, load_ohm=LOAD_OHM):
    """G = power into R_L over the available power of the 1 V source."""
    values = _row(result, f"{result.deck.name}.txt")
    for key in ("out_re", "out_im", "zin_re", "zin_im"):
        if key not in values:
            raise SimError(f"{result.deck.name}.cir: the stage wrote no {key}")
    output = complex(values["out_re"], values["out_im"])
    gain = (abs(output) ** 2 / load_ohm) / (1 / (4 * source_ohm))
    return gain, complex(values["zin_re"], values["zin_im"])


# COMPARISON

@dataclass
class Row:
    quantity: str
    bias: str
    hand: float
    simulated: float
    kind: str                   # relative, db or degrees
    unit: str = ""

    @property
    def error(self):
        if self.kind == "relative":
            return (self.hand - self.simulated) / self.simulated
        if self.kind == "db":
            return 10 * math.log10(self.hand / self.simulated)
        if self.kind == "degrees":
            return (self.hand - self.simulated + 180) % 360 - 180
        raise ValueError(f"unknown kind of error {self.kind!r}")

    @property
    def tolerance(self):
        return {"relative": RELATIVE, "db": GAIN_DB, "degrees": PHASE_DEG}[self.kind]

    @property
    def held(self):
        return abs(self.error) <= self.tolerance


@dataclass
class Bias:
    label: str
    density_ma: float           # collector current per emitter the sweep asks for
    emitter_ma: float = None    # emitter current per emitter that gives it
    ic_ma: float = None
    vbe: float = None           # V at the pins
    rise: float = None          # K
    gm_internal: float = None
    gpi: float = None
    gm_heated: float = None
    gm_isothermal: float = None
    ft_ghz: float = None
    crossing_ghz: float = None
    y: tuple = None
    design: Match = None
    gain: float = None
    stage_z_in: complex = None

    @property
    def tag(self):
        return self.label.replace(" ", "-")

    @property
    def beta(self):
        return self.gm_internal / self.gpi


def operate(biases, work, workers=None, nx=NX, vce=VCE, corner=CORNER, temp=TEMP, frequency=FREQUENCY,
            load_ohm=LOAD_OHM):
    """Runs every deck of the comparison and fills in the biases."""
    work = Path(work)
    device = hbt(nx, corner)

    # Emitter current for the collector density, corrected once by the base current
    for bias in biases:
        bias.emitter_ma = bias.density_ma
    for attempt in range(2):
        decks = [operating_deck(f"op{attempt}-{bias.tag}", device, vce, bias.emitter_ma * nx * 1e-3, temp)
                 for bias in biases]
        for bias, result in zip(biases, run_many(decks, work / "op", workers)):
            values = _row(result, f"{result.deck.name}.txt")
            bias.ic_ma = values["ic"] * 1e3
            bias.vbe, bias.rise = values["vbe"], values["rise"]
            bias.gm_internal, bias.gpi = values["gm"], values["gpi"]
            if attempt == 0:
                bias.emitter_ma = bias.density_ma * bias.emitter_ma * nx / bias.ic_ma
    for bias in biases:
        _same_bias(f"op1-{bias.tag}", bias.ic_ma, bias.density_ma * nx)

    # fT by the sweep's own deck
    for bias in biases:
        point = ft_point(nx, vce, bias.emitter_ma, hbt=corner, temp=temp, folder=work / f"ft-{bias.tag}")
        _same_bias(f"ft-{bias.tag}", point.ic_ma, bias.ic_ma)
        bias.ft_ghz, bias.crossing_ghz = point.ft_ghz, point.crossing_ghz

    # Terminal gm both ways, and the y-parameters
    decks = []
    for bias in biases:
        decks += [gm_deck(f"gm-heated-{bias.tag}", device, vce, bias.vbe, temp=temp),
                  gm_deck(f"gm-isothermal-{bias.tag}", isothermal(device, bias.rise), vce, bias.vbe, temp=temp),
                  y_deck(f"y-{bias.tag}", device, vce, bias.vbe, frequency, temp)]
    results = iter(run_many(decks, work / "small", workers))
    for bias in biases:
        bias.gm_heated, heated_ic = read_gm(next(results))
        bias.gm_isothermal, isothermal_ic = read_gm(next(results))
        bias.y, y_ic = read_y(next(results))
        for name, value in (("heated", heated_ic), ("isothermal", isothermal_ic), ("y", y_ic)):
            _same_bias(f"{name}-{bias.tag}", value * 1e3, bias.ic_ma)
        bias.design = match(bias.y, load_ohm)

    # Stage gain
    decks = [stage_deck(f"stage-{bias.tag}", device, vce, bias.vbe, bias.design, load_ohm, frequency, temp)
             for bias in biases]
    for bias, result in zip(biases, run_many(decks, work / "stage", workers)):
        bias.gain, bias.stage_z_in = read_stage(result, bias.design.series.real, load_ohm)
        if abs(bias.stage_z_in - bias.design.z_in) > SAME_MATCH * abs(bias.design.z_in):
            raise SimError(f"{result.deck.name}.cir: the stage's input is {_complex(bias.stage_z_in)} Ohm, "
                           f"the match was designed for {_complex(bias.design.z_in)} Ohm")
    return biases


def _same_bias(where, ic_ma, expected_ma):
    if abs(ic_ma / expected_ma - 1) > SAME_BIAS:
        raise SimError(f"{where}: collector current {ic_ma:.6g} mA, the operating point has {expected_ma:.6g} mA")


def hand(bias, card, frequency=FREQUENCY, load_ohm=LOAD_OHM):
    ft = bias.ft_ghz * 1e9
    z_in = input_impedance(card.base_ohm, card.re, bias.gm_isothermal, ft, frequency)
    return {
        "z_in": z_in,
        "a_i": current_gain(ft, frequency),
        "gain": stage_gain(load_ohm, z_in.real, ft, frequency),
        "gm_eff": bias.gm_internal / (1 + bias.gm_internal * card.re),
        "z_in_rpi": input_impedance_rpi(card.base_ohm, card.re, bias.gm_isothermal, ft, frequency, bias.beta),
        "a_i_rpi": current_gain_rpi(ft, frequency, bias.beta),
    }


def rows(bias, card, frequency=FREQUENCY, load_ohm=LOAD_OHM):
    model = hand(bias, card, frequency, load_ohm)
    y11, _, y21, _ = bias.y
    z_in = 1 / y11
    a_i = -y21 / y11
    degrees = math.degrees
    return [
        Row("Re Z_in", bias.label, model["z_in"].real, z_in.real, "relative", "Ohm"),
        Row("Im Z_in", bias.label, model["z_in"].imag, z_in.imag, "relative", "Ohm"),
        Row("|A_I|", bias.label, abs(model["a_i"]), abs(a_i), "relative"),
        Row("phase A_I", bias.label, degrees(cmath.phase(model["a_i"])), degrees(cmath.phase(a_i)), "degrees", "deg"),
        Row("gm,eff", bias.label, model["gm_eff"] * 1e3, bias.gm_isothermal * 1e3, "relative", "mS"),
        Row("G", bias.label, model["gain"], bias.gain, "db", "dB"),
    ]


# REPORT

def figure(value, digits=4):
    """Four significant digits, never in exponent form."""
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    exponent = math.floor(math.log10(abs(float(f"{value:.{digits - 1}e}"))))
    decimals = digits - 1 - exponent
    if decimals >= 0:
        return f"{value:.{decimals}f}"
    return f"{round(value, decimals):.0f}"


def _complex(value):
    sign = "-" if value.imag < 0 else "+"
    return f"{figure(value.real)} {sign} j{figure(abs(value.imag))}"


def _shown(row, value):
    if row.kind == "db":
        return figure(10 * math.log10(value))
    return figure(value)


def _error(row):
    if row.kind == "relative":
        return f"{figure(100 * row.error)} %"
    if row.kind == "db":
        return f"{figure(row.error)} dB"
    return f"{figure(row.error)} deg"


def _tolerance(row):
    return {"relative": f"{100 * RELATIVE:g} %", "db": f"{GAIN_DB:g} dB", "degrees": f"{PHASE_DEG:g} deg"}[row.kind]


def _cell(text):
    return text.replace("|", "\\|")


def _quantity(row):
    return f"{row.quantity} ({row.unit})" if row.unit else row.quantity


def miss_lines(table):
    return [f"MISS {row.quantity} at {row.bias}: hand {_shown(row, row.hand)}, simulated "
            f"{_shown(row, row.simulated)}, error {_error(row)}, tolerance {_tolerance(row)}"
            for row in table if not row.held]


def beside(bias, card, frequency=FREQUENCY, load_ohm=LOAD_OHM):
    """Paper, extended and simulated values of the quantities that miss at low frequency."""
    model = hand(bias, card, frequency, load_ohm)
    y11, _, y21, _ = bias.y
    stage_ft = frequency * abs(y21 * bias.design.z_in)
    miller = stage_gain(load_ohm, bias.design.z_in.real, stage_ft, frequency)
    phase = math.degrees
    return [
        ("Re Z_in (Ohm)", "r_pi", model["z_in"].real, model["z_in_rpi"].real, (1 / y11).real, "relative"),
        ("Im Z_in (Ohm)", "r_pi", model["z_in"].imag, model["z_in_rpi"].imag, (1 / y11).imag, "relative"),
        ("phase A_I (deg)", "r_pi", phase(cmath.phase(model["a_i"])), phase(cmath.phase(model["a_i_rpi"])),
         phase(cmath.phase(-y21 / y11)), "degrees"),
        ("G (dB)", "Miller", model["gain"], miller, bias.gain, "db"),
    ]


def note(biases, card, table, nx=NX, vce=VCE, corner=CORNER, temp=TEMP, frequency=FREQUENCY, load_ohm=LOAD_OHM):
    ghz = frequency / 1e9
    misses = [row for row in table if not row.held]
    lines = [
        "# Lumped HBT model against ngspice",
        "",
        "Generated by `make hbt-model` (watl.hand.hbt_model) and not to be edited by hand.",
        "",
        f"We compare the lumped HBT model of *165-GHz Transceiver in SiGe Technology* (Section III-C) with "
        f"ngspice on one {DEVICE} with Nx={nx} at V_CE = {vce:g} V, hbt_{corner}, {temp:g} C and {ghz:g} GHz. "
        f"A row misses when its error, hand against simulated, is beyond {100 * RELATIVE:g} % (Re Z_in, Im Z_in, "
        f"|A_I| and gm,eff), {PHASE_DEG:g} degrees (phase of A_I) or {GAIN_DB:g} dB (G).",
        "",
        "| quantity | bias | hand | simulated | error | tolerance | result |",
        "|---|---|---|---|---|---|---|",
    ]
    for row in table:
        lines.append(f"| {_cell(_quantity(row))} | {row.bias} | {_shown(row, row.hand)} | {_shown(row, row.simulated)} "
                     f"| {_error(row)} | {_tolerance(row)} | {'held' if row.held else 'MISS'} |")
    lines += ["", f"{len(misses)} of {len(table)} rows miss." if misses else f"All {len(table)} rows hold."]

    lines += [
        "",
        "## Biases",
        "",
        "Both biases set the emitter current, as the peak-fT sweep (`make peak-ft`) does, to give the sweep's "
        "collector current per emitter. The peak bias is the sweep's peak-fT density for "
        f"Nx={nx} at hbt_{corner}, {temp:g} C and V_CE = {vce:g} V. The low edge is the low end of its 90 % "
        "band, where the quad will sit. V_BE is read at the pins and the rise on the model's thermal node.",
        "",
        "| bias | I_C per emitter (mA) | I_E per emitter (mA) | V_BE (V) | rise (K) | fT,eff (GHz) "
        "| crossing (GHz) | beta0 | fT,eff / beta0 (GHz) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for bias in biases:
        lines.append(f"| {bias.label} | {figure(bias.ic_ma / nx)} | {figure(bias.emitter_ma)} "
                     f"| {figure(bias.vbe)} | {figure(bias.rise)} | {figure(bias.ft_ghz)} "
                     f"| {figure(bias.crossing_ghz)} | {figure(bias.beta)} | {figure(bias.ft_ghz / bias.beta)} |")

    lines += [
        "",
        "## Hand model",
        "",
        f"- R_B = rbx + rbi = {figure(card.rbx)} + {figure(card.rbi)} = {figure(card.base_ohm)} Ohm and "
        f"R_E = re = {figure(card.re)} Ohm are evaluated from the kit's model card at Nx={nx} with the "
        f"hbt_{corner} factors. rbi is the card's zero-bias value, which the model modulates with the bias.",
        "- We read the paper's gm,eff as the transconductance at the terminals, dI_C/dV_BE at the pins at "
        f"fixed V_CE by a central difference of {STEP_V * 1e3:g} mV either side. It already carries "
        "R_E, so eq. (8) to (11) take it as it is and R_E is not applied a second time. The row gm,eff checks "
        "the definition gm,eff = gm / (1 + gm R_E), with the internal gm of the operating point and R_E from "
        "the card, against it.",
        f"- The model heats itself. At DC the thermal node follows the bias, but its pole at "
        f"{figure(card.thermal_pole_hz / 1e6)} MHz (rth and cth of the card) lies far below {ghz:g} GHz. "
        "The hand model therefore takes the isothermal difference, run with selft=0 and dtemp set to the rise "
        "of the operating point. Both are listed below.",
        "- fT,eff is f |h21| at 20 GHz from the sweep's own deck at the same bias. The |h21| = 1 crossing is "
        "listed beside it and is not used.",
        f"- Eq. (11) takes R_P = {load_ohm:g} Ohm, the order of the mixer's load, and Z_0 = R_B + R_E, the "
        "real part of eq. (8).",
        "- The paper's i_sc leaves the collector (eq. (11) writes the output voltage as A_I i_in R_P), so "
        "A_I = -h21 = -y21/y11 and eq. (9) puts its phase at +90 degrees.",
        "",
        "| bias | gm internal (mS) | gm / (1 + gm R_E) (mS) | gm,eff self-heating (mS) "
        "| gm,eff isothermal (mS) | y21 (mS) |",
        "|---|---|---|---|---|---|",
    ]
    for bias in biases:
        lines.append(f"| {bias.label} | {figure(bias.gm_internal * 1e3)} "
                     f"| {figure(1e3 * bias.gm_internal / (1 + bias.gm_internal * card.re))} "
                     f"| {figure(bias.gm_heated * 1e3)} | {figure(bias.gm_isothermal * 1e3)} "
                     f"| {_complex(bias.y[2] * 1e3)} |")

    lines += [
        "",
        "## Simulation",
        "",
        f"- Z_in = 1/y11 and A_I = -y21/y11 come from an AC run at {ghz:g} GHz with the collector AC-shorted "
        "at V_CE and the base held at the pin V_BE of the operating point.",
        "- G comes from a common-emitter stage deck with ideal chokes and couplings. The collector is loaded "
        "by R_P in parallel with R_L = R_P and an ideal inductor that resonates the device's output capacitance "
        "Im(y22) / omega. The source resistance Z_0 is Re Z_in of the stage so loaded, and an ideal series "
        "reactance cancels Im Z_in. Both come from the y-parameters, and the stage deck must show the designed "
        "input within 0.1 %. G is the power into R_L over the available source power.",
        "- The source reaches the output through y12, so the output is no longer exactly resonant and its "
        "conductance changes. The table gives Re Y_out of the device with the source applied, to set against "
        f"the {2e3 / load_ohm:g} mS of R_P and R_L.",
        "",
        "| bias | loaded Z_in (Ohm) | series inductor (nH) | output inductor (nH) | Re Y_out (mS) "
        "| k of the device | k with R_P |",
        "|---|---|---|---|---|---|---|",
    ]
    for bias in biases:
        (series_kind, series_value), (shunt_kind, shunt_value) = bias.design.elements(frequency)
        series = figure(series_value * 1e9) if series_kind == "L" else f"C {figure(series_value * 1e15)} fF"
        shunt = figure(shunt_value * 1e9) if shunt_kind == "L" else f"C {figure(shunt_value * 1e15)} fF"
        lines.append(f"| {bias.label} | {_complex(bias.design.z_in)} | {series} | {shunt} "
                     f"| {figure(bias.design.y_out.real * 1e3)} | {figure(rollett(*bias.y))} "
                     f"| {figure(_loaded_rollett(bias, load_ohm))} |")
    unstable = [bias for bias in biases if _loaded_rollett(bias, load_ohm) < 1]
    if unstable:
        net = min(bias.design.y_out.real + 2 / load_ohm for bias in biases)
        where = "both biases" if len(unstable) == len(biases) == 2 else ", ".join(bias.label for bias in unstable)
        lines += ["", f"k is below 1 at {where}, so the stage is potentially "
                  f"unstable at {ghz:g} GHz and has no maximum available gain. G is the transducer gain with "
                  "these terminations and no more."]
        if net > 0:
            lines[-1] += (" With them the input and output resistances stay positive at this frequency, but "
                          "another source or load could make the stage oscillate.")
        else:
            lines[-1] += " With them the output conductance is negative, so the stage would oscillate."

    lines += [
        "",
        "## Where the lumped model holds",
        "",
        f"{_holding(table)} At {ghz:g} GHz f is far below fT but only "
        f"{figure(min(ghz * b.beta / b.ft_ghz for b in biases), 2)} to "
        f"{figure(max(ghz * b.beta / b.ft_ghz for b in biases), 2)} times fT / beta0, so the base current "
        "through r_pi still counts. Its series part, about r_pi + beta0 R_E for the intrinsic device, adds to "
        "Re Z_in, and A_I turns by atan(beta0 f / fT). The rows marked r_pi take the same lumped circuit with "
        "r_pi = beta0 / gm,eff across its input capacitance gm,eff / omega_T, with beta0 = gm / gpi from the "
        f"operating point. {_rpi_residual(biases, card, frequency, load_ohm)}",
        "",
        "Eq. (11) takes the collector-shorted fT, which leaves out the Miller capacitance of the loaded stage. "
        "The rows marked Miller take eq. (11) with the loaded stage's own Z_0 and fT,eff = f |y21 / Y_in|, "
        "which carry that capacitance. Both come from the simulation, so these rows test the form of eq. (11) "
        "and place its miss in its inputs.",
        "",
        "| quantity | bias | eq. (8), (9), (11) | extended | by | simulated | error of extended |",
        "|---|---|---|---|---|---|---|",
    ]
    for bias in biases:
        for name, by, paper, extended, simulated, kind in beside(bias, card, frequency, load_ohm):
            row = Row(name, bias.label, extended, simulated, kind)
            if kind == "db":
                paper, extended, simulated = (10 * math.log10(value) for value in (paper, extended, simulated))
            lines.append(f"| {_cell(name)} | {bias.label} | {figure(paper)} | {figure(extended)} | {by} "
                         f"| {figure(simulated)} | {_error(row)} |")
    return "\n".join(lines) + "\n"


def _rpi_residual(biases, card, frequency, load_ohm):
    errors = [100 * (extended - simulated) / simulated for bias in biases
              for name, _, _, extended, simulated, _ in beside(bias, card, frequency, load_ohm)
              if name.startswith("Re Z_in")]
    low, high = min(errors), max(errors)
    spread = f"{figure(low, 2)} %" if figure(low, 2) == figure(high, 2) else f"{figure(low, 2)} to {figure(high, 2)} %"
    return f"With r_pi, Re Z_in is off the simulation by {spread}."


def _holding(table):
    quantities = []
    for row in table:
        if row.quantity not in quantities:
            quantities.append(row.quantity)
    held = [name for name in quantities if all(row.held for row in table if row.quantity == name)]
    if not held:
        return "No quantity holds at every bias."
    listed = held[0] if len(held) == 1 else ", ".join(held[:-1]) + " and " + held[-1]
    return f"The paper's equations hold for {listed} at every bias."


def _loaded_rollett(bias, load_ohm):
    y11, y12, y21, y22 = bias.y
    return rollett(y11, y12, y21, y22 + 1 / load_ohm)


# SWEEP RESULTS

def densities(path, nx=NX, vce=VCE, corner=CORNER, temp=TEMP):
    """Peak density and the band's low edge of one sweep of peak-ft.json, in mA per emitter."""
    found = find_band(load_bands(path), corner, temp, vce, nx)
    return float(found["peak_ma"]), float(found["band_ma"][0])


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m watl.hand.hbt_model",
                                     description="The paper's lumped HBT model against ngspice at 5.8 GHz")
    parser.add_argument("--out", required=True, help="folder of hbt-model.md and of the sweep's peak-ft.json")
    parser.add_argument("--work", required=True, help="folder for the decks")
    parser.add_argument("--sweep", help="peak-ft.json to read (default: OUT/peak-ft.json)")
    parser.add_argument("--workers", type=int, help="ngspice processes (default: usable cores)")
    arguments = parser.parse_args(argv)

    out = Path(arguments.out)
    try:
        peak, low = densities(arguments.sweep or out / "peak-ft.json")
        card = read_card(NX, CORNER, TEMP)
        biases = operate([Bias("peak", peak), Bias("low edge", low)], arguments.work, arguments.workers)
    except (SimError, CardError, pdk.KitError, FtError, BandError) as error:
        print(f"hbt_model: {error}", file=sys.stderr)
        return 1

    table = [row for bias in biases for row in rows(bias, card)]
    out.mkdir(parents=True, exist_ok=True)
    (out / "hbt-model.md").write_text(note(biases, card, table))
    for row in table:
        print(f"{row.bias:9} {_quantity(row):18} hand {_shown(row, row.hand):>9} simulated "
              f"{_shown(row, row.simulated):>9} error {_error(row):>10} {'held' if row.held else 'MISS'}")
    for line in miss_lines(table):
        print(line)
    print(f"wrote {out / 'hbt-model.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
