import pya
import pytest
from conftest import refused, shape_count

from watl import pdk, prims
from watl.prims import BadArgument, Composite, Port, Primitive
from watl.prims.compose import route_width
from watl.prims.draw import Canvas, cut_rules, joined
from watl.prims.nets import UNPORTED, conductors

VIA3 = cut_rules("Via3")


def own(top, layer):
    """Boxes that the parent drew itself on one layer, in um."""
    index = top.layout.find_layer(*pdk.layer(f"{layer}.drawing"))
    if index is None:
        return []
    return sorted(tuple(round(value * pdk.DBU, 4) for value in (shape.box.left, shape.box.bottom, shape.box.right,
                                                                 shape.box.top))
                  for shape in top.cell.shapes(index).each())


def cuts_are_kit_sized_and_spaced(boxes):
    size = VIA3.size
    for box in boxes:
        assert box[2] - box[0] == pytest.approx(size, abs=1e-9) and box[3] - box[1] == pytest.approx(size, abs=1e-9)
    for number, first in enumerate(boxes):
        for second in boxes[number + 1:]:
            gap = max(second[0] - first[2], first[0] - second[2], second[1] - first[3], first[1] - second[3])
            assert gap >= VIA3.space - 1e-9


def stub(name, shapes, pins):
    """A cell of hand-drawn metal: shapes [(layer, area)], pins {net: [(layer, area)]}."""
    layout = pdk.new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    for layer, area in shapes:
        canvas.rect(layer, *area)
    return Primitive(name=name, layout=layout, cell=cell, terminals=list(pins), devices=[], pins=pins)


@pytest.fixture(scope="module")
def column():
    # A vertical Metal3 track of 0.5 x 20 um, so its port faces east with a 20 um face
    track = ("Metal3", (0.0, 0.0, 0.5, 20.0))
    return stub("column", [track], {"a": [track]})


@pytest.fixture(scope="module")
def part():
    return prims.pair(dev="npn13G2", nx=1, place="ABBA", dummies=0, part=True, name="row_abba")


# WIDTHS

def test_branch_on_a_long_face_takes_the_bus_width(column):
    top = Composite("top")
    placed = top.place(column, "Xc")
    port = placed.port("a")
    assert port.orientation == 0 and port.width == 20.0
    top.bus([port], at=3.0, width=0.8)
    metal3 = own(top, "Metal3")
    assert metal3 and all(round(box[3] - box[1], 4) == 0.8 for box in metal3)
    assert all(box[0] >= 0.0 and 9.6 - 1e-9 <= box[1] and box[3] <= 10.4 + 1e-9 for box in metal3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_wire_takes_the_given_width_whatever_the_ports(order):
    ports = [Port("a", "n", "Metal3", (0.0, 0.0), 0.8, 0, (-1.0, -0.4, 0.0, 0.4)),
             Port("b", "n", "Metal3", (10.0, 0.0), 1.2, 180, (10.0, -0.6, 11.0, 0.6))]
    top = Composite("top")
    top.wire(ports[order[0]], ports[order[1]], width=0.5)
    assert {round(box[3] - box[1], 4) for box in own(top, "Metal3")} == {0.5}


def test_wire_without_a_width_takes_the_least_of_its_layer():
    ports = [Port("a", "n", "Metal3", (0.0, 0.0), 0.8, 0, (-1.0, -0.4, 0.0, 0.4)),
             Port("b", "n", "Metal3", (10.0, 0.0), 0.8, 180, (10.0, -0.4, 11.0, 0.4))]
    top = Composite("top")
    top.wire(*ports)
    assert {round(box[3] - box[1], 4) for box in own(top, "Metal3")} == {pdk.rule("Mn_a")}


def test_least_width_holds_the_via_stack():
    assert route_width("--width", "Metal3", ["Metal3"], None) == pdk.rule("Mn_a")
    assert route_width("--width", "Metal4", ["Metal3"], None) == pytest.approx(VIA3.size + 2 * VIA3.enclosure)


@pytest.mark.parametrize("width,fits", [(0.29, True), (0.285, False)])
def test_width_just_past_the_via_landing(width, fits):
    if fits:
        assert route_width("--width", "Metal4", ["Metal3"], width) == width
    else:
        assert refused(route_width, "--width", "Metal4", ["Metal3"], width).argument == "--width"


def test_narrow_face_is_met_by_a_neck_inside_the_port():
    # A 0.3 um track end meets a 0.8 um wire: 0.3 um wide for Mn_b beyond the face, then the full width.
    ports = [Port("a", "n", "Metal3", (0.0, 0.0), 0.3, 0, (-2.0, -0.15, 0.0, 0.15)),
             Port("b", "n", "Metal3", (10.0, 0.0), 0.3, 180, (10.0, -0.15, 12.0, 0.15))]
    top = Composite("top")
    top.wire(*ports, width=0.8)
    boxes = own(top, "Metal3")
    space = pdk.rule("Mn_b")
    assert (-0.8, -0.15, 0.0, 0.15) in boxes and (0.0, -0.15, space, 0.15) in boxes
    assert (space, -0.4, 10.0 - space, 0.4) in boxes
    assert all(box[1] >= -0.15 for box in boxes if box[0] < space - 1e-9 or box[2] > 10.0 - space + 1e-9)


def test_wire_too_narrow_for_its_via_is_refused_and_draws_nothing():
    ports = [Port("a", "n", "Metal3", (0.0, 0.0), 0.2, 0, (-2.0, -0.1, 0.0, 0.1)),
             Port("b", "n", "Metal3", (10.0, 0.0), 0.8, 180, (10.0, -0.4, 12.0, 0.4))]
    top = Composite("top")
    error = refused(top.wire, *ports, layer="Metal4", width=0.8)
    assert error.argument == "wire" and "Via3" in str(error)
    assert shape_count(top) == 0


def test_width_below_the_layer_is_refused():
    ports = [Port("a", "n", "Metal3", (0.0, 0.0), 0.8, 0, (-1.0, -0.4, 0.0, 0.4)),
             Port("b", "n", "Metal3", (10.0, 0.0), 0.8, 180, (10.0, -0.4, 11.0, 0.4))]
    top = Composite("top")
    assert refused(top.wire, *ports, width=0.195).argument == "--width"
    assert shape_count(top) == 0


# LANDINGS

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_landings_30nm_apart_share_one_via_array(column, order):
    # The landings of two ports whose centres lie 30 nm apart merge, so their cuts never overlap.
    ports = [Port("a", "n", "Metal3", (0.0, 0.0), 0.8, 0, (-1.0, -0.4, 0.0, 0.4)),
             Port("b", "n", "Metal3", (0.0, 0.03), 0.8, 0, (-1.0, -0.37, 0.0, 0.43))]
    top = Composite("top")
    top.place(column, "Xc", at=(-30.0, 0.0))
    trunk = top.bus([ports[order[0]], ports[order[1]]], at=2.0, width=0.8)
    assert trunk == pytest.approx((2.0, -0.4, 2.8, 0.43), abs=1e-9)
    top.build()
    cuts = own(top, "Via3")
    # One 2 x 2 array over the joined landing of 0.8 x 0.83 um
    assert len(cuts) == 4 and (2.0, -0.4, 2.8, 0.43) in own(top, "Metal3")
    cuts_are_kit_sized_and_spaced(cuts)


def test_landings_of_two_calls_at_one_spot_keep_one_lattice(column):
    top = Composite("top")
    top.place(column, "Xc", at=(-30.0, 0.0))
    top.via("Metal3", "Metal4", 0.0, 0.0, 1.3, 1.3, "n")
    top.via("Metal3", "Metal4", 0.03, 0.06, 1.33, 1.36, "n")
    top.build()
    cuts = own(top, "Via3")
    cuts_are_kit_sized_and_spaced(cuts)
    assert len(cuts) == 9           # one 3 x 3 lattice over both, where each alone holds 3 x 3


def test_landing_that_the_shared_lattice_misses_gets_a_cut_of_its_own(column):
    # The small landing overlaps the large one's corner; the lattice centred on both misses it.
    landings = [(0.0, 0.0, 1.3, 1.3), (1.2, -0.2, 1.49, 0.09)]
    top = Composite("top")
    top.place(column, "Xc", at=(-30.0, 0.0))
    for area in landings:
        top.via("Metal3", "Metal4", *area, "n")
    top.build()
    cuts = own(top, "Via3")
    cuts_are_kit_sized_and_spaced(cuts)
    inset = VIA3.enclosure
    for x1, y1, x2, y2 in landings:
        assert any(x1 + inset - 1e-9 <= cut[0] and cut[2] <= x2 - inset + 1e-9 and y1 + inset - 1e-9 <= cut[1]
                   and cut[3] <= y2 - inset + 1e-9 for cut in cuts)


def test_landing_over_a_child_cut_of_its_net_draws_it_once():
    # The child has one Via3 cut in its Metal4 pad; the parent's array over it leaves that spot to the child.
    pad = (0.0, 0.0, 1.3, 1.3)
    size, pitch = VIA3.size, VIA3.size + VIA3.space
    left = round(0.65 - (2 * pitch + size) / 2, 3)
    child = stub("padded", [("Metal3", pad), ("Metal4", pad), ("Via3", (left, left, left + size, left + size))],
                 {"a": [("Metal3", pad)]})
    top = Composite("top")
    top.place(child, "Xp")
    top.via("Metal3", "Metal4", *pad, "a")
    top.build()
    cuts = own(top, "Via3")
    assert len(cuts) == 8 and (left, left, round(left + size, 4), round(left + size, 4)) not in cuts
    cuts_are_kit_sized_and_spaced(cuts + [(left, left, left + size, left + size)])


def test_trunk_at_its_least_length_is_one_landing():
    port = Port("a", "n", "Metal3", (0.0, 0.0), 0.8, 0, (-1.0, -0.4, 0.0, 0.4))
    top = Composite("top")
    trunk = top.bus([port], at=2.0)
    least = VIA3.size + 2 * VIA3.enclosure
    assert trunk == pytest.approx((2.0, -least / 2, 2.0 + least, least / 2), abs=1e-9)
    assert set(own(top, "Metal4")) == {tuple(round(value, 4) for value in trunk)}


@pytest.mark.parametrize("landings,merged", [
    ([(0.0, 0.8, 2), (0.8 + 0.205, 1.8, 2)], [(0.0, 1.8, 2)]),
    ([(0.0, 0.8, 2), (0.8 + 0.21, 1.8, 2)], [(0.0, 0.8, 2), (1.01, 1.8, 2)]),
    ([(0.8 + 0.205, 1.8, 1), (0.0, 0.8, 2)], [(0.0, 1.8, 1)]),
])
def test_landings_closer_than_the_spacing_join_with_their_lowest_level(landings, merged):
    found = joined(landings, 0.21, min)
    assert [(round(low, 6), round(high, 6), level) for low, high, level in found] == merged


@pytest.mark.parametrize("gap,pieces", [(0.205, 1), (0.21, 2)])
def test_branches_closer_than_the_spacing_are_joined(gap, pieces):
    # Two 0.8 um branches at the gap; a narrower gap is a notch that DRC fails, so the route fills it.
    low = round(0.8 + gap, 3)
    ports = [Port("a", "n", "Metal3", (0.0, 0.0), 0.8, 0, (-1.0, -0.4, 0.0, 0.4)),
             Port("b", "n", "Metal3", (0.0, low), 0.8, 0, (-1.0, low - 0.4, 0.0, low + 0.4))]
    top = Composite("top")
    top.bus(ports, at=3.0, layer="Metal5", width=0.8)
    region = pya.Region([pya.Box(*(pdk.to_dbu(value) for value in box)) for box in own(top, "Metal3")]).merged()
    assert region.count() == pieces
    assert region.space_check(pdk.to_dbu(pdk.rule("Mn_b"))).is_empty()


# CROSSINGS

def crossing(part, own_net):
    """Two parts side by side; the first one's east vss branch runs across the second to a trunk beyond."""
    top = Composite("crossing")
    first = top.place(part, "Xa", mirror=True)
    nets = {net: "vss" if net == "vss" or (own_net and net == "c_b") else f"b_{net}" for net in part.terminals}
    second = top.place(part, "Xb", at=top.beside(first, part, "east", gap=0.5), nets=nets)
    edge = max(first.bbox[2], second.bbox[2]) + 1.8
    return top, lambda: top.bus([first.port("vss"), second.port("vss")], at=edge, layer="Metal4", width=0.8)


def test_branch_across_another_net_is_refused_and_draws_nothing(part):
    top, route = crossing(part, own_net=False)
    before = shape_count(top)
    error = refused(route)
    assert error.argument == "bus"
    for word in ("vss", "b_c_b", "Xb", "Metal3"):
        assert word in str(error)
    assert shape_count(top) == before


def test_branch_across_its_own_net_is_drawn(part):
    top, route = crossing(part, own_net=True)
    trunk = route()
    assert trunk[0] > 54.1


@pytest.mark.parametrize("first,second", [("n", "m"), ("m", "n")])
def test_wire_over_the_parents_own_route_of_another_net_is_refused(first, second):
    top = Composite("top")
    top.wire(Port("a", first, "Metal3", (0.0, 0.0), 0.8, 0, (-1.0, -0.4, 0.0, 0.4)),
             Port("b", first, "Metal3", (10.0, 0.0), 0.8, 180, (10.0, -0.4, 11.0, 0.4)), width=0.8)
    before = shape_count(top)
    error = refused(top.wire, Port("c", second, "Metal3", (5.0, -3.0), 0.8, 90, (4.6, -4.0, 5.4, -3.0)),
                    Port("d", second, "Metal3", (5.0, 3.0), 0.8, 270, (4.6, 3.0, 5.4, 4.0)), width=0.8)
    assert f"the {second} wire on Metal3 meets the {first} route" in str(error)
    assert shape_count(top) == before


@pytest.mark.parametrize("gap,meets", [(0.205, True), (0.21, False)])
def test_route_just_past_the_spacing_of_a_child_shape(column, gap, meets):
    # The column's track spans x 0 to 0.5; a wire of net n runs beside it at the gap.
    top = Composite("top")
    top.place(column, "Xc")
    ports = [Port("p", "n", "Metal3", (0.5 + gap + 0.4, 1.0), 0.8, 90, (0.5 + gap, 0.0, 1.3 + gap, 1.0)),
             Port("q", "n", "Metal3", (0.5 + gap + 0.4, 5.0), 0.8, 270, (0.5 + gap, 5.0, 1.3 + gap, 6.0))]
    if meets:
        error = refused(top.wire, *ports, width=0.8)
        assert "meets a of Xc (column)" in str(error)
    else:
        top.wire(*ports, width=0.8)


@pytest.mark.xfail(strict=True, reason="listed miss: a route beside a child's shape of its own net, closer than"
                                       " the spacing and not touching it, is neither refused nor joined")
def test_route_beside_its_own_net_closer_than_the_spacing(column):
    top = Composite("top")
    top.place(column, "Xc")
    ports = [Port("p", "a", "Metal3", (1.0, 1.0), 0.8, 90, (0.6, 0.0, 1.4, 1.0)),
             Port("q", "a", "Metal3", (1.0, 5.0), 0.8, 270, (0.6, 5.0, 1.4, 6.0))]
    try:
        top.wire(*ports, width=0.8)
    except BadArgument:
        return
    metal = pya.Region(top.cell.begin_shapes_rec(top.layout.find_layer(*pdk.layer("Metal3.drawing")))).merged()
    assert metal.space_check(pdk.to_dbu(pdk.rule("Mn_b"))).is_empty()


def test_shape_that_no_pin_reaches_is_another_net():
    shapes = [("Metal3", (0.0, 0.0, 0.5, 20.0)), ("Metal3", (2.0, 0.0, 2.5, 20.0))]
    child = stub("loose", shapes, {"a": [shapes[0]]})
    top = Composite("top")
    top.place(child, "Xl")
    error = refused(top.wire, Port("p", "a", "Metal3", (0.5, 10.0), 0.8, 0, (0.0, 9.6, 0.5, 10.4)),
                    Port("q", "a", "Metal3", (6.0, 10.0), 0.8, 180, (6.0, 9.6, 7.0, 10.4)), width=0.8)
    assert UNPORTED in str(error)


# CONDUCTORS

def test_a_net_reaches_through_cuts_and_stops_at_a_gap():
    shapes = [("Metal3", (0.0, 0.0, 1.0, 1.0)), ("Via3", (0.4, 0.4, 0.59, 0.59)), ("Metal4", (0.0, 0.0, 3.0, 1.0)),
              ("Metal4", (3.3, 0.0, 4.0, 1.0))]
    child = stub("joined", shapes, {"a": [shapes[0]]})
    found = conductors(child.layout, child.cell, child.pins)
    assert found.nets["a"]["Metal4"].bbox() == pya.Box(0, 0, 3000, 1000)
    assert found.nets["a"]["Via3"].count() == 1
    assert found.nets_of("Metal4", found.layers["Metal4"]) == ["a", UNPORTED]


def test_pin_on_no_metal_is_refused():
    child = stub("bare", [("Metal3", (0.0, 0.0, 1.0, 1.0))], {"a": [("Metal3", (5.0, 5.0, 6.0, 6.0))]})
    top = Composite("top")
    placed = top.place(child, "Xb")
    error = refused(top.wire, placed.port("a"), Port("q", "a", "Metal3", (9.0, 5.5), 1.0, 180, (9.0, 5.0, 10.0, 6.0)))
    assert error.argument == "place" and "lies on no Metal3" in str(error)


# RING TIES

@pytest.mark.parametrize("track,span", [((0.0, 0.0, 0.5, 20.0), 0.8), ((0.0, 0.0, 6.0, 0.3), 0.3)])
def test_ring_tie_takes_the_narrow_side_or_the_ring_width(track, span):
    inside = stub(f"tied{int(track[3])}", [("Metal3", track)], {"vss": [("Metal3", track)]})
    made = prims.ring(inside, kind="ptap", net="vss")
    index = made.layout.find_layer(*pdk.layer("Metal3.drawing"))
    bridges = [shape.box for shape in made.cell.shapes(index).each()]
    assert bridges and all(round(bridge.height() * pdk.DBU, 4) == span for bridge in bridges)
