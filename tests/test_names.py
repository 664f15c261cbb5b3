import json
import re

import pya
import pytest

from watl import pdk, prims
from watl.prims.draw import box
from watl.prims.primitive import CellNameError, Primitive, spelled, variant_name


def written_pairs(folder):
    a = prims.pair(nx=2, place="ABBA", dummies=1, name="a").write(folder)
    b = prims.pair(nx=(2, 1), place="ABBA", dummies=1, name="b").write(folder)
    return a, b


def emitter_counts(layout, top, gds):
    """Emitter windows inside each unit footprint of the JSON, and each device's Nx from the netlist."""
    units = json.loads(gds.with_suffix(".json").read_text())["units"]
    nx = {line.split()[0]: int(re.search(r"\bNx=(\d+)", line).group(1))
          for line in gds.with_suffix(".spice").read_text().splitlines() if "Nx=" in line}
    windows = pya.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("EmWind.drawing")))).merged()
    found = {device: [windows.inside(pya.Region(box(*area))).count() for area in areas]
             for device, areas in units.items()}
    wanted = {device: [nx[device]] * len(areas) for device, areas in units.items()}
    return found, wanted


def read_together(*paths):
    layout = pya.Layout()
    for path in paths:
        layout.read(str(path))
    return layout


def counts_alone_and_together(first, second):
    together = read_together(first, second)
    results = {}
    for gds in (first, second):
        alone = read_together(gds)
        found_alone, wanted = emitter_counts(alone, alone.cell(gds.stem), gds)
        found_together, _ = emitter_counts(together, together.cell(gds.stem), gds)
        results[gds.stem] = (found_alone, found_together, wanted)
    return results


# NAMES FROM PARAMETERS

def test_files_read_into_one_layout_keep_their_emitters(tmp_path):
    a, b = written_pairs(tmp_path)
    for name, (alone, together, wanted) in counts_alone_and_together(a, b).items():
        assert alone == wanted, name
        assert together == wanted, name


def test_old_names_are_caught(tmp_path):
    # Copies of both files with the names KLayout gives variants in the order they are made.
    a, b = written_pairs(tmp_path)
    (tmp_path / "old").mkdir()
    copies = []
    for path, names in ((a, {"npn13G2_nx2": "npn13G2"}),
                        (b, {"npn13G2_default": "npn13G2", "npn13G2_nx2": "npn13G2$1"})):
        old = read_together(path)
        for new_name, old_name in names.items():
            old.cell(new_name).name = old_name
        copy = tmp_path / "old" / path.name
        old.write(str(copy))
        for suffix in (".json", ".spice"):
            copy.with_suffix(suffix).write_text(path.with_suffix(suffix).read_text())
        copies.append(copy)

    alone, together, wanted = counts_alone_and_together(*copies)["b"]
    assert alone == wanted
    assert together["XQB"] != wanted["XQB"]


def test_variants_are_named_from_their_parameters(tmp_path):
    a, b = written_pairs(tmp_path)
    assert sorted(cell.name for cell in read_together(a).each_cell()) == ["a", "a_part", "npn13G2_nx2"]
    assert sorted(cell.name for cell in read_together(b).each_cell()) == ["b", "b_part", "npn13G2_default",
                                                                          "npn13G2_nx2"]


def test_parameters_beyond_the_defaults_all_appear():
    layout = pdk.new_layout()
    cell = pdk.pcell(layout, "npn13G2", Nx=3, Text="q1")
    assert variant_name(cell) == "npn13G2_nx3_textq1"


@pytest.mark.parametrize("value, text", [("0.5u", "0p5u"), ("-1.5", "m1p5"), ("sub!", "subx21"), (2, "2"),
                                         ("a_b", "ax5fb")])
def test_values_are_spelled_for_cell_names(value, text):
    assert spelled(value) == text


def test_same_arguments_give_the_same_bytes(tmp_path):
    first = prims.pair(nx=(2, 1), place="ABBA", dummies=1, name="b").write(tmp_path / "first")
    second = prims.pair(nx=(2, 1), place="ABBA", dummies=1, name="b").write(tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()


# REFUSED NAMES

def primitive_with_children(*names, top="top"):
    layout = pdk.new_layout()
    cell = layout.create_cell(top)
    for name in names:
        child = layout.create_cell(name)
        child.shapes(layout.layer(*pdk.layer("Metal1.drawing"))).insert(pya.Box(0, 0, 100, 100))
        cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans()))
    return Primitive(name=top, layout=layout, cell=cell, terminals=[], devices=[]), layout


def test_automatic_suffix_is_refused(tmp_path):
    made, layout = primitive_with_children("part", "part")
    assert sorted(cell.name for cell in layout.each_cell()) == ["part", "part$1", "top"]
    with pytest.raises(CellNameError, match=r"part\$1"):
        made.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_automatic_suffix_on_the_top_is_refused(tmp_path):
    made, _ = primitive_with_children("part", top="top$2")
    with pytest.raises(prims.BadArgument, match=r"^--name: 'top\$2'"):
        made.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_shared_name_is_refused(tmp_path):
    made, layout = primitive_with_children("part", "other")
    layout.cell("other").name = "part"
    with pytest.raises(CellNameError, match="two cells are named part"):
        made.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_variant_name_taken_by_our_own_cell_is_refused(tmp_path):
    made = prims.pair(nx=2, place="AB", dummies=0, name="p")
    clash = made.layout.create_cell("npn13G2_nx2")
    made.cell.insert(pya.CellInstArray(clash.cell_index(), pya.Trans()))
    with pytest.raises(CellNameError, match="npn13G2_nx2"):
        made.write(tmp_path)
    assert list(tmp_path.iterdir()) == []
