import cmath
import math

import pytest

from watl.hand import hbt_model as model
from watl.hand.card import read_card
from watl.hand.hbt_model import Device, Row, SimError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "hbt_model"
BOLTZMANN_OVER_Q = 8.617333e-5     # V/K


# FINITE DIFFERENCE

def test_central_difference_of_an_exponential():
    thermal = 0.0258
    voltage = [0.85 - model.STEP_V, 0.85, 0.85 + model.STEP_V]
    current = [1e-15 * math.exp(value / thermal) for value in voltage]
    assert model.central_difference(voltage, current) == pytest.approx(current[1] / thermal, rel=0.01)


def test_central_difference_refuses_bad_points():
    with pytest.raises(SimError):
        model.central_difference([1, 2], [1, 2])
    with pytest.raises(SimError):
        model.central_difference([1, 3, 2], [1, 2, 3])
    with pytest.raises(SimError):
        model.central_difference([1, 2, 3], [1, math.nan, 3])


def test_terminal_gm_of_a_diode_with_series_resistance(tmp_path):
    emission, series = 1.2, 10.0
    device = Device(".subckt dut c b e\nD1 b x dio\nVs x e 0\nF1 c e Vs 1\n"
                    f".model dio d is=1e-15 n={emission} rs={series}\n.ends dut", "X1 c b {e} dut", "diode")
    result = model.run_many([model.gm_deck("gm-diode", device, 1.5, 0.8)], tmp_path, workers=1)[0]
    gm, current = model.read_gm(result)
    thermal = BOLTZMANN_OVER_Q * (model.TEMP + 273.15)
    assert current > 1e-5
    assert gm == pytest.approx(1 / (emission * thermal / current + series), rel=0.01)


# PAPER EQUATIONS

def test_eq8_input_impedance_is_capacitive():
    z_in = model.input_impedance(20.0, 5.0, 0.1, 200e9, 10e9)
    assert z_in == pytest.approx(25 - 200j)
    assert z_in.imag < 0


def test_eq9_current_gain_phase():
    a_i = model.current_gain(200e9, 10e9)
    assert abs(a_i) == pytest.approx(20)
    assert math.degrees(cmath.phase(a_i)) == pytest.approx(90)
    assert math.degrees(cmath.phase(-a_i)) == pytest.approx(-90)


def test_eq11_stage_gain():
    gain = model.stage_gain(400.0, 50.0, 200e9, 10e9)
    assert gain == pytest.approx(800)
    assert 10 * math.log10(gain) == pytest.approx(29.03, abs=0.01)


def test_rpi_extension():
    z_in = model.input_impedance_rpi(20.0, 5.0, 0.1, 100e9, 10e9, 100)
    assert z_in == pytest.approx(25 + 1000 / (1 + 10j))
    assert model.current_gain_rpi(100e9, 10e9, 100) == pytest.approx(-100 / (1 + 10j))
    assert model.input_impedance_rpi(20.0, 5.0, 0.1, 200e9, 10e9, 1e12) == \
        pytest.approx(model.input_impedance(20.0, 5.0, 0.1, 200e9, 10e9))
    assert model.current_gain_rpi(200e9, 10e9, 1e12) == pytest.approx(model.current_gain(200e9, 10e9))


# MISS LOGIC

@pytest.mark.parametrize("hand, simulated, kind, held", [
    (119.9, 100.0, "relative", True),
    (120.1, 100.0, "relative", False),
    (80.1, 100.0, "relative", True),
    (79.9, 100.0, "relative", False),
    (-119.9, -100.0, "relative", True),
    (-120.1, -100.0, "relative", False),
    (100 * 10 ** 0.099, 100.0, "db", True),
    (100 * 10 ** 0.101, 100.0, "db", False),
    (100 * 10 ** -0.099, 100.0, "db", True),
    (100 * 10 ** -0.101, 100.0, "db", False),
    (90.0, 99.9, "degrees", True),
    (90.0, 100.1, "degrees", False),
    (90.0, 80.1, "degrees", True),
    (90.0, 79.9, "degrees", False),
    (175.0, -175.1, "degrees", True),
    (175.0, -174.9, "degrees", False),
])
def test_tolerance_edges(hand, simulated, kind, held):
    row = Row("quantity", "peak", hand, simulated, kind)
    assert row.held is held
    assert bool(model.miss_lines([row])) is not held
    if not held:
        assert model.miss_lines([row])[0].startswith("MISS quantity at peak")


def test_figures_have_four_digits_and_no_exponent():
    assert [model.figure(value) for value in (12345.6, 0.000123456, -1391.2, 9.99951, 0.5)] == \
        ["12350", "0.0001235", "-1391", "10.00", "0.5000"]


# STAGE GAIN

def test_stage_gain_of_an_ideal_transconductor(tmp_path):
    gm, r_in, c_in, c_out = 0.04, 5000.0, 50e-15, 20e-15
    device = Device(f".subckt vccs c b e\nRin b e {r_in}\nCin b e {c_in}\nCo c e {c_out}\nG1 c e b e {gm}\n.ends vccs",
                    "X1 c b {e} vccs", "vccs")
    y_result = model.run_many([model.y_deck("y-vccs", device, 1.5, 0.0)], tmp_path, workers=1)[0]
    y, _ = model.read_y(y_result)
    omega = 2 * math.pi * model.FREQUENCY
    assert y[0] == pytest.approx(1 / r_in + 1j * omega * c_in, rel=1e-6)
    assert y[2] == pytest.approx(gm, rel=1e-6)
    assert y[3] == pytest.approx(1j * omega * c_out, rel=1e-6)

    design = model.match(y, model.LOAD_OHM)
    assert design.z_in == pytest.approx(1 / (1 / r_in + 1j * omega * c_in), rel=1e-6)
    assert design.series.imag > 0
    stage = model.run_many([model.stage_deck("stage-vccs", device, 1.5, 0.0, design)], tmp_path, workers=1)[0]
    gain, z_in = model.read_stage(stage, design.series.real)
    assert z_in == pytest.approx(design.z_in, rel=1e-3)
    assert gain == pytest.approx(gm ** 2 * r_in * model.LOAD_OHM / 4, rel=1e-3)


def test_match_refuses_a_negative_input_resistance():
    y = (1e-4 + 1e-3j, 1e-3, 0.05, 1e-4j)
    with pytest.raises(SimError, match="no conjugate match"):
        model.match(y, model.LOAD_OHM)


def test_stage_input_with_feedback_is_the_designed_one(tmp_path):
    device = Device(".subckt vccs c b e\nRin b e 5000\nCin b e 50f\nCf b c 5f\nCo c e 20f\nG1 c e b e 0.04\n.ends vccs",
                    "X1 c b {e} vccs", "vccs")
    y_result = model.run_many([model.y_deck("y-feedback", device, 1.5, 0.0)], tmp_path, workers=1)[0]
    y, _ = model.read_y(y_result)
    assert abs(y[1]) > 0
    design = model.match(y, model.LOAD_OHM)
    assert abs(design.z_in - 1 / y[0]) > 0.1 * abs(design.z_in)
    stage = model.run_many([model.stage_deck("stage-feedback", device, 1.5, 0.0, design)], tmp_path, workers=1)[0]
    _, z_in = model.read_stage(stage, design.series.real)
    assert z_in == pytest.approx(design.z_in, rel=1e-3)


def test_rollett_of_a_unilateral_and_a_feedback_device():
    assert model.rollett(1e-3, 0, 0.05, 1e-3) == math.inf
    assert model.rollett(1e-4 + 1e-3j, -1e-4j, 0.04, 1e-5 + 3e-4j) < 1


# THE HBT ITSELF

def test_isothermal_gm_is_the_transconductance_at_frequency(tmp_path):
    device = model.hbt()
    op = model.run_many([model.operating_deck("op", device, model.VCE, 2.4e-3)], tmp_path, workers=1)[0]
    values = model._row(op, "op.txt")
    assert values["rise"] > 5
    decks = [model.gm_deck("heated", device, model.VCE, values["vbe"]),
             model.gm_deck("isothermal", model.isothermal(device, values["rise"]), model.VCE, values["vbe"]),
             model.y_deck("y", device, model.VCE, values["vbe"])]
    heated, isothermal, y = model.run_many(decks, tmp_path, workers=2)
    gm_heated, heated_ic = model.read_gm(heated)
    gm_isothermal, isothermal_ic = model.read_gm(isothermal)
    assert heated_ic == pytest.approx(values["ic"], rel=1e-4)
    assert isothermal_ic == pytest.approx(values["ic"], rel=1e-4)

    y21 = model.read_y(y)[0][2]
    assert gm_isothermal == pytest.approx(y21.real, rel=0.02)
    assert gm_heated > 1.2 * gm_isothermal
    gm = values["gm"]
    assert gm / (1 + gm * read_card(model.NX, model.CORNER).re) == pytest.approx(gm_isothermal, rel=0.05)


# COMMAND LINE

def test_densities_come_from_the_typ_record():
    assert model.densities(CASES / "peak-ft.json") == (2.5, 1.2)


def test_missing_record_or_file_fails(tmp_path, capsys):
    with pytest.raises(model.BandError):
        model.densities(CASES / "peak-ft.json", nx=4)
    code = model.main(["--out", str(tmp_path), "--work", str(tmp_path / "work"),
                       "--sweep", str(tmp_path / "none.json")])
    assert code == 1
    assert "none.json" in capsys.readouterr().err
    assert not (tmp_path / "hbt-model.md").exists()


def test_command_line_writes_the_note_and_lists_misses(tmp_path, capsys):
    code = model.main(["--out", str(tmp_path), "--work", str(tmp_path / "work"), "--sweep",
                       str(CASES / "peak-ft.json"), "--workers", "2"])
    printed = capsys.readouterr().out
    assert code == 0
    text = (tmp_path / "hbt-model.md").read_text()
    assert text.startswith("# Lumped HBT model against ngspice\n\nGenerated by `make hbt-model` (watl.hand.hbt_model)")
    assert str(tmp_path) not in text
    table = [line for line in text.splitlines() if line.startswith("| ") and line.endswith((" held |", " MISS |"))]
    assert len(table) == 12
    misses = [line for line in printed.splitlines() if line.startswith("MISS ")]
    assert len(misses) == sum(line.endswith(" MISS |") for line in table)
