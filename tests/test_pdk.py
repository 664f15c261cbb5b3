import json
import os
import subprocess
import sys
import textwrap

import pytest

from watl import pdk
from watl.prims import draw
from watl.prims.ring import IMPLANT_ENCLOSURE, MIN_WIDTH, WELL_ENCLOSURE, limits

from conftest import ROOT

LOADER = textwrap.dedent("""
    import os, sys, time
    from pathlib import Path
    start = Path(sys.argv[1])
    while not start.exists():
        time.sleep(0.01)
    from watl import pdk
    layout = pdk.new_layout()
    cell = pdk.pcell(layout, "npn13G2", Nx=2)
    private = pdk.pcell_tmpdir()
    assert private and os.path.isdir(private) and os.environ["TMPDIR"] == private
    print(private, cell.bbox().width())
""")


def test_pcells_load_in_two_processes_at_once(tmp_path):
    start = tmp_path / "start"
    shared = tmp_path / "shared-tmp"
    shared.mkdir()
    environment = dict(os.environ, PYTHONPATH=str(ROOT), TMPDIR=str(shared))
    runs = [subprocess.Popen([sys.executable, "-c", LOADER, str(start)], env=environment, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True) for _ in range(2)]
    start.touch()
    results = [run.communicate(timeout=120) + (run.returncode,) for run in runs]
    for out, err, code in results:
        assert code == 0, err
    folders = [out.split()[0] for out, _, _ in results]
    widths = {out.split()[1] for out, _, _ in results}
    assert folders[0] != folders[1]
    assert widths == {"8550"}
    assert not any(os.path.exists(folder) for folder in folders)
    assert list(shared.iterdir()) == []


def test_layers_and_rules_come_from_the_kit():
    assert pdk.layer("Metal1.drawing") == (8, 0)
    assert pdk.layer("EmWind.drawing") == (33, 0)
    assert pdk.rule("M1_b") == pytest.approx(0.18)
    with pytest.raises(pdk.KitError):
        pdk.layer("Metal9.drawing")
    with pytest.raises(pdk.KitError):
        pdk.rule("no_such_rule")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent-kit-root")
    with pytest.raises(pdk.KitError):
        pdk.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(pdk.KitError):
        pdk.kit_root()


def test_unknown_pcell_fails():
    layout = pdk.new_layout()
    with pytest.raises(pdk.KitError):
        pdk.pcell(layout, "nokit")


# RULE VALUES OF THE DRAWING CODE

def kit_table():
    path = pdk.klayout_tech() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


@pytest.mark.parametrize("layer, names", [
    ("Cont", ("Cnt_a", "Cnt_b1", "Cnt_c")), ("Via1", ("V1_a", "V1_b1", "V1_c1")),
    ("Via2", ("Vn_a", "Vn_b1", "Vn_c1")), ("Via3", ("Vn_a", "Vn_b1", "Vn_c1")), ("Via4", ("Vn_a", "Vn_b1", "Vn_c1")),
])
def test_cut_rules_equal_the_kit_table(layer, names):
    table = kit_table()
    rules = draw.cut_rules(layer)
    assert (rules.size, rules.space, rules.enclosure) == tuple(table[name] for name in names)


def test_via_stack_draws_each_via_level_by_its_own_rules(monkeypatch):
    table = dict(pdk.rules(), Vn_a=0.2)
    monkeypatch.setattr(pdk, "rules", lambda: table)
    layout = pdk.new_layout()
    cell = layout.create_cell("stack")
    draw.Canvas(layout, cell).via_stack("Metal1", "Metal3", 0, 0, 2, 2)
    widths = {}
    for via in ("Via1", "Via2"):
        shapes = cell.shapes(layout.layer(*pdk.layer(f"{via}.drawing")))
        widths[via] = {shape.box.width() for shape in shapes.each()}
    assert widths == {"Via1": {pdk.to_dbu(table["V1_a"])}, "Via2": {pdk.to_dbu(0.2)}}


def test_missing_rule_fails_where_it_is_used(monkeypatch):
    table = {key: value for key, value in pdk.rules().items() if key != "Vn_b1"}
    monkeypatch.setattr(pdk, "rules", lambda: table)
    assert draw.cut_rules("Via1").size == table["V1_a"]
    with pytest.raises(pdk.KitError, match="Vn_b1"):
        draw.cut_rules("Via3")


def test_garbled_rule_table_fails(tmp_path, monkeypatch):
    decks = tmp_path / pdk.KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks"
    decks.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    pdk.rules.cache_clear()
    try:
        with pytest.raises(pdk.KitError):
            pdk.rule("V1_a")
        (decks / "sg13g2_tech_default.json").write_text('{"drc_rules": {"V1_a": 0.19')
        with pytest.raises(pdk.KitError):
            pdk.rule("V1_a")
        (decks / "sg13g2_tech_default.json").write_text('{"rules": {"V1_a": 0.19}}')
        with pytest.raises(pdk.KitError):
            pdk.rule("V1_a")
    finally:
        pdk.rules.cache_clear()


def test_drawing_code_imports_without_a_kit():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    environment["PYTHONPATH"] = str(ROOT)
    script = textwrap.dedent("""
        import watl.prims.ring
        from watl import pdk
        from watl.prims import draw
        try:
            draw.cut_rules("Cont")
        except pdk.KitError:
            print("refused")
    """)
    run = subprocess.run([sys.executable, "-c", script], env=environment, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == ["refused"]


def test_ring_margins_stand_on_the_kit_floors(monkeypatch):
    table = kit_table()
    drawn = limits()
    assert drawn == {"implant": IMPLANT_ENCLOSURE, "well": WELL_ENCLOSURE, "width": MIN_WIDTH}
    assert drawn["implant"] > table["pSD_c1"]
    assert drawn["well"] > table["NW_e"]
    assert drawn["width"] > table["Cnt_a"] + 2 * table["Cnt_c"]

    raised = dict(pdk.rules(), pSD_c1=0.15, NW_e=0.45, Cnt_a=0.6)
    monkeypatch.setattr(pdk, "rules", lambda: raised)
    assert limits() == {"implant": 0.15, "well": 0.45, "width": pytest.approx(0.6 + 2 * table["Cnt_c"])}
