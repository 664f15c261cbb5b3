import os
import subprocess

import pya
import pytest

from watl import cli, pdk, prims
from watl.prims import Primitive


def top_cells(path):
    layout = pya.Layout()
    layout.read(str(path))
    return [(cell.name, cell.bbox().empty()) for cell in layout.top_cells()]


def assert_refused(result, argument, allowed, folder):
    lines = result.stderr.strip().splitlines()
    assert result.returncode == 2, result.stderr
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith(f"watl: {argument}:") and allowed in lines[0], lines[0]
    assert not folder.exists() or not folder.is_dir() or not any(folder.iterdir())


# A CHILD WRAPPED BY A PARENT

def test_pair_still_writes_itself_after_a_ring_was_built_from_it(tmp_path):
    before = prims.pair(nx=1, place="AB", dummies=0, name="p").write(tmp_path / "before")
    pair = prims.pair(nx=1, place="AB", dummies=0, name="p")
    ring = prims.ring(pair, name="p_ring")
    after = pair.write(tmp_path / "after")
    assert top_cells(after) == [("p", False)]
    assert after.read_bytes() == before.read_bytes()
    assert top_cells(ring.write(tmp_path / "ring")) == [("p_ring", False)]


def test_mirror_still_writes_itself_after_a_ring_was_built_from_it(tmp_path):
    before = prims.mirror(ratio=(1, 2), name="m").write(tmp_path / "before")
    mirror = prims.mirror(ratio=(1, 2), name="m")
    ring = prims.ring(mirror, kind="ptap", name="m_outer")
    assert top_cells(ring.write(tmp_path / "ring")) == [("m_outer", False)]
    after = mirror.write(tmp_path / "after")
    assert after.read_bytes() == before.read_bytes()


def test_an_empty_top_cell_is_not_written(tmp_path):
    layout = pdk.new_layout()
    empty = Primitive(name="empty", layout=layout, cell=layout.create_cell("empty"), terminals=[], devices=[])
    with pytest.raises(prims.NotWritten, match="empty"):
        empty.write(tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_deleted_top_cell_is_not_written(tmp_path):
    pair = prims.pair(nx=1, place="AB", dummies=0, name="gone")
    pair.layout.delete_cell(pair.cell.cell_index())
    with pytest.raises(prims.NotWritten, match="gone"):
        pair.write(tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_command_line_refuses_an_empty_cell(tmp_path, monkeypatch, capsys):
    layout = pdk.new_layout()
    empty = Primitive(name="empty", layout=layout, cell=layout.create_cell("empty"), terminals=[], devices=[])
    monkeypatch.setattr(prims, "pair", lambda **keywords: empty)
    assert cli.main(["prim", "pair", "--out", str(tmp_path / "out")]) == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert len(lines) == 1 and "empty" in lines[0]
    assert not (tmp_path / "out").exists()


# NAMES

BAD_NAMES = ["", "a/b", "my pair", "2pair", "pair.x", "pair-x", "_pair", "pair$1", "p\u00e4r"]


@pytest.mark.parametrize("name", BAD_NAMES)
def test_command_line_refuses_a_bad_name(watl, tmp_path, name):
    out = tmp_path / "out"
    result = watl("prim", "pair", "--name", name, "--out", str(out))
    assert_refused(result, "--name", "a letter, then letters, digits and _", out)


@pytest.mark.parametrize("name", BAD_NAMES)
@pytest.mark.parametrize("kind", ["pair", "mirror", "resarray", "caparray"])
def test_python_refuses_a_bad_name(tmp_path, kind, name):
    with pytest.raises(prims.BadArgument, match="^--name: .*a letter, then letters, digits and _"):
        getattr(prims, kind)(name=name)


@pytest.mark.parametrize("name", ["", "my ring", "r/x"])
def test_ring_refuses_a_bad_name(tmp_path, name):
    pair = prims.pair(nx=1, place="AB", dummies=0, name="inner")
    with pytest.raises(prims.BadArgument, match="^--name: "):
        prims.ring(pair, name=name)


def test_write_refuses_a_name_changed_to_a_bad_one(tmp_path):
    pair = prims.pair(nx=1, place="AB", dummies=0, name="good")
    pair.name = "bad name"
    with pytest.raises(prims.BadArgument, match="^--name: "):
        pair.write(tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_name_of_a_cell_inside_is_refused(watl, tmp_path):
    out = tmp_path / "out"
    result = watl("prim", "pair", "--nx", "2", "--name", "npn13G2_nx2", "--out", str(out))
    assert_refused(result, "--name", "npn13G2_nx2", out)
    pair = prims.pair(nx=1, place="AB", dummies=0, name="inner")
    with pytest.raises(prims.BadArgument, match="^--name: 'inner'"):
        prims.ring(pair, name="inner").write(out)
    assert not out.exists()


# DEFAULT NAMES

README_CALLS = [
    ["pair", "--dev", "npn13G2", "--nx", "2", "--place", "ABBA", "--dummies", "1"],
    ["pair", "--dev", "sg13_hv_nmos", "--w", "2", "--l", "1", "--ng", "2", "--place", "ABAB"],
    ["mirror", "--dev", "sg13_hv_nmos", "--ratio", "1:4", "--centroid"],
    ["resarray", "--dev", "rppd", "--units", "8", "--connect", "separate"],
    ["caparray", "--dev", "cap_cmim", "--ratio", "1:4"],
]


def test_readme_commands_in_one_folder_leave_a_file_each(watl, tmp_path):
    for call in README_CALLS:
        result = watl("prim", *call, "--out", str(tmp_path))
        assert result.returncode == 0, result.stderr
    written = sorted(path.name for path in tmp_path.glob("*.gds"))
    assert len(written) == len(README_CALLS), written
    pair = tmp_path / "pair_npn13G2_nx2_ABBA_d1.gds"
    result = watl("prim", "ring", "--around", str(pair), "--kind", "ptap", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert len(list(tmp_path.glob("*.gds"))) == len(README_CALLS) + 1


def test_default_names_follow_the_parameters():
    assert prims.pair(dev="npn13G2", nx=2, place="ABBA", dummies=1).name == "pair_npn13G2_nx2_ABBA_d1"
    assert prims.pair().name == "pair_npn13G2_nx2_ABBA_d1"
    assert prims.pair(nx=(2, 1)).name == "pair_npn13G2_nx2_1_ABBA_d1"
    assert prims.pair(dev="sg13_hv_nmos", w=2, l=1, ng=2, place="ABAB").name == "pair_sg13_hv_nmos_w2_l1_ng2_ABAB_d1"
    assert (prims.pair(dev="sg13_hv_pmos", w=0.5, l=0.45, ng=1, place="AB", dummies=0, nwell="vbody").name
            == "pair_sg13_hv_pmos_w0p5_l0p45_ng1_AB_d0_nwvbody")
    assert prims.mirror(ratio=(1, 4), centroid=True).name == "mirror_sg13_hv_nmos_1to4_w2_l1_ng2_cc_rows1_d1"
    assert prims.mirror(ratio=(1, 4), centroid=False).name == "mirror_sg13_hv_nmos_1to4_w2_l1_ng2_side_rows1_d1"
    assert prims.resarray(units=8).name == "resarray_rppd_w1_l2_separate_u8_d1"
    assert prims.resarray(ratio=(1, 4), connect="series").name == "resarray_rppd_w1_l2_series_1to4_d1"
    assert prims.caparray(ratio=(1, 4)).name == "caparray_cap_cmim_w5_l5_1to4_d1"
    assert prims.caparray().name == "caparray_cap_cmim_w5_l5_u4_d1"
    pair = prims.pair(nx=1, place="AB", dummies=0, name="p")
    assert prims.ring(pair).name == "p_ptap"
    assert prims.ring(pair, kind="ntap", net="vbody", clearance=1.5, width=1.0).name == "p_ntap_netvbody_c1p5_w1"
    assert prims.ring(pair, net="c1p5").name != prims.ring(pair, clearance=1.5).name


def test_different_calls_get_different_default_names():
    calls = [
        dict(), dict(nx=1), dict(nx=(2, 1)), dict(nx=(1, 2)), dict(place="ABAB"), dict(dummies=2),
        dict(dev="sg13_hv_nmos"), dict(dev="sg13_hv_nmos", w=2.5), dict(dev="sg13_hv_nmos", l=2.5),
        dict(dev="sg13_hv_nmos", ng=4), dict(dev="sg13_hv_pmos"), dict(dev="sg13_hv_pmos", nwell="vb"),
    ]
    names = [prims.pair(**call).name for call in calls]
    assert len(set(names)) == len(names), names


def test_arguments_that_only_python_gives_change_the_default_name():
    plain = prims.pair(nx=1, place="AB", dummies=0)
    nets = {"A": ("o_p", "l_p", "x"), "B": ("o_n", "l_n", "x")}
    calls = [dict(nets=nets), dict(devices=("XQ1", "XQ2")), dict(dummy_name="XQD"), dict(vss="gnd"),
             dict(near=["c_a"]), dict(nets=nets, vss="gnd")]
    names = [prims.pair(nx=1, place="AB", dummies=0, **call).name for call in calls]
    assert len(set(names + [plain.name])) == len(names) + 1, names
    assert prims.pair(nx=1, place="AB", dummies=0, nets=nets).name == names[0]
    assert prims.pair(nx=1, place="AB", dummies=0, vss="vss").name == plain.name
    assert prims.resarray(units=2, vss="gnd").name != prims.resarray(units=2).name


# OUTPUT FOLDER

def test_command_line_refuses_an_output_below_a_file(watl, tmp_path):
    (tmp_path / "afile").write_text("")
    out = tmp_path / "afile" / "x"
    result = watl("prim", "pair", "--out", str(out))
    assert_refused(result, "--out", "a folder that can be made and written", out)
    assert (tmp_path / "afile").read_text() == ""


def test_command_line_refuses_a_device_file_as_output(watl, tmp_path):
    result = watl("prim", "pair", "--out", os.devnull)
    assert_refused(result, "--out", "a folder that can be made and written", tmp_path / "none")


def test_command_line_refuses_a_read_only_folder(watl, tmp_path):
    folder = tmp_path / "locked"
    folder.mkdir()
    folder.chmod(0o555)
    # root writes into a folder of mode 555 all the same, so the folder is also made immutable
    immutable = os.geteuid() == 0
    if immutable:
        subprocess.run(["chattr", "+i", str(folder)], check=True)
    try:
        result = watl("prim", "pair", "--out", str(folder))
        assert_refused(result, "--out", "a folder that can be made and written", folder)
    finally:
        if immutable:
            subprocess.run(["chattr", "-i", str(folder)], check=True)
        folder.chmod(0o755)


def test_python_refuses_a_bad_output_with_the_same_text(tmp_path, watl):
    (tmp_path / "afile").write_text("")
    out = tmp_path / "afile" / "x"
    pair = prims.pair()
    with pytest.raises(prims.BadArgument) as raised:
        pair.write(out)
    line = watl("prim", "pair", "--out", str(out)).stderr.strip()
    assert line == f"watl: {raised.value}"


def test_a_folder_in_place_of_an_output_file_is_refused_before_anything_is_replaced(tmp_path):
    pair = prims.pair(nx=1, place="AB", dummies=0, name="p")
    (tmp_path / "p.gds").mkdir()
    with pytest.raises(prims.BadArgument, match="^--out: .*p.gds"):
        pair.write(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["p.gds"]


# NET NAMES

@pytest.mark.parametrize("value", ["v\u00e4", "v b", "1v", ""])
def test_net_names_are_netlist_names(value):
    with pytest.raises(prims.BadArgument, match="^--nwell: .*letters, digits and _"):
        prims.pair(dev="sg13_hv_pmos", nwell=value)
    with pytest.raises(prims.BadArgument, match="^--nwell: .*letters, digits and _"):
        prims.mirror(dev="sg13_hv_pmos", nwell=value)
    pair = prims.pair(nx=1, place="AB", dummies=0, name="inner")
    with pytest.raises(prims.BadArgument, match="^--net: .*letters, digits and _"):
        prims.ring(pair, net=value)
