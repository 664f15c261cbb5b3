import math
import os
import re
import sys
from pathlib import Path

from watl.sim.runner import SimError, read_wrdata

from . import soa
from .compression import input_p1db
from .fourier import Spectrum
from .gain import conversion_gain_db, source_amplitude
from .inputs import MeasureError, series

CELL = "mixer"
DECK = "run.sp"             # the deck as signoff ran it

# The differential output carries the LO's odd harmonics. Above 200 GHz (the 35th lies at 199.5 GHz) they
# stay 65 dB or more under the IF tone at every P1dB step at typ, on a 1 ps grid. A 2 ps grid resolves
# 200 GHz, and a grid of 4000 points or fewer per window is refused.
FMAX = 200e9                # Hz

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)


# DECK

def spice_number(word):
    found = SPICE_NUMBER.fullmatch(word.strip())
    if not found:
        raise ValueError(word)
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def parameters(deck, names):
    """Plain-number .param values of a deck, the last definition of each winning as in ngspice."""
    text = {}
    for line in deck.replace("\n+", " ").splitlines():
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            body = line.split(None, 1)[1]
            for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", body):
                text[key.lower()] = value
    values = {}
    for name in names:
        if name.lower() not in text:
            raise MeasureError(f"deck: no .param {name}")
        try:
            values[name] = spice_number(text[name.lower()])
        except ValueError:
            raise MeasureError(f"deck: .param {name} = {text[name.lower()]} is not a plain number") from None
    return values


def read_deck(folder):
    path = Path(folder) / DECK
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"deck: can't read {path} ({error})") from None


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR: not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR: no folder {folder}")
    return Path(folder)


# RECORDS

def read_record(path):
    try:
        table = read_wrdata(path)
    except SimError as error:
        raise MeasureError(f"record: {error}") from None
    return {key.lower(): value for key, value in table.items()}


def column(table, name, where="record"):
    if name not in table:
        raise MeasureError(f"{where}: no column {name}")
    return series(name, table[name])


def read_steps(path):
    """The RF levels of a stepped run as the deck echoed them: the words for the file names, and dBm."""
    path = Path(path)
    try:
        words = path.read_text().split()
    except OSError as error:
        raise MeasureError(f"steps: can't read {path} ({error})") from None
    if not words:
        raise MeasureError(f"steps: {path.name} is empty")
    levels = []
    for word in words:
        try:
            level = float(word)
        except ValueError:
            raise MeasureError(f"steps: {word!r} in {path.name} is not a level in dBm") from None
        if not math.isfinite(level):
            raise MeasureError(f"steps: {word!r} in {path.name} is not finite")
        levels.append((word, level))
    return levels


# FIGURES

def _output(table, where):
    time = column(table, "time", where)
    difference = column(table, "v(out_p)", where) - column(table, "v(out_n)", where)
    return time, Spectrum(time, difference, FMAX)


def gain_db(table, prf, frf, flo, where="record"):
    """Conversion gain to the differential output, referred to the available RF power prf in dBm."""
    _, output = _output(table, where)
    return conversion_gain_db(output.amplitude(abs(frf - flo)), source_amplitude(prf))


def conversion(table, prf, frf, flo, where="record"):
    """gain_db, lo_ift_dbc, vout_dc_mv and idd_ma of one window.

    lo_ift_dbc is the differential output at the LO over the IF tone, and -inf for an exactly zero LO
    tone. idd_ma is the mean of i(vidd), the current into the mixer's vdd pin.
    """
    time, output = _output(table, where)
    supply = Spectrum(time, column(table, "i(vidd)", where), FMAX)
    intermediate = output.amplitude(abs(frf - flo))
    feedthrough = output.amplitude(flo)
    return {
        "gain_db": conversion_gain_db(intermediate, source_amplitude(prf)),
        "lo_ift_dbc": 20 * math.log10(feedthrough / intermediate) if feedthrough > 0 else -math.inf,
        "vout_dc_mv": abs(output.dc) * 1e3,
        "idd_ma": supply.dc * 1e3,
    }


def mixconv(folder, record="mixconv.txt"):
    """Every figure of one mixconv run: the conversion window, then the device voltages over it."""
    folder = Path(folder)
    deck = read_deck(folder)
    sources = parameters(deck, ("prf", "frf", "flo"))
    table = read_record(folder / record)
    figures = conversion(table, sources["prf"], sources["frf"], sources["flo"], record)
    found = soa.device_voltages(table, deck, CELL)
    return figures | soa.printed(found), soa.report(found)


def p1db_figure(point):
    """The figure printed for a compression point found by input_p1db, held to a minimum.

    When no step has compressed by 1 dB, the highest step is printed. The true point lies above it, so
    the figure is conservative against a minimum. When the lowest step has already compressed, the point
    is known only to lie at or below that step, which no minimum can accept, so the run fails. With the
    first step's gain as the small-signal gain, as mixp1db takes it, that case needs a gain that drops
    by 1 dB from the first step to itself and so cannot arise, but a reference given otherwise can give it.
    """
    if point.side == "below":
        raise MeasureError(f"ip1db_dbm: the lowest step, {point.value:g} dBm, is already compressed by 1 dB, "
                           f"so the point lies at or below it")
    return point.value


def mixp1db(folder, steps="mixp1db_steps.txt"):
    """ip1db_dbm and the gain of every step of one mixp1db run, then the device voltages of the largest step.

    The small-signal gain is the first step's. p1db_figure says what a bound prints.
    """
    folder = Path(folder)
    deck = read_deck(folder)
    sources = parameters(deck, ("frf", "flo"))
    levels = read_steps(folder / steps)
    gains, table = [], None
    for word, level in levels:
        record = f"mixp1db_{word}.txt"
        table = read_record(folder / record)
        gains.append(gain_db(table, level, sources["frf"], sources["flo"], record))
    figures = {"ip1db_dbm": p1db_figure(input_p1db([level for _, level in levels], gains))}
    figures.update((f"gain_{index}_db", gain) for index, gain in enumerate(gains, start=1))
    found = soa.device_voltages(table, deck, CELL)
    return figures | soa.printed(found), soa.report(found)


def main(measure):
    """Prints a post script's figures as name = value; a refusal prints one line and exits with 1."""
    try:
        figures, notes = measure(run_folder())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"error: {name} is {value}", file=sys.stderr)
            return 1
    for note in notes:
        print(note, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
