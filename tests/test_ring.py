import pya
import pytest

from watl import pdk, prims
from watl.check import geometry, wide
from watl.prims.draw import Canvas, bbox_um
from watl.prims.errors import BadArgument
from watl.prims.primitive import Primitive


def dbu(microns):
    return pdk.to_dbu(microns)


def flat(made, name):
    return geometry.Sheet(made.name, made.layout, made.cell, {}).region(name)


def own(made, name):
    """Shapes that the ring cell draws itself, without the cell inside."""
    return pya.Region(made.cell.shapes(made.layout.layer(*pdk.layer(name)))).merged()


def joined(made, metal, area):
    """Whether the ring's own Metal1 reaches the metal under area through the vias up to Metal5."""
    sheet = geometry.Sheet(made.name, made.layout, made.cell, {})
    reached = geometry.trace(sheet, own(made, "Metal1.drawing"))
    return not (reached[metal] & pya.Region(sheet.box(area))).is_empty()


@pytest.fixture(scope="module")
def pmos_pair():
    return prims.pair(dev="sg13_hv_pmos", w=2.0, l=1.0, ng=2, place="ABAB", dummies=1, name="hvp")


# TIES

def test_ntap_ring_ties_the_pmos_body(pmos_pair):
    # The body track ends 0.4 um short of the n-well edge on both sides.
    made = prims.ring(pmos_pair, kind="ntap")
    track = pmos_pair.pins["vdd"][0]
    assert track[0] == "Metal3"
    assert joined(made, "Metal3", track[1])


def test_ptap_ring_ties_the_nmos_body():
    inside = prims.mirror(dev="sg13_hv_nmos", ratio=(1, 2), centroid=True, name="mn12")
    made = prims.ring(inside, kind="ptap")
    assert joined(made, "Metal3", inside.pins["vss"][0][1])


def test_cuts_of_one_side_never_overlap():
    # Four rows of body tracks and the Metal2 bus that joins them all end at the right edge.
    inside = prims.mirror(dev="sg13_hv_pmos", ratio=(1, 4, 2), w=2.0, l=0.5, ng=1, rows=4, centroid=True,
                          name="mp142")
    made = prims.ring(inside, kind="ntap")
    for via, rule in (("Via1", "V1_a"), ("Via2", "Vn_a")):
        size = dbu(pdk.rule(rule))
        shapes = [polygon.bbox() for polygon in flat(made, f"{via}.drawing").each()]
        assert shapes and {(box.width(), box.height()) for box in shapes} == {(size, size)}, via


# N-WELLS

def test_same_net_wells_merge(pmos_pair):
    made = prims.ring(pmos_pair, kind="ntap")
    wells = flat(made, "NWell.drawing")
    space = dbu(pdk.rule("NW_b"))
    assert wells.space_check(space).is_empty()
    assert wells.notch_check(space).is_empty()


def test_other_net_wells_keep_apart():
    inside = prims.pair(dev="sg13_hv_pmos", w=2.0, l=1.0, ng=2, place="ABAB", dummies=1, nwell="vbody", name="vb")
    made = prims.ring(inside, kind="ntap")
    ring_well = own(made, "NWell.drawing")
    space = dbu(max(pdk.rule("NW_b1"), pdk.rule("NBL_d")))
    assert ring_well.separation_check(flat(inside, "NWell.drawing"), space).is_empty()
    assert not ring_well.separation_check(flat(inside, "NWell.drawing"), space + 10).is_empty()
    assert made.terminals[-1] == "vdd" and "vdd" not in inside.terminals


@pytest.mark.parametrize("inside", ["nmos_pair", "resistors"])
def test_ntap_ring_at_least_clearance_keeps_substrate_ties_away(inside):
    made_inside = {"nmos_pair": lambda: prims.pair(dev="sg13_hv_nmos", place="AB", dummies=0, name="hvn"),
                   "resistors": lambda: prims.resarray(units=2, name="r2")}[inside]()
    made = prims.ring(made_inside, kind="ntap", clearance=0.5, width=0.66)
    outside = flat(made_inside, "Activ.drawing") - flat(made_inside, "NWell.drawing")
    space = dbu(max(pdk.rule("NW_d"), pdk.rule("NW_f")))
    assert own(made, "NWell.drawing").separation_check(outside, space).is_empty()


# TOPMETAL1

@pytest.mark.parametrize("clearance,width", [(1.0, 0.8), (0.5, 0.66)])
def test_ring_around_a_cap_array(clearance, width, tmp_path):
    inside = prims.caparray(dev="cap_cmim", w=2.0, l=2.0, ratio=(1, 1), name="c11")
    assert inside.pins["vss"][0][0] == "TopMetal1"
    made = prims.ring(inside, kind="ptap", clearance=clearance, width=width)
    cuts = own(made, "TopVia1.drawing")
    assert not cuts.is_empty()
    top, metal5 = flat(made, "TopMetal1.drawing"), flat(made, "Metal5.drawing")
    size = dbu(pdk.rule("TV1_a"))
    for polygon in cuts.each():
        cut = polygon.bbox()
        assert (cut.width(), cut.height()) == (size, size)
        assert (pya.Region(cut.enlarged(dbu(pdk.rule("TV1_d")), dbu(pdk.rule("TV1_d")))) - top).is_empty()
        assert (pya.Region(cut.enlarged(dbu(pdk.rule("TV1_c")), dbu(pdk.rule("TV1_c")))) - metal5).is_empty()
    # the Metal5 under the cuts keeps exactly Mn_e from the wide bottom plate inside, which reaches the
    # cell's right edge, and reaches down to the ring; edges are compared, since a region's separation
    # check passes two wide shapes
    landing, plate = own(made, "Metal5.drawing").edges(), flat(inside, "Metal5.drawing").edges()
    space = dbu(pdk.rule("Mn_e"))
    assert landing.separation_check(plate, space).is_empty()
    assert landing.separation_check(plate, space + 1).count() == 1
    sheet = geometry.Sheet(made.name, made.layout, made.cell, {})
    reached = geometry.trace(sheet, own(made, "Metal1.drawing"))
    assert (cuts - reached["Metal5"]).is_empty()
    assert not top.interacting(pya.Region(sheet.box(inside.pins["vss"][0][1]))).interacting(cuts).is_empty()
    # and the written cell passes the wide-metal check that stands in for the kit's deck
    made.write(tmp_path)
    assert wide.check(tmp_path / f"{made.name}.gds") == []


@pytest.mark.parametrize("clearance,moved", [(0.52, False), (0.515, True)])
def test_ring_moves_out_for_one_top_via(clearance, moved):
    # Mn_e, the cut's Metal5 enclosure, the cut and its TopMetal1 enclosure: 0.24 + 0.1 + 0.42 + 0.42 um
    # from the cell's edge to the ring's outer edge on the tied sides; the other sides stay where asked.
    room = pdk.rule("Mn_e") + pdk.rule("TV1_c") + pdk.rule("TV1_a") + pdk.rule("TV1_d")
    assert room == pytest.approx(1.18)
    inside = prims.caparray(dev="cap_cmim", w=2.0, l=2.0, ratio=(1, 1), name=f"c11m{int(clearance * 1000)}")
    made = prims.ring(inside, kind="ptap", clearance=clearance, width=0.66)
    edges, outer = bbox_um(inside.cell), made.loop["outer"]
    left, right, bottom = edges[0] - outer[0], outer[2] - edges[2], edges[1] - outer[1]
    assert left == pytest.approx(room if moved else clearance + 0.66)
    assert right == pytest.approx(left)
    assert bottom == pytest.approx(clearance + 0.66)
    assert own(made, "TopVia1.drawing").count() == 2


def test_ring_without_top_metal_keeps_its_clearance():
    inside = prims.resarray(units=2, name="r2keep")
    made = prims.ring(inside, kind="ptap", clearance=0.5, width=0.66)
    assert bbox_um(inside.cell)[0] - made.loop["outer"][0] == pytest.approx(0.5 + 0.66)


@pytest.mark.parametrize("height,lands", [(1.26, True), (1.255, False)])
def test_top_metal_pin_just_past_the_via_enclosure(height, lands):
    # One TopVia1 (0.42 um) with TopMetal1 around it by 0.42 um needs a pin of 1.26 um across.
    layout = pdk.new_layout()
    cell = layout.create_cell(f"tm{int(height * 1000)}")
    canvas = Canvas(layout, cell)
    canvas.rect("TopMetal1", 0.0, 0.0, 6.0, height)
    inside = Primitive(name=cell.name, layout=layout, cell=cell, terminals=["vss"], devices=[],
                       pins={"vss": [("TopMetal1", (0.0, 0.0, 6.0, height))]})
    if lands:
        made = prims.ring(inside, kind="ptap")
        assert own(made, "TopVia1.drawing").count() == 2
    else:
        with pytest.raises(BadArgument) as raised:
            prims.ring(inside, kind="ptap")
        assert raised.value.argument == "--around" and "1.26 um" in str(raised.value)
        assert layout.cell(f"{cell.name}_ptap") is None


def test_ring_around_a_ring_around_a_cap_array():
    inside = prims.ring(prims.caparray(dev="cap_cmim", w=2.0, l=2.0, ratio=(1, 1), name="c11b"), kind="ptap")
    made = prims.ring(inside, kind="ntap", name="c11b_double")
    assert made.terminals[-1] == "vdd"


# PINS THAT CAN'T REACH THE RING

def synthetic(name, blocker_y=None, blocker_metal="Metal3"):
    """A vdd track from x 2 to 6 between two tracks of net x, which block both of its ends.

    With blocker_y the left blocker moves up to start at that y, off the track's corridor.
    """
    layout = pdk.new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.rect("Metal3", 2.0, 0.0, 6.0, 0.5)
    canvas.rect("Metal3", 6.4, 0.0, 8.0, 0.5)
    left = (0.0, 0.0, 1.6, 0.5) if blocker_y is None else (0.0, blocker_y, 1.6, blocker_y + 0.5)
    canvas.rect(blocker_metal, *left)
    pins = {"vdd": [("Metal3", (2.0, 0.0, 6.0, 0.5))], "x": [("Metal3", (6.4, 0.0, 8.0, 0.5))]}
    return Primitive(name=name, layout=layout, cell=cell, terminals=["vdd", "x"], devices=[], pins=pins)


def test_refuses_a_net_whose_pins_are_blocked():
    inside = synthetic("blocked")
    with pytest.raises(BadArgument) as raised:
        prims.ring(inside, kind="ntap")
    assert raised.value.argument == "--net" and "'vdd'" in str(raised.value)
    assert inside.layout.cell("blocked_ntap") is None
    assert [cell.name for cell in inside.layout.top_cells()] == ["blocked"]


def test_metal_of_another_layer_blocks_too():
    with pytest.raises(BadArgument):
        prims.ring(synthetic("blocked2", blocker_metal="Metal2"), kind="ntap")


@pytest.mark.parametrize("start,ties", [(0.74, True), (0.735, False)])
def test_blocker_just_past_the_metal_space(start, ties):
    # The corridor from the track's left end to the edge must keep Mn_e (0.24 um) from other Metal3: the
    # 0.5 um track and the 1.6 by 0.5 um blocker are both wider than 0.39 um and face over 1.6 um.
    inside = synthetic(f"near{int(start * 1000)}", blocker_y=start)
    if ties:
        made = prims.ring(inside, kind="ntap")
        assert joined(made, "Metal3", (2.0, 0.0, 6.0, 0.5))
    else:
        with pytest.raises(BadArgument):
            prims.ring(inside, kind="ntap")


def test_refusal_from_the_command_line(watl, tmp_path):
    synthetic("blocked_cli").write(tmp_path)
    out = tmp_path / "out"
    result = watl("prim", "ring", "--around", str(tmp_path / "blocked_cli.gds"), "--kind", "ntap", "--out", str(out))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "--net" in lines[0]
    assert not out.exists()


def test_a_net_that_is_no_port_inside_needs_no_tie():
    inside = synthetic("free")
    made = prims.ring(inside, kind="ptap")
    assert made.terminals == ["vdd", "x", "vss"]
