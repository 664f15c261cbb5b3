import subprocess
import sys

import pya
import pytest

from watl import pdk
from watl.check import wide

from conftest import ROOT


def cell(folder, name, boxes, extra=None):
    """A GDS file of one top cell with boxes (layer name, x1, y1, x2, y2 in um), written to folder."""
    layout = pdk.new_layout()
    top = layout.create_cell(name)
    for layer, *area in boxes:
        x1, y1, x2, y2 = (pdk.to_dbu(value) for value in area)
        top.shapes(layout.layer(*pdk.layer(layer))).insert(pya.Box(x1, y1, x2, y2))
    if extra:
        extra(layout, top)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def beside(space, left_width=5.0, right_width=1.6, run=1.64, layer="Metal5.drawing", flip=False):
    """A square line left_width wide and a second line right_width wide, space to its right, facing it over
    run from y = 0. With flip the two change sides."""
    left = (layer, 0.0, 0.0, left_width, max(left_width, run))
    right = (layer, left_width + space, 0.0, left_width + space + right_width, run)
    if not flip:
        return [left, right]
    total = left_width + space + right_width
    return [(name, total - x2, y1, total - x1, y2) for name, x1, y1, x2, y2 in (left, right)]


def failures(tmp_path, name, boxes, extra=None):
    return wide.check(cell(tmp_path, name, boxes, extra))


# THE RULES, JUST PAST EACH LIMIT

@pytest.mark.parametrize("space,fails", [(0.235, True), (0.24, False)])
def test_two_wide_lines_just_past_the_spacing(tmp_path, space, fails):
    # Both lines are wide, the pair that the kit's deck does not report.
    found = failures(tmp_path, "both", beside(space))
    if fails:
        assert len(found) == 1 and "M5.e: 0.235 um over a run of 1.640 um at (5.11" in found[0]
        assert ", 0.820); the rule asks 0.24 um beside a line wider than 0.39 um over a run of more than 1 um" in found[0]
    else:
        assert found == []


@pytest.mark.parametrize("run,fails", [(1.0, False), (1.005, True)])
def test_run_just_past_the_limit(tmp_path, run, fails):
    found = failures(tmp_path, "run", beside(0.21, run=run))
    assert bool(found) == fails
    if fails:
        assert "run of 1.005 um" in found[0]


@pytest.mark.parametrize("width,fails", [(0.39, False), (0.395, True)])
def test_width_just_past_the_limit(tmp_path, width, fails):
    # Neither line is wide at 0.39 um; the narrow one beside it never is.
    found = failures(tmp_path, "width", beside(0.22, left_width=width, right_width=0.2, run=2.0))
    assert bool(found) == fails


@pytest.mark.parametrize("flip", [False, True])
def test_unequal_lines_in_both_orders(tmp_path, flip):
    found = failures(tmp_path, f"order{int(flip)}", beside(0.22, left_width=3.0, right_width=0.5, run=2.0, flip=flip))
    assert len(found) == 1 and "M5.e: 0.220 um over a run of 2.000 um" in found[0]
    assert ("at (3.110, 1.000)" if not flip else "at (0.610, 1.000)") in found[0]


def test_notch_between_two_wide_arms_of_one_shape(tmp_path):
    # A U of two 1 um arms 0.22 um apart over 2 um, joined at the bottom.
    found = failures(tmp_path, "notch", [("Metal3.drawing", 0.0, 0.0, 1.0, 3.0), ("Metal3.drawing", 1.22, 0.0, 2.22, 3.0),
                                         ("Metal3.drawing", 0.0, 0.0, 2.22, 1.0)])
    assert len(found) == 1 and "M3.e: 0.220 um over a run of 2.000 um at (1.110, 2.000)" in found[0]


@pytest.mark.parametrize("space,fails", [(0.215, True), (0.22, False)])
def test_metal1_takes_its_own_rule(tmp_path, space, fails):
    found = failures(tmp_path, "m1", beside(space, left_width=0.5, right_width=0.5, run=2.0, layer="Metal1.drawing"))
    assert bool(found) == fails
    if fails:
        assert "M1.e: 0.215 um" in found[0] and "0.22 um beside a line wider than 0.3 um" in found[0]


@pytest.mark.parametrize("width,fails", [(10.0, False), (10.005, True)])
def test_very_wide_lines_take_mn_f(tmp_path, width, fails):
    found = failures(tmp_path, "f", beside(0.595, left_width=width, right_width=width, run=width, layer="Metal2.drawing"))
    assert [line.split(": ")[2] for line in found] == (["M2.f"] if fails else [])


@pytest.mark.parametrize("space,fails", [(4.995, True), (5.0, False)])
def test_top_metal2_beside_a_wide_line(tmp_path, space, fails):
    found = failures(tmp_path, "tm2", beside(space, left_width=5.005, right_width=5.005, run=50.005,
                                               layer="TopMetal2.drawing"))
    assert [line.split(": ")[2] for line in found] == (["TM2.bR"] if fails else [])


def test_an_inductor_is_not_wide_top_metal2(tmp_path):
    def inductor(layout, top):
        top.shapes(layout.layer(*pdk.layer("IND.drawing"))).insert(pya.Box(-1000, -1000, 20000, 60000))

    boxes = beside(4.995, left_width=5.005, right_width=5.005, run=50.005, layer="TopMetal2.drawing")
    assert failures(tmp_path, "ind", boxes, inductor) == []


def test_lines_on_two_layers_do_not_meet(tmp_path):
    boxes = [("Metal4.drawing", 0.0, 0.0, 5.0, 5.0), ("Metal5.drawing", 5.21, 0.0, 6.8, 1.64)]
    assert failures(tmp_path, "layers", boxes) == []


# INPUTS THAT CAN'T BE CHECKED

def test_summary_counts_layers_and_failures(tmp_path):
    found, summary = wide.report(cell(tmp_path, "summary", beside(0.21) + [("Metal1.drawing", 0.0, 0.0, 1.0, 1.0)]))
    assert summary == "summary: wide spacing: FAIL, 2 metal layers, 1 failure"
    found, summary = wide.report(cell(tmp_path, "clean", beside(0.3)))
    assert found == [] and summary == "clean: wide spacing: pass, 1 metal layer, 0 failures"


def test_cell_without_metal_says_so(tmp_path):
    found, summary = wide.report(cell(tmp_path, "bare", [("Activ.drawing", 0.0, 0.0, 1.0, 1.0)]))
    assert found == [] and summary == "bare: wide spacing: no metal, nothing checked"


@pytest.mark.parametrize("content", [None, b"", b"not a gds file"])
def test_missing_empty_or_garbled_file_fails(tmp_path, content):
    path = tmp_path / "broken.gds"
    if content is not None:
        path.write_bytes(content)
    found, summary = wide.report(path)
    assert len(found) == 1 and "can't check" in found[0]
    assert summary == "broken: wide spacing: FAIL, not checked"


def test_two_top_cells_fail(tmp_path):
    def second(layout, top):
        layout.create_cell("other").shapes(layout.layer(*pdk.layer("Metal1.drawing"))).insert(pya.Box(0, 0, 500, 500))

    found, summary = wide.report(cell(tmp_path, "two", beside(0.3), second))
    assert "2 top cells" in found[0] and summary.endswith("FAIL, not checked")


def test_command_line_exit_status(tmp_path):
    clean, broken = cell(tmp_path, "ok", beside(0.3)), cell(tmp_path, "bad", beside(0.21))

    def run(*paths):
        return subprocess.run([sys.executable, "-m", "watl.check.wide", *map(str, paths)], cwd=ROOT,
                              capture_output=True, text=True, timeout=120)

    assert run(clean).returncode == 0
    result = run(clean, broken)
    assert result.returncode == 1 and "bad: wide spacing: M5.e" in result.stdout
    assert run().returncode == 2
