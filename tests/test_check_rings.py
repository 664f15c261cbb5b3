import json
import os
import shutil
import subprocess
import sys

import pya
import pytest

from watl import pdk, prims
from watl.check import rings
from watl.prims.primitive import Primitive

from conftest import ROOT


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """Real cells around one ABBA pair; each is written before a larger cell takes it in."""
    folder = tmp_path_factory.mktemp("rings")
    core = prims.pair(dev="npn13G2", nx=2, place="ABBA", dummies=1, name="core", part=True)
    made = {"core": core.write(folder)}
    made["complete"] = prims.pair(dev="npn13G2", nx=2, place="ABBA", dummies=1, name="complete").write(folder)
    ptap = prims.ring(core, kind="ptap", name="ptap")
    made["ptap"] = ptap.write(folder)
    made["ntap"] = prims.ring(core, kind="ntap", name="ntap").write(folder)
    made["double"] = prims.ring(ptap, kind="ntap", name="double").write(folder)

    # A copy of the pair placed beyond the ptap ring, named in its guard entry.
    layout = ptap.layout
    outside = layout.create_cell("outside")
    outside.insert(pya.CellInstArray(ptap.cell.cell_index(), pya.Trans()))
    shift = 70.0
    outside.insert(pya.CellInstArray(core.cell.cell_index(), pya.Trans(pdk.to_dbu(shift), 0)))
    units = dict(ptap.units, XQC=[(x1 + shift, y1, x2 + shift, y2) for x1, y1, x2, y2 in core.units["XQA"]])
    made["outside"] = Primitive(name="outside", layout=layout, cell=outside, terminals=ptap.terminals,
                                devices=ptap.devices, pins=ptap.pins, units=units,
                                guard=[{"kind": "ptap", "net": "vss", "devices": ["XQA", "XQC"]}]).write(folder)
    return made


def variant(source, folder, edit=None, meta=None):
    """A copy of a cell in another folder, with its top-cell shapes or its JSON changed."""
    layout = pya.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    if edit:
        edit(layout, top)
    path = folder / source.name
    layout.write(str(path))
    data = json.loads(source.with_suffix(".json").read_text())
    if meta:
        meta(data)
    path.with_suffix(".json").write_text(json.dumps(data))
    return path


def shapes(layout, top, name):
    return top.shapes(layout.layer(*pdk.layer(name)))


def replace(layout, top, name, region):
    found = shapes(layout, top, name)
    found.clear()
    found.insert(region)


def top_side(layout, top):
    """The box of the ring's top side, from the ring's own Metal1."""
    outer = pya.Region(shapes(layout, top, "Metal1.drawing")).bbox()
    return pya.Box(outer.left, outer.top - pdk.to_dbu(0.8), outer.right, outer.top)


def failed(path, text):
    failures = rings.check(path)
    assert failures and all("guard ring" in line for line in failures), failures
    assert any(text in line for line in failures), failures


def unstated(data):
    del data["part"]


def stated(data):
    data["part"] = "no substrate tie"


# REAL RINGS

@pytest.mark.parametrize("name", ["ptap", "double", "complete"])
def test_real_ring(cells, name):
    failures, summary = rings.report(cells[name])
    assert failures == [] and ": rings: pass, " in summary
    assert rings.main([str(cells[name])]) == 0


def test_ntap_ring_alone(cells, tmp_path):
    # An ntap ring is a ring the JSON may add; it does not stand in for the ptap ring to vss.
    assert rings.check(variant(cells["ntap"], tmp_path, meta=stated)) == []
    failed(cells["ntap"], "no closed ptap loop around npn13G2")


def test_gap_of_one_contact_pitch(cells, tmp_path):
    def edit(layout, top):
        side = top_side(layout, top)
        middle = side.center().x
        pitch = pdk.to_dbu(pdk.rule("Cnt_a") + pdk.rule("Cnt_b1"))
        gap = pya.Region(pya.Box(middle - pitch // 2, side.bottom, middle + pitch - pitch // 2, side.top))
        for name in ("Activ.drawing", "Metal1.drawing", "Cont.drawing"):
            replace(layout, top, name, pya.Region(shapes(layout, top, name)) - gap)

    failed(variant(cells["ptap"], tmp_path, edit), "no closed ptap loop")


def test_label_on_metal3_track(cells, tmp_path):
    def edit(layout, top):
        shapes(layout, top, "Metal1.text").clear()
        track = json.loads(cells["ptap"].with_suffix(".json").read_text())["pins"]["vss"][1]
        assert track[0] == "Metal3"
        x1, y1, x2, y2 = track[1]
        label = pya.Text("vss", pdk.to_dbu((x1 + x2) / 2), pdk.to_dbu((y1 + y2) / 2))
        shapes(layout, top, "Metal3.text").insert(label)

    assert rings.check(variant(cells["ptap"], tmp_path, edit)) == []


# BROKEN LOOPS

def test_metal1_cut(cells, tmp_path):
    def edit(layout, top):
        side = top_side(layout, top)
        middle = side.center().x
        cut = pya.Box(middle - 250, side.bottom, middle + 250, side.top)
        replace(layout, top, "Metal1.drawing", pya.Region(shapes(layout, top, "Metal1.drawing")) - pya.Region(cut))

    failed(variant(cells["ptap"], tmp_path, edit), "no closed ptap loop")


def test_side_without_contacts(cells, tmp_path):
    def edit(layout, top):
        contacts = pya.Region(shapes(layout, top, "Cont.drawing"))
        replace(layout, top, "Cont.drawing", contacts.not_overlapping(pya.Region(top_side(layout, top))))

    failed(variant(cells["ptap"], tmp_path, edit), "more than 1 um from a contact")


@pytest.mark.parametrize("extra, passes", [(0, True), (1, False)])
def test_contact_gap(cells, tmp_path, extra, passes):
    # Seven columns are taken out of the top side and one is put back, its gap to the left
    # neighbour set to twice the reach plus extra database units.
    def edit(layout, top):
        contacts = pya.Region(shapes(layout, top, "Cont.drawing"))
        strip = top_side(layout, top)
        side = contacts.inside(pya.Region(strip))
        columns = sorted({polygon.bbox().left for polygon in side.each()})
        first = columns[len(columns) // 2]
        taken = side.interacting(pya.Region(pya.Box(first, strip.bottom, columns[columns.index(first) + 6] + 1,
                                                    strip.top)))
        moved = taken.interacting(pya.Region(pya.Box(first, strip.bottom, first + 1, strip.top)))
        left = max(polygon.bbox().right for polygon in side.each() if polygon.bbox().left < first)
        moved.move(left + pdk.to_dbu(2 * rings.REACH) + extra - first, 0)
        replace(layout, top, "Cont.drawing", contacts - taken + moved)

    path = variant(cells["ptap"], tmp_path, edit)
    if passes:
        assert rings.check(path) == []
    else:
        failed(path, "more than 1 um from a contact")


@pytest.mark.parametrize("name, kind, message", [("ptap", "ntap", "no ntap diffusion"),
                                                  ("ntap", "ptap", "no closed ptap loop")])
def test_wrong_kind(cells, tmp_path, name, kind, message):
    def meta(data):
        data["guard"][0]["kind"] = kind

    failed(variant(cells[name], tmp_path, meta=meta), message)


# GROUND LABEL

@pytest.mark.parametrize("string", [None, "vdd"])
def test_label(cells, tmp_path, string):
    def edit(layout, top):
        texts = shapes(layout, top, "Metal1.text")
        spots = [shape.text.trans for shape in texts.each() if shape.text.string == "vss"]
        assert spots
        texts.clear()
        for spot in spots if string else []:
            texts.insert(pya.Text(string, spot))

    failed(variant(cells["ptap"], tmp_path, edit), "does not reach a 'vss' label")


# DEVICES

def test_device_outside(cells):
    failed(cells["outside"], "no closed ptap loop around XQA, XQC")


def test_device_without_units(cells, tmp_path):
    def meta(data):
        data["guard"][0]["devices"].append("XQZ")

    failed(variant(cells["ptap"], tmp_path, meta=meta), "XQZ has no units")


def test_unknown_kind(cells, tmp_path):
    def meta(data):
        data["guard"][0]["kind"] = "deep"

    failed(variant(cells["ptap"], tmp_path, meta=meta), "kind 'deep'")


def test_complete_pair_names_its_ring(cells):
    meta = json.loads(cells["complete"].with_suffix(".json").read_text())
    assert meta.get("part") is None
    assert meta["guard"] == [{"kind": "ptap", "net": "vss", "devices": sorted(meta["units"])}]
    failures, summary = rings.report(cells["complete"])
    assert failures == [] and "6 HBT outlines checked for a ptap ring to vss" in summary


def test_part_without_ring(cells, capsys):
    statement = json.loads(cells["core"].with_suffix(".json").read_text())["part"]
    failures, summary = rings.report(cells["core"])
    assert failures == [] and summary.startswith("core: rings: part, ")
    assert statement in summary and "pass" not in summary
    assert rings.main([str(cells["core"])]) == 0
    assert "pass" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["ptap", "ntap", "double"])
def test_ring_around_a_part_states_no_part(cells, name):
    assert "part" not in json.loads(cells[name].with_suffix(".json").read_text())


@pytest.mark.parametrize("value", [0, 1, "", "   ", ["a parent's ring"], {"ring": "ptap"}, True])
def test_garbled_part_statement(cells, tmp_path, value, capsys):
    def meta(data):
        data["part"] = value

    path = variant(cells["core"], tmp_path, meta=meta)
    failures = rings.check(path)
    assert len(failures) == 1 and "guard ring: can't check" in failures[0], failures
    assert rings.main([str(path)]) == 1
    assert "rings: FAIL" in capsys.readouterr().out


def test_top_cell_without_ring(cells, tmp_path):
    # The PCell's own Activ ring around each unit must not pass for a guard ring.
    bare = variant(cells["core"], tmp_path, meta=unstated)
    failed(bare, "no closed ptap loop around npn13G2 at")
    assert rings.main([str(bare)]) == 1


def test_json_without_guard_entry(cells, tmp_path):
    def meta(data):
        data["guard"] = []

    assert rings.check(variant(cells["ptap"], tmp_path, meta=meta)) == []
    bare = tmp_path / "bare"
    bare.mkdir()
    failed(variant(cells["core"], bare, meta=lambda data: (meta(data), unstated(data))), "no closed ptap loop")


def test_pair_without_ring_named_in_json(cells, tmp_path):
    def meta(data):
        data["units"]["XQA"] = data["units"]["XQA"][:1]
        data["guard"] = [{"kind": "ptap", "net": "vss", "devices": ["XQA"]}]

    path = variant(cells["core"], tmp_path, meta=meta)
    failures, summary = rings.report(path)
    assert len(failures) == 1 and "no closed ptap loop around XQA" in failures[0]
    assert ": rings: FAIL, " in summary


def test_one_of_two_hbts_outside(tmp_path):
    core = prims.pair(dev="npn13G2", nx=1, place="AB", dummies=0, name="two", part=True)
    core.write(tmp_path)
    ringed = prims.ring(core, kind="ptap", name="two_ptap")
    path = ringed.write(tmp_path)
    assert rings.check(path) == []

    def edit(layout, top):
        inner = layout.cell("two")
        last = max(inner.each_inst(), key=lambda instance: instance.trans.disp.x)
        last.transform(pya.Trans(pdk.to_dbu(40.0), 0))

    def meta(data):
        data["guard"] = []

    moved = tmp_path / "moved"
    moved.mkdir()
    failures = rings.check(variant(path, moved, edit, meta))
    assert len(failures) == 1 and "guard ring" in failures[0], failures
    assert failures[0].count("npn13G2 at") == 1, failures


def test_hbt_found_without_its_marker(cells, tmp_path):
    # An emitter window outside any TRANS marker still counts as an HBT.
    def edit(layout, top):
        for cell in layout.each_cell():
            cell.shapes(layout.layer(*pdk.layer("TRANS.drawing"))).clear()

    assert rings.check(variant(cells["ptap"], tmp_path, edit)) == []
    bare = tmp_path / "bare"
    bare.mkdir()
    failures = rings.check(variant(cells["core"], bare, edit, unstated))
    assert len(failures) == 1 and failures[0].count("emitter window at") == 6 * 2, failures


def gilbert_with_fault(tmp_path, fault):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "cells", copy / "cells")
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True, capture_output=True)
    script = copy / "cells" / "gilbert.py"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    subprocess.run([sys.executable, str(script), str(tmp_path / "gds")], env=environment, check=True,
                   capture_output=True, timeout=300)
    return script, tmp_path / "gds" / "gilbert.gds"


def test_gilbert_without_ring_or_its_statement(tmp_path, capsys):
    script, path = gilbert_with_fault(tmp_path, "no_guard_ring_unstated")
    assert "require_guard" not in script.read_text()
    meta = json.loads(path.with_suffix(".json").read_text())
    assert meta["guard"] == [] and meta.get("part") is None
    failed(path, "no closed ptap loop around npn13G2 at")
    assert rings.main([str(path)]) == 1
    assert "guard ring" in capsys.readouterr().out


def test_gilbert_without_ring(tmp_path, capsys):
    script, path = gilbert_with_fault(tmp_path, "no_guard_ring")
    assert "cell = core\n" in script.read_text()
    meta = json.loads(path.with_suffix(".json").read_text())
    assert meta["guard"] and meta.get("part") is None
    failed(path, "no closed ptap loop around npn13G2 at")
    failed(path, "no closed ptap loop around XQ1")
    assert rings.main([str(path)]) == 1
    assert "guard ring" in capsys.readouterr().out


# BROKEN INPUT

@pytest.mark.parametrize("broken", ["no gds", "empty gds", "garbled gds", "no json", "empty json", "garbled json"])
def test_broken_input(cells, tmp_path, broken, capsys):
    path = tmp_path / cells["ptap"].name
    shutil.copy(cells["ptap"], path)
    shutil.copy(cells["ptap"].with_suffix(".json"), path.with_suffix(".json"))
    target = path if "gds" in broken else path.with_suffix(".json")
    if broken.startswith("no"):
        target.unlink()
    elif broken.startswith("empty"):
        target.write_bytes(b"")
    else:
        target.write_bytes(b"\x00\x06\x00\x02garbled" if "gds" in broken else b"{\"guard\": [")
    failures = rings.check(path)
    assert len(failures) == 1 and "guard ring" in failures[0] and "can't check" in failures[0]
    assert rings.main([str(path)]) == 1
    out = capsys.readouterr().out
    assert "guard ring: can't check" in out and "rings: FAIL" in out


def test_no_cells_given(capsys):
    with pytest.raises(SystemExit) as stopped:
        rings.main([])
    assert stopped.value.code == 2


def test_parts_are_not_named_on_the_command_line(cells):
    with pytest.raises(SystemExit) as stopped:
        rings.main(["--parts", str(cells["core"])])
    assert stopped.value.code == 2
