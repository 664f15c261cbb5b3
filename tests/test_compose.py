import pya
import pytest
from conftest import refused, shape_count

from watl import pdk, prims
from watl.prims import BadArgument, Composite, Port, Primitive
from watl.prims.compose import overlap
from watl.prims.draw import Canvas, bbox_um
from watl.prims.keepout import ceiling, keepout, space_beside
from watl.prims.primitive import ports_of

SIDES = ("east", "north", "west", "south")
FACING = {"east": "west", "west": "east", "north": "south", "south": "north"}


# CHILDREN

@pytest.fixture(scope="module")
def nmos():
    return prims.mirror(ratio=(1, 2), name="mirror_n")


@pytest.fixture(scope="module")
def pmos():
    return prims.mirror(dev="sg13_hv_pmos", ratio=(1, 2), name="mirror_p")


@pytest.fixture(scope="module")
def pmos_vnw():
    return prims.mirror(dev="sg13_hv_pmos", ratio=(1, 2), nwell="vnw", name="mirror_pw")


@pytest.fixture(scope="module")
def part():
    return prims.pair(dev="npn13G2", nx=1, place="AB", dummies=0, part=True, name="row")


@pytest.fixture(scope="module")
def stub():
    # A cell of hand-picked figures: a 4 x 2 um Metal1 plate with a Metal3 pin against its top edge
    layout = pdk.new_layout()
    cell = layout.create_cell("stub")
    canvas = Canvas(layout, cell)
    canvas.rect("Metal1", 0.0, 0.0, 4.0, 2.0)
    canvas.rect("Metal3", 0.6, 1.5, 1.8, 2.0)
    return Primitive(name="stub", layout=layout, cell=cell, terminals=["a"],
                     devices=["XS a a a a sg13_hv_nmos w=1u l=1u ng=1 m=1"],
                     pins={"a": [("Metal3", (0.6, 1.5, 1.8, 2.0))]}, units={"XS": [(0.4, 0.2, 1.4, 1.0)]},
                     groups=[{"devices": ["XS"], "rule": "centroid", "axis": [1, 0]},
                             {"devices": ["XS"], "rule": "centroid", "axis": [0, 1]}])


def drawn(top, layer):
    index = top.layout.find_layer(*pdk.layer(f"{layer}.drawing"))
    return [shape.box for shape in top.cell.shapes(index).each()] if index is not None else []


def edge_inset(primitive, layer):
    """How far a layer's extent lies inside the cell's box on each side, in um."""
    found = primitive.cell.bbox_per_layer(primitive.layout.find_layer(*pdk.layer(layer)))
    edges = bbox_um(primitive.cell)
    return {"east": edges[2] - found.right * pdk.DBU, "north": edges[3] - found.top * pdk.DBU,
            "west": found.left * pdk.DBU - edges[0], "south": found.bottom * pdk.DBU - edges[1]}


# PORTS AND PLACEMENT

# rotation, mirror: centre and facing of port a, its area, the unit of XS, and the axes [1, 0] and [0, 1]
ORIENTATIONS = [
    (0, False, (11.2, 22.0), 90, (10.6, 21.5, 11.8, 22.0), (10.4, 20.2, 11.4, 21.0), [1, 0], [0, 1]),
    (90, False, (8.0, 21.2), 180, (8.0, 20.6, 8.5, 21.8), (9.0, 20.4, 9.8, 21.4), [0, 1], [-1, 0]),
    (180, False, (8.8, 18.0), 270, (8.2, 18.0, 9.4, 18.5), (8.6, 19.0, 9.6, 19.8), [-1, 0], [0, -1]),
    (270, False, (12.0, 18.8), 0, (11.5, 18.2, 12.0, 19.4), (10.2, 18.6, 11.0, 19.6), [0, -1], [1, 0]),
    (0, True, (11.2, 18.0), 270, (10.6, 18.0, 11.8, 18.5), (10.4, 19.0, 11.4, 19.8), [1, 0], [0, -1]),
    (90, True, (12.0, 21.2), 0, (11.5, 20.6, 12.0, 21.8), (10.2, 20.4, 11.0, 21.4), [0, 1], [1, 0]),
    (180, True, (8.8, 22.0), 90, (8.2, 21.5, 9.4, 22.0), (8.6, 20.2, 9.6, 21.0), [-1, 0], [0, 1]),
    (270, True, (8.0, 18.8), 180, (8.0, 18.2, 8.5, 19.4), (9.0, 18.6, 9.8, 19.6), [0, -1], [-1, 0]),
]


def test_stub_port_before_placement(stub):
    assert stub.ports == [Port("a", "a", "Metal3", (1.2, 2.0), 1.2, 90, (0.6, 1.5, 1.8, 2.0))]


@pytest.mark.parametrize("rotation, mirror, centre, facing, area, unit, row, column", ORIENTATIONS)
def test_port_after_each_orientation(stub, rotation, mirror, centre, facing, area, unit, row, column):
    top = Composite("top")
    placed = top.place(stub, "Xs", at=(10.0, 20.0), rotation=rotation, mirror=mirror, nets={"a": "n1"})
    found = placed.port("a")
    assert found.centre == pytest.approx(centre, abs=1e-9)
    assert found.orientation == facing
    assert found.area == pytest.approx(area, abs=1e-9)
    assert found.width == 1.2 and found.layer == "Metal3" and found.net == "n1" and found.name == "a"


@pytest.mark.parametrize("rotation, mirror, centre, facing, area, unit, row, column", ORIENTATIONS)
def test_units_and_axes_after_each_orientation(stub, rotation, mirror, centre, facing, area, unit, row, column):
    top = Composite("top")
    top.place(stub, "Xs", at=(10.0, 20.0), rotation=rotation, mirror=mirror)
    meta = top.build(terminals=["a"]).metadata()
    assert meta["units"] == {"Xs_XS": [pytest.approx(list(unit), abs=1e-9)]}
    assert [group["axis"] for group in meta["groups"]] == [row, column]
    assert all(group["devices"] == ["Xs_XS"] for group in meta["groups"])


def test_minus_90_is_270(stub):
    top = Composite("top")
    first = top.place(stub, "Xa", at=(10.0, 20.0), rotation=-90)
    second = top.place(stub, "Xb", at=(10.0, 40.0), rotation=270)
    assert first.port("a").orientation == second.port("a").orientation == 0
    assert first.port("a").centre == (12.0, 18.8)


def test_mirror_port_by_the_rotation_formula(nmos):
    top = Composite("top")
    placed = top.place(nmos, "Xm", at=(10.0, 20.0), rotation=90)
    own, moved = nmos.port("out"), placed.port("out")
    assert own.orientation == 0 and moved.orientation == 90
    x, y = own.centre
    assert moved.centre == pytest.approx((10 - y, 20 + x), abs=1e-9)
    x1, y1, x2, y2 = own.area
    assert moved.area == pytest.approx((10 - y2, 20 + x1, 10 - y1, 20 + x2), abs=1e-9)
    assert moved.width == own.width


def test_keepout_turns_with_the_child(nmos):
    own = keepout(nmos.layout, nmos.cell)
    assert own["north"] != own["south"]
    top = Composite("top")
    turned = top.place(nmos, "Xa", rotation=90).keepout()
    flipped = top.place(nmos, "Xb", at=(0.0, 40.0), mirror=True).keepout()
    assert turned == {"north": own["east"], "west": own["north"], "south": own["west"], "east": own["south"]}
    assert flipped == {"east": own["east"], "south": own["north"], "west": own["west"], "north": own["south"]}


# PORTS OF A PRIMITIVE

def test_one_port_per_pin_named_after_the_net():
    pins = {"out": [("Metal3", (1.0, 4.0, 10.0, 4.5)), ("Metal2", (0.0, 0.0, 0.5, 3.0)), ("Metal3", (3.0, 4.6, 5.0, 5.0))],
            "vss": [("Metal1", (0.0, 0.0, 10.0, 5.0))]}
    found = ports_of(pins, (0.0, 0.0, 10.0, 5.0))
    assert [(port.name, port.net, port.orientation) for port in found] == [
        ("out", "out", 0), ("out:2", "out", 180), ("out:3", "out", 90), ("vss", "vss", 0)]
    assert found[0].centre == (10.0, 4.25) and found[0].width == 0.5
    assert found[1].centre == (0.0, 1.5) and found[1].width == 3.0
    assert found[2].centre == (4.0, 5.0) and found[2].width == 2.0


def test_tracks_to_the_right_edge_face_east(part):
    right = bbox_um(part.cell)[2]
    tracks = [port for port in part.ports if port.area[2] == pytest.approx(right)]
    assert {port.net for port in tracks} == set(part.terminals)
    assert all(port.orientation == 0 and port.centre[0] == pytest.approx(right) for port in tracks)


def test_unknown_port_names_the_ports_there_are(nmos):
    error = refused(nmos.port, "nope")
    assert error.argument == "port" and "'nope'" in str(error)
    assert all(name in str(error).split("allowed: ")[1] for name in ("ref", "out", "vss"))
    top = Composite("top")
    placed = top.place(nmos, "Xa")
    assert refused(placed.port, "nope").argument == "port"


def test_bus_trunk_is_the_first_port_of_its_net(nmos):
    top = Composite("top")
    first = top.place(nmos, "Xa", nets={"out": "tail"})
    second = top.place(nmos, "Xb", at=top.beside(first, nmos, "north", gap=1.0), nets={"out": "tail"})
    top.bus([first.port("out"), second.port("out")], at=round(max(first.bbox[2], second.bbox[2]) + 1.0, 2))
    core = top.build()
    names = [port.name for port in core.ports if port.net == "tail"]
    assert names == ["tail", "tail:2", "tail:3"]
    assert core.port("tail").layer == "Metal4"


# COMPOSED NETLIST

@pytest.fixture(scope="module")
def core(nmos, part):
    top = Composite("core")
    tail = top.place(nmos, "Xtail", at=(10.0, 20.0), rotation=90, nets={"out": "tail", "ref": "ibias"})
    row = top.place(part, "Xpair", at=top.beside(tail, part, "east", gap=1.0), nets={"e_a": "tail", "e_b": "tail"})
    for name in ("c_a", "c_b", "b_a", "b_b"):
        top.export(row.port(name))
    top.export(tail.port("ref"))
    top.export(tail.port("out"))
    return top, tail, top.build()


def test_devices_take_the_instance_name_and_the_parent_nets(core):
    built = core[2]
    assert built.devices[:3] == ["Xtail_XMREF ibias ibias vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1",
                                 "Xtail_XMOUT tail ibias vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
                                 "Xtail_XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2"]
    assert built.devices[3:] == ["Xpair_XQA c_a b_a tail vss npn13G2 Nx=1 m=1",
                                 "Xpair_XQB c_b b_b tail vss npn13G2 Nx=1 m=1"]


def test_subckt_carries_the_parent_terminals(core):
    built = core[2]
    assert built.terminals == ["c_a", "c_b", "b_a", "b_b", "ibias", "tail", "vss"]
    lines = built.netlist().splitlines()
    assert lines[0] == ".subckt core c_a c_b b_a b_b ibias tail vss"
    assert lines[-1] == ".ends core"


def test_nets_must_be_terminals_of_the_child(nmos):
    top = Composite("top")
    error = refused(top.place, nmos, "Xa", nets={"gate": "bias"})
    assert error.argument == "nets" and "'gate'" in str(error) and "ref, out, vss" in str(error)
    assert top.instances == []


def test_two_mirrors_keep_distinct_device_names(nmos):
    top = Composite("top")
    first = top.place(nmos, "Xa", nets={"out": "out_a"})
    top.place(nmos, "Xb", at=top.beside(first, nmos, "east"), nets={"out": "out_b"})
    names = [line.split()[0] for line in top.build(terminals=["ref", "out_a", "out_b", "vss"]).devices]
    assert "Xa_XMDUM" in names and "Xb_XMDUM" in names
    assert len(names) == len(set(names)) == 6


def test_nested_composite_prefixes_both_levels(core):
    outer = Composite("outer")
    placed = outer.place(core[2], "Xcore", rotation=180)
    outer.export(placed.port("tail"))
    meta = outer.build().metadata()
    assert meta["devices"]["Xcore_Xtail_XMREF"]["path"] == "Xcore/Xtail/XMREF"
    assert meta["groups"][0]["axis"] == [0, -1]


def test_unprefixed_children_merge_lines_that_differ_only_in_m(nmos):
    top = Composite("top")
    first = top.place(nmos, "Xa", prefix=False)
    top.place(nmos, "Xb", at=top.beside(first, nmos, "east"), prefix=False)
    assert top.build(terminals=["ref", "out", "vss"]).devices == [
        "XMREF ref ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
        "XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4",
        "XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4"]
    other = Composite("other")
    first = other.place(nmos, "Xa", prefix=False)
    other.place(nmos, "Xb", at=other.beside(first, nmos, "east"), prefix=False, nets={"out": "out_b"})
    error = refused(other.build, terminals=["ref", "out", "vss"])
    assert error.argument == "place" and "XMOUT" in str(error)


# COMPOSED JSON

def test_units_move_with_the_child(core, nmos):
    meta = core[2].metadata()
    x1, y1, x2, y2 = nmos.units["XMREF"][0]
    assert meta["units"]["Xtail_XMREF"][0] == pytest.approx([10 - y2, 20 + x1, 10 - y1, 20 + x2], abs=1e-9)
    assert len(meta["units"]["Xtail_XMOUT"]) == len(nmos.units["XMOUT"])


def test_groups_are_renamed_and_turned(core, nmos):
    groups = core[2].metadata()["groups"]
    tail = [group for group in groups if "Xtail_XMREF" in group["devices"]]
    assert nmos.groups[0]["axis"] == [1, 0]
    assert len(tail) == 1 and tail[0]["devices"] == ["Xtail_XMREF", "Xtail_XMOUT"] and tail[0]["axis"] == [0, 1]


def test_devices_carry_their_path_and_parent_nets(core):
    devices = core[2].metadata()["devices"]
    assert devices["Xtail_XMREF"] == {"path": "Xtail/XMREF", "nets": ["ibias", "ibias", "vss", "vss"],
                                      "model": "sg13_hv_nmos"}
    assert devices["Xtail_XMOUT"]["nets"] == ["tail", "ibias", "vss", "vss"]
    assert devices["Xpair_XQA"] == {"path": "Xpair/XQA", "nets": ["c_a", "b_a", "tail", "vss"], "model": "npn13G2"}


def test_bodies_are_gathered_on_parent_nets(nmos, pmos_vnw):
    top = Composite("top")
    first = top.place(nmos, "Xa")
    top.place(pmos_vnw, "Xb", at=top.beside(first, pmos_vnw, "east"), nets={"vnw": "well"})
    assert top.build(terminals=["vss", "well"]).metadata()["bodies"] == [{"kind": "ptap", "net": "vss"},
                                                                         {"kind": "ntap", "net": "well"}]


def test_parent_never_inherits_a_part_statement(core, part):
    assert part.part is not None
    assert core[2].part is None and "part" not in core[2].metadata()


# KEEP-OUTS

def test_ptap_mirror_keeps_psd_spacing_where_psd_is_outermost(nmos):
    found = keepout(nmos.layout, nmos.cell)
    inset = edge_inset(nmos, "pSD.drawing")
    outermost = [side for side in SIDES if abs(inset[side]) < 1e-6]
    assert {"east", "west"} <= set(outermost)
    for side in outermost:
        assert found[side] == pdk.rule("pSD_b") == 0.31
    for side in SIDES:
        assert found[side] >= pdk.rule("pSD_b") - inset[side] - 1e-9


@pytest.mark.parametrize("layer,rules", [("Metal1.drawing", ("M1_e", "M1_f")), ("Metal5.drawing", ("Mn_e", "Mn_f"))])
@pytest.mark.parametrize("side,wide", [(10.0, False), (10.005, True)])
def test_space_beside_takes_the_wide_rule_just_past_its_width(layer, rules, side, wide):
    # A square of side 10 um is not wider than M1_f_w and Mn_f_w (10 um); 5 nm more is.
    region = pya.Region(pya.Box(0, 0, pdk.to_dbu(side), pdk.to_dbu(side)))
    assert space_beside(layer, region) == pdk.rule(rules[1] if wide else rules[0])
    assert pdk.rule(rules[0]) < pdk.rule(rules[1])


@pytest.mark.parametrize("name", ["pmos", "pmos_vnw"])
def test_ntap_mirror_keeps_well_spacing_on_well_sides(request, name):
    made = request.getfixturevalue(name)
    found = keepout(made.layout, made.cell)
    well = max(pdk.rule("NW_b1"), pdk.rule("NBL_d"))
    assert well == 2.2
    inset = edge_inset(made, "NWell.drawing")
    outermost = [side for side in SIDES if abs(inset[side]) < 1e-6]
    assert {"east", "west"} <= set(outermost)
    for side in outermost:
        assert found[side] == well
    for side in SIDES:
        assert found[side] >= well - inset[side] - 1e-9


@pytest.mark.parametrize("value, rounded", [(0.31, 0.31), (0.3101, 0.315), (0.3149, 0.315), (0.0, 0.0), (-0.2, 0.0)])
def test_keepout_rounds_up_to_the_grid(value, rounded):
    assert ceiling(value) == rounded


def test_overlap_counts_a_nanometre_but_not_touching():
    assert not overlap((0.0, 0.0, 1.0, 1.0), (1.0, 0.0, 2.0, 1.0))
    assert overlap((0.0, 0.0, 1.0, 1.0), (0.999, 0.0, 2.0, 1.0))
    assert not overlap((0.0, 0.0, 1.0, 1.0), (0.0, 1.0, 1.0, 2.0))
    assert overlap((0.0, 0.0, 1.0, 1.0), (0.0, 0.999, 1.0, 2.0))


SPACING = [
    ("nmos", "nmos", "east", 0.31),
    ("nmos", "nmos", "north", 0.31),
    ("nmos", "nmos", "south", 0.31),
    ("nmos", "pmos", "east", 2.2),
    ("pmos", "nmos", "east", 2.2),
    ("nmos", "pmos", "west", 2.2),
    ("pmos", "pmos_vnw", "east", 2.2),
    ("pmos_vnw", "pmos", "east", 2.2),
]
STEP = {"east": (-0.005, 0.0), "west": (0.005, 0.0), "north": (0.0, -0.005), "south": (0.0, 0.005)}


@pytest.mark.parametrize("first, second, side, space", SPACING)
def test_placed_exactly_at_the_keepout(request, first, second, side, space):
    first, second = request.getfixturevalue(first), request.getfixturevalue(second)
    top = Composite("top")
    near = top.place(first, "Xa")
    far = top.place(second, "Xb", at=top.beside(near, second, side))
    bound = max(near.keepout()[side], far.keepout()[FACING[side]])
    assert bound == space
    gap = {"east": far.bbox[0] - near.bbox[2], "west": near.bbox[0] - far.bbox[2],
           "north": far.bbox[1] - near.bbox[3], "south": near.bbox[1] - far.bbox[3]}[side]
    assert gap == pytest.approx(space, abs=1e-9)


@pytest.mark.parametrize("first, second, side, space", SPACING)
def test_placed_5nm_inside_the_keepout_is_refused(request, first, second, side, space):
    first, second = request.getfixturevalue(first), request.getfixturevalue(second)
    top = Composite("top")
    near = top.place(first, "Xa")
    x, y = top.beside(near, second, side)
    dx, dy = STEP[side]
    error = refused(top.place, second, "Xb", at=(round(x + dx, 3), round(y + dy, 3)))
    message = str(error)
    assert error.argument == "place" and "Xa" in message and "Xb" in message
    assert "reaches 0.005 um" in message
    axis = "x" if side in ("east", "west") else "y"
    assert f"{space:g} um apart in {axis}" in message
    assert [placed.name for placed in top.instances] == ["Xa"]


@pytest.mark.parametrize("rotation, mirror", [(90, False), (90, True), (180, True), (270, False)])
def test_keepout_of_a_turned_child_beside_another(nmos, pmos, rotation, mirror):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    x, y = top.beside(near, pmos, "north", rotation=rotation, mirror=mirror)
    far = top.place(pmos, "Xb", at=(x, y), rotation=rotation, mirror=mirror)
    space = max(near.keepout()["north"], far.keepout()["south"])
    assert far.bbox[1] - near.bbox[3] == pytest.approx(space, abs=1e-9)
    closer = Composite("closer")
    closer.place(nmos, "Xa")
    error = refused(closer.place, pmos, "Xb", at=(x, round(y - 0.005, 3)), rotation=rotation, mirror=mirror)
    assert "Xa" in str(error) and "Xb" in str(error)


def test_refusal_names_the_axis_the_boxes_share(nmos):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    x, y = top.beside(near, nmos, "east")
    message = str(refused(top.place, nmos, "Xb", at=(round(x - 1.0, 3), y)))
    assert "0.31 um apart in x" in message


def test_place_1nm_inside_is_off_grid(nmos):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    x, y = top.beside(near, nmos, "east")
    assert refused(top.place, nmos, "Xb", at=(x - 0.001, y)).argument == "at"


@pytest.mark.parametrize("gap, space", [(0.0, 0.31), (0.1, 0.31), (0.31, 0.31), (1.0, 1.0)])
def test_beside_takes_the_larger_of_gap_and_keepout(nmos, gap, space):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    x, _ = top.beside(near, nmos, "east", gap=gap)
    assert x - near.bbox[2] + bbox_um(nmos.cell)[0] == pytest.approx(space, abs=1e-9)


def test_refused_placement_leaves_the_layout_as_it_was(nmos, pmos):
    top = Composite("top")
    top.place(nmos, "Xa")
    cells = top.layout.cells()
    refused(top.place, pmos, "Xb")
    assert top.layout.cells() == cells
    assert len(top.instances) == 1 and shape_count(top) == 0


# BODIES

def test_ptap_body_goes_only_to_parent_vss(nmos):
    top = Composite("top")
    error = refused(top.place, nmos, "Xa", nets={"vss": "gnd"})
    assert error.argument == "nets" and "gnd" in str(error)
    assert top.instances == []
    other = Composite("other", vss="gnd")
    assert other.place(nmos, "Xa", nets={"vss": "gnd"}).net("vss") == "gnd"


def test_ntap_body_never_goes_to_parent_vss(pmos):
    top = Composite("top")
    error = refused(top.place, pmos, "Xa", nets={"vdd": "vss"})
    assert error.argument == "nets" and "vdd" in str(error)
    assert top.instances == []


# BAD INPUT

def test_bad_input_is_refused_on_one_line(tmp_path, nmos):
    top = Composite("top")
    placed = top.place(nmos, "Xa")
    other = top.place(nmos, "Xb", at=top.beside(placed, nmos, "east"), nets={"out": "out_b"})
    shapes = shape_count(top)
    gate = Port("out", "out", "GatPoly", (0.0, 4.0), 0.5, 180, (0.0, 3.75, 1.0, 4.25))
    thick = Port("out", "out", "TopMetal1", (0.0, 4.0), 2.0, 180, (0.0, 3.0, 2.0, 5.0))
    cases = [
        (lambda: top.place(nmos, "Xc", at=(0.0, 40.0), rotation=45), "--rotation", "'45'"),
        (lambda: top.place(nmos, "Xc", at=(0.0, 40.0), rotation=True), "--rotation", "'True'"),
        (lambda: placed.port("nope"), "port", "'nope'"),
        (lambda: top.wire(placed.port("out"), gate), "wire", "GatPoly"),
        (lambda: top.wire(gate, placed.port("out")), "wire", "GatPoly"),
        (lambda: top.wire(placed.port("out"), thick), "wire", "TopMetal1"),
        (lambda: top.wire(placed.port("out"), other.port("out")), "wire", "out_b"),
        (lambda: top.place(top.build(terminals=["vss"]), "Xc", at=(0.0, 40.0)), "place", "into itself"),
        (lambda: top.place(nmos, "tail", at=(0.0, 40.0)), "place", "instance name"),
        (lambda: top.place(nmos, "Xa", at=(0.0, 40.0)), "place", "'Xa'"),
        (lambda: top.place(nmos, "Xc", at=(0.0, 40.002)), "at", "5 nm grid"),
        (lambda: top.place(nmos, "Xc", at=(0.0,)), "at", "not a point"),
        (lambda: top.place(nmos, "Xc", at=(0.0, 40.0), nets=[("out", "tail")]), "nets", "mapping"),
        (lambda: top.place(nmos, "Xc", at=(0.0, 40.0), mirror=1), "--mirror", "'1'"),
        (lambda: top.beside(placed, nmos, "up"), "--side", "'up'"),
    ]
    for call, argument, words in cases:
        error = refused(call)
        assert error.argument == argument and words in str(error), str(error)
    assert [found.name for found in top.instances] == ["Xa", "Xb"]
    assert shape_count(top) == shapes
    assert list(tmp_path.iterdir()) == []


def test_build_with_no_child_writes_nothing(tmp_path):
    top = Composite("empty")
    with pytest.raises(BadArgument) as caught:
        top.build().write(tmp_path)
    assert caught.value.argument == "place" and "no child" in str(caught.value)
    assert list(tmp_path.iterdir()) == []


def test_refused_bus_draws_nothing(nmos):
    top = Composite("top")
    placed = top.place(nmos, "Xa")
    gate = Port("out", "out", "GatPoly", (30.0, 4.0), 0.5, 0, (29.0, 3.75, 30.0, 4.25))
    assert refused(top.bus, [placed.port("out"), gate], at=35.0).argument == "wire"
    assert shape_count(top) == 0


# ABUTMENT

def test_identical_rings_abut(nmos):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    far = top.place(nmos, "Xb", at=top.beside(near, nmos, "east", abut=True), abut=True)
    assert near.abut == ["Xb"] and far.abut == ["Xa"]
    shared = near.box(nmos.loop["outer"])[2] - far.box(nmos.loop["outer"])[0]
    assert shared == pytest.approx(nmos.loop["width"], abs=1e-9)


def test_refused_abutment_is_not_recorded(nmos):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    x, y = top.beside(near, nmos, "east", abut=True)
    above = top.place(nmos, "Xc", at=(20.87, 5.41))
    error = refused(top.place, nmos, "Xb", at=(x, y), abut=True)
    assert "Xb" in str(error)
    assert near.abut == [] and above.abut == [] and len(top.instances) == 2


def test_abutment_needs_the_switch(nmos):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    error = refused(top.place, nmos, "Xb", at=top.beside(near, nmos, "east", abut=True))
    assert "Xa" in str(error) and "Xb" in str(error)


@pytest.mark.parametrize("first, second, nets, why", [
    ("nmos", "pmos", {}, "differ in kind"),
    ("pmos", "pmos", {"vdd": "vdd2"}, "are on different nets"),
    ("pmos", "pmos_vnw", {}, "are on different nets"),
])
def test_rings_of_other_kind_or_net_never_abut(request, first, second, nets, why):
    first, second = request.getfixturevalue(first), request.getfixturevalue(second)
    top = Composite("top")
    near = top.place(first, "Xa")
    error = refused(top.place, second, "Xb", at=top.beside(near, second, "east", abut=True), nets=nets, abut=True)
    assert error.argument == "place" and "Xa" in str(error) and "Xb" in str(error)
    assert f"no abutment: the rings {why}" in str(error)
    assert near.abut == []


def test_rings_offset_along_the_side_never_abut(nmos):
    # The shared side must have one length on both rings, or their contacts would not coincide.
    top = Composite("top")
    near = top.place(nmos, "Xa")
    x, y = top.beside(near, nmos, "east", abut=True)
    error = refused(top.place, nmos, "Xb", at=(x, y + 0.005), abut=True)
    assert "no abutment: the rings do not overlap in exactly one side" in str(error)


def test_abutment_needs_a_ring_on_both(nmos, part):
    top = Composite("top")
    near = top.place(nmos, "Xa")
    assert refused(top.beside, near, part, "east", abut=True).argument == "abut"


# LABELS

def test_labels_sit_on_the_exported_ports(tmp_path, nmos, part):
    top = Composite("labelled")
    tail = top.place(nmos, "Xtail", nets={"out": "tail", "ref": "ibias"})
    row = top.place(part, "Xpair", at=top.beside(tail, part, "north", gap=1.0), nets={"e_a": "tail", "e_b": "tail"})
    exported = [row.port("c_a"), tail.port("ref"), tail.port("vss")]
    for port in exported:
        top.export(port)
    path = top.build().write(tmp_path)

    layout, cell = prims.primitive.read_gds(path)
    found = {}
    for layer in sorted({port.layer for port in exported}):
        for text, x, y in prims.primitive.shapes_text(cell, layout, f"{layer}.text"):
            found.setdefault(text, []).append((layer, x, y))
    assert sorted(found) == ["c_a", "ibias", "vss"]
    for port in exported:
        [(layer, x, y)] = found[port.net]
        x1, y1, x2, y2 = port.area
        assert layer == port.layer and x1 <= x <= x2 and y1 <= y <= y2
