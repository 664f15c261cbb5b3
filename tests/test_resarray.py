import re
import shutil
import time
from pathlib import Path

import pya
import pytest

from watl import pdk
from watl.check import centroid
from watl.prims.errors import BadArgument
from watl.prims.resarray import resarray
from watl.sim import Deck, corner_libs, run

ROOT = Path(__file__).resolve().parent.parent


# NETLISTS

def test_separate_units():
    cell = resarray(units=3, connect="separate", name="r")
    assert cell.terminals == ["r1_p", "r1_n", "r2_p", "r2_n", "r3_p", "r3_n", "vss"]
    assert cell.devices == ["XR1 r1_p r1_n vss rppd w=1u l=2u b=0 m=1", "XR2 r2_p r2_n vss rppd w=1u l=2u b=0 m=1",
                            "XR3 r3_p r3_n vss rppd w=1u l=2u b=0 m=1", "XRDUM vss vss vss rppd w=1u l=2u b=0 m=2"]
    assert cell.groups == []


def test_series_units_are_written_one_line_each():
    cell = resarray(units=3, connect="series", w=0.5, l=4.0, dummies=2, name="r")
    assert cell.terminals == ["p", "n", "vss"]
    assert cell.devices == ["XR1 p r_1 vss rppd w=0.5u l=4u b=0 m=1", "XR2 r_1 r_2 vss rppd w=0.5u l=4u b=0 m=1",
                            "XR3 r_2 n vss rppd w=0.5u l=4u b=0 m=1", "XRDUM vss vss vss rppd w=0.5u l=4u b=0 m=4"]


def test_parallel_units():
    cell = resarray(units=4, connect="parallel", dummies=0, name="r")
    assert cell.terminals == ["p", "n", "vss"]
    assert cell.devices == ["XR p n vss rppd w=1u l=2u b=0 m=4"]
    assert sorted(cell.units) == ["XR"] and len(cell.units["XR"]) == 4


def test_ratio_in_series():
    cell = resarray(ratio=(1, 4), connect="series", name="r")
    assert cell.terminals == ["ra_p", "ra_n", "rb_p", "rb_n", "vss"]
    assert cell.devices == ["XRA ra_p ra_n vss rppd w=1u l=2u b=0 m=1",
                            "XRB1 rb_p rb_1 vss rppd w=1u l=2u b=0 m=1", "XRB2 rb_1 rb_2 vss rppd w=1u l=2u b=0 m=1",
                            "XRB3 rb_2 rb_3 vss rppd w=1u l=2u b=0 m=1", "XRB4 rb_3 rb_n vss rppd w=1u l=2u b=0 m=1",
                            "XRDUM vss vss vss rppd w=1u l=2u b=0 m=2"]
    assert cell.groups[0]["place"] == "BBABB" and cell.groups[0]["layer"] == "PolyRes.drawing"


def test_ratio_in_parallel():
    cell = resarray(ratio=(2, 2), connect="parallel", name="r")
    assert cell.devices == ["XRA ra_p ra_n vss rppd w=1u l=2u b=0 m=2", "XRB rb_p rb_n vss rppd w=1u l=2u b=0 m=2",
                            "XRDUM vss vss vss rppd w=1u l=2u b=0 m=2"]


def test_two_odd_counts_are_doubled():
    cell = resarray(ratio=(1, 3), connect="series", name="r")
    assert cell.groups[0]["counts"] == [2, 6]
    assert [line.split()[0] for line in cell.devices] == ["XRA1", "XRA2"] + [f"XRB{step}" for step in range(1, 7)] + [
        "XRDUM"]
    assert len(cell.units["XRA"]) == 2 and len(cell.units["XRB"]) == 6


def test_every_port_has_a_pin():
    for cell in (resarray(units=8, name="a"), resarray(ratio=(1, 4), connect="series", name="b"),
                 resarray(ratio=(3, 5), connect="parallel", name="c")):
        assert sorted(cell.pins) == sorted(cell.terminals)


# PLACEMENT

def test_units_sit_on_one_pitch():
    cell = resarray(ratio=(1, 4), connect="series", dummies=1, name="r")
    outlines = sorted(area for areas in cell.units.values() for area in areas)
    assert [len(cell.units[device]) for device in ("XRA", "XRB", "XRDUM")] == [1, 4, 2]
    pitch = cell.groups[0]["pitch"]
    width = outlines[0][2] - outlines[0][0]
    spacing = max(pdk.rule(rule) for rule in ("Sal_b", "EXTB_b", "pSD_b", "Gat_b"))
    assert width + spacing <= pitch < width + spacing + 0.005
    steps = [round(right[0] - left[0], 4) for left, right in zip(outlines, outlines[1:])]
    assert steps == [pitch] * 6
    order = sorted((area[0], device) for device, areas in cell.units.items() for area in areas)
    assert [device for _, device in order] == ["XRDUM", "XRB", "XRB", "XRA", "XRB", "XRB", "XRDUM"]


@pytest.mark.parametrize("ratio, connect", [((1, 4), "series"), ((2, 2), "parallel"), ((1, 3), "series"),
                                            ((4, 8), "parallel"), ((8, 1), "series")])
def test_ratio_shares_a_centroid(tmp_path, ratio, connect):
    path = resarray(ratio=ratio, connect=connect, name="r").write(tmp_path)
    assert centroid.check(path, require=True) == []


def moved(folder, source, slot_x, dx, dy):
    """A copy of source with the unit whose centre lies at slot_x moved by (dx, dy) nm."""
    folder.mkdir()
    layout = pya.Layout()
    layout.read(str(source))
    top = layout.top_cells()[0]
    found = [instance for instance in top.each_inst() if abs(instance.bbox().center().x - slot_x) < 10]
    assert len(found) == 1
    found[0].transform(pya.Trans(dx, dy))
    target = folder / source.name
    layout.write(str(target))
    shutil.copy(source.with_suffix(".json"), target.with_suffix(".json"))
    return target


@pytest.mark.parametrize("dx, dy, message", [
    (1, 0, None), (2, 0, "off the pitch lattice"), (-2, 0, "off the pitch lattice"),
    (0, 1, None), (0, 2, "across the axis"), (0, -2, "across the axis"),
])
def test_moved_unit_against_the_limit(tmp_path, dx, dy, message):
    cell = resarray(ratio=(1, 4), connect="series", name="r")
    source = cell.write(tmp_path / "built")
    x1, _, x2, _ = cell.units["XRA"][0]
    failures = centroid.check(moved(tmp_path / "moved", source, round((x1 + x2) / 2 * 1000), dx, dy))
    if message is None:
        assert failures == []
    else:
        assert len(failures) == 1 and message in failures[0], failures


# BAD INPUT

@pytest.mark.parametrize("arguments, argument", [
    ({"dev": "nokit"}, "--dev"),
    ({"units": 0}, "--units"),
    ({"units": 65}, "--units"),
    ({"units": 2.0}, "--units"),
    ({"ratio": (1, 0), "connect": "series"}, "--ratio"),
    ({"ratio": (4,), "connect": "series"}, "--ratio"),
    ({"ratio": (1, 9), "connect": "series"}, "--ratio"),
    ({"ratio": (-1, 4), "connect": "series"}, "--ratio"),
    ({"ratio": (1, 4, 2), "connect": "series"}, "--ratio"),
    ({"ratio": (1, 4)}, "--connect"),
    ({"ratio": (1, 4), "connect": "series", "units": 8}, "--units"),
    ({"ratio": (1, 4), "connect": "series", "units": 4}, "--units"),
    ({"connect": "ladder"}, "--connect"),
    ({"dummies": 9}, "--dummies"),
    ({"w": "1u"}, "--w"),
    ({"l": 2.0001}, "--l"),
])
def test_api_refuses_bad_input(arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(BadArgument) as refused:
        resarray(layout=layout, **arguments)
    assert refused.value.argument == argument
    assert "allowed:" in str(refused.value)
    assert layout.cells() == 0


@pytest.mark.parametrize("argument, rule", [("w", "Rppd_a"), ("l", "Rppd_e")])
def test_sizes_against_the_kit_minimum(argument, rule):
    smallest = pdk.rule(rule)
    with pytest.raises(BadArgument) as refused:
        resarray(**{argument: round(smallest - 0.005, 3)})
    assert refused.value.argument == f"--{argument}"
    assert f"allowed: {smallest:g} to" in str(refused.value)
    assert resarray(units=1, dummies=0, **{argument: smallest}).devices


def test_huge_unit_count_is_refused_at_once():
    start = time.perf_counter()
    with pytest.raises(BadArgument) as refused:
        resarray(units=1000000)
    assert time.perf_counter() - start < 0.2
    assert refused.value.argument == "--units"


def test_ratio_fixes_the_unit_count():
    assert len(resarray(ratio=(2, 6), connect="parallel", name="r").units["XRB"]) == 6
    assert len(resarray(ratio=(2, 6), connect="parallel", units=8, name="r").units["XRB"]) == 6


# NAMES FROM THE CALLER

def test_given_names_reach_the_netlist_units_and_groups(tmp_path):
    cell = resarray(ratio=(1, 2), connect="series", devices=("XR_A", "xr_b"), dummy_name="XR_D", name="r")
    assert cell.devices == ["XR_A ra_p ra_n vss rppd w=1u l=2u b=0 m=1",
                            "xr_b1 rb_p rb_1 vss rppd w=1u l=2u b=0 m=1", "xr_b2 rb_1 rb_n vss rppd w=1u l=2u b=0 m=1",
                            "XR_D vss vss vss rppd w=1u l=2u b=0 m=2"]
    assert sorted(cell.units) == ["XR_A", "XR_D", "xr_b"]
    assert cell.groups[0]["devices"] == ["XR_A", "xr_b"]
    assert centroid.check(cell.write(tmp_path), require=True) == []
    separate = resarray(units=2, devices=("XR7", "XR8"), name="r")
    assert [line.split()[0] for line in separate.devices] == ["XR7", "XR8", "XRDUM"]
    single = resarray(units=3, connect="parallel", devices=("XLOAD",), name="r")
    assert single.devices[0] == "XLOAD p n vss rppd w=1u l=2u b=0 m=3"


def test_given_names_are_part_of_the_default_name():
    plain = resarray(ratio=(1, 4), connect="series")
    assert plain.name == "resarray_rppd_w1_l2_series_1to4_d1"
    names = {plain.name, resarray(ratio=(1, 4), connect="series", devices=("XR1A", "XR1B")).name,
             resarray(ratio=(1, 4), connect="series", devices=("XR2A", "XR2B")).name,
             resarray(ratio=(1, 4), connect="series", dummy_name="XR2D").name}
    assert len(names) == 4
    assert resarray(ratio=(1, 4), connect="series", devices=("XRA", "XRB"), dummy_name="XRDUM").name == plain.name
    assert resarray(units=2, vss="gnd").name == "resarray_rppd_w1_l2_separate_u2_d1_h2239638e"


@pytest.mark.parametrize("arguments, argument", [
    ({"units": 2, "devices": ("M1", "XR2")}, "devices"),
    ({"units": 2, "devices": ("X 1", "XR2")}, "devices"),
    ({"units": 2, "devices": ("XA", "XA")}, "devices"),
    ({"units": 2, "devices": ("XR1",)}, "devices"),
    ({"units": 2, "devices": ("XR1", "XR2", "XR3")}, "devices"),
    ({"units": 2, "devices": (1, 2)}, "devices"),
    ({"units": 2, "connect": "series", "devices": ("XR1", "XR2")}, "devices"),
    ({"units": 2, "dummy_name": "XR1"}, "dummy_name"),
    ({"units": 2, "dummy_name": "RDUM"}, "dummy_name"),
    # a series resistor's lines take a step number, so XR with a dummy XR2 gives XR2 twice
    ({"units": 3, "connect": "series", "dummy_name": "XR2"}, "dummy_name"),
    ({"ratio": (7, 7), "connect": "series", "devices": ("XA", "XA1")}, "devices"),
])
def test_bad_names_are_refused_on_one_line_before_drawing(arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(BadArgument) as refused:
        resarray(layout=layout, **arguments)
    assert refused.value.argument == argument
    assert "allowed:" in str(refused.value) and "\n" not in str(refused.value)
    assert layout.cells() == 0


def test_series_names_just_clear_of_each_other():
    cell = resarray(units=3, connect="series", dummy_name="XR4", name="r")
    assert [line.split()[0] for line in cell.devices] == ["XR1", "XR2", "XR3", "XR4"]


# DETERMINISM

def test_same_arguments_give_the_same_gds(tmp_path):
    first = resarray(ratio=(1, 4), connect="series", name="r").write(tmp_path / "first")
    second = resarray(ratio=(1, 4), connect="series", name="r").write(tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


# BENCH AGAINST A HAND CALCULATION

def kit_value(text, pattern):
    found = re.search(pattern, text, re.MULTILINE)
    assert found, pattern
    return float(found.group(1))


def test_bench_resistance_matches_the_sheet_resistance(tmp_path):
    # R = rsh l / w plus an end resistance Rz / w at each end, with the kit's typical values.
    models = pdk.kit_root() / "libs.tech" / "ngspice"
    corners = (models / "models" / "cornerRES.lib").read_text()
    typical = corners[corners.index(".LIB res_typ\n"):]
    rsh = kit_value(typical, r"^\s*\.param rsh_rppd\s*=\s*([0-9.eE+-]+)")
    device = (models / "models" / "resistors_mod.lib").read_text()
    device = device[device.index(".subckt rppd"):]
    end = kit_value(device, r"^\+rzspec=([0-9.eE+-]+)")
    hand = rsh * 2.0 / 1.0 + 2 * end / 1e-6

    bench = (ROOT / "benches" / "resarray.sp").read_text().splitlines()
    deck = [bench[0], corner_libs(res="typ"),
            f".include {ROOT / 'cells' / 'resarray_r14.spice'}", f".include {ROOT / 'cells' / 'resarray_sep8.spice'}",
            *bench[1:]]
    result = run(Deck("deck", "\n".join(deck)), tmp_path)
    assert result.figure("ra_ohm") == pytest.approx(hand, rel=0.02)
    assert result.figure("rb_ohm") == pytest.approx(4 * hand, rel=0.02)
    assert abs(result.figure("resarray_r14_err")) < 0.01
