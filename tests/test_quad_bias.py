import json
import math
import re

import numpy as np
import pytest

from conftest import ROOT
from watl.hand import quad_bias
from watl.hand.peak_ft import BandError
from watl.hand.quad_bias import QuadError, Reading
from watl.sim import SimError

BAND = ROOT / "runs" / "peak-ft.json"

# Two swept V_CE with edges that move, so that interpolation shows
RECORDS = [
    {"corner": "bcs", "temp_c": 125, "vce_v": 0.6, "nx": 2, "band_ma": [0.9, 3.0]},
    {"corner": "bcs", "temp_c": 125, "vce_v": 0.8, "nx": 2, "band_ma": [1.1, 3.8]},
    {"corner": "bcs", "temp_c": 125, "vce_v": 1.0, "nx": 2, "band_ma": [1.3, 4.2]},
    {"corner": "bcs", "temp_c": 125, "vce_v": 0.8, "nx": 1, "band_ma": [1.0, 3.7]},
]


def reading(ma, vce=0.7, device="XQ3", corner="fast_hot", hbt="bcs", temp=125, nx=2):
    return Reading(corner, hbt, temp, device, "p", nx, ma, vce)


# BAND AT V_CE

def test_edges_are_linear_in_vce_between_sweeps():
    edges, limits = quad_bias.band_at(RECORDS, "bcs", 125, 2, 0.75)
    assert edges == pytest.approx((1.05, 3.6))
    assert limits == (0.6, 1.0)
    edges, _ = quad_bias.band_at(RECORDS, "bcs", 125, 2, 0.9)
    assert edges == pytest.approx((1.2, 4.0))


@pytest.mark.parametrize("vce", [0.6, 0.8, 1.0])
def test_edges_at_a_swept_vce_are_that_sweep(vce):
    edges, _ = quad_bias.band_at(RECORDS, "bcs", 125, 2, vce)
    expected = next(entry["band_ma"] for entry in RECORDS if entry["vce_v"] == vce and entry["nx"] == 2)
    assert edges == pytest.approx(tuple(expected))


@pytest.mark.parametrize("ma, edge, word", [(1.05 * 0.999, "low", "below"), (3.6 * 1.001, "high", "above")])
def test_density_just_outside_an_edge_fails(ma, edge, word):
    held = quad_bias.hold(reading(ma, vce=0.75), RECORDS)
    assert held.miss.startswith(f"fast_hot XQ3: {ma:.4g} mA per emitter is {word} the band's {edge} edge")
    assert "V_CE 0.75 V" in held.miss


@pytest.mark.parametrize("ma", [1.05 * 1.001, 3.6 * 0.999])
def test_density_just_inside_an_edge_passes(ma):
    held = quad_bias.hold(reading(ma, vce=0.75), RECORDS)
    assert held.miss == ""
    assert min(held.margins) == pytest.approx(0.1, abs=0.002)


@pytest.mark.parametrize("vce", [0.5999, 1.0001])
def test_vce_just_outside_the_sweep_fails(vce):
    held = quad_bias.hold(reading(2.0, vce=vce), RECORDS)
    assert held.miss == f"fast_hot XQ3: V_CE {vce:.4g} V is outside the swept range, 0.6 to 1 V"
    assert math.isnan(held.low)


@pytest.mark.parametrize("vce", [0.6, 1.0])
def test_vce_at_an_end_of_the_sweep_passes(vce):
    assert quad_bias.hold(reading(2.0, vce=vce), RECORDS).miss == ""


@pytest.mark.parametrize("hbt, temp, nx, words", [("wcs", 125, 2, "hbt_wcs, 125 C, Nx=2"),
                                                  ("bcs", -40, 2, "hbt_bcs, -40 C, Nx=2"),
                                                  ("bcs", 125, 4, "hbt_bcs, 125 C, Nx=4")])
def test_missing_corner_or_nx_fails(hbt, temp, nx, words):
    with pytest.raises(BandError, match=f"no sweep for {words}"):
        quad_bias.band_at(RECORDS, hbt, temp, nx, 0.7)


def test_one_vce_only_fails():
    with pytest.raises(BandError, match="one V_CE only for hbt_bcs, 125 C, Nx=1"):
        quad_bias.band_at(RECORDS, "bcs", 125, 1, 0.8)


def test_two_sweeps_at_one_vce_fail():
    records = RECORDS + [dict(RECORDS[0])]
    with pytest.raises(BandError, match="two sweeps for hbt_bcs, 125 C, Nx=2 at one V_CE"):
        quad_bias.band_at(records, "bcs", 125, 2, 0.7)


# WORST MARGIN

@pytest.mark.parametrize("flip", [False, True])
def test_worst_margin_of_two_devices_in_either_order(flip):
    near_low = quad_bias.hold(reading(1.2, vce=0.75, device="XQ3"), RECORDS)     # 14.3 % above the low edge
    near_high = quad_bias.hold(reading(3.3, vce=0.75, device="XQ6"), RECORDS)    # 8.3 % below the high edge
    pair = [near_high, near_low] if flip else [near_low, near_high]
    chosen, edge, margin = quad_bias.worst(pair)
    assert (chosen.device, edge) == ("XQ6", "high")
    assert margin == pytest.approx(100 * (1 - 3.3 / 3.6))


@pytest.mark.parametrize("flip", [False, True])
def test_worst_margin_of_two_edges_in_either_order(flip):
    ma = 1.3 if flip else 3.0
    held = quad_bias.hold(reading(ma, vce=0.75), RECORDS)
    _, edge, _ = quad_bias.worst([held])
    assert edge == ("high" if not flip else "low")


def test_worst_passes_over_a_reading_without_band():
    outside = quad_bias.hold(reading(2.0, vce=1.2, device="XQ4"), RECORDS)
    inside = quad_bias.hold(reading(2.0, vce=0.75, device="XQ5"), RECORDS)
    assert quad_bias.worst([outside, inside])[0].device == "XQ5"
    with pytest.raises(QuadError, match="no reading has a band"):
        quad_bias.worst([outside])


# ON DEVICES

DEVICES = [quad_bias.Device(name, 2, 1, f"q.{name.lower()}", collector, "b", emitter)
           for name, collector, emitter in (("XQ3", "out_p", "x_p"), ("XQ4", "out_n", "x_p"),
                                            ("XQ5", "out_p", "x_n"), ("XQ6", "out_n", "x_n"))]
CORNER = quad_bias.Corner("fast_hot", "ff", "bcs", "bcs", "bcs", 3.3, 125)


def columns(currents, vce=0.8):
    table = {}
    for device, current in zip(DEVICES, currents):
        table[f"ic_{device.name.lower()}"] = np.array([current])
        table[f"vce_{device.name.lower()}"] = np.array([vce])
    return table


def test_on_device_of_each_emitter_node():
    found = quad_bias.on_devices(columns([3.0e-3, 1e-7, 1e-7, 3.1e-3]), DEVICES, CORNER, "p", "deck")
    assert sorted((item.device, item.ma_per_emitter) for item in found) == [("XQ3", 1.5), ("XQ6", 1.55)]


def test_emitters_count_m():
    devices = [quad_bias.Device(device.name, 2, 2, device.element, device.collector, device.base, device.emitter)
               for device in DEVICES]
    found = quad_bias.on_devices(columns([3.0e-3, 1e-7, 1e-7, 3.0e-3]), devices, CORNER, "p", "deck")
    assert found[0].ma_per_emitter == pytest.approx(0.75)


def test_quad_that_does_not_switch_fails():
    with pytest.raises(SimError, match="deck: XQ3 carries only 60.0% of the current on x_p"):
        quad_bias.on_devices(columns([3.0e-3, 2.0e-3, 1e-7, 3.0e-3]), DEVICES, CORNER, "p", "deck")


def test_missing_column_fails():
    table = columns([3.0e-3, 1e-7, 1e-7, 3.0e-3])
    del table["vce_xq5"]
    with pytest.raises(SimError, match="deck: no column vce_xq5"):
        quad_bias.on_devices(table, DEVICES, CORNER, "n", "deck")


# BIAS FROM THE CELL

def test_bias_point_of_a_deck():
    table = {"ibias_ua": np.array([101.84081]), "lob_v": np.array([1.845120])}
    assert quad_bias.bias_point(table, CORNER, "n", "deck") == quad_bias.Point("fast_hot", "n", 101.8, 1.845)


@pytest.mark.parametrize("key", ["ibias_ua", "lob_v"])
def test_bias_point_without_its_column_fails(key):
    table = {"ibias_ua": np.array([100.0]), "lob_v": np.array([1.9])}
    del table[key]
    with pytest.raises(SimError, match=f"deck: no column {key}"):
        quad_bias.bias_point(table, CORNER, "p", "deck")


def test_report_lists_the_bias_of_every_deck():
    held = [quad_bias.hold(reading(2.0, vce=0.75, device=device), RECORDS) for device in ("XQ3", "XQ6")]
    points = [quad_bias.Point("fast_hot", "p", 101.8, 1.845), quad_bias.Point("fast_hot", "n", 101.7, 1.8451)]
    text = quad_bias.report(held, points, quad_bias.bench_params(), "ngspice-45 : test")
    assert "biased by the bias cell of `cells/bias.spice` as in the rfport bench" in text
    assert "| fast_hot | lob_p | 101.8 | 1.845 |\n| fast_hot | lob_n | 101.7 | 1.845 |" in text
    assert "| ibias |" not in text and "vlob" not in text


# SCHEMATIC, BENCH AND CORNERS

def test_quad_nodes_from_the_schematics():
    devices = {device.name: device for device in quad_bias.quad_devices()}
    assert list(devices) == ["XQ3", "XQ4", "XQ5", "XQ6"]
    assert devices["XQ3"].element == "q.xdut.xg.xq3.qnpn13g2"
    assert (devices["XQ3"].collector, devices["XQ3"].base, devices["XQ3"].emitter) == \
        ("out_p", "xdut.qb_p", "xdut.xg.x_p")
    assert (devices["XQ5"].collector, devices["XQ5"].emitter) == ("out_p", "xdut.xg.x_n")
    assert devices["XQ6"].nx == 2


def test_missing_quad_device_fails(tmp_path):
    gilbert = tmp_path / "gilbert.spice"
    gilbert.write_text("\n".join(line for line in (ROOT / "cells" / "gilbert.spice").read_text().splitlines()
                                 if not line.startswith("XQ5 ")))
    with pytest.raises(QuadError, match="gilbert.spice: no quad device XQ5"):
        quad_bias.quad_devices(gilbert=gilbert)


def test_mixer_with_other_ports_fails(tmp_path):
    mixer = tmp_path / "mixer.spice"
    text = (ROOT / "cells" / "mixer.spice").read_text()
    mixer.write_text(text.replace("lob_p lob_n vdd vss", "lob_n lob_p vdd vss", 1))
    with pytest.raises(QuadError, match="mixer.spice: the mixer's ports are .* not out_p"):
        quad_bias.quad_devices(mixer=mixer)


def test_values_come_from_the_rfport_bench():
    params = quad_bias.bench_params()
    assert list(params) == list(quad_bias.PARAMS) == ["rg", "rf", "vocm", "vsteer"]
    assert params["rg"] == "250"


@pytest.mark.parametrize("damage, message", [
    ("drop", "no .param vsteer"),
    ("twice", ".param vocm is set twice"),
    ("steer", "no line 'Vsteer_n lob lob_n {vsteer}', so the decks would not bias the mixer as the bench does"),
    ("cell", "no line 'XB ibias lob idp1 idp2 idn1 idn2 vddb 0 bias'"),
])
def test_bench_without_a_value_or_the_bias_cell_fails(tmp_path, damage, message):
    lines = (ROOT / "benches" / "rfport.sp").read_text().splitlines()
    if damage == "drop":
        lines = [line for line in lines if not line.startswith(".param vsteer")]
    elif damage == "twice":
        lines.insert(3, ".param vocm = 1.2")
    elif damage == "steer":
        lines = [line.replace("lob_n {vsteer}", "lob_n {vsteer / 2}") for line in lines]
    else:
        lines = [line.replace("vddb 0 bias", "vdd 0 bias") for line in lines]
    bench = tmp_path / "rfport.sp"
    bench.write_text("\n".join(lines) + "\n")
    with pytest.raises(QuadError, match=re.escape(message)):
        quad_bias.bench_params(bench)


def test_bench_lines_match_with_other_spacing_and_case(tmp_path):
    text = (ROOT / "benches" / "rfport.sp").read_text()
    bench = tmp_path / "rfport.sp"
    bench.write_text(text.replace("Vsteer_p lob_p lob {vsteer}", "vsteer_p  lob_p lob  {vsteer}"))
    assert quad_bias.bench_params(bench) == quad_bias.bench_params()


def test_corners_from_the_limits_file():
    corners = {corner.name: corner for corner in quad_bias.read_corners()}
    assert list(corners) == ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
    assert corners["typ"] == quad_bias.Corner("typ", "tt", "typ", "typ", "typ", 3.3, 27)
    assert corners["slow_hot"] == quad_bias.Corner("slow_hot", "ss", "wcs", "wcs", "wcs", 3.3, 125)


def test_corner_without_temperature_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "odd"\nprocess = "tt"\nvdd = 3.3\n')
    with pytest.raises(QuadError, match="limits.toml: corner 'odd': no key 'temp'"):
        quad_bias.read_corners(limits)


def deck_lines(side):
    text = quad_bias.steered_deck(CORNER, side, quad_bias.quad_devices(), quad_bias.bench_params()).text
    return text, text.splitlines()


def test_steered_deck_sets_the_offset_and_the_corner():
    text, lines = deck_lines("n")
    assert "Vsteer_p lob_p lob {-vsteer}" in lines and "Vsteer_n lob lob_n {-vsteer}" in lines
    assert "cornerHBT.lib hbt_bcs" in text and "cornerMOShv.lib mos_ff" in text and ".temp 125" in text
    assert ".param vsteer = {sqrt(8 * 100 * 1e-3) / 4}" in lines
    assert f".include {ROOT / 'cells' / 'bias.spice'}" in lines


def test_steered_deck_biases_the_mixer_as_the_rfport_bench():
    bench = (ROOT / "benches" / "rfport.sp").read_text()
    block = bench.split("* BIAS\n", 1)[1].split("\n\n", 1)[0]
    elements = [line for line in block.splitlines() if not line.startswith("*")]
    assert len(elements) == 8
    _, lines = deck_lines("p")
    assert all(line in lines for line in elements)
    assert "xdut out_p out_n rf_in lo_p lo_n ibias_i lob_p lob_n vdd 0 mixer" in lines
    assert "Vib ibias ibias_i 0" in lines
    assert not any(line.lower().startswith(("ibias", "vlob")) for line in lines)


# COMMAND LINE

def band_file(tmp_path, keep=lambda entry: True, text=None):
    path = tmp_path / "peak-ft.json"
    if text is None:
        data = json.loads(BAND.read_text())
        data["sweeps"] = [entry for entry in data["sweeps"] if keep(entry)]
        text = json.dumps(data)
    path.write_text(text)
    return path


def check(tmp_path, band, corner="fast_hot"):
    return quad_bias.main(["--out", str(tmp_path / "out"), "--work", str(tmp_path / "work"), "--band", str(band),
                           "--corner", corner, "--workers", "2"])


@pytest.mark.parametrize("case, message", [
    ("missing", "peak-ft.json: can't read"),
    ("garbled", "peak-ft.json: not JSON"),
    ("corner", "no sweep for hbt_bcs, 125 C, Nx=2"),
    ("nx", "no sweep for hbt_bcs, 125 C, Nx=2"),
])
def test_unusable_band_record_fails(tmp_path, capsys, case, message):
    if case == "missing":
        band = tmp_path / "peak-ft.json"
    elif case == "garbled":
        band = band_file(tmp_path, text=BAND.read_text()[:-200])
    elif case == "corner":
        band = band_file(tmp_path, lambda entry: entry["corner"] != "bcs")
    else:
        band = band_file(tmp_path, lambda entry: entry["nx"] != 2)
    assert check(tmp_path, band) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("quad-bias: ") and message in error and "\n" not in error
    assert not (tmp_path / "work").exists()


def test_unknown_corner_fails(tmp_path, capsys):
    assert check(tmp_path, BAND, corner="warm") == 1
    assert "no corner warm" in capsys.readouterr().err


def test_band_record_that_misses_the_quad_fails_naming_corner_device_and_edge(tmp_path, capsys):
    data = json.loads(BAND.read_text())
    for entry in data["sweeps"]:
        entry["band_ma"] = [2.0 * value for value in entry["band_ma"]]
        entry["peak_ma"] *= 2.0
    band = band_file(tmp_path, text=json.dumps(data))
    assert check(tmp_path, band) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 4
    assert all(line.startswith("quad-bias: fast_hot XQ") and "is below the band's low edge" in line
               for line in lines)


def test_real_check_at_fast_hot(tmp_path, capsys):
    assert check(tmp_path, BAND) == 0
    summary = capsys.readouterr().out.strip()
    assert summary.startswith("quad-bias: 4 on devices at 1 corner inside the band, worst margin")
    assert "fast_hot" in summary
    assert not (tmp_path / "out" / "quad-bias.md").exists()
