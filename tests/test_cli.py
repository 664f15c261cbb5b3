import json

import pytest

from watl import pdk, prims
from watl.prims import primitive

BAD_PAIR = [
    (["--dev", "nokit"], "--dev", "npn13G2"),
    (["--nx", "0"], "--nx", "1 to 10"),
    (["--nx", "11"], "--nx", "1 to 10"),
    (["--place", "ABBC"], "--place", "letters A and B in equal counts"),
    (["--place", "AAB"], "--place", "letters A and B in equal counts"),
    (["--dummies", "-1"], "--dummies", "0 to 8"),
]


def assert_refused(result, argument, allowed, folder):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2
    assert len(lines) == 1, result.stderr
    assert argument in lines[0] and allowed in lines[0]
    assert not folder.exists() or not any(folder.iterdir())


@pytest.mark.parametrize("arguments, argument, allowed", BAD_PAIR)
def test_pair_refuses_bad_input(watl, tmp_path, arguments, argument, allowed):
    out = tmp_path / "out"
    result = watl("prim", "pair", *arguments, "--out", str(out))
    assert_refused(result, argument, allowed, out)


def test_ring_refuses_missing_file(watl, tmp_path):
    out = tmp_path / "out"
    result = watl("prim", "ring", "--around", str(tmp_path / "absent.gds"), "--out", str(out))
    assert_refused(result, "--around", "a GDS file", out)


def test_ring_refuses_file_that_is_not_gds(watl, tmp_path):
    text = tmp_path / "notes.gds"
    text.write_text("* not a layout\n")
    out = tmp_path / "out"
    result = watl("prim", "ring", "--around", str(text), "--out", str(out))
    assert_refused(result, "--around", "a GDS file", out)


def test_pair_and_ring_from_the_command_line(watl, tmp_path):
    assert watl("prim", "pair", "--nx", "2,1", "--place", "ABAB", "--name", "p", "--out", str(tmp_path)).returncode == 0
    result = watl("prim", "ring", "--around", str(tmp_path / "p.gds"), "--kind", "ntap", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    netlist = (tmp_path / "p_ntap.spice").read_text()
    assert "XQA c_a b_a e_a vss npn13G2 Nx=2 m=2" in netlist
    assert "XQB c_b b_b e_b vss npn13G2 Nx=1 m=2" in netlist
    assert netlist.splitlines()[0].split()[-1] == "vdd"


def test_part_from_the_command_line(watl, tmp_path):
    result = watl("prim", "pair", "--nx", "3", "--place", "AB", "--dummies", "0", "--part", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    meta = json.loads((tmp_path / "pair_npn13G2_nx3_AB_d0_part.json").read_text())
    assert isinstance(meta["part"], str) and meta["part"].strip()
    assert meta["guard"] == [] and meta["pins"]["vss"]
    result = watl("prim", "pair", "--nx", "3", "--place", "AB", "--dummies", "0", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    meta = json.loads((tmp_path / "pair_npn13G2_nx3_AB_d0.json").read_text())
    assert meta.get("part") is None and meta["guard"][0]["kind"] == "ptap"


def test_interrupted_write_keeps_the_previous_output(tmp_path, monkeypatch):
    prims.pair(nx=1, place="AB", dummies=0, name="kept").write(tmp_path)
    before = {path.name: path.read_bytes() for path in tmp_path.iterdir()}

    def interrupted(self, *arguments, **keywords):
        raise KeyboardInterrupt

    monkeypatch.setattr(primitive.pya.Layout, "write", interrupted)
    with pytest.raises(KeyboardInterrupt):
        prims.pair(nx=2, place="ABBA", dummies=1, name="kept").write(tmp_path)
    after = {path.name: path.read_bytes() for path in tmp_path.iterdir()}
    assert after == before


BAD_INPUT = [
    (["mirror", "--ratio", "1:0"], "--ratio", "1 to 8"),
    (["mirror", "--ratio", "4"], "--ratio", "1 to 8"),
    (["mirror", "--ratio", "1:x"], "--ratio", "1 to 8"),
    (["mirror", "--dev", "nokit"], "--dev", "sg13_hv_nmos"),
    (["mirror", "--dev", "sg13_hv_nmos", "--nwell", "vdd"], "--nwell", "sg13_hv_pmos"),
    (["mirror", "--sources", "out"], "--sources", "nets other than ref, out"),
    (["mirror", "--sources", "a,b,c"], "--sources", "one per device (2)"),
    (["mirror", "--sources", "a,,b"], "--sources", "one per device (2)"),
    (["mirror", "--sources", "a;b"], "--sources", "letters, digits and _"),
    (["pair", "--dev", "sg13_hv_nmos", "--nwell", "vdd"], "--nwell", "sg13_hv_pmos"),
    (["pair", "--dev", "sg13_hv_nmos", "--part"], "--part", "npn13G2"),
    (["resarray", "--units", "0"], "--units", "1 to 64"),
    (["resarray", "--units", "1000000"], "--units", "1 to 64"),
    (["resarray", "--dev", "nokit"], "--dev", "rppd"),
    (["caparray", "--dev", "nokit"], "--dev", "cap_cmim"),
    (["caparray", "--units", "0"], "--units", "1 to 64"),
]


@pytest.mark.parametrize("arguments, argument, allowed", BAD_INPUT, ids=[" ".join(case[0]) for case in BAD_INPUT])
def test_bad_input_is_refused_on_one_line(watl, tmp_path, arguments, argument, allowed):
    out = tmp_path / "out"
    result = watl("prim", *arguments, "--out", str(out))
    assert_refused(result, argument, allowed, out)


@pytest.mark.parametrize("side", ["--w", "--l"])
def test_capacitor_unit_below_the_kit_minimum_is_refused(watl, tmp_path, side):
    least = pdk.rule("Mim_a")
    out = tmp_path / "out"
    result = watl("prim", "caparray", side, f"{least - 0.01:g}", "--out", str(out))
    assert_refused(result, side, f"{least:g} um or more", out)


def test_mirror_sources_from_the_command_line(watl, tmp_path):
    result = watl("prim", "mirror", "--ratio", "1:1", "--sources", "a,b", "--name", "m", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "m.spice").read_text() == (".subckt m ref out a b vss\n"
                                                  "XMREF ref ref a vss sg13_hv_nmos w=2u l=1u ng=2 m=2\n"
                                                  "XMOUT out ref b vss sg13_hv_nmos w=2u l=1u ng=2 m=2\n"
                                                  "XMDUM vss vss vss vss sg13_hv_nmos w=2u l=1u ng=2 m=2\n"
                                                  ".ends m\n")
    result = watl("prim", "mirror", "--ratio", "1:1", "--sources", "s", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert prims.mirror(ratio=(1, 1), sources=("s", "s")).name in result.stdout
