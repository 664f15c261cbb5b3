import os
from pathlib import Path

import numpy as np
import pytest

from watl import pdk
from watl.sim import Deck, SimError, corner_libs, read_wrdata, run, run_many, spiceinit, version
from watl.sim import runner

CASES = Path(__file__).parent / "cases" / "sim"


def case(name, libs=""):
    title, _, body = (CASES / f"{name}.cir").read_text().partition("\n")
    return f"{title}\n{libs}\n{body}" if libs else f"{title}\n{body}"


# KIT MODELS WHATEVER PDK AND HOME SAY

def test_hv_mos_and_rppd_run_with_an_empty_home_and_another_pdk(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("PDK", "nokit")

    result = run(Deck("hv_rppd", case("hv_rppd", corner_libs(mos="tt", res="typ"))), tmp_path / "run")

    assert 10 < result.figure("id_ua") < 5000
    # rppd w 1 um, l 2 um: about 260 Ohm/sq times 2 squares plus both ends
    assert 400 < result.figure("r_ohm") < 800
    assert list(home.iterdir()) == []


def test_spiceinit_names_every_kit_osdi_model_by_absolute_path():
    text = spiceinit()
    models = sorted((pdk.kit_root() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    loaded = [line.split("'")[1] for line in text.splitlines() if line.startswith("osdi")]
    assert loaded == [str(model) for model in models]
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in loaded)
    assert "$PDK" not in text and "set num_threads=1" in text


def test_spiceinit_without_a_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(pdk.KitError):
        spiceinit()


def test_corner_libs_are_absolute_and_refuse_an_unknown_corner():
    lines = corner_libs(mos="ss", hbt="wcs").splitlines()
    assert [line.split()[2] for line in lines] == ["mos_ss", "mos_ss", "hbt_wcs"]
    assert all(Path(line.split()[1]).is_file() for line in lines)
    with pytest.raises(SimError, match="hbt corner 'nokit'"):
        corner_libs(hbt="nokit")


# FIXED SEEDS

def test_the_same_seed_draws_the_same_value_and_another_seed_another(tmp_path):
    first = run(Deck("agauss", case("agauss"), seed=1), tmp_path / "a").figure("r_ohm")
    again = run(Deck("agauss", case("agauss"), seed=1), tmp_path / "b").figure("r_ohm")
    other = run(Deck("agauss", case("agauss"), seed=2), tmp_path / "c").figure("r_ohm")
    assert first == again
    assert first != other


# FAILURES NAME THE DECK AND THE LINE

def test_a_failed_measure_names_the_deck_and_its_line(tmp_path):
    with pytest.raises(SimError, match=r"failed_measure\.cir line 7 \(meas tran rise when v\(a\)=2 rise=1\)"):
        run(Deck("failed_measure", case("failed_measure")), tmp_path)


def test_an_operating_point_without_a_solution_fails(tmp_path):
    with pytest.raises(SimError, match=r"no_solution\.cir.*singular matrix"):
        run(Deck("no_solution", case("no_solution")), tmp_path)


def test_an_unknown_subcircuit_names_its_line(tmp_path):
    with pytest.raises(SimError, match=r"bad\.cir line 4 \(X1 a 0 nokit_device\)"):
        run(Deck("bad", "unknown device\nR1 a 0 1k\nX1 a 0 nokit_device\n.op\n.end\n"), tmp_path)


def test_a_vector_that_does_not_exist_fails(tmp_path):
    with pytest.raises(SimError, match="not available"):
        run(Deck("novector", "missing vector\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(b)\n.endc\n.end\n"),
            tmp_path)


def test_a_figure_that_was_not_printed_fails(tmp_path):
    result = run(Deck("agauss", case("agauss")), tmp_path)
    with pytest.raises(SimError, match="agauss.cir: ngspice printed no figure 'vout'"):
        result.figure("vout")


def test_a_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(runner, "NGSPICE", "nongspice")
    with pytest.raises(SimError, match="nongspice is not installed"):
        run(Deck("agauss", case("agauss")), tmp_path)


def test_the_version_line_names_ngspice():
    assert version().startswith("ngspice-")


def stand_in(folder, monkeypatch, script):
    """A shell script in place of ngspice."""
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    monkeypatch.setattr(runner, "NGSPICE", str(path))


def test_a_version_without_a_version_line_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "echo 'no line of interest'")
    with pytest.raises(SimError, match="printed no version line"):
        version()
    monkeypatch.setattr(runner, "NGSPICE", "nongspice")
    with pytest.raises(SimError, match="nongspice is not installed"):
        version()


def test_a_nonzero_exit_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "echo 'stopped early'\nexit 3")
    with pytest.raises(SimError, match="exited with 3, last line: 'stopped early'"):
        run(Deck("agauss", case("agauss")), tmp_path / "run")


def test_a_deck_needs_a_name_and_a_text():
    with pytest.raises(SimError, match="deck name"):
        Deck("two words", "title\n.end\n")
    with pytest.raises(SimError, match="the deck is empty"):
        Deck("empty", "  \n")


# WORKERS

def test_many_decks_come_back_in_order_from_one_folder_per_worker(tmp_path):
    decks = [Deck(f"agauss{index}", case("agauss"), seed=seed) for index, seed in enumerate((3, 1, 2, 1))]
    results = run_many(decks, tmp_path, workers=2)
    values = [result.figure("r_ohm") for result in results]
    assert values[1] == values[3] and values[0] != values[1]
    assert {result.folder.name for result in results} <= {"w0", "w1"}
    for result in results:
        assert (result.folder / f"{result.deck.name}.cir").is_file()


def test_one_failing_deck_fails_the_batch(tmp_path):
    decks = [Deck("good", case("agauss")), Deck("failed_measure", case("failed_measure"))]
    with pytest.raises(SimError, match="failed_measure.cir"):
        run_many(decks, tmp_path, workers=2)


def test_two_decks_of_one_name_are_refused(tmp_path):
    with pytest.raises(SimError, match="share a name: agauss"):
        run_many([Deck("agauss", case("agauss")), Deck("agauss", case("agauss"))], tmp_path)


def test_workers_default_to_the_usable_cores(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(runner, "run", lambda deck, folder: seen.append(Path(folder).name))
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2})
    run_many([Deck(f"d{index}", "title\n.end\n") for index in range(9)], tmp_path)
    assert set(seen) <= {"w0", "w1", "w2"} and len(seen) == 9


# WRDATA TABLES

def test_a_table_is_read_by_vector_name(tmp_path):
    result = run(Deck("table", case("table")), tmp_path)
    table = result.table("table.txt")
    assert set(table) == {"time", "v(a)", "v(b)"}
    assert len(table["time"]) == 101
    assert np.max(table["v(a)"]) == pytest.approx(1.0)
    assert 0 < np.max(table["v(b)"]) < 1.0


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("time v(a)\n", "no data rows"),
    ("time v(a)\n0 1\n1e-9 x\n", "unreadable value"),
    ("time v(a)\n0 1\n1e-9\n", "rows do not match"),
    ("time v(a)\n0 1\n1e-9 nan\n", "not finite"),
])
def test_a_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(SimError, match=message):
        read_wrdata(path)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SimError, match="table.txt: no such file"):
        read_wrdata(tmp_path / "table.txt", deck="table")
