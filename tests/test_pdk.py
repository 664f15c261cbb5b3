import json
import os
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from watl import pdk
from watl.prims import draw
from watl.prims.ring import IMPLANT_ENCLOSURE, MIN_WIDTH, WELL_ENCLOSURE, limits

from conftest import ROOT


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


# TEMPORARY FOLDER

def run_python(script, environment):
    return subprocess.run([sys.executable, "-c", textwrap.dedent(script)], env=environment, capture_output=True,
                          text=True, timeout=300)


def child_environment(**settings):
    environment = {key: value for key, value in os.environ.items() if key != "TMPDIR"}
    environment.update(PYTHONPATH=str(ROOT), **settings)
    return environment


def test_caller_files_outlive_a_primitive_call(tmp_path):
    shared = tmp_path / "shared"
    shared.mkdir()
    script = """
        import tempfile
        from watl import prims
        pair = prims.pair(dev="npn13G2", nx=2, place="ABBA")
        folder = tempfile.mkdtemp()
        pair.write(folder)
        print(folder)
    """
    run = run_python(script, child_environment(TMPDIR=str(shared)))
    assert run.returncode == 0, run.stderr
    folder = Path(run.stdout.split()[-1])
    assert folder.is_dir(), f"{folder} went with the child"
    assert sorted(path.suffix for path in folder.iterdir()) == [".gds", ".json", ".spice"]
    assert folder.parent == shared


@pytest.mark.parametrize("preset", [True, False], ids=["TMPDIR set", "TMPDIR unset"])
def test_primitive_call_leaves_the_temporary_folder_alone(tmp_path, preset):
    shared = tmp_path / "shared"
    shared.mkdir()
    environment = child_environment(**({"TMPDIR": str(shared)} if preset else {}))
    script = """
        import json, os, tempfile
        from watl import prims
        before = [tempfile.tempdir, os.environ.get("TMPDIR")]
        prims.pair(dev="npn13G2", nx=2, place="ABBA")
        after = [tempfile.tempdir, os.environ.get("TMPDIR")]
        print(json.dumps({"before": before, "after": after, "folder": tempfile.gettempdir()}))
    """
    run = run_python(script, environment)
    assert run.returncode == 0, run.stderr
    state = json.loads(run.stdout.splitlines()[-1])
    default = run_python("import tempfile; print(tempfile.gettempdir())", environment)
    assert default.returncode == 0, default.stderr
    assert state["before"] == [None, str(shared) if preset else None]
    assert state["after"] == state["before"]
    assert state["folder"] == default.stdout.strip()
    assert list(shared.iterdir()) == []


TRAP = """
    from watl import pdk, prims
    layout = pdk.new_layout()
    print(pdk.pcell(layout, "ptap1").bbox().width())
    prims.pair(dev="npn13G2", nx=2, place="ABBA")
"""


def test_pcells_load_past_a_trap_in_the_shared_folder(tmp_path):
    shared = tmp_path / "shared"
    trap = shared / "ptap1_code_pre.py"
    trap.mkdir(parents=True)

    # Bytecode is allowed here, so the kit's modules also leave a __pycache__ behind.
    environment = child_environment(TMPDIR=str(shared))
    environment.pop("PYTHONDONTWRITEBYTECODE", None)
    run = run_python(TRAP, environment)
    assert run.returncode == 0, run.stderr
    assert "ERROR" not in run.stdout + run.stderr
    assert int(run.stdout.split()[0]) > 0
    assert list(shared.iterdir()) == [trap]


def test_pcells_load_past_a_trap_in_klayout(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    shared = tmp_path / "shared"
    trap = shared / "ptap1_code_pre.py"
    trap.mkdir(parents=True)
    script = tmp_path / "draw.py"
    script.write_text(f"import sys\nsys.path.insert(0, {str(ROOT)!r})\n" + textwrap.dedent(TRAP))

    environment = child_environment(TMPDIR=str(shared), KLAYOUT_PATH=str(pdk.klayout_tech()))
    run = subprocess.run([klayout, "-zz", "-rx", "-r", str(script)], env=environment, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    assert "ERROR" not in run.stdout + run.stderr
    assert int(run.stdout.split()[0]) > 0
    assert list(shared.iterdir()) == [trap]


def test_tidy_removes_only_the_kit_modules(tmp_path):
    mixed = tmp_path / "mixed"
    mixed.mkdir()
    (mixed / "a_pre.py").write_text("")
    (mixed / "other.txt").write_text("")
    pdk._tidy(mixed)
    assert list(mixed.iterdir()) == [mixed / "other.txt"]

    alone = tmp_path / "alone"
    alone.mkdir()
    (alone / "a_pre.py").write_text("")
    pdk._tidy(alone)
    assert not alone.exists()

    cached = tmp_path / "cached"
    (cached / "__pycache__").mkdir(parents=True)
    (cached / "a_pre.py").write_text("")
    (cached / "__pycache__" / "a_pre.cpython-311.pyc").write_text("")
    pdk._tidy(cached)
    assert not cached.exists()
