import json

import pya
import pytest

from conftest import ROOT
from test_pair_mos import moved
from watl import pdk, prims
from watl.check import centroid, rings
from watl.sim import Deck, corner_libs, run


# NETLIST AS LVS MERGES IT

@pytest.mark.parametrize("ratio, rows, cards", [
    ((1, 4), 1, ["XMREF ref ref vss vss {} m=1", "XMOUT out ref vss vss {} m=4", "XMDUM vss vss vss vss {} m=2"]),
    ((2, 3), 1, ["XMREF ref ref vss vss {} m=2", "XMOUT out ref vss vss {} m=3", "XMDUM vss vss vss vss {} m=2"]),
    ((1, 3), 1, ["XMREF ref ref vss vss {} m=2", "XMOUT out ref vss vss {} m=6", "XMDUM vss vss vss vss {} m=2"]),
    ((1, 4), 2, ["XMREF ref ref vss vss {} m=2", "XMOUT out ref vss vss {} m=8", "XMDUM vss vss vss vss {} m=4"]),
    ((1, 4, 2), 1, ["XMREF ref ref vss vss {} m=1", "XMOUT1 out1 ref vss vss {} m=4", "XMOUT2 out2 ref vss vss {} m=2",
                    "XMDUM vss vss vss vss {} m=2"]),
])
def test_nmos_netlist(ratio, rows, cards):
    made = prims.mirror(ratio=ratio, rows=rows, name="m")
    assert made.devices == [card.format("sg13_hv_nmos w=2u l=1u ng=2") for card in cards]
    outputs = ["out"] if len(ratio) == 2 else ["out1", "out2"]
    assert made.terminals == ["ref", *outputs, "vss"]
    assert made.groups[0]["units"] == [int(card.rsplit("=", 1)[1]) for card in cards[:-1]]


def test_pmos_with_its_own_nwell_net():
    made = prims.mirror(dev="sg13_hv_pmos", ratio=(1, 2), w=4.0, l=2.0, ng=4, rows=2, dummies=0, nwell="vnw",
                        name="m")
    assert made.devices == ["XMREF ref ref vdd vnw sg13_hv_pmos w=4u l=2u ng=4 m=2",
                            "XMOUT out ref vdd vnw sg13_hv_pmos w=4u l=2u ng=4 m=4"]
    assert made.terminals == ["ref", "out", "vdd", "vnw"]
    assert made.guard[0]["kind"] == "ntap" and made.guard[0]["net"] == "vnw"


def test_side_by_side_puts_the_reference_first():
    made = prims.mirror(ratio=(1, 3), centroid=False, name="m")
    assert made.groups == []
    assert "XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=3" in made.devices
    reference = made.units["XMREF"][0][0]
    outputs = sorted(area[0] for area in made.units["XMOUT"])
    dummies = sorted(area[0] for area in made.units["XMDUM"])
    assert dummies[0] < reference < outputs[0] and outputs[-1] < dummies[1]


# PLACEMENT

@pytest.mark.parametrize("dev, ratio, rows, place", [
    ("sg13_hv_nmos", (1, 4), 1, "BBABB"),
    ("sg13_hv_nmos", (1, 4, 2), 1, "BCBABCB"),
    ("sg13_hv_pmos", (1, 3), 2, "BABB/BBAB"),
    ("sg13_hv_pmos", (2, 3), 1, "BABAB"),
    ("sg13_hv_pmos", (1, 1), 3, "B./AA/.B"),
])
def test_units_pitch_and_checks(tmp_path, dev, ratio, rows, place):
    made = prims.mirror(dev=dev, ratio=ratio, rows=rows, name="m")
    group = made.groups[0]
    assert group["place"] == place and group["rule"] == "centroid"
    for letter, device in zip("ABC", group["devices"]):
        assert len(made.units[device]) == place.count(letter)
    assert len(made.units["XMDUM"]) == 2 * rows + place.count(".")
    lefts = sorted({area[0] for areas in made.units.values() for area in areas})
    assert {round(right - left, 4) for left, right in zip(lefts, lefts[1:])} == {group["pitch"]}
    path = made.write(tmp_path)
    assert centroid.check(path, require=True) == []
    assert rings.check(path) == []


@pytest.mark.parametrize("dx, dy, message", [(1, 0, None), (0, 1, None), (2, 0, "off the pitch lattice"),
                                             (-2, 0, "off the pitch lattice"), (0, 2, "across the axis"),
                                             (0, -2, "across the axis")])
def test_reference_moved_past_the_limit(tmp_path, dx, dy, message):
    path = prims.mirror(ratio=(1, 4), name="m").write(tmp_path)
    failures = centroid.check(moved(path, "XMREF", 0, dx, dy, tmp_path / "moved"))
    if message is None:
        assert failures == []
    else:
        assert len(failures) == 1 and message in failures[0], failures


def test_output_moved_on_two_rows(tmp_path):
    # A unit may lie 1 nm off the row of its neighbours, far less than the centroid limit shows.
    path = prims.mirror(dev="sg13_hv_pmos", ratio=(1, 3), rows=2, name="m").write(tmp_path)
    assert centroid.check(moved(path, "XMOUT", 2, 0, 1, tmp_path / "within")) == []
    failures = centroid.check(moved(path, "XMOUT", 2, 0, 2, tmp_path / "past"))
    assert len(failures) == 1 and "unit 3 of XMOUT" in failures[0] and "across the axis" in failures[0], failures


# BAD INPUT

@pytest.mark.parametrize("arguments, argument", [
    ({"dev": "nokit"}, "--dev"),
    ({"dev": "npn13G2"}, "--dev"),
    ({"ratio": (1, 0)}, "--ratio"),
    ({"ratio": (4,)}, "--ratio"),
    ({"ratio": (1, 9)}, "--ratio"),
    ({"ratio": (-1, 4)}, "--ratio"),
    ({"ratio": (1.0, 4)}, "--ratio"),
    ({"ratio": "1:4"}, "--ratio"),
    ({"nwell": "vdd"}, "--nwell"),
    ({"dev": "sg13_hv_pmos", "nwell": "v dd"}, "--nwell"),
    ({"w": 0.5}, "--w"),
    ({"l": 0.44}, "--l"),
    ({"ng": 0}, "--ng"),
    ({"w": "wide"}, "--w"),
    ({"l": None}, "--l"),
    ({"rows": 0}, "--rows"),
    ({"rows": 5}, "--rows"),
    ({"dummies": -1}, "--dummies"),
    ({"centroid": "yes"}, "--centroid"),
])
def test_api_refuses_bad_input_before_drawing(arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(prims.BadArgument) as refused:
        prims.mirror(layout=layout, **arguments)
    assert refused.value.argument == argument
    assert "allowed:" in str(refused.value)
    assert layout.cells() == 0


def test_ratio_message():
    with pytest.raises(prims.BadArgument) as refused:
        prims.mirror(ratio=(1, 0))
    assert str(refused.value) == ("--ratio: '1:0' has a term out of range; allowed: two or more whole numbers 1 to 8"
                                  " such as 1:4")


# NAMES FROM THE CALLER

def test_given_names_reach_the_netlist_units_and_groups(tmp_path):
    made = prims.mirror(ratio=(1, 4, 2), devices=("XM1R", "XM1A", "xm1_b"), dummy_name="XM1D", name="m")
    assert made.devices == ["XM1R ref ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1",
                            "XM1A out1 ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4",
                            "xm1_b out2 ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
                            "XM1D vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2"]
    assert sorted(made.units) == ["XM1A", "XM1D", "XM1R", "xm1_b"]
    assert made.groups[0]["devices"] == ["XM1R", "XM1A", "xm1_b"]
    path = made.write(tmp_path)
    meta = json.loads(path.with_suffix(".json").read_text())
    assert sorted(meta["units"]) == sorted(made.units) and meta["groups"][0]["devices"] == ["XM1R", "XM1A", "xm1_b"]
    assert centroid.check(path, require=True) == []


def test_given_names_are_part_of_the_default_name():
    plain = prims.mirror(ratio=(1, 2))
    first = prims.mirror(ratio=(1, 2), devices=("XM1REF", "XM1OUT"))
    second = prims.mirror(ratio=(1, 2), devices=("XM2REF", "XM2OUT"))
    dummy = prims.mirror(ratio=(1, 2), dummy_name="XM2DUM")
    assert plain.name == "mirror_sg13_hv_nmos_1to2_w2_l1_ng2_cc_rows1_d1"
    assert len({plain.name, first.name, second.name, dummy.name}) == 4
    assert first.name.startswith(plain.name + "_h")
    assert prims.mirror(ratio=(1, 2), devices=("XMREF", "XMOUT"), dummy_name="XMDUM").name == plain.name


@pytest.mark.parametrize("arguments, argument", [
    ({"devices": ("M1", "XMOUT")}, "devices"),
    ({"devices": ("X 1", "XMOUT")}, "devices"),
    ({"devices": ("X", "XMOUT")}, "devices"),
    ({"devices": ("XA", "XA")}, "devices"),
    ({"devices": ("XA", "xa")}, "devices"),
    ({"devices": ("XA",)}, "devices"),
    ({"devices": ("XA", "XB", "XC")}, "devices"),
    ({"ratio": (1, 2, 2), "devices": ("XA", "XB")}, "devices"),
    ({"devices": ("XA", 5)}, "devices"),
    ({"devices": "XAXB"}, "devices"),
    ({"devices": ("XA", "X\nB")}, "devices"),
    ({"dummy_name": "MDUM"}, "dummy_name"),
    ({"dummy_name": ["XD"]}, "dummy_name"),
    ({"dummy_name": "XMREF"}, "dummy_name"),
    ({"devices": ("XA", "XD"), "dummy_name": "xd"}, "dummy_name"),
])
def test_bad_names_are_refused_on_one_line_before_drawing(arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(prims.BadArgument) as refused:
        prims.mirror(layout=layout, **arguments)
    assert refused.value.argument == argument
    assert "allowed:" in str(refused.value) and "\n" not in str(refused.value)
    assert layout.cells() == 0


def test_names_just_inside_the_limits():
    made = prims.mirror(ratio=(1, 2, 2), devices=("XA", "x_", "X9"), dummy_name="Xd", name="m")
    assert [line.split()[0] for line in made.devices] == ["XA", "x_", "X9", "Xd"]


# SOURCES APART FROM THE BODY

def metal_nets(path, points):
    """The net of Metal1 to Metal3 at each point (x, y) in um, as a cluster number; diffusion joins nothing."""
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    layers = {name: extractor.make_layer(layout.layer(*pdk.layer(f"{name}.drawing")), name) for name in stack}
    for name in stack:
        extractor.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()
    found = []
    for layer, x, y in points:
        net = extractor.probe_net(layers[layer], pya.DPoint(x, y))
        assert net is not None, (layer, x, y)
        found.append(net.cluster_id)
    return found


def centre(area):
    x1, y1, x2, y2 = area
    return (x1 + x2) / 2, (y1 + y2) / 2


def test_default_sources_keep_the_cell(tmp_path):
    made = prims.mirror(ratio=(1, 4))
    assert made.name == "mirror_sg13_hv_nmos_1to4_w2_l1_ng2_cc_rows1_d1"
    assert made.netlist() == (
        ".subckt mirror_sg13_hv_nmos_1to4_w2_l1_ng2_cc_rows1_d1 ref out vss\n"
        "XMREF ref ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=1\n"
        "XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4\n"
        "XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2\n"
        ".ends mirror_sg13_hv_nmos_1to4_w2_l1_ng2_cc_rows1_d1\n")
    assert made.bodies == [{"kind": "ptap", "net": "vss"}]
    paths = [made.write(tmp_path / "plain")]
    for folder, sources in (("one", "vss"), ("each", ("vss", "vss"))):
        same = prims.mirror(ratio=(1, 4), sources=sources)
        assert same.name == made.name
        paths.append(same.write(tmp_path / folder))
    assert paths[0].read_bytes() == paths[1].read_bytes() == paths[2].read_bytes()


def test_pmos_sources_stay_on_vdd_beside_its_own_nwell_net(tmp_path):
    plain = prims.mirror(dev="sg13_hv_pmos", ratio=(1, 2), nwell="vnw")
    assert plain.devices == ["XMREF ref ref vdd vnw sg13_hv_pmos w=2u l=1u ng=2 m=1",
                             "XMOUT out ref vdd vnw sg13_hv_pmos w=2u l=1u ng=2 m=2",
                             "XMDUM vdd vdd vdd vnw sg13_hv_pmos w=2u l=1u ng=2 m=2"]
    same = prims.mirror(dev="sg13_hv_pmos", ratio=(1, 2), nwell="vnw", sources="vdd")
    assert same.name == plain.name == "mirror_sg13_hv_pmos_1to2_w2_l1_ng2_cc_rows1_d1_nwvnw"
    assert plain.write(tmp_path / "a").read_bytes() == same.write(tmp_path / "b").read_bytes()


def test_separate_sources_of_an_nmos_mirror(tmp_path):
    made = prims.mirror(dev="sg13_hv_nmos", ratio=(1, 1), sources=("a", "b"))
    assert made.name.startswith("mirror_sg13_hv_nmos_1to1_w2_l1_ng2_cc_rows1_d1_h")
    assert made.devices == ["XMREF ref ref a vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
                            "XMOUT out ref b vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
                            "XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2"]
    assert made.terminals == ["ref", "out", "a", "b", "vss"]
    assert made.bodies == [{"kind": "ptap", "net": "vss"}] and made.loop["net"] == "vss"
    assert made.guard[0]["net"] == "vss"
    path = made.write(tmp_path)
    meta = json.loads(path.with_suffix(".json").read_text())
    assert sorted(meta["pins"]) == ["a", "b", "out", "ref", "vss"]
    tracks = [meta["pins"][net][0] for net in ("ref", "out", "a", "b", "vss")]
    ring = made.loop["outer"]
    width = made.loop["width"]
    nets = metal_nets(path, [(metal, *centre(area)) for metal, area in tracks]
                      + [("Metal1", ring[0] + width / 2, (ring[1] + ring[3]) / 2)])
    assert len(set(nets[:5])) == 5 and nets[5] == nets[4]
    assert centroid.check(path, require=True) == []
    assert rings.check(path) == []


@pytest.mark.parametrize("arguments, cards, terminals", [
    ({"dev": "sg13_hv_pmos"},
     ["XMREF ref ref a vdd", "XMOUT out ref b vdd", "XMDUM vdd vdd vdd vdd"], ["ref", "out", "a", "b", "vdd"]),
    ({"dev": "sg13_hv_pmos", "nwell": "vnw"},
     ["XMREF ref ref a vnw", "XMOUT out ref b vnw", "XMDUM vnw vnw vnw vnw"], ["ref", "out", "a", "b", "vnw"]),
])
def test_separate_sources_of_a_pmos_mirror(tmp_path, arguments, cards, terminals):
    made = prims.mirror(ratio=(1, 1), sources=("a", "b"), name="m", **arguments)
    assert made.devices == [f"{card} sg13_hv_pmos w=2u l=1u ng=2 m=2" for card in cards]
    assert made.terminals == terminals
    assert made.bodies == [{"kind": "ntap", "net": terminals[-1]}]
    path = made.write(tmp_path)
    assert rings.check(path) == []


def test_dummies_stay_on_the_supply_while_a_source_uses_it(tmp_path):
    made = prims.mirror(ratio=(1, 4, 2), rows=2, sources=("a", "vss", "a"), name="m")
    assert made.devices == ["XMREF ref ref a vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
                            "XMOUT1 out1 ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=8",
                            "XMOUT2 out2 ref a vss sg13_hv_nmos w=2u l=1u ng=2 m=4",
                            "XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4"]
    assert made.terminals == ["ref", "out1", "out2", "a", "vss"]
    path = made.write(tmp_path)
    assert centroid.check(path, require=True) == []


def test_sources_are_part_of_the_default_name():
    names = {prims.mirror(ratio=(1, 2), **call).name for call in
             (dict(), dict(sources="a"), dict(sources=("a", "b")), dict(sources=("b", "a")),
              dict(devices=("XA", "XB")), dict(devices=("XA", "XB"), sources="a"))}
    assert len(names) == 6
    assert prims.mirror(ratio=(1, 2), sources="a").name == prims.mirror(ratio=(1, 2), sources=["a", "a"]).name


@pytest.mark.parametrize("arguments", [
    {"sources": ("a",)},
    {"sources": ("a", "b", "c")},
    {"ratio": (1, 2, 2), "sources": ("a", "b")},
    {"sources": ()},
    {"sources": "ref"},
    {"sources": ("a", "out")},
    {"ratio": (1, 2, 2), "sources": ("a", "b", "out2")},
    {"sources": "a b"},
    {"sources": ""},
    {"sources": ("a", None)},
    {"sources": 5},
    {"sources": "a,b"},
    {"sources": "a\nb"},
    {"sources": {"a": "b"}},
])
def test_bad_sources_are_refused_on_one_line_before_drawing(arguments):
    layout = pdk.new_layout()
    with pytest.raises(prims.BadArgument) as refused:
        prims.mirror(layout=layout, **arguments)
    assert refused.value.argument == "--sources"
    assert "allowed:" in str(refused.value) and "\n" not in str(refused.value)
    assert layout.cells() == 0


def test_sources_just_inside_the_limits():
    made = prims.mirror(ratio=(1, 2, 2), sources=("a", "b", "c"), name="m")
    assert [line.split()[3] for line in made.devices] == ["a", "b", "c", "vss"]
    assert prims.mirror(sources="out1", name="m").devices[0] == "XMREF ref ref out1 vss sg13_hv_nmos w=2u l=1u ng=2 m=1"


# DETERMINISM

def test_same_arguments_give_the_same_bytes(tmp_path):
    paths = [prims.mirror(dev="sg13_hv_pmos", ratio=(1, 3), rows=2, name="m").write(tmp_path / folder)
             for folder in "ab"]
    assert paths[0].read_bytes() == paths[1].read_bytes()


# BENCH

def simulate(tmp_path, name, body, replace=None):
    """A deck on the schematics of mirror_n14 and mirror_p2d with the kit's typical HV MOS models."""
    cells = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("mirror_n14", "mirror_p2d"))
    for old, new in (replace or {}).items():
        assert old in cells
        cells = cells.replace(old, new)
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "cells.spice").write_text(cells)
    title, rest = body.split("\n", 1)
    text = f"{title}\n{corner_libs(mos='tt')}\n.param vdd = 3.3\n.include cells.spice\n{rest}"
    return run(Deck(name, text), tmp_path).figures


def bench(tmp_path, name, replace=None):
    return simulate(tmp_path, name, (ROOT / "benches" / "mirror.sp").read_text(), replace)


def test_schematic_ratio_is_exact(tmp_path):
    found = bench(tmp_path, "plain")
    assert abs(found["mirror_n14_err"]) < 1e-4
    assert abs(found["mirror_p2d_err"]) < 1e-4
    assert found["iout_n_ua"] == pytest.approx(8, rel=1e-5)
    assert found["iout_p_ua"] == pytest.approx(3, rel=1e-5)


def test_one_output_unit_too_many_reads_plus_25_percent(tmp_path):
    # A sense swapped to reference over output would read -20 %, and a lost factor of 4 would read -75 or +400 %.
    found = bench(tmp_path, "five", {"XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=4":
                                     "XMOUT out ref vss vss sg13_hv_nmos w=2u l=1u ng=2 m=5",
                                     "XMOUT out ref vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=6":
                                     "XMOUT out ref vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=4"})
    assert found["mirror_n14_err"] == pytest.approx(25, abs=0.01)
    assert found["mirror_p2d_err"] == pytest.approx(100 * (4 / 6 - 1), abs=0.01)


def test_output_current_equals_a_separate_operating_point(tmp_path):
    (tmp_path / "bench").mkdir()
    plain = bench(tmp_path / "bench", "plain")
    deck = ("mirror check: the output devices alone at the bench's own gate voltages\n"
            f"Vgn gn 0 {plain['vref_n']}\n"
            "Xn gn gn 0 0 sg13_hv_nmos w=2u l=1u ng=2 m=4\n"
            "Vdd vdd 0 3.3\n"
            f"Vgp gp vdd {-plain['vsg_p']}\n"
            "Xp gp gp vdd vdd sg13_hv_pmos w=2u l=1u ng=2 m=6\n"
            ".control\nop\nlet iout_n_ua = -i(vgn) / 1u\nlet iout_p_ua = i(vgp) / 1u\nprint iout_n_ua iout_p_ua\n"
            ".endc\n.end\n")
    alone = simulate(tmp_path, "alone", deck)
    # The printed gate voltages carry five digits, about 0.02 % of the current in moderate inversion.
    assert alone["iout_n_ua"] == pytest.approx(plain["iout_n_ua"], rel=1e-3)
    assert alone["iout_p_ua"] == pytest.approx(plain["iout_p_ua"], rel=1e-3)
