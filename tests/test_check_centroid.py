import json
import re

import pya
import pytest

from watl import pdk, prims
from watl.check import centroid

PITCH = 8.0
ROW_PITCH = 6.0
DEVICES = {"A": "XQA", "B": "XQB", "C": "XQC", "D": "XQD"}
ORIENTATIONS = [(rotation, mirror) for mirror in (False, True) for rotation in range(4)]


def row(folder, place, moves=None, name="row", groups=None, units=None, levels=None, rule=None, axis=(1, 0)):
    """Plain emitter windows, one per letter of place and a row per part between slashes ('.' is an empty slot).

    moves shifts the window of a slot, counted over all rows, by (dx, dy) in nm. levels gives the bottom of
    each row in nm.
    """
    moves = moves or {}
    lines = place.split("/")
    levels = levels or [round(number * ROW_PITCH * 1000) for number in range(len(lines))]
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    windows = top.shapes(layout.layer(*pdk.layer("EmWind.drawing")))
    found = {}
    slot = 0
    for line, level in zip(lines, levels):
        for column, letter in enumerate(line):
            if letter != ".":
                dx, dy = moves.get(slot, (0, 0))
                x = round((column + 0.5) * PITCH * 1000) + dx
                windows.insert(pya.Box(x - 200, level + 1500 + dy, x + 200, level + 2500 + dy))
                found.setdefault(DEVICES[letter], []).append([column * PITCH, level / 1000, (column + 1) * PITCH,
                                                              level / 1000 + 4.0])
            slot += 1
    if rule is None:
        rule = "centroid" if place == "ABBA" else "offset"
    if groups is None:
        groups = [{"devices": ["XQA", "XQB"], "place": place, "rule": rule, "pitch": PITCH,
                   "layer": "EmWind.drawing", "nx": [1, 1], "axis": list(axis)}]
    path = folder / f"{name}.gds"
    layout.write(str(path))
    meta = {"name": name, "units": units if units is not None else found, "groups": groups, "guard": []}
    path.with_suffix(".json").write_text(json.dumps(meta))
    return path


def group(**changes):
    """The group of an ABAB row, with keys replaced or, where the value is None, left out."""
    entry = {"devices": ["XQA", "XQB"], "place": "ABAB", "rule": "offset", "pitch": PITCH,
             "layer": "EmWind.drawing", "axis": [1, 0]}
    entry.update(changes)
    return [{key: value for key, value in entry.items() if value is not None}]


def turned(source, folder, rotation, mirror, moved=None):
    """The cell of source placed by pya.Trans(rotation, mirror, 0, 0) and flattened, with its JSON turned alike.

    moved is (device, unit index, along, across) and shifts the group's layer inside that unit's footprint
    by the given nm along the turned axis and to its left.
    """
    layout = pya.Layout()
    layout.read(str(source))
    inner = layout.top_cell()
    meta = json.loads(source.with_suffix(".json").read_text())
    name = f"{inner.name}_r{rotation * 90}{'m' if mirror else ''}"
    outer = layout.create_cell(name)
    outer.insert(pya.CellInstArray(inner.cell_index(), pya.Trans(rotation, mirror, 0, 0)))
    outer.flatten(True)

    # JSON
    turn = pya.DTrans(rotation, mirror, 0.0, 0.0)
    units = {}
    for device, areas in meta["units"].items():
        boxes = [pya.DBox(*area).transformed(turn) for area in areas]
        units[device] = [[round(value, 4) for value in (box.left, box.bottom, box.right, box.top)] for box in boxes]
    meta["units"] = units
    for entry in meta["groups"]:
        vector = turn * pya.DVector(*entry["axis"])
        entry["axis"] = [round(vector.x), round(vector.y)]
    meta["name"] = name

    # MOVED UNIT
    if moved:
        device, index, along, across = moved
        entry = meta["groups"][0]
        ax, ay = entry["axis"]
        step = layout.dbu * 1000
        shift = pya.Vector(round((along * ax - across * ay) / step), round((along * ay + across * ax) / step))
        footprint = pya.Region(pya.DBox(*units[device][index]).to_itype(layout.dbu))
        shapes = outer.shapes(layout.find_layer(*pdk.layer(entry["layer"])))
        region = pya.Region(shapes)
        inside = region.inside(footprint)
        shapes.clear()
        shapes.insert((region - inside) + inside.moved(shift))

    path = folder / f"{name}.gds"
    layout.write(str(path))
    path.with_suffix(".json").write_text(json.dumps(meta))
    return path, meta


# COMMON CENTROID

@pytest.mark.parametrize("axis, shift, side", [
    ("x", 10, None), ("x", 11, "XQA right of XQB"), ("x", -11, "XQB right of XQA"),
    ("y", 10, None), ("y", 11, "XQA above XQB"), ("y", -11, "XQB above XQA"),
])
def test_abba_limit(tmp_path, axis, shift, side):
    # Moving one of the two A windows moves the A centroid by half as much. The group has no pitch, so
    # the lattice test, which would catch the moved window first, is left out.
    move = (shift, 0) if axis == "x" else (0, shift)
    groups = [{"devices": ["XQA", "XQB"], "place": "ABBA", "rule": "centroid", "layer": "EmWind.drawing",
               "axis": [1, 0]}]
    failures = centroid.check(row(tmp_path, "ABBA", {0: move}, groups=groups))
    if side is None:
        assert failures == []
    else:
        assert len(failures) == 1 and side in failures[0] and f"in {axis}" in failures[0]


# SETS OF DEVICES

SETS = [["XQA", "XQC"], ["XQB", "XQD"]]


def sets(**changes):
    """The group of XQA with XQC against XQB with XQD on the rows AB over DC, with keys replaced."""
    entry = {"devices": SETS, "place": "AB/BA", "rule": "centroid", "layer": "EmWind.drawing", "axis": [1, 0]}
    entry.update(changes)
    return [entry]


@pytest.mark.parametrize("place", ["AB/DC", "DC/AB", "ABBA/DCCD"])
def test_sets_on_diagonals(tmp_path, place):
    assert centroid.check(row(tmp_path, place, groups=sets(pitch=PITCH))) == []


@pytest.mark.parametrize("place, side", [("AB/CD", "XQB+XQD right of XQA+XQC"), ("BA/DC", "XQA+XQC right of XQB+XQD")])
def test_sets_in_columns(tmp_path, place, side):
    failures = centroid.check(row(tmp_path, place, groups=sets(pitch=PITCH)))
    assert len(failures) == 1 and f"differ by 8000.0 nm in x ({side})" in failures[0], failures


@pytest.mark.parametrize("axis, shift, side", [
    ("x", 10, None), ("x", -10, None), ("x", 11, "XQA+XQC right of XQB+XQD"), ("x", -11, "XQB+XQD right of XQA+XQC"),
    ("y", 10, None), ("y", -10, None), ("y", 11, "XQA+XQC above XQB+XQD"), ("y", -11, "XQB+XQD above XQA+XQC"),
])
def test_sets_one_unit_moved(tmp_path, axis, shift, side):
    # As in test_abba_limit, one of the two units of XQA+XQC moves the set's centroid by half as much.
    move = (shift, 0) if axis == "x" else (0, shift)
    failures = centroid.check(row(tmp_path, "AB/DC", {3: move}, groups=sets()))
    if side is None:
        assert failures == []
    else:
        assert len(failures) == 1 and f"differ by 5.5 nm in {axis} ({side})" in failures[0], failures


@pytest.mark.parametrize("shift", [5, -5, 6, -6])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_sets_both_units_moved(tmp_path, axis, shift):
    move = (shift, 0) if axis == "x" else (0, shift)
    failures = centroid.check(row(tmp_path, "AB/DC", {0: move, 3: move}, groups=sets()))
    if abs(shift) <= 5:
        assert failures == []
    else:
        assert len(failures) == 1 and f"differ by 6.0 nm in {axis}" in failures[0], failures


def test_sets_on_the_lattice(tmp_path):
    failures = centroid.check(row(tmp_path, "AB/DC", {3: (2, 0)}, groups=sets(pitch=PITCH)))
    assert len(failures) == 1 and "unit 1 of XQC at (12.000, 8.000) is 2.0 nm off the pitch lattice" in failures[0]


@pytest.mark.parametrize("devices", [
    [["XQA"], ["XQB"]], [["XQA", "XQC"]], [["XQA", "XQC"], ["XQB", "XQA"]], [["XQA", "XQC"], ["XQB", 4]],
    [["XQA", "XQC"], [["XQB"], "XQD"]], [["XQA", "XQC"], {"XQB": "XQD"}], ["XQA+XQC", ["XQA", "XQC"]],
    [["XQA", "XQC"], []], "XQA+XQC, XQB+XQD", None,
])
def test_sets_garbled(tmp_path, devices):
    failures = centroid.check(row(tmp_path, "AB/DC", groups=sets(devices=devices)))
    assert len(failures) == 1 and "can't check" in failures[0] and "sets of devices" in failures[0], failures


def test_set_member_without_units(tmp_path):
    failures = centroid.check(row(tmp_path, "AB/.C", groups=sets()))
    assert failures == ["row: centroid: group XQA+XQC, XQB+XQD (AB/BA): XQD has no units"]


# ONE PITCH APART

@pytest.mark.parametrize("place, moves, message", [
    ("AB", {}, None),
    ("ABAB", {}, None),
    ("ABAB", {3: (1, 0)}, None),
    ("ABAB", {3: (2, 0)}, "unit 2 of XQB at (28.000, 2.000) is 2.0 nm off the pitch lattice (8.0 um)"),
    ("ABAB", {3: (-2, 0)}, "unit 2 of XQB at (28.000, 2.000) is 2.0 nm off the pitch lattice (8.0 um)"),
    ("AB", {1: (6, 0)}, "apart along the axis"),
    ("AB", {1: (-6, 0)}, "apart along the axis"),
    ("AB", {1: (0, 6)}, "across the axis [1, 0] (XQB left of XQA"),
    ("AB", {1: (0, -6)}, "across the axis [1, 0] (XQA left of XQB"),
    ("ABA", {}, "XQA has 2 units and XQB has 1"),
    ("BAB", {}, "XQA has 1 unit and XQB has 2"),
])
def test_offset(tmp_path, place, moves, message):
    failures = centroid.check(row(tmp_path, place, moves))
    if message is None:
        assert failures == []
    else:
        assert any(message in line for line in failures), failures


@pytest.mark.parametrize("place, axis, order", [
    ("AABB", (1, 0), "XQB further along than XQA"),
    ("BBAA", (1, 0), "XQA further along than XQB"),
    ("AABB", (-1, 0), "XQA further along than XQB"),
    ("ABBA", (1, 0), "0.0000 um apart"),
])
def test_offset_not_one_pitch(tmp_path, place, axis, order):
    # Every unit sits on the lattice, so only the distance between the device centroids fails.
    failures = centroid.check(row(tmp_path, place, rule="offset", axis=axis))
    assert len(failures) == 1 and "not one pitch (8.0 um)" in failures[0] and order in failures[0], failures


@pytest.mark.parametrize("place, side", [("A./.B", "XQB left of XQA"), ("B./.A", "XQA left of XQB")])
def test_offset_across(tmp_path, place, side):
    # One pitch apart along the axis, but in rows a row pitch apart.
    failures = centroid.check(row(tmp_path, place, rule="offset"))
    assert len(failures) == 1 and "differ by 6000.0 nm across the axis" in failures[0] and side in failures[0]


# ROW AXIS

@pytest.mark.parametrize("axis", [None, [1, 1], "x", [2, 0], [1], [1, 0, 0], [True, False], [0.5, 0], {"x": 1}])
def test_axis_invalid(tmp_path, axis):
    failures = centroid.check(row(tmp_path, "ABAB", groups=group(axis=axis)))
    assert len(failures) == 1 and "can't check" in failures[0] and "axis" in failures[0], failures


@pytest.mark.parametrize("axis", [[1, 0], [-1, 0], [1.0, 0.0], [-1.0, -0.0]])
def test_axis_along_x(tmp_path, axis):
    assert centroid.check(row(tmp_path, "ABAB", groups=group(axis=axis))) == []


@pytest.mark.parametrize("axis", [[0, 1], [0, -1]])
def test_axis_across_the_row(tmp_path, axis):
    # An x row checked as a column: the device centroids are 8 um apart across the axis and none along it.
    failures = centroid.check(row(tmp_path, "ABAB", groups=group(axis=axis)))
    assert len(failures) == 2, failures
    assert "0.0000 um apart along the axis" in failures[0] and "8000.0 nm across the axis" in failures[1]


@pytest.mark.parametrize("key, value", [("pitch", "x"), ("pitch", 0), ("pitch", True), ("pitch", float("inf")),
                                        ("pitch_y", -6.0), ("pitch_y", "6")])
def test_pitch_invalid(tmp_path, key, value):
    groups = [{"devices": ["XQA", "XQB"], "place": "ABBA", "rule": "centroid", "layer": "EmWind.drawing",
               "axis": [1, 0], key: value}]
    failures = centroid.check(row(tmp_path, "ABBA", groups=groups))
    assert len(failures) == 1 and "can't check" in failures[0] and key in failures[0], failures


# PITCH LATTICE

@pytest.mark.parametrize("place, moves, wrong, start", [
    ("ABAB", {2: (1, 0)}, [], None),
    ("ABAB", {2: (-1, 0)}, [], None),
    ("ABAB", {2: (2, 0)}, ["unit 2 of XQA"], "unit 1 of XQA at (4.000, 2.000)"),
    ("ABAB", {2: (-2, 0)}, ["unit 2 of XQA"], "unit 1 of XQA at (4.000, 2.000)"),
    ("ABAB", {0: (-1, 0)}, [], None),
    ("ABAB", {0: (-2, 0)}, ["unit 1 of XQA"], "unit 1 of XQB at (12.000, 2.000)"),
    ("BABA", {0: (-2, 0)}, ["unit 1 of XQB"], "unit 1 of XQA at (12.000, 2.000)"),
])
def test_lattice_along(tmp_path, place, moves, wrong, start):
    # The lattice is the one most units lie on, so the moved unit is named, the first one included.
    failures = centroid.check(row(tmp_path, place, moves))
    named = [re.search(r"\): (unit \d of XQ[AB]) at", line).group(1) for line in failures]
    assert sorted(named) == sorted(wrong), failures
    assert all(f"2.0 nm off the pitch lattice (8.0 um) from {start}" in line for line in failures), failures


@pytest.mark.parametrize("slot, rise, stray", [
    (3, 1, None), (3, -1, None),
    (3, 2, "unit 2 of XQB at (28.000, 2.000) is 2.0 nm across the axis from the row of unit 1 of XQA"),
    (3, -2, "unit 2 of XQB at (28.000, 2.000) is 2.0 nm across the axis from the row of unit 1 of XQA"),
    (0, 5, "unit 1 of XQA at (4.000, 2.000) is 5.0 nm across the axis from the row of unit 1 of XQB"),
    (0, -5, "unit 1 of XQA at (4.000, 2.000) is 5.0 nm across the axis from the row of unit 1 of XQB"),
])
def test_lattice_across(tmp_path, slot, rise, stray):
    # Units within 1 nm across the axis are one row, and the stray unit is named whichever side it went.
    failures = centroid.check(row(tmp_path, "ABAB", {slot: (0, rise)}))
    if stray is None:
        assert failures == []
    else:
        assert len(failures) == 1 and stray in failures[0] and "closer than the least unit extent" in failures[0]


@pytest.mark.parametrize("rise, stray, kept", [(5, "XQB at (12.000", "XQA at (4.000"),
                                              (-5, "XQA at (4.000", "XQB at (12.000")])
def test_lattice_across_pair(tmp_path, rise, stray, kept):
    # Rows of one unit each: the row further across the axis is named as the stray one.
    failures = centroid.check(row(tmp_path, "AB", {1: (0, rise)}))
    line = f"unit 1 of {stray}, 2.000) is 5.0 nm across the axis from unit 1 of {kept}, 2.000)"
    assert any(line in failure for failure in failures), failures


def test_lattice_same_point(tmp_path):
    # The second B footprint is the first A footprint again, so both units share one window.
    units = {"XQA": [[0.0, 0.0, 8.0, 4.0], [16.0, 0.0, 24.0, 4.0]],
             "XQB": [[8.0, 0.0, 16.0, 4.0], [0.0, 0.0, 8.0, 4.0]]}
    failures = centroid.check(row(tmp_path, "ABA", units=units))
    assert any("unit 2 of XQB at (4.000, 2.000) is on the same lattice point as unit 1 of XQA" in line
               for line in failures), failures


# ROW GAPS

@pytest.mark.parametrize("levels, message", [
    ([0, 6000, 12000], None),
    ([0, 6000, 12001], None),
    ([0, 6001, 12001], None),
    ([0, 6000, 12002], "6.0000 um after the row of unit 1 of XQA at (4.000, 2.000) and 3 more units and"
                       " 6.0020 um after the row of unit 3 of XQB at (4.000, 8.000) and 3 more units (2.0 nm apart)"),
    ([0, 6002, 12002], "6.0000 um after the row of unit 3 of XQB at (4.000, 8.002) and 3 more units and"
                       " 6.0020 um after the row of unit 1 of XQA at (4.000, 2.000) and 3 more units (2.0 nm apart)"),
])
def test_row_gaps(tmp_path, levels, message):
    groups = [{"devices": ["XQA", "XQB"], "place": "ABBA/BAAB/ABBA", "rule": "centroid", "pitch": PITCH,
               "layer": "EmWind.drawing", "axis": [1, 0]}]
    failures = centroid.check(row(tmp_path, "ABBA/BAAB/ABBA", groups=groups, levels=levels))
    if message is None:
        assert failures == []
    else:
        assert len(failures) == 1 and "rows are unevenly spaced" in failures[0] and message in failures[0], failures


@pytest.mark.parametrize("tall", [0, 1])
def test_row_gap_against_least_extent(tmp_path, tall):
    # Rows 3 um apart, with footprints 4 um across in one row and 2 um in the other.
    def footprint(column, level):
        bottom, top = (level, level + 4.0) if level == 3.0 * tall else (level + 1.0, level + 3.0)
        return [column * PITCH, bottom, (column + 1) * PITCH, top]

    units = {"XQA": [footprint(0, 0.0), footprint(1, 3.0)], "XQB": [footprint(1, 0.0), footprint(0, 3.0)]}
    groups = [{"devices": ["XQA", "XQB"], "place": "AB/BA", "rule": "centroid", "pitch": PITCH,
               "layer": "EmWind.drawing", "axis": [1, 0]}]
    assert centroid.check(row(tmp_path, "AB/BA", groups=groups, units=units, levels=[0, 3000])) == []


@pytest.mark.parametrize("top, error", [(6000, None), (6001, None), (5999, None), (6002, "2.0 nm"), (5998, "2.0 nm")])
def test_row_pitch_y(tmp_path, top, error):
    groups = [{"devices": ["XQA", "XQB"], "place": "ABBA/BAAB", "rule": "centroid", "pitch": PITCH,
               "pitch_y": ROW_PITCH, "layer": "EmWind.drawing", "axis": [1, 0]}]
    failures = centroid.check(row(tmp_path, "ABBA/BAAB", groups=groups, levels=[0, top]))
    if error is None:
        assert failures == []
    else:
        assert len(failures) == 1 and f"off pitch_y 6.0 um by {error}" in failures[0], failures


# ORIENTATIONS OF REAL CELLS

CELLS = {
    "AB": lambda: prims.pair(dev="npn13G2", nx=1, place="AB", dummies=0, name="pair_ab"),
    "ABAB": lambda: prims.pair(dev="npn13G2", nx=1, place="ABAB", name="pair_abab"),
    "ABBA": lambda: prims.pair(dev="npn13G2", nx=2, place="ABBA", name="pair_abba"),
    "BABB/BBAB": lambda: prims.mirror(dev="sg13_hv_pmos", ratio=(1, 3), centroid=True, rows=2, name="mirror_2d"),
}
TURNED_AXES = ([1, 0], [0, 1], [-1, 0], [0, -1])    # by rotation, as the mirror about x keeps [1, 0]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    return {place: make().write(folder) for place, make in CELLS.items()}


@pytest.mark.parametrize("place", CELLS)
@pytest.mark.parametrize("rotation, mirror", ORIENTATIONS)
@pytest.mark.parametrize("along, across", [(0, 0), (5, 0), (-5, 0), (0, 5), (0, -5)])
def test_orientation(tmp_path, drawn, place, rotation, mirror, along, across):
    source = drawn[place]
    meta = json.loads(source.with_suffix(".json").read_text())
    device = meta["groups"][0]["devices"][1]
    index = len(meta["units"][device]) - 1
    moved = (device, index, along, across) if along or across else None
    path, meta = turned(source, tmp_path, rotation, mirror, moved)
    assert meta["groups"][0]["axis"] == TURNED_AXES[rotation]
    failures = centroid.check(path, require=True)
    if moved is None:
        assert failures == []
        return
    unit = f"unit {index + 1} of {device}"
    if along:
        assert any(unit in line and "5.0 nm off the pitch lattice" in line for line in failures), failures
    else:
        assert any(unit in line and "5.0 nm across the axis" in line for line in failures), failures


# MISSING SHAPES AND UNITS

def test_unit_without_window(tmp_path):
    units = {"XQA": [[0.0, 0.0, 8.0, 4.0], [24.0, 0.0, 32.0, 4.0], [40.0, 0.0, 48.0, 4.0]],
             "XQB": [[8.0, 0.0, 16.0, 4.0], [16.0, 0.0, 24.0, 4.0]]}
    failures = centroid.check(row(tmp_path, "ABBA", units=units))
    assert len(failures) == 1 and "unit 3 of XQA" in failures[0] and "no EmWind.drawing shape" in failures[0]


def test_device_without_units(tmp_path):
    groups = [{"devices": ["XQA", "XQC"], "place": "ABBA", "rule": "centroid", "pitch": PITCH,
               "layer": "EmWind.drawing", "axis": [1, 0]}]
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
