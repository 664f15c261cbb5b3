import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from watl.measure import MeasureError, startup
from watl.measure.mixer import read_record

CASES = ROOT / "tests" / "cases" / "startup"
CELLS = CASES / "cells"
TYP = {"SIGNOFF_CORNER": "typ", "SIGNOFF_TEMP": "27"}
EDGE = 1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(100)      # V_T ln(100) at 27 C

FIGURES = ["iref_first_pct", "iref_err_pct", "tail_err_pct", "iref_settle_ns", "tail_settle_ns", "vce_on_max",
           "vcb_off_max", "veb_max", "vg_max", "vds_max", "settled_vce_max", "settled_vbe_max", "settled_veb_max",
           "settled_vds_max", "settled_vgs_max", "settled_vgd_max"]

# A bias cell and a mixer of a few devices, placed as XB and Xdut as in the startup bench
BIAS = """\
.subckt bias ibias lob vdd vss
XQ1 c1 b1 vss vss npn13G2 Nx=1 m=1
XQ2 c2 b2 vss vss npn13G2 Nx=1 m=1
XM1 d1 g1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM2 d2 g2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1 m=1
XR1 vdd d1 vss rppd w=0.5u l=5u b=0 m=1
.ends bias
"""
MIXER = """\
.subckt mixer ibias lob vdd vss
XQ3 lob lob tail vss npn13G2 Nx=1 m=1
XRT tail vss vss rppd w=10u l=1.27u b=0 m=2
.ends mixer
"""
DECK = """\
startup: a few devices in place of the bias cell and the mixer
XB ibias lob vdd 0 bias
Xdut ibias_i out_p vdd 0 mixer
Vib ibias ibias_i 0
.end
"""
IBIAS = 100e-6
TAIL = 0.1
LEVELS = {"i(vib)": IBIAS, "v(vdd)": 3.3, "v(xdut.tail)": TAIL, "v(out_p)": 0.9, "v(xb.c1)": 1.0, "v(xb.b1)": 0.8,
          "v(xb.c2)": 1.0, "v(xb.b2)": 0.8, "v(xb.d1)": 1.0, "v(xb.g1)": 1.0, "v(xb.d2)": 2.0, "v(xb.g2)": 2.0}
# A few samples at the start, then the settled window; a device steps away from its level at row 1.
SHORT = np.array([0, 1e-9, 2e-9, 3e-9, 10e-6, 11e-6, 12e-6])


def write_record(path, table):
    """As wrdata writes it with wr_vecnames and wr_singlescale."""
    header = " ".join(f"{name:<18}" for name in table)
    np.savetxt(path, np.column_stack(list(table.values())), fmt="% .12e", header=header, comments="")


def stub_table(time=SHORT, tramp=0.0, **columns):
    """A record of the stub cells at their levels; a short name (c1) is a net of the bias stub."""
    table = {"time": np.asarray(time, dtype=float), "v(tr)": np.full(len(time), tramp)}
    for name, level in LEVELS.items():
        table[name] = np.full(len(time), level)
    table["i(vib)"][0] = 0.0
    for name, values in columns.items():
        table[f"v(xb.{name})" if name[0] in "bcdg" else name] = np.asarray(values, dtype=float)
    return table


def step(level, at_row_1, size=SHORT.size):
    values = np.full(size, level)
    values[1] = at_row_1
    return values


def clean_table(folder, ibias_ua=IBIAS * 1e6, tail_v=TAIL, corner="typ"):
    path = folder / "clean.csv"
    path.write_text(f"# written by the test\ncorner,ibias_ua,tail_v\n{corner},{float(ibias_ua)!r},{float(tail_v)!r}\n")
    return path


def stub_folder(tmp_path, table=None, bias=BIAS, log="No. of Data Rows : 7\n"):
    cells = tmp_path / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    (cells / "bias.spice").write_text(bias)
    (cells / "mixer.spice").write_text(MIXER)
    run = tmp_path / "run"
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text(DECK)
    (run / "run.log").write_text(log)
    write_record(run / "startup.txt", stub_table() if table is None else table)
    return run


def measure_stub(tmp_path, table=None, environ=TYP, **arguments):
    run = stub_folder(tmp_path, table, **arguments)
    return startup.startup(run, clean_table(tmp_path), environ, tmp_path / "cells")


@pytest.fixture
def clean(tmp_path):
    """The clean design's figures at typ, as the settling case's own run printed them."""
    values = startup.operating_point(CASES / "settles" / "run.log")
    return clean_table(tmp_path, values["op_ibias_ua"], values["op_tail_v"])


def measure_case(folder, clean, schematics=CELLS):
    return startup.startup(folder, clean, TYP, schematics)


def copy_case(case, tmp_path, log=None):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    if log is not None:
        shutil.copy(log, folder / "run.log")
    return folder


# RECORDED RUNS

def test_the_clean_design_settles_from_the_dead_state(clean):
    figures, notes = measure_case(CASES / "settles", clean)
    assert list(figures) == FIGURES
    assert figures["iref_first_pct"] < 1e-3
    assert figures["iref_err_pct"] < 1e-3 and figures["tail_err_pct"] < 1e-3
    assert figures["iref_settle_ns"] == pytest.approx(1010.66, abs=0.1)
    assert figures["tail_settle_ns"] == pytest.approx(1010.66, abs=0.1)
    assert figures["settled_vce_max"] < 1.6 and figures["settled_vbe_max"] < 1.6
    assert any(note.startswith("xb.xms2 vds: ") and "judged by V_DS supply" in note for note in notes)


def test_a_reference_without_start_up_stays_dead(clean, tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CELLS, cells)
    bias = cells / "bias.spice"
    bias.write_text("".join(line for line in bias.read_text().splitlines(True) if not line.startswith(("XMS", "XMCS"))))
    figures, notes = measure_case(CASES / "dead", clean, cells)
    assert figures["iref_first_pct"] < 1e-3
    assert figures["iref_err_pct"] == pytest.approx(100, abs=0.01)
    assert figures["tail_err_pct"] > 99
    assert "iref_settle_ns" not in figures and "tail_settle_ns" not in figures
    assert "iref_settle_ns: never settled, the last sample lies 100 % from the clean figure" in notes
    assert {"vce_on_max", "veb_max", "vg_max", "vds_max", "settled_vds_max"} <= set(figures)


@pytest.mark.parametrize("error, settles", [(1.05, False), (0.95, True)])
@pytest.mark.parametrize("name", ["iref", "tail"])
def test_a_run_just_outside_the_band_is_printed_over_1_percent(tmp_path, name, error, settles):
    table = startup.spice_names(read_record(CASES / "settles" / "startup.txt"))
    window = table["time"] >= startup.SETTLED_AFTER
    values = startup.operating_point(CASES / "settles" / "run.log")
    ibias, tail = values["op_ibias_ua"], values["op_tail_v"]
    # Every settled value lies above the clean figure, so the largest of them sets the error.
    if name == "iref":
        ibias = table["i(vib)"][window].max() * 1e6 / (1 + error / 100)
    else:
        tail = table["v(xdut.tail)"][window].max() / (1 + error / 100)
    figures, notes = measure_case(CASES / "settles", clean_table(tmp_path, ibias, tail))
    assert figures[f"{name}_err_pct"] == pytest.approx(error, abs=1e-4)
    assert (f"{name}_settle_ns" in figures) == settles
    assert any(note.startswith(f"{name}_settle_ns: never settled") for note in notes) != settles


def test_a_truncated_record_fails(clean, tmp_path):
    folder = copy_case("settles", tmp_path)
    table = read_record(folder / "startup.txt")
    kept = table["time"] < 10.9e-6
    write_record(folder / "startup.txt", {name: values[kept] for name, values in table.items()})
    with pytest.raises(MeasureError, match=r"^record: ends at 10\.\d+ us, before tramp \+ 11 us .* truncated"):
        measure_case(folder, clean)


def test_a_run_that_starts_awake_fails(clean):
    with pytest.raises(MeasureError, match=r"^iref_first_pct: 100 % of the clean ibias flows at the first sample"):
        measure_case(CASES / "awake", clean)


def test_an_initial_condition_on_a_missing_node_fails(clean, tmp_path):
    folder = copy_case("settles", tmp_path, log=CASES / "missing_node" / "run.log")
    with pytest.raises(MeasureError, match=r"^log: ngspice ignored an initial condition, so the run may start "
                                           r"awake \(Warning : IC on non-existent node - xb\.ndd, ignored\)"):
        measure_case(folder, clean)


def test_a_missing_log_fails(clean, tmp_path):
    folder = copy_case("settles", tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(MeasureError, match=r"^log: can't read .*run.log"):
        measure_case(folder, clean)


# SETTLING

@pytest.mark.parametrize("rising", [True, False])
def test_settle_time_of_a_first_order_step(rising):
    tau, grid = 50e-9, 0.1e-9
    time = np.arange(0, 2e-6, grid)
    approach = np.exp(-time / tau)
    values = IBIAS * (1 - approach if rising else 1 + approach)
    settled = startup.settle_time(time, values, IBIAS)
    assert tau * math.log(100) - grid < settled <= tau * math.log(100)


def test_settle_time_of_a_run(tmp_path):
    tau = 50e-9
    time = np.concatenate([np.arange(0, 1e-6, 0.5e-9), np.arange(1e-6, 13.01e-6, 50e-9)])
    table = stub_table(time, tramp=1e-6, **{"i(vib)": IBIAS * (1 - np.exp(-time / tau)),
                                             "v(xdut.tail)": TAIL * (1 - np.exp(-time / (2 * tau)))})
    figures, _ = measure_stub(tmp_path, table)
    assert 230.26 - 0.5 < figures["iref_settle_ns"] <= 230.26
    assert 460.52 - 0.5 < figures["tail_settle_ns"] <= 460.52
    assert figures["iref_err_pct"] < 1e-9


def test_a_run_that_never_settles_prints_no_settle_time(tmp_path):
    table = stub_table(**{"i(vib)": IBIAS * np.array([0, 0, 1, 1, 1, 1, 1.02])})
    figures, notes = measure_stub(tmp_path, table)
    assert "iref_settle_ns" not in figures and figures["tail_settle_ns"] == 0
    assert figures["iref_err_pct"] == pytest.approx(2)
    assert "iref_settle_ns: never settled, the last sample lies 2 % from the clean figure" in notes


def test_the_first_sample_holds_the_dead_state(tmp_path):
    table = stub_table(**{"i(vib)": IBIAS * np.array([0.0099, 1, 1, 1, 1, 1, 1])})
    figures, _ = measure_stub(tmp_path, table)
    assert figures["iref_first_pct"] == pytest.approx(0.99)

    table["i(vib)"] = np.array([0.01, 1, 1, 1, 1, 1, 1])
    settled = SHORT >= 10e-6
    with pytest.raises(MeasureError, match=r"^iref_first_pct: 1 % of the clean ibias flows at the first sample"):
        startup.currents(table, SHORT, settled, 1.0, TAIL, "v(xdut.tail)")


def test_columns_of_wrdata_all_take_their_plain_names():
    table = {"time": [0], "tr": [1], "vib#branch": [2], "xb.nd": [3], "v(xb.ng)": [4], "i(vdp1)": [5], "V(LOB)": [6]}
    named = startup.spice_names(table)
    assert named == {"time": [0], "v(tr)": [1], "i(vib)": [2], "v(xb.nd)": [3], "v(xb.ng)": [4], "i(vdp1)": [5],
                     "v(lob)": [6]}


def test_a_record_of_bare_vector_names_gives_the_same_figures(tmp_path):
    table = stub_table(c1=step(1.0, 1.5), g2=step(2.0, 0.2))
    plain = {"time" if name == "time" else name[2:-1] + ("#branch" if name[0] == "i" else ""): values
             for name, values in table.items()}
    assert "vib#branch" in plain and "xb.c1" in plain
    assert measure_stub(tmp_path / "plain", plain) == measure_stub(tmp_path / "named", table)


def test_time_above_a_level_is_interpolated():
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    assert startup.time_above(time, np.array([0.0, 2.0, 0.0, 0.0]), 1.0) == pytest.approx(1e-9)
    assert startup.time_above(time, np.array([2.0, 2.0, 0.5, 0.5]), 1.0) == pytest.approx(1e-9 + 2e-9 / 3)
    assert startup.time_above(time[:1], np.array([2.0]), 1.0) == 0


# DEVICE VOLTAGES

def note_for(notes, kind):
    return next(note for note in notes if note.startswith(f"{kind}: "))


@pytest.mark.parametrize("offset, conducting", [(1e-3, True), (-1e-3, False)])
def test_the_conducting_edge_lies_v_t_ln_100_below_the_settled_v_be(tmp_path, offset, conducting):
    base = 0.8 - EDGE + offset
    figures, notes = measure_stub(tmp_path, stub_table(b1=step(0.8, base), c1=step(1.0, 2.0)))
    if conducting:
        assert figures["vce_on_max"] == pytest.approx(2.0)
        assert "vcb_off_max" not in figures
        assert "vcb_off_max: no device has a sample that this rule judges" in notes
        assert any(note.startswith("xb.xq1 vce: 2.0000 V") and "judged by conducting V_CE" in note for note in notes)
    else:
        assert figures["vce_on_max"] == pytest.approx(1.0)
        assert figures["vcb_off_max"] == pytest.approx(2.0 - base)
        assert any(note.startswith("xb.xq1 vce: 2.0000 V, 0.8 ns above the settled 1.6 V") and
                   "judged by non-conducting V_CB" in note for note in notes)


@pytest.mark.parametrize("kind, value, columns", [
    ("vce_on", 1.6, lambda v: {"c1": step(1.0, v)}),
    ("vcb_off", 3.8, lambda v: {"b1": step(0.8, 0.3), "c1": step(1.0, 0.3 + v)}),
    ("veb", 1.0, lambda v: {"b1": step(0.8, -v)}),
    ("vg", 3.3, lambda v: {"g1": step(1.0, v)}),
    ("vds", 3.3, lambda v: {"d2": step(2.0, 3.3 - v)}),
])
@pytest.mark.parametrize("past, state", [(0.0, "within"), (5e-4, "over")])
def test_a_device_just_past_a_transient_limit_is_reported_over(tmp_path, kind, value, columns, past, state):
    figures, notes = measure_stub(tmp_path, stub_table(**columns(value + past)))
    assert figures[f"{kind}_max"] == pytest.approx(value + past, abs=1e-9)
    assert note_for(notes, kind).startswith(f"{kind}: {value + past:.4f} V at xb.")
    assert f", {state} {value:g} V (" in note_for(notes, kind)


@pytest.mark.parametrize("first, second, device", [(2.0, 2.5, "xb.xq2"), (2.5, 2.0, "xb.xq1")])
def test_the_largest_device_sets_each_transient_kind(tmp_path, first, second, device):
    figures, notes = measure_stub(tmp_path, stub_table(c1=step(1.0, first), c2=step(1.0, second),
                                                       g1=step(1.0, first + 1), g2=step(2.0, 3.3 - second - 1)))
    assert figures["vce_on_max"] == pytest.approx(2.5)
    assert note_for(notes, "vce_on").startswith(f"vce_on: 2.5000 V at {device},")
    assert figures["vg_max"] == pytest.approx(3.5)
    mos = device.replace("xq", "xm")
    assert note_for(notes, "vg").startswith(f"vg: 3.5000 V at {mos},")


@pytest.mark.parametrize("first, second, device", [(1.2, 1.3, "xb.xq2"), (1.3, 1.2, "xb.xq1")])
def test_the_largest_device_sets_each_settled_kind(tmp_path, first, second, device):
    settled = SHORT >= 10e-6
    figures, notes = measure_stub(tmp_path, stub_table(c1=np.where(settled, first, 1.0),
                                                       c2=np.where(settled, second, 1.0)))
    assert figures["settled_vce_max"] == pytest.approx(1.3)
    assert note_for(notes, "settled_vce").startswith(f"settled_vce: 1.3000 V at {device}, within 1.6 V")


def test_the_settled_window_leaves_out_the_start(tmp_path):
    figures, _ = measure_stub(tmp_path, stub_table(c1=step(1.0, 1.5), d1=step(1.0, 2.9)))
    assert figures["settled_vce_max"] == pytest.approx(1.0)
    assert figures["settled_vds_max"] == pytest.approx(1.3)
    assert figures["vce_on_max"] == pytest.approx(1.5) and figures["vds_max"] == pytest.approx(2.9)


def test_a_gate_voltage_over_the_card_is_judged_by_the_rating(tmp_path):
    _, notes = measure_stub(tmp_path, stub_table(g2=step(2.0, 0.1)))
    line = next(note for note in notes if note.startswith("xb.xm2 vgs: 3.2000 V"))
    assert "above the settled 3 V, judged by V_GS/V_GD rating at 3.2000 V, within 3.3 V" in line


@pytest.mark.parametrize("line, message", [
    ("XM1 d1 g1 vss vss sg13_hv_nmos w=1u l=0.55u ng=1 m=1",
     r"^xb\.xm1: sg13_hv_nmos with l=0\.55u is shorter than 0\.6 um, and no transient rule covers its gate"),
    ("XM1 d1 g1 vss vss sg13_hv_pmos w=1u l=0.45u ng=1 m=1",
     r"^xb\.xm1: sg13_hv_pmos with l=0\.45u is shorter than 0\.5 um"),
    ("XM1 d1 g1 vss vss sg13_hv_nmos w=1u ng=1 m=1", r"^xb\.xm1: the schematic gives no l"),
    ("XM1 d1 g1 vss vss sg13_hv_nmos w=1u l={lg} ng=1 m=1", r"^xb\.xm1: l=\{lg\} is not a plain number"),
])
def test_a_mos_without_a_rated_gate_length_fails(tmp_path, line, message):
    bias = BIAS.replace("XM1 d1 g1 vss vss sg13_hv_nmos w=1u l=0.6u ng=1 m=1", line)
    with pytest.raises(MeasureError, match=message):
        measure_stub(tmp_path, bias=bias)


def test_soa_devices_carry_their_instance_parameters(tmp_path):
    stub_folder(tmp_path)
    found = {device.path: device for device in startup.soa.devices("bias", tmp_path / "cells")}
    assert found["xm1"].parameters == {"w": "1u", "l": "0.6u", "ng": "1", "m": "1"}
    assert found["xq1"].parameters["nx"] == "1"


# REFUSED INPUTS

@pytest.mark.parametrize("edit, message", [
    (lambda run: (run / "startup.txt").unlink(), r"^record: .*startup.txt: no such file"),
    (lambda run: (run / "run.sp").unlink(), r"^deck: can't read"),
    (lambda run: (run / "run.sp").write_text(DECK.replace(" mixer\n", " mixer2\n")), r"^deck: no instance of mixer"),
    (lambda run: write_record(run / "startup.txt", stub_table(**{"v(tr)": [0, 0, 0, 1e-8, 0, 0, 0]})),
     r"^v\(tr\): not constant"),
    (lambda run: write_record(run / "startup.txt", stub_table(tramp=-1e-9)), r"^v\(tr\): tramp -1e-09 s is negative"),
    (lambda run: write_record(run / "startup.txt", {key: value for key, value in stub_table().items()
                                                     if key != "i(vib)"}), r"^record: no column i\(vib\)"),
    (lambda run: write_record(run / "startup.txt", stub_table(time=SHORT[[0, 2, 1, 3, 4, 5, 6]])),
     r"^time: 1e-09 s at row 2 falls back"),
    (lambda run: write_record(run / "startup.txt", {key: value[:4] for key, value in stub_table().items()}),
     r"^record: ends at 0\.003 us, before tramp \+ 11 us"),
])
def test_a_missing_or_garbled_run_fails(tmp_path, edit, message):
    run = stub_folder(tmp_path)
    edit(run)
    with pytest.raises(MeasureError, match=message):
        startup.startup(run, clean_table(tmp_path), TYP, tmp_path / "cells")


@pytest.mark.parametrize("environ, message", [
    ({"SIGNOFF_TEMP": "27"}, r"^SIGNOFF_CORNER: not set"),
    ({"SIGNOFF_CORNER": "typ"}, r"^SIGNOFF_TEMP: missing"),
    ({"SIGNOFF_CORNER": "typ", "SIGNOFF_TEMP": "warm"}, r"^SIGNOFF_TEMP: 'warm' is not a number"),
    ({"SIGNOFF_CORNER": "slow_cold", "SIGNOFF_TEMP": "-40"}, r"^clean table clean.csv: no row for corner slow_cold"),
])
def test_a_missing_or_garbled_variable_fails(tmp_path, environ, message):
    with pytest.raises(MeasureError, match=message):
        measure_stub(tmp_path, environ=environ)


@pytest.mark.parametrize("text, message", [
    ("corner,ibias_ua,tail_v\ntyp,100,abc\n", r"^clean table t.csv: typ tail_v: 'abc' is not a number"),
    ("corner,ibias_ua,tail_v\ntyp,100\n", r"^clean table t.csv: 'typ,100' does not hold three fields"),
    ("corner,ibias_ua,tail_v\ntyp,-100,0.1\n", r"^clean table t.csv: typ ibias_ua: -100 is not positive"),
    ("corner,ibias,tail\ntyp,100,0.1\n", r"^clean table t.csv: the first line that is not a comment must be"),
    ("# only a comment\n", r"^clean table t.csv: the first line that is not a comment must be"),
    ("corner,ibias_ua,tail_v\ntyp,100,0.1\ntyp,101,0.1\n", r"^clean table t.csv: two rows for typ"),
    ("corner,ibias_ua,tail_v\nslow_cold,100,0.1\n", r"^clean table t.csv: no row for corner typ"),
])
def test_a_garbled_clean_table_fails(tmp_path, text, message):
    (tmp_path / "t.csv").write_text(text)
    with pytest.raises(MeasureError, match=message):
        startup.clean_figures("typ", tmp_path / "t.csv")
    with pytest.raises(MeasureError, match=r"^clean table none.csv: can't read"):
        startup.clean_figures("typ", tmp_path / "none.csv")


# CLEAN TABLE

def corner_logs(folder, skip=()):
    for index, corner in enumerate(startup.CORNERS):
        if corner in skip:
            continue
        run = folder / f"{corner}_tramp_0"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"No. of Data Rows : 1\nop_ibias_ua = {80 + index}.5\nop_tail_v = 0.1{index}\n")


def test_the_clean_table_is_written_from_each_corner(tmp_path):
    corner_logs(tmp_path / "runs")
    text = startup.write_clean(tmp_path / "runs", tmp_path / "clean.csv")
    assert text.startswith("# Generated by 'python -m watl.measure.startup clean ")
    assert "Do not edit by hand." in text.splitlines()[0]
    for index, corner in enumerate(startup.CORNERS):
        ibias, tail = startup.clean_figures(corner, tmp_path / "clean.csv")
        assert ibias == pytest.approx((80.5 + index) * 1e-6) and tail == pytest.approx(0.1 + index / 100)


def test_a_corner_without_its_operating_point_fails(tmp_path):
    corner_logs(tmp_path / "runs", skip=("fast_hot",))
    with pytest.raises(MeasureError, match=r"^log: can't read .*fast_hot_tramp_0/run.log"):
        startup.write_clean(tmp_path / "runs", tmp_path / "clean.csv")
    (tmp_path / "runs" / "fast_hot_tramp_0").mkdir()
    (tmp_path / "runs" / "fast_hot_tramp_0" / "run.log").write_text("op_ibias_ua = 90\n")
    with pytest.raises(MeasureError, match=r"^log: .* holds 0 lines op_tail_v = \.\.\., one is needed"):
        startup.write_clean(tmp_path / "runs", tmp_path / "clean.csv")
    assert not (tmp_path / "clean.csv").exists()


def test_the_committed_clean_table_holds_every_corner():
    assert startup.CLEAN.read_text().startswith("# Generated by 'python -m watl.measure.startup clean ")
    for corner in startup.CORNERS:
        ibias, tail = startup.clean_figures(corner)
        assert 50e-6 < ibias < 150e-6 and 0.05 < tail < 0.2


# SCRIPTS

def python(arguments, folder=None, environ=TYP):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def test_the_clean_command_writes_the_table(tmp_path):
    corner_logs(tmp_path / "runs")
    done = python(["-m", "watl.measure.startup", "clean", str(tmp_path / "runs"), str(tmp_path / "clean.csv")])
    assert done.returncode == 0, done.stderr
    assert startup.clean_figures("fast_hot", tmp_path / "clean.csv")[0] == pytest.approx(84.5e-6)
    assert python(["-m", "watl.measure.startup", "clean"]).returncode == 2


def test_post_prints_every_figure_or_fails_with_one_line(tmp_path):
    done = python([str(ROOT / "benches" / "post" / "startup.py")], CASES / "settles")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(figures) == FIGURES

    folder = copy_case("settles", tmp_path, log=CASES / "missing_node" / "run.log")
    done = python([str(ROOT / "benches" / "post" / "startup.py")], folder)
    assert done.returncode == 1 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and "IC on non-existent node" in done.stderr
