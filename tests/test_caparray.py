import os
import re
import subprocess
import sys

import pya
import pytest

from conftest import ROOT
from watl import pdk
from watl.check import centroid
from watl.prims.caparray import caparray
from watl.prims.errors import BadArgument
from watl.sim import Deck, corner_libs, run

GRID = 0.005


@pytest.fixture(scope="module")
def c14(tmp_path_factory):
    folder = tmp_path_factory.mktemp("c14")
    made = caparray(ratio=(1, 4), name="c14")
    return made, made.write(folder)


def slots(areas, pitch_x, pitch_y):
    """Grid positions (column, row) of unit footprints."""
    return {(round(x1 / pitch_x), round(y1 / pitch_y)) for x1, y1, _, _ in areas}


def moved(path, target, dx, dy, folder):
    """A copy of the cell with the unit instance at footprint `target` shifted by (dx, dy) in nm."""
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    mims = layout.find_layer(*pdk.layer("MIM.drawing"))
    shifted = 0
    outline = pya.Region(pya.Box(*(pdk.to_dbu(value) for value in target)))
    for instance in list(top.each_inst()):
        mim = pya.Region(instance.cell.begin_shapes_rec(mims)).transformed(instance.cplx_trans)
        if mim.is_empty() or not (mim - outline).is_empty():
            continue
        instance.transform(pya.Trans(dx, dy))
        shifted += 1
    assert shifted == 1
    copy = folder / path.name
    layout.write(str(copy))
    copy.with_suffix(".json").write_text(path.with_suffix(".json").read_text())
    return copy


# PLACEMENT

def test_ratio_units_pitch_and_centroid(c14):
    made, path = c14
    assert [len(made.units[device]) for device in ("XCA", "XCB", "XCDUM")] == [1, 4, 16]
    group = made.groups[0]
    assert group["devices"] == ["XCA", "XCB"] and group["rule"] == "centroid" and group["place"] == "BBABB"
    lefts = sorted(area[0] for area in made.units["XCA"] + made.units["XCB"])
    steps = {round(right - left, 4) for left, right in zip(lefts, lefts[1:])}
    assert steps == {group["pitch"]}
    assert group["pitch"] > 5.0 + 2 * pdk.rule("TM1_b") + pdk.rule("TM1_a")
    assert centroid.check(path, require=True) == []


@pytest.mark.parametrize("device, nm, axis, fails", [
    ("XCA", 1, "x", False), ("XCA", 2, "x", True), ("XCA", -2, "x", True),
    ("XCA", 1, "y", False), ("XCA", 2, "y", True), ("XCA", -2, "y", True),
    ("XCB", 1, "x", False), ("XCB", 2, "x", True), ("XCB", -2, "y", True),
])
def test_moved_unit_against_the_limit(c14, tmp_path, device, nm, axis, fails):
    made, path = c14
    shift = (nm, 0) if axis == "x" else (0, nm)
    copy = moved(path, made.units[device][0], *shift, tmp_path)
    failures = centroid.check(copy, require=True)
    if fails:
        message = "off the pitch lattice" if axis == "x" else "across the axis"
        assert len(failures) == 1 and message in failures[0], failures
    else:
        assert failures == []


@pytest.mark.parametrize("dummies", [1, 2])
def test_dummy_ring_is_complete(dummies):
    made = caparray(ratio=(1, 4), dummies=dummies, name="ring")
    pitch_x, pitch_y = made.groups[0]["pitch"], made.groups[0]["pitch_y"]
    inner = slots(made.units["XCA"] + made.units["XCB"], pitch_x, pitch_y)
    columns = {column for column, _ in inner}
    rows = {row for _, row in inner}
    everything = {(column, row) for column in range(min(columns) - dummies, max(columns) + dummies + 1)
                  for row in range(min(rows) - dummies, max(rows) + dummies + 1)}
    assert slots(made.units["XCDUM"], pitch_x, pitch_y) == everything - inner
    assert len(made.units["XCDUM"]) == len(everything - inner)


def test_both_counts_odd_are_doubled(tmp_path):
    made = caparray(ratio=(1, 3), name="c13")
    assert made.devices[:2] == ["XCA top_a bot cap_cmim w=5u l=5u m=2", "XCB top_b bot cap_cmim w=5u l=5u m=6"]
    assert centroid.check(made.write(tmp_path), require=True) == []


def test_leads_are_equal_and_buses_follow_the_unit_count(c14):
    made, path = c14
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    metal = pya.Region(top.begin_shapes_rec(layout.find_layer(*pdk.layer("TopMetal2.drawing")))).merged()
    outlines = pya.Region()
    for area in made.units["XCA"] + made.units["XCB"]:
        outlines.insert(pya.Box(*(pdk.to_dbu(value) for value in area)))
    leads = metal.interacting(outlines)
    fences = metal - leads
    assert leads.count() == 5
    assert len({(polygon.area(), polygon.perimeter()) for polygon in leads.each()}) == 1
    # the vss fences stand at one distance on both sides of every lead
    for polygon in leads.each():
        lead = polygon.bbox()
        left = max(fence.bbox().right for fence in fences.each() if fence.bbox().right <= lead.left)
        right = min(fence.bbox().left for fence in fences.each() if fence.bbox().left >= lead.right)
        assert lead.left - left == right - lead.right
    lengths = {net: made.pins[net][0][1][2] - made.pins[net][0][1][0] for net in ("top_a", "top_b")}
    assert lengths["top_b"] == pytest.approx(4 * lengths["top_a"], abs=0.01)


# NETLIST

def test_one_value_netlist():
    made = caparray(units=4, name="c4")
    assert made.terminals == ["top", "bot", "vss"]
    assert made.devices == ["XC top bot cap_cmim w=5u l=5u m=4", "XCDUM vss vss cap_cmim w=5u l=5u m=12"]
    assert made.groups == []


def test_ratio_netlist(c14):
    made, _ = c14
    assert made.terminals == ["top_a", "top_b", "bot", "vss"]
    assert made.devices == ["XCA top_a bot cap_cmim w=5u l=5u m=1", "XCB top_b bot cap_cmim w=5u l=5u m=4",
                            "XCDUM vss vss cap_cmim w=5u l=5u m=16"]


def test_netlist_matches_the_test_schematic(c14):
    made, _ = c14
    schematic = (ROOT / "cells" / "caparray_c14.spice").read_text().splitlines()
    assert schematic[1:-1] == made.devices


# BAD INPUT

def least():
    return pdk.rule("Mim_a")


@pytest.mark.parametrize("arguments, argument, text", [
    ({"dev": "nokit"}, "--dev", "allowed: cap_cmim"),
    ({"units": 0}, "--units", "allowed: whole numbers 1 to 64"),
    ({"units": 1000000}, "--units", "allowed: whole numbers 1 to 64"),
    ({"units": 4, "ratio": (1, 4)}, "--units", "allowed: 5"),
    ({"ratio": (1, 0)}, "--ratio", "'1:0'"),
    ({"ratio": (4,)}, "--ratio", "does not give two values"),
    ({"ratio": (1, 9)}, "--ratio", "1 to 8"),
    ({"ratio": (-1, 4)}, "--ratio", "out of range"),
    ({"ratio": "1:4"}, "--ratio", "such as 1:4"),
    ({"w": "w"}, "--w", "not a size"),
    ({"l": float("nan")}, "--l", "not a size"),
    ({"w": 5.002}, "--w", "grid"),
    ({"w": 100.0, "l": 100.0}, "--l", "um2 per unit"),
    ({"dummies": 5}, "--dummies", "0 to 4"),
])
def test_bad_input_is_refused_before_drawing(arguments, argument, text):
    layout = pdk.new_layout()
    with pytest.raises(BadArgument) as refused:
        caparray(layout=layout, **arguments)
    assert refused.value.argument == argument and text in str(refused.value)
    assert layout.cells() == 0


@pytest.mark.parametrize("argument", ["w", "l"])
def test_unit_just_below_the_kit_minimum(argument):
    below = round(least() - GRID, 3)
    with pytest.raises(BadArgument) as refused:
        caparray(**{argument: below})
    assert refused.value.argument == f"--{argument}"
    assert str(refused.value) == (f"--{argument}: '{below}' is below the kit's minimum; allowed: {least():g} um"
                                  " or more")


@pytest.mark.parametrize("argument", ["w", "l"])
def test_unit_at_the_kit_minimum(tmp_path, argument):
    made = caparray(ratio=(1, 2), name="small", **{argument: least()})
    assert centroid.check(made.write(tmp_path), require=True) == []


def test_minimum_square_is_below_the_least_area():
    # The least side squared (1.2996 um2) falls short of the kit's least MIM area (1.3 um2).
    assert least() ** 2 < pdk.rule("Mim_f")
    with pytest.raises(BadArgument) as refused:
        caparray(w=least(), l=least())
    assert refused.value.argument == "--l"


# NAMES FROM THE CALLER

def test_given_names_reach_the_netlist_units_and_groups():
    made = caparray(ratio=(1, 2), devices=("XC_A", "XC_B"), dummy_name="XC_D", name="c")
    assert made.devices == ["XC_A top_a bot cap_cmim w=5u l=5u m=1", "XC_B top_b bot cap_cmim w=5u l=5u m=2",
                            f"XC_D vss vss cap_cmim w=5u l=5u m={len(made.units['XC_D'])}"]
    assert sorted(made.units) == ["XC_A", "XC_B", "XC_D"]
    assert made.groups[0]["devices"] == ["XC_A", "XC_B"]
    assert caparray(units=2, devices=("XHOLD",), name="c").devices[0] == "XHOLD top bot cap_cmim w=5u l=5u m=2"


def test_given_names_are_part_of_the_default_name():
    plain = caparray(ratio=(1, 4))
    assert plain.name == "caparray_cap_cmim_w5_l5_1to4_d1"
    names = {plain.name, caparray(ratio=(1, 4), devices=("XC1A", "XC1B")).name,
             caparray(ratio=(1, 4), devices=("XC2A", "XC2B")).name, caparray(ratio=(1, 4), dummy_name="XC2D").name}
    assert len(names) == 4
    assert caparray(ratio=(1, 4), devices=["XCA", "XCB"], dummy_name="XCDUM").name == plain.name


@pytest.mark.parametrize("arguments, argument", [
    ({"devices": ("C1",)}, "devices"),
    ({"devices": ("X 1",)}, "devices"),
    ({"devices": "XC"}, "devices"),
    ({"devices": ("XC", "XD")}, "devices"),
    ({"ratio": (1, 2), "devices": ("XC",)}, "devices"),
    ({"ratio": (1, 2), "devices": ("XA", "XA")}, "devices"),
    ({"ratio": (1, 2), "devices": ("XA", None)}, "devices"),
    ({"dummy_name": "XC"}, "dummy_name"),
    ({"dummy_name": "X-DUM"}, "dummy_name"),
])
def test_bad_names_are_refused_on_one_line_before_drawing(arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(BadArgument) as refused:
        caparray(layout=layout, **arguments)
    assert refused.value.argument == argument
    assert "allowed:" in str(refused.value) and "\n" not in str(refused.value)
    assert layout.cells() == 0


# DETERMINISM

def test_same_arguments_give_the_same_bytes(tmp_path):
    first = caparray(ratio=(1, 4), name="c14").write(tmp_path / "first")
    second = caparray(ratio=(1, 4), name="c14").write(tmp_path / "second")
    script = ("import sys; from watl.prims.caparray import caparray;"
              " caparray(ratio=(1, 4), name='c14').write(sys.argv[1])")
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, "-c", script, str(tmp_path / "third")], check=True, env=environment, timeout=120)
    assert first.read_bytes() == second.read_bytes() == (tmp_path / "third" / "c14.gds").read_bytes()


# HAND CALCULATION

def model_values():
    """cap_carea of the typical corner and the sidewall CJSW of cmim_core, from the kit's model files."""
    models = pdk.kit_root() / "libs.tech" / "ngspice" / "models"
    corners = (models / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL cap_typ\s*$", corners, re.M | re.S | re.I).group(1)
    area = float(re.search(r"cap_carea\s*=\s*([-+.\deE]+)", typical).group(1))
    core = re.search(r"\.model cmim_core C \((.*?)\)", (models / "capacitors_mod.lib").read_text()).group(1)
    sidewall = float(re.search(r"CJSW=([-+.\deE]+)", core).group(1))
    return area, sidewall


def test_bench_on_the_schematic_against_a_hand_calculation(tmp_path, c14):
    made, path = c14
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    mims = pya.Region(top.begin_shapes_rec(layout.find_layer(*pdk.layer("MIM.drawing")))).merged()
    inside, = mims.inside(pya.Region(pya.Box(*(pdk.to_dbu(value) for value in made.units["XCA"][0])))).each()
    area = inside.area() * pdk.DBU ** 2
    perimeter = inside.perimeter() * pdk.DBU
    assert (area, perimeter) == pytest.approx((25.0, 20.0))
    per_area, per_edge = model_values()
    hand_ff = (per_area * area + per_edge * perimeter) * 1e15

    deck = (ROOT / "benches" / "caparray.sp").read_text()
    title, body = deck.split("\n", 1)
    text = f"{title}\n{corner_libs(cap='typ')}\n.include {ROOT / 'cells' / 'caparray_c14.spice'}\n{body}"
    printed = run(Deck("bench", text), tmp_path).figures
    assert printed["c_a_ff"] == pytest.approx(hand_ff, rel=0.01)
    assert printed["c_b_ff"] == pytest.approx(4 * hand_ff, rel=0.01)
    assert printed["caparray_c14_err"] == pytest.approx(0, abs=1e-6)
