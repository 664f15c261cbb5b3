import json

import pya
import pytest

from watl import pdk, prims
from watl.prims import BadArgument, load


def test_abba_netlist_is_written_as_lvs_merges_it():
    pair = prims.pair(nx=2, place="ABBA", dummies=1, name="p")
    assert pair.devices == ["XQA c_a b_a e_a vss npn13G2 Nx=2 m=2", "XQB c_b b_b e_b vss npn13G2 Nx=2 m=2",
                            "XQDUM vss vss vss vss npn13G2 Nx=2 m=2"]
    assert pair.groups[0]["rule"] == "centroid"
    assert [len(pair.units[name]) for name in ("XQA", "XQB", "XQDUM")] == [2, 2, 2]


def test_smaller_unit_is_drawn_on_the_larger_pitch():
    equal = prims.pair(nx=2, place="ABAB", dummies=2, name="p")
    mixed = prims.pair(nx=(2, 1), place="ABAB", dummies=2, name="q")
    assert mixed.groups[0]["pitch"] == equal.groups[0]["pitch"]
    assert mixed.groups[0]["rule"] == "offset"
    assert "XQB c_b b_b e_b vss npn13G2 Nx=1 m=2" in mixed.devices
    assert "XQDUM vss vss vss vss npn13G2 Nx=2 m=4" in mixed.devices


@pytest.mark.parametrize("arguments, argument", [
    ({"dev": "nokit"}, "--dev"), ({"nx": 0}, "--nx"), ({"nx": (2, 11)}, "--nx"), ({"nx": (1, 2, 3)}, "--nx"),
    ({"place": "AB C"}, "--place"), ({"place": "AABB"}, "--place"), ({"dummies": 9}, "--dummies"),
])
def test_api_refuses_bad_input(arguments, argument):
    with pytest.raises(prims.BadArgument) as refused:
        prims.pair(**arguments)
    assert refused.value.argument == argument


def test_shared_emitter_gets_one_track():
    pair = prims.pair(nx=2, place="ABBA", nets={"A": ("o_p", "l_p", "x"), "B": ("o_n", "l_n", "x")})
    assert sorted(pair.pins) == ["l_n", "l_p", "o_n", "o_p", "vss", "x"]


# COMPLETE CELL AND PART

def test_complete_pair_is_its_part_inside_a_ptap_ring(tmp_path):
    complete = prims.pair(nx=2, place="ABBA", dummies=1, name="p")
    part = prims.pair(nx=2, place="ABBA", dummies=1, name="p_part", part=True)
    ringed = prims.ring(part, kind="ptap", net="vss", name="p")
    complete.write(tmp_path / "a")
    ringed.write(tmp_path / "b")
    for extension in ("gds", "spice", "json"):
        assert (tmp_path / "a" / f"p.{extension}").read_bytes() == (tmp_path / "b" / f"p.{extension}").read_bytes()
    layout = pya.Layout()
    layout.read(str(tmp_path / "a" / "p.gds"))
    assert [layout.cell(index).name for index in layout.top_cell().each_child_cell()] == ["p_part"]


def test_default_names_of_complete_pair_and_part():
    complete = prims.pair(nx=2, place="ABBA", dummies=1)
    assert complete.name == "pair_npn13G2_nx2_ABBA_d1"
    assert [complete.layout.cell(index).name for index in complete.cell.each_child_cell()] == [
        "pair_npn13G2_nx2_ABBA_d1_part"]
    assert prims.pair(nx=2, place="ABBA", dummies=1, part=True).name == "pair_npn13G2_nx2_ABBA_d1_part"


def test_complete_pair_states_no_part_and_names_its_ring():
    complete = prims.pair(nx=2, place="ABBA", dummies=1, name="p")
    meta = complete.metadata()
    assert meta.get("part") is None
    assert meta["guard"] == [{"kind": "ptap", "net": "vss", "devices": ["XQA", "XQB", "XQDUM"]}]


def test_part_states_what_its_parent_adds(tmp_path):
    part = prims.pair(nx=2, place="ABBA", dummies=1, name="q", part=True)
    assert isinstance(part.part, str) and part.part.strip()
    assert part.metadata()["part"] == part.part
    assert part.guard == []
    assert json.loads(part.write(tmp_path).with_suffix(".json").read_text())["part"] == part.part
    assert load(tmp_path / "q.gds").part == part.part


def test_ring_around_a_part_states_no_part():
    ringed = prims.ring(prims.pair(nx=1, place="AB", dummies=0, name="q", part=True), kind="ptap")
    assert ringed.part is None
    assert "part" not in ringed.metadata()


@pytest.mark.parametrize("part", [False, True])
def test_vss_track_without_dummies(tmp_path, part):
    made = prims.pair(nx=3, place="AB", dummies=0, name="r", part=part)
    assert all(line.split()[4] == "vss" for line in made.devices)
    assert "vss" in made.terminals
    path = made.write(tmp_path)
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = []
    for metal in ("Metal1", "Metal2", "Metal3"):
        text = layout.find_layer(*pdk.layer(f"{metal}.text"))
        drawn = pya.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(f"{metal}.drawing")))).merged()
        for shape in top.shapes(text).each() if text is not None else []:
            if shape.is_text() and shape.text.string == "vss":
                labels.append(any(polygon.inside(shape.text.trans.disp) for polygon in drawn.each()))
    assert labels and all(labels)
    tracks = [area for metal, area in made.pins["vss"] if metal == "Metal3"]
    assert tracks


def test_mos_pair_is_never_a_part():
    with pytest.raises(prims.BadArgument) as refused:
        prims.pair(dev="sg13_hv_nmos", part=True)
    assert refused.value.argument == "--part"


@pytest.mark.parametrize("dev, arguments, argument", [
    ("npn13G2", {"devices": ("Q1", "XQB")}, "devices"),
    ("npn13G2", {"devices": ("XQ1", "xq1")}, "devices"),
    ("npn13G2", {"devices": ("XQ1",)}, "devices"),
    ("npn13G2", {"dummy_name": "X 1"}, "dummy_name"),
    ("npn13G2", {"devices": ("XQ1", "XQ2"), "dummy_name": "XQ2"}, "dummy_name"),
    ("sg13_hv_nmos", {"devices": ("XM1", "M2")}, "devices"),
    ("sg13_hv_nmos", {"dummy_name": "XMA"}, "dummy_name"),
])
def test_bad_device_names_are_refused_before_drawing(dev, arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(BadArgument) as refused:
        prims.pair(dev=dev, layout=layout, **arguments)
    assert refused.value.argument == argument and "\n" not in str(refused.value)
    assert layout.cells() == 0


def test_device_names_just_inside_the_rules_are_taken():
    made = prims.pair(dev="npn13G2", nx=1, place="AB", dummies=1, devices=("X1", "x_2"), dummy_name="XD")
    assert [line.split()[0] for line in made.devices] == ["X1", "x_2", "XD"]
