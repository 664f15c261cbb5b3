import importlib.util
import json

import pytest

from conftest import ROOT
from watl.netlist import NetlistError, read_subckt


def layout_script():
    spec = importlib.util.spec_from_file_location("gilbert_layout", ROOT / "cells" / "gilbert.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_layout_takes_sizes_and_names_from_the_schematic(tmp_path):
    text = (ROOT / "cells" / "gilbert.spice").read_text().replace("XQ4 out_n lo_n x_p vss npn13G2 Nx=2 m=2",
                                                                  "XQ4 out_n lo_n x_p vss npn13G2 Nx=1 m=2")
    schematic = tmp_path / "gilbert.spice"
    schematic.write_text(text)
    script = layout_script()
    script.SCHEMATIC = schematic
    meta = json.loads(script.build(tmp_path).with_suffix(".json").read_text())
    nx = {tuple(group["devices"]): group["nx"] for group in meta["groups"]}
    assert nx == {("XQ1", "XQ2"): [2, 2], ("XQ3", "XQ4"): [2, 1], ("XQ5", "XQ6"): [2, 2]}
    assert sorted(meta["units"]) == ["XQ1", "XQ2", "XQ3", "XQ4", "XQ5", "XQ6", "XQDUM"]
    assert len(meta["units"]["XQDUM"]) == 6
    assert meta["guard"] and meta["guard"][0]["kind"] == "ptap"
    assert meta.get("part") is None


def test_odd_dummy_count_is_refused(tmp_path):
    schematic = tmp_path / "gilbert.spice"
    schematic.write_text((ROOT / "cells" / "gilbert.spice").read_text().replace("m=6", "m=5"))
    script = layout_script()
    with pytest.raises(NetlistError):
        script.draw(read_subckt(schematic, "gilbert"))


@pytest.mark.parametrize("text", ["", ".subckt gilbert a b\nXQ1 a b\n", "+ continued\n.subckt g a\n.ends g\n",
                                  ".subckt g a\nR1 a 0 1k\n.ends g\n"])
def test_garbled_schematic_fails(tmp_path, text):
    schematic = tmp_path / "gilbert.spice"
    schematic.write_text(text)
    with pytest.raises(NetlistError):
        read_subckt(schematic, "gilbert")
