import json

import pya
import pytest

from watl import pdk, prims
from watl.check import centroid

PITCH = 8.0
DEVICES = {"A": "XQA", "B": "XQB"}


def row(folder, place, moves=None, name="row", groups=None, units=None):
    """A row of plain emitter windows, one per letter of place; moves shifts a slot by (dx, dy) in nm."""
    moves = moves or {}
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    windows = top.shapes(layout.layer(*pdk.layer("EmWind.drawing")))
    found = {}
    for slot, letter in enumerate(place):
        dx, dy = moves.get(slot, (0, 0))
        x = round((slot + 0.5) * PITCH * 1000) + dx
        windows.insert(pya.Box(x - 200, 1500 + dy, x + 200, 2500 + dy))
        found.setdefault(DEVICES[letter], []).append([slot * PITCH, 0.0, (slot + 1) * PITCH, 4.0])
    rule = "centroid" if place == "ABBA" else "offset"
    if groups is None:
        groups = [{"devices": ["XQA", "XQB"], "place": place, "rule": rule, "pitch": PITCH,
                   "layer": "EmWind.drawing", "nx": [1, 1]}]
    path = folder / f"{name}.gds"
    layout.write(str(path))
    meta = {"name": name, "units": units if units is not None else found, "groups": groups, "guard": []}
    path.with_suffix(".json").write_text(json.dumps(meta))
    return path


# COMMON CENTROID

@pytest.mark.parametrize("axis, shift, side", [
    ("x", 10, None), ("x", 11, "XQA right of XQB"), ("x", -11, "XQB right of XQA"),
    ("y", 10, None), ("y", 11, "XQA above XQB"), ("y", -11, "XQB above XQA"),
])
def test_abba_limit(tmp_path, axis, shift, side):
    # Moving one of the two A windows moves the A centroid by half as much.
    move = (shift, 0) if axis == "x" else (0, shift)
    failures = centroid.check(row(tmp_path, "ABBA", {0: move}))
    if side is None:
        assert failures == []
    else:
        assert len(failures) == 1 and side in failures[0] and f"in {axis}" in failures[0]


# ONE PITCH APART

@pytest.mark.parametrize("place, moves, message", [
    ("AB", {}, None),
    ("ABAB", {}, None),
    ("ABAB", {3: (5, 0)}, None),
    ("ABAB", {3: (6, 0)}, "off the pitch"),
    ("ABAB", {3: (-6, 0)}, "off the pitch"),
    ("AB", {1: (5, 0)}, None),
    ("AB", {1: (6, 0)}, "apart in x"),
    ("AB", {1: (-6, 0)}, "apart in x"),
    ("AB", {1: (0, 6)}, "in y"),
    ("ABA", {}, "XQA has 2 units and XQB has 1"),
    ("BAB", {}, "XQA has 1 unit and XQB has 2"),
])
def test_offset(tmp_path, place, moves, message):
    failures = centroid.check(row(tmp_path, place, moves))
    if message is None:
        assert failures == []
    else:
        assert any(message in line for line in failures), failures


# MISSING SHAPES AND UNITS

def test_unit_without_window(tmp_path):
    units = {"XQA": [[0.0, 0.0, 8.0, 4.0], [24.0, 0.0, 32.0, 4.0], [40.0, 0.0, 48.0, 4.0]],
             "XQB": [[8.0, 0.0, 16.0, 4.0], [16.0, 0.0, 24.0, 4.0]]}
    failures = centroid.check(row(tmp_path, "ABBA", units=units))
    assert len(failures) == 1 and "unit 3 of XQA" in failures[0] and "no EmWind.drawing shape" in failures[0]


def test_device_without_units(tmp_path):
    groups = [{"devices": ["XQA", "XQC"], "place": "ABBA", "rule": "centroid", "pitch": PITCH,
               "layer": "EmWind.drawing"}]
    failures = centroid.check(row(tmp_path, "ABBA", groups=groups))
    assert len(failures) == 1 and "XQC has no units" in failures[0]


def test_no_groups(tmp_path):
    path = row(tmp_path, "ABBA", groups=[])
    assert centroid.check(path) == []
    summary = centroid.report(path)[1]
    assert "no matched groups" in summary and "pass" not in summary
    assert centroid.check(path, require=True)


# BROKEN INPUT

@pytest.mark.parametrize("broken", ["no gds", "empty gds", "blank gds", "garbled gds", "no json", "empty json",
                                    "garbled json"])
def test_broken_input(tmp_path, broken, capsys):
    path = row(tmp_path, "ABBA")
    target = path if "gds" in broken else path.with_suffix(".json")
    if broken.startswith("no"):
        target.unlink()
    elif broken.startswith("empty"):
        target.write_bytes(b"")
    elif broken.startswith("blank"):
        layout = pya.Layout()
        layout.create_cell("row")
        layout.write(str(target))
    else:
        target.write_bytes(b"\x00\x06\x00\x02garbled" if "gds" in broken else b"{\"groups\": [")
    failures = centroid.check(path)
    assert len(failures) == 1 and "can't check" in failures[0]
    assert centroid.main([str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


# REAL PAIRS

@pytest.mark.parametrize("nx, place", [(2, "ABBA"), ((2, 1), "ABBA"), (2, "ABAB")])
def test_real_pair(tmp_path, nx, place):
    cell = prims.pair(dev="npn13G2", nx=nx, place=place, dummies=1, name="pair")
    path = cell.write(tmp_path)
    assert centroid.check(path, require=True) == []
    assert centroid.main([str(path)]) == 0
