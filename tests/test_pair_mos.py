import json
import os
import subprocess
import sys

import pya
import pytest

from conftest import ROOT
from watl import pdk, prims
from watl.check import centroid, rings


def moved(path, device, index, dx, dy, folder):
    """A flattened copy of a written cell with the GatPoly of one unit moved by (dx, dy) nm."""
    layout = pya.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    top.flatten(True)
    meta = json.loads(path.with_suffix(".json").read_text())
    x1, y1, x2, y2 = (round(value * 1000) for value in meta["units"][device][index])
    outline = pya.Region(pya.Box(x1, y1, x2, y2))
    shapes = top.shapes(layout.layer(*pdk.layer("GatPoly.drawing")))
    poly = pya.Region(shapes)
    inside = poly.inside(outline)
    shapes.clear()
    shapes.insert((poly - inside) + inside.moved(dx, dy))
    folder.mkdir()
    copy = folder / path.name
    layout.write(str(copy))
    copy.with_suffix(".json").write_text(path.with_suffix(".json").read_text())
    return copy


# NETLIST AS LVS MERGES IT

def test_nmos_abba_netlist():
    pair = prims.pair(dev="sg13_hv_nmos", place="ABBA", dummies=1, name="p")
    assert pair.devices == ["XMA d_a g_a s_a vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
                            "XMB d_b g_b s_b vss sg13_hv_nmos w=2u l=1u ng=2 m=2",
                            "XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2"]
    assert pair.terminals == ["d_a", "g_a", "s_a", "d_b", "g_b", "s_b", "vss"]
    assert pair.guard == [{"kind": "ptap", "net": "vss", "devices": ["XMA", "XMB", "XMDUM"]}]


def test_pmos_abab_body_is_the_nwell_net():
    pair = prims.pair(dev="sg13_hv_pmos", place="ABAB", dummies=2, name="p", w=1.5, l=0.45, ng=3)
    assert pair.devices == ["XMA d_a g_a s_a vdd sg13_hv_pmos w=1.5u l=0.45u ng=3 m=2",
                            "XMB d_b g_b s_b vdd sg13_hv_pmos w=1.5u l=0.45u ng=3 m=2",
                            "XMDUM vdd vdd vdd vdd sg13_hv_pmos w=1.5u l=0.45u ng=3 m=4"]
    other = prims.pair(dev="sg13_hv_pmos", place="AB", dummies=0, name="q", nwell="vnw")
    assert other.devices == ["XMA d_a g_a s_a vnw sg13_hv_pmos w=2u l=1u ng=2 m=1",
                             "XMB d_b g_b s_b vnw sg13_hv_pmos w=2u l=1u ng=2 m=1"]
    assert other.terminals[-1] == "vnw" and other.guard[0]["kind"] == "ntap"


# PLACEMENT

@pytest.mark.parametrize("dev, place, rule", [("sg13_hv_nmos", "ABBA", "centroid"), ("sg13_hv_pmos", "ABAB", "offset"),
                                              ("sg13_hv_nmos", "AB", "offset")])
def test_units_pitch_and_checks(tmp_path, dev, place, rule):
    pair = prims.pair(dev=dev, place=place, dummies=1, name="p")
    group = pair.groups[0]
    assert group["rule"] == rule and group["layer"] == "GatPoly.drawing" and group["place"] == place
    assert [len(pair.units[name]) for name in ("XMA", "XMB", "XMDUM")] == [len(place) // 2] * 2 + [2]
    lefts = sorted(area[0] for areas in pair.units.values() for area in areas)
    assert [round(right - left, 4) for left, right in zip(lefts, lefts[1:])] == [group["pitch"]] * (len(place) + 1)
    path = pair.write(tmp_path)
    assert centroid.check(path, require=True) == []
    assert rings.check(path) == []


@pytest.mark.parametrize("dx, dy, message", [(1, 0, None), (0, 1, None), (2, 0, "off the pitch lattice"),
                                             (-2, 0, "off the pitch lattice"), (0, 2, "across the axis"),
                                             (0, -2, "across the axis")])
def test_abba_unit_moved_past_the_limit(tmp_path, dx, dy, message):
    # A unit may lie 1 nm off the lattice of its row, which a centroid moved by half that cannot show.
    path = prims.pair(dev="sg13_hv_nmos", place="ABBA", name="p").write(tmp_path)
    failures = centroid.check(moved(path, "XMA", 0, dx, dy, tmp_path / "moved"))
    if message is None:
        assert failures == []
    else:
        assert len(failures) == 1 and message in failures[0], failures


@pytest.mark.parametrize("dx, message", [(1, None), (2, "off the pitch"), (-2, "off the pitch")])
def test_abab_unit_moved_past_the_limit(tmp_path, dx, message):
    path = prims.pair(dev="sg13_hv_pmos", place="ABAB", name="p").write(tmp_path)
    failures = centroid.check(moved(path, "XMB", 1, dx, 0, tmp_path / "moved"))
    if message is None:
        assert failures == []
    else:
        assert any(message in line for line in failures), failures


# BAD INPUT

@pytest.mark.parametrize("arguments, argument", [
    ({"dev": "nokit"}, "--dev"),
    ({"dev": "sg13_hv_nmos", "nwell": "vdd"}, "--nwell"),
    ({"dev": "sg13_hv_nmos", "w": 0.58}, "--w"),
    ({"dev": "sg13_hv_pmos", "w": 0.5, "ng": 2}, "--w"),
    ({"dev": "sg13_hv_nmos", "l": 0.44}, "--l"),
    ({"dev": "sg13_hv_pmos", "l": 0.39}, "--l"),
    ({"dev": "sg13_hv_nmos", "ng": 0}, "--ng"),
    ({"dev": "sg13_hv_nmos", "w": "2u"}, "--w"),
    ({"dev": "sg13_hv_nmos", "l": None, "w": float("nan")}, "--w"),
    ({"dev": "sg13_hv_nmos", "l": "long"}, "--l"),
    ({"dev": "sg13_hv_nmos", "ng": 2.0}, "--ng"),
    ({"dev": "sg13_hv_nmos", "w": 2.005}, "--w"),
    ({"dev": "sg13_hv_nmos", "nx": 3}, "--nx"),
    ({"dev": "sg13_hv_nmos", "place": "AABB"}, "--place"),
    ({"dev": "npn13G2", "w": 2.0}, "--w"),
    ({"dev": "npn13G2", "ng": 2}, "--ng"),
])
def test_api_refuses_bad_input_before_drawing(arguments, argument):
    layout = pdk.new_layout()
    with pytest.raises(prims.BadArgument) as refused:
        prims.pair(layout=layout, **arguments)
    assert refused.value.argument == argument
    assert "allowed:" in str(refused.value)
    assert layout.cells() == 0


def test_kit_minimum_in_the_message():
    # 0.6 um over two fingers is the kit's least finger width (Wmin of the nmosHV PCell) exactly.
    assert prims.pair(dev="sg13_hv_nmos", w=0.6, l=0.45, ng=2).devices[0].endswith("w=0.6u l=0.45u ng=2 m=2")
    with pytest.raises(prims.BadArgument) as refused:
        prims.pair(dev="sg13_hv_nmos", w=0.58, ng=2)
    assert "0.3 um or more per finger" in str(refused.value)


@pytest.mark.parametrize("w,ng,shown", [(5.0, 3, "about 1.665 um per finger"), (0.5, 3, "0.165 um per finger")])
def test_refused_finger_width_is_rounded_to_the_kit_grid(w, ng, shown):
    with pytest.raises(prims.BadArgument) as refused:
        prims.pair(dev="sg13_hv_nmos", w=w, ng=ng)
    assert shown in str(refused.value) and "666" not in str(refused.value)


# DETERMINISM

def test_same_arguments_give_the_same_bytes(tmp_path):
    paths = [prims.pair(dev="sg13_hv_pmos", place="ABBA", name="p").write(tmp_path / folder) for folder in "ab"]
    assert paths[0].read_bytes() == paths[1].read_bytes()


def test_a_fresh_process_gives_the_same_bytes(tmp_path):
    # Here the nmos PCell is made first, there the pmos PCell alone.
    prims.pair(dev="sg13_hv_nmos", name="n").write(tmp_path / "here")
    here = prims.pair(dev="sg13_hv_pmos", place="ABAB", name="p").write(tmp_path / "here")
    script = ("import sys; from watl import prims; "
              "prims.pair(dev='sg13_hv_pmos', place='ABAB', name='p').write(sys.argv[1])")
    result = subprocess.run([sys.executable, "-c", script, str(tmp_path / "there")], capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(ROOT)), timeout=300)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "there" / "p.gds").read_bytes() == here.read_bytes()
