import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from watl.measure import Crossing, MeasureError, input_p1db, mixer, soa, source_amplitude
from watl.sim import Deck, run

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "measure"
RF = 5.8e9
LO = 5.7e9
IF = RF - LO
STEP = 1e-12
LEVELS = ["-30", "-12", "-6", "-3", "0", "3"]

# Levels of the nets that the benches write, near the mixer's operating point
LEVEL = {"v(vdd)": 3.3, "v(ibias)": 1.95, "v(lob)": 1.9, "v(xdut.qb_p)": 1.89, "v(xdut.qb_n)": 1.89,
         "v(xdut.rf_p)": 1.14, "v(xdut.rf_n)": 1.14, "v(xdut.em_p)": 0.28, "v(xdut.em_n)": 0.28,
         "v(xdut.xg.x_p)": 1.02, "v(xdut.xg.x_n)": 1.02, "v(xdut.rb)": 1.15, "v(xdut.er)": 0.36,
         "v(xdut.ch)": 3.3, "v(xdut.cr)": 1.5, "v(xdut.tail)": 0.12}


def bench_columns(deck):
    """The vectors that a bench deck writes, from its wrdata line."""
    found = re.search(r"(?m)^\s*wrdata\s+\S+\s+(.*)$", (BENCHES / f"{deck}.sp").read_text())
    return found.group(1).split()


def window():
    """The last 10 ns of a run on the benches' 1 ps grid, with the closing sample."""
    return 20e-9 + np.arange(10001) * STEP


def output_gain(if_amplitude, prf):
    return 20 * math.log10(if_amplitude / (source_amplitude(prf) / 2))


def columns(deck="mixconv", if_amplitude=0.01, lo_amplitude=0.002, offset=0.0, idd=6.5e-3, **levels):
    """A record of a bench's columns with known tones at the differential output."""
    time = window()
    difference = (offset + if_amplitude * np.cos(2 * math.pi * IF * time + 0.3)
                  + lo_amplitude * np.cos(2 * math.pi * LO * time) + 0.004 * np.cos(2 * math.pi * 3 * LO * time))
    table = {"time": time}
    for name in bench_columns(deck):
        table[name] = np.full(time.size, levels.get(name, LEVEL.get(name, 1.0)))
    table["v(out_p)"] = 2.0 + difference / 2
    table["v(out_n)"] = 2.0 - difference / 2
    table["i(vidd)"] = idd + 1e-4 * np.cos(2 * math.pi * 2 * LO * time)
    return table


def write_record(path, table):
    """As wrdata writes it with wr_vecnames and wr_singlescale."""
    header = " ".join(f"{name:<18}" for name in table)
    np.savetxt(path, np.column_stack(list(table.values())), fmt="% .10e", header=header, comments="")


def run_sp(deck="mixconv", **parameters):
    """A bench deck as signoff runs it: corner header, the deck, then its .param vdd."""
    title, _, body = (BENCHES / f"{deck}.sp").read_text().partition("\n")
    changed = "".join(f".param {name} = {value}\n" for name, value in parameters.items())
    return f"* run at tt, 3.3 V, 27 C\n.param vdd=3.3\n.include cells.spice\n{body}{changed}.param vdd=3.3\n"


def mixconv_folder(tmp_path, **arguments):
    (tmp_path / "run.sp").write_text(run_sp())
    write_record(tmp_path / "mixconv.txt", columns(**arguments))
    return tmp_path


def mixp1db_folder(tmp_path, gains, levels=LEVELS, largest_rb=1.0):
    (tmp_path / "run.sp").write_text(run_sp("mixp1db"))
    (tmp_path / "mixp1db_steps.txt").write_text(" ".join(levels) + "\n")
    for word, gain in zip(levels, gains):
        amplitude = 10 ** (gain / 20) * source_amplitude(float(word)) / 2
        rb = largest_rb if word == levels[-1] else 0.5
        table = columns("mixp1db", if_amplitude=amplitude, **{"v(xdut.rb)": rb})
        write_record(tmp_path / f"mixp1db_{word}.txt", table)
    return tmp_path


# CONVERSION WINDOW

@pytest.mark.parametrize("gain", [-3.0, 2.5, 12.0])
def test_known_tone_gives_the_known_gain(gain):
    amplitude = 10 ** (gain / 20) * source_amplitude(-30) / 2
    figures = mixer.conversion(columns(if_amplitude=amplitude), -30, RF, LO)
    assert figures["gain_db"] == pytest.approx(gain, abs=1e-3)


@pytest.mark.parametrize("offset", [-3e-3, 3e-3])
def test_dc_lo_and_supply_figures(offset):
    figures = mixer.conversion(columns(if_amplitude=0.01, lo_amplitude=0.002, offset=offset, idd=6.5e-3),
                               -30, RF, LO)
    assert figures["vout_dc_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["lo_ift_dbc"] == pytest.approx(20 * math.log10(0.2), abs=1e-6)
    assert figures["idd_ma"] == pytest.approx(6.5, abs=1e-9)


def test_figures_of_a_run_folder(tmp_path):
    folder = mixconv_folder(tmp_path, if_amplitude=0.0134, **{"v(xdut.rb)": 1.2})
    figures, notes = mixer.mixconv(folder)
    assert list(figures)[:7] == ["gain_db", "lo_ift_dbc", "vout_dc_mv", "idd_ma", "vce_max", "vbe_max", "veb_max"]
    assert figures["gain_db"] == pytest.approx(output_gain(0.0134, -30), abs=1e-3)
    # xqh: collector on ch at 3.3 V, emitter on rb
    assert figures["vce_xqh"] == pytest.approx(2.1)
    assert figures["vce_max"] == pytest.approx(2.1)
    assert "vce_xg_xq3" in figures and "veb_xg_xqdum" in figures
    assert notes[0].startswith("vce: 2.1000 V at xqh, over 1.6 V")


def test_the_benches_write_every_device_net_of_the_mixer():
    for deck in ("mixconv", "mixp1db"):
        table = columns(deck)
        found = soa.device_voltages(table, run_sp(deck), "mixer")
        assert {figure.device.path for figure in found} >= {"xg.xq1", "xg.xq3", "xg.xq6", "xqh", "xqr"}


# DECK PARAMETERS

def test_parameters_take_the_last_definition_and_spice_suffixes():
    deck = "title\n.param frf = 5.8g flo=1\n.param flo = 5.7G\n.param ibias = 100u  prf=-30\n+ step=1meg\n"
    assert mixer.parameters(deck, ["frf", "flo", "prf", "ibias", "step"]) == {
        "frf": 5.8e9, "flo": 5.7e9, "prf": -30.0, "ibias": pytest.approx(1e-4), "step": 1e6}


@pytest.mark.parametrize("deck, message", [
    ("title\n.param frf = 5.8g\n", r"^deck: no \.param flo"),
    ("title\n.param flo = {frf - 100meg}\n", r"^deck: \.param flo = \{frf - 100meg\} is not a plain number"),
    ("title\n.param flo = fast\n", r"^deck: \.param flo = fast is not a plain number"),
])
def test_a_missing_or_unreadable_parameter_fails(deck, message):
    with pytest.raises(MeasureError, match=message):
        mixer.parameters(deck, ["flo"])


def test_a_missing_deck_fails(tmp_path):
    write_record(tmp_path / "mixconv.txt", columns())
    with pytest.raises(MeasureError, match=r"^deck: can't read .*run.sp"):
        mixer.mixconv(tmp_path)


# REFUSED RECORDS

@pytest.mark.parametrize("name, message", [
    ("i(vidd)", r"^mixconv.txt: no column i\(vidd\)"),
    ("v(out_n)", r"^mixconv.txt: no column v\(out_n\)"),
    ("v(xdut.xg.x_p)", r"^xg.xq1: no column for its c net xg.x_p"),
])
def test_a_record_missing_a_column_fails(tmp_path, name, message):
    table = columns()
    del table[name]
    (tmp_path / "run.sp").write_text(run_sp())
    write_record(tmp_path / "mixconv.txt", table)
    with pytest.raises(MeasureError, match=message):
        mixer.mixconv(tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines.__setitem__(500, lines[500].replace("e", "x", 1)), r"unreadable value"),
    (lambda lines: lines.__setitem__(500, lines[500].rsplit(" ", 1)[0]), r"rows do not match the header"),
    (lambda lines: lines.__setitem__(500, lines[500].replace(lines[500].split()[0], "nan", 1)),
     r"a value is not finite"),
    (lambda lines: lines.__delitem__(slice(1, None)), r"no data rows"),
])
def test_a_garbled_record_fails(tmp_path, edit, message):
    folder = mixconv_folder(tmp_path)
    lines = (folder / "mixconv.txt").read_text().splitlines()
    edit(lines)
    (folder / "mixconv.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=r"^record: .*mixconv.txt: " + message):
        mixer.mixconv(folder)


def test_a_coarse_grid_is_refused():
    table = {name: values[::50] for name, values in columns().items()}
    with pytest.raises(MeasureError, match=r"^fmax: .* the grid gives 200"):
        mixer.conversion(table, -30, RF, LO)


# COMPRESSION

def test_p1db_between_the_bracketing_steps(tmp_path):
    gains = [2.6, 2.58, 2.5, 2.3, 2.0, 0.9]
    figures, _ = mixer.mixp1db(mixp1db_folder(tmp_path, gains))
    assert figures["ip1db_dbm"] == pytest.approx(3 * 0.4 / 1.1, abs=1e-3)
    assert figures["ip1db_dbm"] == pytest.approx(input_p1db([float(word) for word in LEVELS], gains).value, abs=1e-3)
    assert [figures[f"gain_{index}_db"] for index in range(1, 7)] == pytest.approx(gains, abs=1e-3)


def test_device_voltages_come_from_the_largest_step_only(tmp_path):
    # The other steps hold rb at 0.5 V, which would give xqh 2.8 V.
    figures, _ = mixer.mixp1db(mixp1db_folder(tmp_path, [2.6, 2.5, 2.4, 2.3, 2.0, 0.9], largest_rb=1.3))
    assert figures["vce_xqh"] == pytest.approx(2.0)
    assert figures["vce_max"] == pytest.approx(2.0)


def test_no_compressed_step_prints_the_highest_step(tmp_path):
    figures, _ = mixer.mixp1db(mixp1db_folder(tmp_path, [2.6, 2.6, 2.5, 2.3, 2.0, 1.65]))
    assert figures["ip1db_dbm"] == pytest.approx(3.0)


def test_lowest_step_already_compressed_fails():
    point = input_p1db([-30.0, -12.0], [1.5, 1.0], small_signal_db=2.6)
    assert point == Crossing(-30.0, "below", 0)
    with pytest.raises(MeasureError, match=r"^ip1db_dbm: the lowest step, -30 dBm, is already compressed by 1 dB"):
        mixer.p1db_figure(point)
    assert mixer.p1db_figure(Crossing(3.0, "above")) == 3.0
    assert mixer.p1db_figure(Crossing(1.2, "at", 5)) == 1.2


@pytest.mark.parametrize("steps, message", [
    ("", r"^steps: mixp1db_steps.txt is empty"),
    ("-30 -12 x\n", r"^steps: 'x' in mixp1db_steps.txt is not a level in dBm"),
    ("-30 -12 -7\n", r"^record: .*mixp1db_-7.txt: no such file"),
    ("-12 -30\n", r"^powers_dbm: -30 at index 1 does not rise above -12"),
])
def test_unreadable_steps_fail(tmp_path, steps, message):
    folder = mixp1db_folder(tmp_path, [2.6, 2.6, 2.5, 2.3, 2.0, 0.9])
    (folder / "mixp1db_steps.txt").write_text(steps)
    with pytest.raises(MeasureError, match=message):
        mixer.mixp1db(folder)


def test_a_missing_steps_file_fails(tmp_path):
    folder = mixp1db_folder(tmp_path, [2.6, 2.6, 2.5, 2.3, 2.0, 0.9])
    (folder / "mixp1db_steps.txt").unlink()
    with pytest.raises(MeasureError, match=r"^steps: can't read"):
        mixer.mixp1db(folder)


# POST SCRIPTS

def post(script, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(BENCHES / "post" / f"{script}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_every_figure_as_name_equals_number(tmp_path):
    done = post("mixconv", mixconv_folder(tmp_path, if_amplitude=0.0134))
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(output_gain(0.0134, -30), abs=1e-3)
    assert {"lo_ift_dbc", "vout_dc_mv", "idd_ma", "vce_max", "vbe_max", "veb_max", "vce_xg_xq3"} <= set(figures)


def test_post_that_fails_exits_non_zero_with_one_line(tmp_path):
    folder = mixconv_folder(tmp_path)
    lines = (folder / "mixconv.txt").read_text().splitlines()
    lines[77] = lines[77] + " 1.0"
    (folder / "mixconv.txt").write_text("\n".join(lines) + "\n")
    done = post("mixconv", folder)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "rows do not match the header" in done.stderr

    done = post("mixconv", None)
    assert done.returncode == 1 and done.stderr.strip() == "error: SIGNOFF_DIR: not set"


def test_p1db_post_fails_when_a_step_is_missing(tmp_path):
    folder = mixp1db_folder(tmp_path, [2.6, 2.6, 2.5, 2.3, 2.0, 0.9])
    done = post("mixp1db", folder)
    assert done.returncode == 0, done.stderr
    assert "ip1db_dbm = " in done.stdout
    (folder / "mixp1db_0.txt").unlink()
    done = post("mixp1db", folder)
    assert done.returncode == 1 and "mixp1db_0.txt: no such file" in done.stderr


# SECOND SIMULATION

def test_mixconv_bench_on_an_ideal_multiplier(tmp_path):
    title, _, body = (BENCHES / "mixconv.sp").read_text().partition("\n")
    model = (CASES / "ideal_mixer.spice").read_text()
    deck = f"{title}\n.param vdd=3.3\n{model}\n{body}"
    run(Deck("mixconv", deck), tmp_path)
    (tmp_path / "run.sp").write_text(deck)
    figures, _ = mixer.mixconv(tmp_path)

    # The 100 Ohm across the LO pins halves the open-circuit LO, and the 50 Ohm at rf_in halves Vs.
    # k (Vs / 2) cos(w_rf t) A_lo cos(w_lo t) leaves k A_lo Vs / 4 at the IF, so the gain is k A_lo / 2.
    known = mixer.parameters(deck, ["mix_k", "mix_leak", "mix_offset", "mix_rsupply", "plo", "prf"])
    lo = math.sqrt(8 * 100 * 1e-3 * 10 ** (known["plo"] / 10)) / 2
    assert lo == pytest.approx(0.4472, abs=1e-4)
    expected = 20 * math.log10(known["mix_k"] * lo / 2)
    # The bench keeps ngspice's default reltol, which leaves about 0.01 dB of Newton error on the product.
    assert figures["gain_db"] == pytest.approx(expected, abs=0.05)
    leak = 20 * math.log10(4 * known["mix_leak"] / (known["mix_k"] * source_amplitude(known["prf"])))
    assert figures["lo_ift_dbc"] == pytest.approx(leak, abs=0.05)
    assert figures["vout_dc_mv"] == pytest.approx(abs(known["mix_offset"]) * 1e3, rel=1e-3)
    assert figures["idd_ma"] == pytest.approx(3.3 / known["mix_rsupply"] * 1e3, rel=1e-4)
