import json
import shutil
import subprocess

import pya

from conftest import ROOT
from watl import prims

SCRIPT = """
import sys
sys.path.insert(0, ROOT)
from watl import prims
prims.pair(nx=(2, 1), place="ABBA", dummies=1, name="zz").write(OUT)
"""


def test_same_primitive_in_klayout_and_in_python(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    script = tmp_path / "draw.py"
    script.write_text(SCRIPT)
    batch = tmp_path / "batch"
    result = subprocess.run([klayout, "-zz", "-rx", "-rd", f"ROOT={ROOT}", "-rd", f"OUT={batch}", "-r", str(script)],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr

    package = tmp_path / "package"
    prims.pair(nx=(2, 1), place="ABBA", dummies=1, name="zz").write(package)
    for suffix in ("spice", "json"):
        assert (batch / f"zz.{suffix}").read_text() == (package / f"zz.{suffix}").read_text()

    shapes = []
    for folder in (batch, package):
        layout = pya.Layout()
        layout.read(str(folder / "zz.gds"))
        top = layout.top_cell()
        shapes.append({(info.layer, info.datatype): pya.Region(top.begin_shapes_rec(index)).merged().area()
                       for index, info in zip(layout.layer_indexes(), layout.layer_infos())})
    assert shapes[0] == shapes[1]
    meta = json.loads((package / "zz.json").read_text())
    assert meta["groups"][0]["nx"] == [2, 1]
    assert meta["guard"][0]["kind"] == "ptap" and meta.get("part") is None
