import importlib.util
import json
import os
import shutil
import subprocess
import sys

import pya
import pytest

from conftest import ROOT
from watl import pdk
from watl.check import centroid
from watl.netlist import NetlistError, read_subckt
from watl.prims import Composite
from watl.prims.primitive import load

QUAD = [["XQ3", "XQ5"], ["XQ4", "XQ6"]]
QUAD_LABEL = "group XQ3+XQ5, XQ4+XQ6 (AB/BA)"


def layout_script():
    spec = importlib.util.spec_from_file_location("gilbert_layout", ROOT / "cells" / "gilbert.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def gilbert(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gilbert")
    return layout_script().build(folder)


def quad_group(meta):
    found = [group for group in meta["groups"] if group["devices"] == QUAD]
    assert len(found) == 1, meta["groups"]
    return found[0]


def edited(source, folder, edit):
    """A copy of the gilbert whose JSON has gone through edit(meta)."""
    folder.mkdir(exist_ok=True)
    path = folder / source.name
    shutil.copy(source, path)
    meta = json.loads(source.with_suffix(".json").read_text())
    edit(meta)
    path.with_suffix(".json").write_text(json.dumps(meta))
    return path


def moved(source, folder, device, dx, dy):
    """A flat copy of the gilbert with the emitter windows of one device's unit moved by (dx, dy) nm."""
    layout = pya.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    meta = json.loads(source.with_suffix(".json").read_text())
    (area,) = meta["units"][device]
    footprint = pya.Region(pya.DBox(*area).to_itype(layout.dbu))
    shapes = top.shapes(layout.find_layer(*pdk.layer("EmWind.drawing")))
    region = pya.Region(shapes)
    inside = region.inside(footprint)
    shapes.clear()
    shapes.insert((region - inside) + inside.moved(pya.Vector(dx, dy)))
    folder.mkdir(exist_ok=True)
    path = folder / source.name
    layout.write(str(path))
    path.with_suffix(".json").write_text(json.dumps(meta))
    return path


def gilbert_with_fault(tmp_path, fault):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "cells", copy / "cells")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True, capture_output=True)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(copy / "cells" / "gilbert.py"), str(tmp_path / "gds")], env=environment,
                   check=True, capture_output=True, timeout=300)
    return copy / "cells" / "gilbert.spice", tmp_path / "gds" / "gilbert.gds"


# ROWS AND GROUPS

def test_rows_and_quad_centroid_are_recorded(gilbert):
    meta = json.loads(gilbert.with_suffix(".json").read_text())
    rows = {tuple(group["devices"]): (group["place"], group["rule"]) for group in meta["groups"][:3]}
    assert rows == {("XQ1", "XQ2"): ("ABBA", "centroid"), ("XQ3", "XQ4"): ("AB", "offset"),
                    ("XQ5", "XQ6"): ("BA", "offset")}
    group = quad_group(meta)
    assert group["rule"] == "centroid" and group["place"] == "AB/BA" and group["nx"] == [[2, 2], [2, 2]]
    assert group["pitch"] == meta["groups"][1]["pitch"] and group["axis"] == [1, 0]
    assert sorted(meta["units"]) == ["XQ1", "XQ2", "XQ3", "XQ4", "XQ5", "XQ6", "XQDUM"]
    assert len(meta["units"]["XQDUM"]) == 6
    assert meta["guard"] and meta["guard"][0]["kind"] == "ptap"
    assert meta.get("part") is None


def test_quad_devices_of_each_output_lie_on_a_diagonal(gilbert):
    units = json.loads(gilbert.with_suffix(".json").read_text())["units"]
    (x3, y3, *_), (x4, y4, *_), (x5, y5, *_), (x6, y6, *_) = (units[f"XQ{number}"][0] for number in range(3, 7))
    assert y3 == y4 < y5 == y6
    assert x3 == x6 < x4 == x5


def test_gilbert_passes_the_centroid_check(gilbert):
    failures, summary = centroid.report(gilbert, require=True)
    assert failures == [] and "pass, 4 groups" in summary


# QUAD CENTROID FROM THE GEOMETRY

@pytest.mark.parametrize("dx, dy, with_pitch, side", [
    (10, 0, False, None), (-10, 0, False, None), (0, 10, False, None), (0, -10, False, None),
    (11, 0, False, "in x (XQ3+XQ5 right of XQ4+XQ6)"), (-11, 0, False, "in x (XQ4+XQ6 right of XQ3+XQ5)"),
    (0, 11, False, "in y (XQ3+XQ5 above XQ4+XQ6)"), (0, -11, False, "in y (XQ4+XQ6 above XQ3+XQ5)"),
    (11, 0, True, "in x (XQ3+XQ5 right of XQ4+XQ6)"),
])
def test_quad_unit_moved(gilbert, tmp_path, dx, dy, with_pitch, side):
    # XQ5 is half the emitter area of XQ3+XQ5, so 10 nm on its unit moves the set's centroid by 5 nm. The
    # pitch is taken out of the record, as the lattice test would catch the moved unit first, except in the
    # last case, which shows that the centroid is still checked beside the lattice.
    def drop_pitch(meta):
        if not with_pitch:
            del quad_group(meta)["pitch"]

    path = edited(moved(gilbert, tmp_path / "moved", "XQ5", dx, dy), tmp_path / "edited", drop_pitch)
    failures = [line for line in centroid.check(path) if QUAD_LABEL in line]
    if side is None:
        assert failures == []
    else:
        assert any(f"centroids differ by 5.5 nm {side}" in line for line in failures), failures


# MISSING OR GARBLED RECORD

@pytest.mark.parametrize("devices", [[["XQ3"], ["XQ4", "XQ6"]], [["XQ3", "XQ5"]], [["XQ3", "XQ5"], ["XQ4", "XQ5"]],
                                     [["XQ3", "XQ5"], ["XQ4", None]], "XQ3+XQ5, XQ4+XQ6"])
def test_garbled_quad_record_fails(gilbert, tmp_path, devices):
    def garble(meta):
        quad_group(meta)["devices"] = devices

    failures = centroid.check(edited(gilbert, tmp_path, garble))
    assert len(failures) == 1 and "group 4 does not name two or more distinct devices" in failures[0], failures


@pytest.mark.parametrize("key", ["layer", "axis"])
def test_quad_record_without_its_key_fails(gilbert, tmp_path, key):
    def drop(meta):
        del quad_group(meta)[key]

    failures = centroid.check(edited(gilbert, tmp_path, drop))
    assert len(failures) == 1 and "can't check" in failures[0] and key in failures[0], failures


def test_quad_device_without_units_fails(gilbert, tmp_path):
    def forget(meta):
        quad_group(meta)["devices"] = [["XQ3", "XQ5"], ["XQ4", "XQ7"]]

    failures = centroid.check(edited(gilbert, tmp_path, forget))
    assert failures == [f"gilbert: centroid: {QUAD_LABEL.replace('XQ6', 'XQ7')}: XQ7 has no units"]


@pytest.mark.xfail(strict=True, reason="the centroid check reads only the groups that a cell's JSON names, so"
                                       " with the quad record dropped the three row groups pass alone")
def test_quad_record_missing_fails(gilbert, tmp_path):
    def drop(meta):
        meta["groups"] = [group for group in meta["groups"] if group["devices"] != QUAD]

    assert centroid.check(edited(gilbert, tmp_path, drop))


@pytest.mark.parametrize("rotation, mirror", [(0, False), (90, False), (180, True)])
def test_quad_sets_follow_the_gilbert_into_a_parent(gilbert, tmp_path, rotation, mirror):
    top = Composite("gilbert_top")
    top.place(load(gilbert), "Xg", rotation=rotation, mirror=mirror)
    path = top.build(terminals=["vss"]).write(tmp_path)
    meta = json.loads(path.with_suffix(".json").read_text())
    assert [[f"Xg_{device}" for device in side] for side in QUAD] in [group["devices"] for group in meta["groups"]]
    assert centroid.check(path, require=True) == []


# SCHEMATIC

def test_quad_nx1_fault_is_drawn_and_fails_the_centroid(tmp_path):
    schematic, path = gilbert_with_fault(tmp_path, "quad_nx1")
    lines = [line for line in schematic.read_text().splitlines() if line.startswith("XQ")]
    assert sum(line.startswith("XQ3 ") and "Nx=1 m=1" in line for line in lines) == 1
    assert sum("Nx=2" in line for line in lines) == 6
    meta = json.loads(path.with_suffix(".json").read_text())
    nx = {json.dumps(group["devices"]): group["nx"] for group in meta["groups"]}
    assert nx == {'["XQ1", "XQ2"]': [2, 2], '["XQ3", "XQ4"]': [1, 2], '["XQ5", "XQ6"]': [2, 2],
                  json.dumps(QUAD): [[1, 2], [2, 2]]}
    failures = centroid.check(path)
    assert len(failures) == 2 and all(QUAD_LABEL in line for line in failures), failures
    assert "in x (XQ3+XQ5 right of XQ4+XQ6)" in failures[0] and "in y (XQ3+XQ5 above XQ4+XQ6)" in failures[1]


@pytest.mark.parametrize("old, new", [
    ("XQDUM vss vss vss vss npn13G2 Nx=2 m=6", "XQDUM vss vss vss vss npn13G2 Nx=2 m=5"),
    ("XQ2 x_n rf_n em_n vss npn13G2 Nx=2 m=2", "XQ2 x_n rf_n em_n vss npn13G2 Nx=2 m=3"),
    ("XQ5 out_p lo_n x_n vss npn13G2 Nx=2 m=1", "XQ5 out_p lo_n x_n vss npn13G2 Nx=2 m=2"),
    ("XQ6 out_n lo_p x_n", "XQ6 out_p lo_p x_n"),
])
def test_schematic_that_cannot_sit_on_its_centroids_is_refused(tmp_path, old, new):
    text = (ROOT / "cells" / "gilbert.spice").read_text()
    assert old in text
    schematic = tmp_path / "gilbert.spice"
    schematic.write_text(text.replace(old, new))
    with pytest.raises(NetlistError):
        layout_script().draw(read_subckt(schematic, "gilbert"))


@pytest.mark.parametrize("text", ["", ".subckt gilbert a b\nXQ1 a b\n", "+ continued\n.subckt g a\n.ends g\n",
                                  ".subckt g a\nR1 a 0 1k\n.ends g\n"])
def test_garbled_schematic_fails(tmp_path, text):
    schematic = tmp_path / "gilbert.spice"
    schematic.write_text(text)
    with pytest.raises(NetlistError):
        read_subckt(schematic, "gilbert")
