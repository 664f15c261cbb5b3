import json
import math

import numpy as np
import pytest

from conftest import ROOT
from watl.hand import card, peak_ft
from watl.hand.peak_ft import BandError, FtError
from watl.sim import corner_libs, Deck, run

CASES = ROOT / "tests" / "cases" / "peak_ft"
GRID = np.logspace(math.log10(0.2e9), math.log10(2e12), 161)


def parabola(density, peak_ma=2.5, peak_ft=350.0, width=1.0):
    return peak_ft - 100.0 * ((np.log10(density) - math.log10(peak_ma)) / width) ** 2


def power_law(fall, ft_hz=300e9):
    """|h21| falling at `fall` dB/dec and reading exactly ft_hz as f |h21| at 20 GHz."""
    return (ft_hz / 20e9) * (GRID / 20e9) ** (-fall / 20)


# PEAK

def test_peak_of_a_parabola_in_log_density():
    density = np.logspace(-1, 0.75, 43)
    ma, ft_ghz = peak_ft.refine_peak(density, parabola(density, 2.2, 340.0))
    assert ma == pytest.approx(2.2, rel=1e-9)
    assert ft_ghz == pytest.approx(340.0, rel=1e-9)


@pytest.mark.parametrize("side, index", [("first", 0), ("last", -1)])
def test_peak_at_an_end_of_the_sweep_fails(side, index):
    density = np.logspace(-1, 0.75, 20)
    ft = parabola(density, density[index], 340.0)
    with pytest.raises(FtError, match=f"sweep X: fT peaks at the {side} point"):
        peak_ft.refine_peak(density, ft, "sweep X")


@pytest.mark.parametrize("values, expected", [([100, 300, 200, 290, 100], 1), ([100, 290, 200, 300, 100], 3)])
def test_peak_picks_the_higher_of_two_maxima_in_either_order(values, expected):
    density = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    ma, ft_ghz = peak_ft.refine_peak(density, values)
    assert density[expected - 1] < ma < density[expected + 1]
    assert ft_ghz >= 300


@pytest.mark.parametrize("density, ft", [
    ([1.0, 2.0, float("nan"), 4.0], [1.0, 3.0, 2.0, 1.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 3.0, float("nan"), 1.0]),
    ([1.0, 2.0, 3.0, 4.0], [1.0, 3.0, 2.0]),
    ([1.0, 2.0], [1.0, 3.0]),
    ([1.0, 3.0, 2.0, 4.0], [1.0, 3.0, 2.0, 1.0]),
])
def test_garbled_or_truncated_curve_fails(density, ft):
    with pytest.raises(FtError, match="sweep Y"):
        peak_ft.refine_peak(density, ft, "sweep Y")
    with pytest.raises(FtError, match="sweep Y"):
        peak_ft.band_edges(density, ft, 3.0, "sweep Y")


# BAND

def test_band_edges_by_linear_interpolation_in_log_density():
    density = np.array([0.1, 1.0, 2.0, 10.0, 100.0])
    ft = np.array([80.0, 100.0, 200.0, 100.0, 80.0])
    low, high = peak_ft.band_edges(density, ft, 200.0)
    assert low == pytest.approx(2 ** 0.8, rel=1e-9)
    assert high == pytest.approx(2 * 5 ** 0.2, rel=1e-9)


@pytest.mark.parametrize("side", ["low", "high"])
def test_band_edge_just_inside_the_sweep(side):
    density = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    ft = np.array([179.0, 195.0, 200.0, 195.0, 179.0])
    ft[0 if side == "low" else -1] = 179.99
    low, high = peak_ft.band_edges(density, ft, 200.0)
    edge = low if side == "low" else high
    assert edge == pytest.approx(1.0 if side == "low" else 5.0, rel=1e-3)


@pytest.mark.parametrize("side, word", [("low", "below"), ("high", "above")])
def test_band_edge_just_outside_the_sweep_fails(side, word):
    density = np.array([1.0, 2.0, 3.0, 4.0, 5.0])
    ft = np.array([179.0, 195.0, 200.0, 195.0, 179.0])
    ft[0 if side == "low" else -1] = 180.01
    with pytest.raises(FtError, match=f"sweep Z: fT stays above 90% of its peak .* {word} the peak"):
        peak_ft.band_edges(density, ft, 200.0, "sweep Z")


def test_band_takes_the_edges_next_to_the_peak():
    density = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    ft = np.array([195.0, 100.0, 195.0, 200.0, 195.0, 100.0, 195.0])
    low, high = peak_ft.band_edges(density, ft, 200.0)
    assert 2.0 < low < 3.0 and 5.0 < high < 6.0


# GRID

@pytest.mark.parametrize("vce, top", [(0.6, 3.83), (0.8, 4.64), (1.0, 5.62), (1.5, 5.62)])
def test_grid_of_each_vce(vce, top):
    grid = peak_ft.emitter_grid(vce)
    assert grid[0] == pytest.approx(0.1)
    assert grid[-1] == pytest.approx(top, rel=1e-3)
    assert np.diff(np.log10(grid)) == pytest.approx(1 / 24)


def test_record_holds_every_sweep_of_the_plan():
    records = peak_ft.load_bands(ROOT / "runs" / "peak-ft.json")
    found = sorted((entry["corner"], entry["temp_c"], entry["vce_v"], entry["nx"]) for entry in records)
    plan = sorted((corner, temp, vce, nx) for corner in peak_ft.CORNERS for temp in peak_ft.TEMPERATURES
                  for vce in peak_ft.VCES for nx in peak_ft.NXS)
    assert found == plan
    assert min(peak_ft.VCES) == 0.6


@pytest.mark.parametrize("vce, hbt, temp", [(0.6, "wcs", -40), (0.8, "wcs", 27)])
def test_top_of_a_low_vce_grid_reads(tmp_path, vce, hbt, temp):
    top = peak_ft.emitter_grid(vce)[-1]
    point = peak_ft.ft_point(2, vce, top, hbt=hbt, temp=temp, folder=tmp_path)
    assert abs(point.slope - peak_ft.SLOPE) <= peak_ft.SLOPE_TOLERANCE


# SLOPE AND CROSSING

def test_reading_at_20_ghz_of_a_single_pole():
    beta, corner = 300.0, 1e9
    h21 = beta / np.abs(1 + 1j * GRID / corner)
    ft, slope = peak_ft.h21_reading(GRID, h21)
    assert ft == pytest.approx(beta * corner * 20 / math.sqrt(1 + 400), rel=1e-9)
    assert -20 < slope < -19.9


@pytest.mark.parametrize("fall, passes", [(20 - 1.49, True), (20 - 1.51, False), (20 + 1.49, True),
                                          (20 + 1.51, False)])
def test_slope_just_inside_and_outside_the_tolerance(fall, passes):
    h21 = power_law(fall)
    if passes:
        ft, slope = peak_ft.h21_reading(GRID, h21, "sweep S point 3")
        assert ft == pytest.approx(300e9, rel=1e-9)
        assert slope == pytest.approx(-fall, abs=1e-9)
    else:
        with pytest.raises(FtError, match="sweep S point 3: .h21. falls at"):
            peak_ft.h21_reading(GRID, h21, "sweep S point 3")


def test_reading_off_the_grid_fails():
    frequency = np.logspace(math.log10(0.2e9), math.log10(2e12), 150)
    with pytest.raises(FtError, match="20 GHz is not on the AC grid"):
        peak_ft.h21_reading(frequency, power_law(20)[:150])


def test_crossing_of_a_power_law_is_exact_in_log_log():
    crossing = peak_ft.crossing(GRID, power_law(20, ft_hz=347e9))
    assert crossing == pytest.approx(347e9, rel=1e-9)


@pytest.mark.parametrize("ft_hz, message", [(3e12, "does not cross 1"), (0.1e9, "at the first frequency")])
def test_crossing_outside_the_grid_fails(ft_hz, message):
    with pytest.raises(FtError, match=f"point P: .*{message}"):
        peak_ft.crossing(GRID, power_law(20, ft_hz=ft_hz), "point P")


@pytest.mark.parametrize("damage", ["nan", "short", "zero"])
def test_garbled_h21_fails(damage):
    h21 = power_law(20)
    frequency = GRID
    if damage == "nan":
        h21[40] = float("nan")
    elif damage == "short":
        h21 = h21[:-1]
    else:
        h21[10] = 0
    with pytest.raises(FtError, match="point Q"):
        peak_ft.h21_reading(frequency, h21, "point Q")
    with pytest.raises(FtError, match="point Q"):
        peak_ft.crossing(frequency, h21, "point Q")


# BANDS FILE

def write(tmp_path, data):
    path = tmp_path / "peak-ft.json"
    path.write_text(json.dumps(data))
    return path


def good():
    return json.loads((CASES / "bands.json").read_text())


def test_good_file_loads():
    records = peak_ft.load_bands(CASES / "bands.json")
    assert [entry["corner"] for entry in records] == ["typ", "bcs"]
    assert peak_ft.find_band(records, "bcs", 125, 1.5, 2)["band_ma"] == [1.316, 4.772]


def test_missing_file_fails(tmp_path):
    with pytest.raises(BandError, match="nothere.json: can't read"):
        peak_ft.load_bands(tmp_path / "nothere.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "peak-ft.json"
    path.write_text((CASES / "bands.json").read_text()[:-20])
    with pytest.raises(BandError, match="peak-ft.json: not JSON"):
        peak_ft.load_bands(path)


@pytest.mark.parametrize("key", ["band_ma", "peak_ma", "corner", "points"])
def test_missing_sweep_key_fails(tmp_path, key):
    data = good()
    del data["sweeps"][1][key]
    with pytest.raises(BandError, match=f"peak-ft.json: sweep 1: no key '{key}'"):
        peak_ft.load_bands(write(tmp_path, data))


def test_missing_top_key_fails(tmp_path):
    data = good()
    del data["unit"]
    with pytest.raises(BandError, match="peak-ft.json: no key 'unit'"):
        peak_ft.load_bands(write(tmp_path, data))


@pytest.mark.parametrize("key, value", [("peak_ma", "2.7x"), ("peak_ma", None), ("peak_ft_ghz", True),
                                        ("band_ma", [1.2, "4.8"]), ("band_ma", [1.2]), ("temp_c", "hot")])
def test_garbled_value_fails(tmp_path, key, value):
    data = good()
    data["sweeps"][0][key] = value
    with pytest.raises(BandError, match="peak-ft.json: sweep 0"):
        peak_ft.load_bands(write(tmp_path, data))


def test_garbled_number_in_the_text_fails(tmp_path):
    path = tmp_path / "peak-ft.json"
    path.write_text((CASES / "bands.json").read_text().replace('"peak_ma": 2.738', '"peak_ma": 2.7.38'))
    with pytest.raises(BandError, match="peak-ft.json: not JSON"):
        peak_ft.load_bands(path)


@pytest.mark.parametrize("band", [[4.752, 1.176], [2.738, 2.738]])
def test_low_edge_not_below_high_edge_fails(tmp_path, band):
    data = good()
    data["sweeps"][0]["band_ma"] = band
    with pytest.raises(BandError, match="peak-ft.json: sweep 0 .typ, 27 C.: band_ma low .* is not below high"):
        peak_ft.load_bands(write(tmp_path, data))


def test_written_record_loads_back(tmp_path):
    density = list(np.logspace(0, 0.75, 20))
    points = [peak_ft.Point(2, 1.5, "typ", 27, value, 2 * value, float(ft), 1.2 * float(ft), -19.9)
              for value, ft in zip(density, parabola(np.array(density), 2.4, 356.0, 0.5))]
    sweep = peak_ft.analyse(peak_ft.Sweep("typ", 27, 1.5, 2, points))
    data = peak_ft.record([sweep], "ngspice-0", 0.063)
    path = tmp_path / "peak-ft.json"
    path.write_text(peak_ft.dumps(data) + "\n")
    assert json.loads(path.read_text()) == data
    loaded = peak_ft.load_bands(path)[0]
    assert loaded["peak_ma"] == pytest.approx(2.4, rel=1e-3)
    assert loaded["band_ma"][0] < loaded["peak_ma"] < loaded["band_ma"][1]


def test_bad_worker_count_is_refused(capsys):
    with pytest.raises(SystemExit) as stop:
        peak_ft.main(["--out", "unused", "--work", "unused", "--workers", "0"])
    assert stop.value.code == 2
    assert "--workers 0" in capsys.readouterr().err


# AGAINST THE OPERATING POINT

def test_ft_against_gm_over_the_junction_capacitances(tmp_path):
    point = peak_ft.ft_point(2, 1.5, 2.75, hbt="typ", temp=27, folder=tmp_path)
    values = point.operating
    c_pi = values["cbe"] + values["cbex"] + card.card_value("cbeo", 2)
    c_mu = values["cbc"] + values["cbcx"] + values["cbep"] + card.card_value("cbco", 2)
    hand_ghz = values["gm"] / (2 * math.pi * (c_pi + c_mu)) / 1e9

    # gm / (2 pi C) leaves out re, rcx and rci charging C_mu, so it can only read high. Adding that
    # charging time at the card's zero-bias resistances bounds how high, which gives the window below.
    resistance = sum(card.card_value(name, 2) for name in ("re", "rcx", "rci"))
    intrinsic = (c_pi + c_mu) / values["gm"]
    lowest = intrinsic / (intrinsic + resistance * c_mu)
    ratio = point.ft_ghz / hand_ghz
    print(f"f|h21| {point.ft_ghz:.1f} GHz, gm/(2 pi C) {hand_ghz:.1f} GHz, ratio {ratio:.3f}, "
          f"window {lowest:.3f} to 1")
    assert 0.5 < lowest
    assert lowest < ratio < 1


def test_sweep_point_matches_a_deck_of_its_own(tmp_path):
    grid = [1.0, 2.75, 4.0]
    result = run(peak_ft.sweep_deck(2, 1.5, "typ", 27, grid), tmp_path / "sweep")
    point = peak_ft.read_point(result, 1, 2, 1.5, "typ", 27, grid[1])

    alone = run(Deck("alone", f"""single npn13G2 at one emitter current
{corner_libs(hbt="typ")}
.temp 27
Xq col bas emi 0 npn13G2 Nx=2
Iemi emi 0 dc 5.5m
Cemi emi 0 1
Lbas bas 0 1
Ibas 0 bas dc 0 ac 1
Vcol col hold dc 1.5
Ehold hold 0 emi 0 1
.control
op
let ic_alone = -i(vcol)
print ic_alone
ac lin 1 20g 20g
let ft_alone = 20e9 * mag(i(vcol))
print ft_alone
.endc
.end
"""), tmp_path / "alone")
    assert point.ic_ma == pytest.approx(alone.figure("ic_alone") * 1e3, rel=1e-4)
    assert point.ft_ghz == pytest.approx(alone.figure("ft_alone") / 1e9, rel=1e-4)
    assert point.ma_per_emitter == pytest.approx(point.ic_ma / 2)
