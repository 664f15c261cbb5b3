import os
import subprocess
import sys
import textwrap

import pytest

from watl import pdk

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
