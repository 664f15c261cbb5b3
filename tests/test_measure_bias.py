import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from watl.measure import MeasureError, bias
from watl.measure.mixer import read_record

CASES = ROOT / "tests" / "cases" / "biasdc"


def write_record(path, table):
    """As wrdata writes one operating point with wr_vecnames and wr_singlescale."""
    header = " ".join(f"{name:<18}" for name in table)
    np.savetxt(path, np.column_stack(list(table.values())), fmt="% .10e", header=header, comments="")


def case_copy(tmp_path, case="typ"):
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


# MIRROR ERROR

@pytest.mark.parametrize("currents, expected", [
    # the PMOS pair, either way round
    ((101.0, 51.0, 50.0, 50.0, 50.1), 2.0),
    ((101.0, 50.0, 51.0, 50.0, 50.1), 100 / 51),
    # the NMOS pair, either way round
    ((100.2, 50.0, 50.2, 51.5, 50.0), 3.0),
    ((100.2, 50.0, 50.2, 50.0, 51.5), 150 / 51.5),
    # ibias against the PMOS pair, above and below
    ((103.0, 50.0, 50.1, 50.0, 50.3), 2.9 / 100.1 * 100),
    ((97.0, 50.0, 50.1, 50.0, 50.3), 3.1 / 100.1 * 100),
])
def test_the_worst_pair_sets_the_mirror_error(currents, expected):
    assert bias.mirror_error_pct(*(value * 1e-6 for value in currents)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("name", ["ibias", "idp1", "idp2", "idn1", "idn2"])
@pytest.mark.parametrize("value", [0.0, -45e-6])
def test_a_zero_or_negative_current_fails(name, value):
    currents = dict(ibias=90e-6, idp1=45e-6, idp2=45e-6, idn1=46e-6, idn2=46e-6)
    currents[name] = value
    with pytest.raises(MeasureError, match=rf"^{name}: {value:g} is not positive"):
        bias.mirror_error_pct(**currents)


def test_currents_out_of_the_cell_are_positive():
    table = {"i(vib)": np.array([90e-6]), "i(vdp1)": np.array([45e-6]), "i(vdp2)": np.array([44e-6]),
             "i(vdn1)": np.array([-46e-6]), "i(vdn2)": np.array([-47e-6])}
    assert bias.output_currents(table) == {"ibias": 90e-6, "idp1": 45e-6, "idp2": 44e-6, "idn1": 46e-6,
                                           "idn2": 47e-6}


# RECORDED RUNS

def test_figures_of_the_typical_run():
    figures, notes = bias.biasdc(CASES / "typ")
    # ibias 89.835 uA against idp1 + idp2 = 2 x 44.946 uA
    assert figures["mirror_err_pct"] == pytest.approx(0.0629, abs=1e-4)
    assert list(figures)[1:7] == ["vds_max", "vgs_max", "vgd_max", "vce_max", "vbe_max", "veb_max"]
    assert figures["vds_xmp4"] == pytest.approx(2.519, abs=1e-3)
    assert figures["veb_max"] < 0 < figures["vbe_max"] < 1.6
    assert notes[0].startswith("vds: 2.5191 V at xmp4, within 3 V")


def test_a_mismatch_sample_is_set_by_its_pmos_pair():
    figures, _ = bias.biasdc(CASES / "typ_sample_34")
    table = read_record(CASES / "typ_sample_34" / "biasdc.txt")
    assert figures["mirror_err_pct"] == pytest.approx(abs(table["i(vdp1)"][0] / table["i(vdp2)"][0] - 1) * 100)
    assert figures["mirror_err_pct"] == pytest.approx(0.3075, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("i(vib)", r"^biasdc.txt: no column i\(vib\)"),
    ("i(vdn2)", r"^biasdc.txt: no column i\(vdn2\)"),
    ("v(xb.ng)", r"^xms2: no column for its g net ng \(v\(xb.ng\)\)"),
])
def test_a_missing_column_fails(tmp_path, name, message):
    folder = case_copy(tmp_path)
    table = read_record(folder / "biasdc.txt")
    del table[name]
    write_record(folder / "biasdc.txt", table)
    with pytest.raises(MeasureError, match=message):
        bias.biasdc(folder)


def test_a_sweep_in_place_of_one_operating_point_fails(tmp_path):
    folder = case_copy(tmp_path)
    table = read_record(folder / "biasdc.txt")
    write_record(folder / "biasdc.txt", {name: np.repeat(values, 2) for name, values in table.items()})
    with pytest.raises(MeasureError, match=r"^biasdc.txt: 2 rows, one operating point is needed"):
        bias.biasdc(folder)


@pytest.mark.parametrize("missing, message", [("biasdc.txt", r"^record: .*biasdc.txt: no such file"),
                                              ("run.sp", r"^deck: can't read")])
def test_a_missing_file_fails(tmp_path, missing, message):
    folder = case_copy(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(MeasureError, match=message):
        bias.biasdc(folder)


# POST SCRIPT

def post(folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post" / "biasdc.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_prints_the_figures_or_fails_with_one_line(tmp_path):
    done = post(CASES / "typ")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["mirror_err_pct"]) == pytest.approx(0.0629, abs=1e-4)
    assert {"vce_max", "vbe_max", "veb_max", "vds_max", "vgs_max", "vgd_max", "vds_xms3"} <= set(figures)

    folder = case_copy(tmp_path)
    table = read_record(folder / "biasdc.txt")
    table["i(vdp2)"] = np.zeros(1)
    write_record(folder / "biasdc.txt", table)
    done = post(folder)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.strip() == "error: idp2: 0 is not positive"
