import pytest

from conftest import ROOT
from watl.sim import Deck, corner_libs
from watl.sim import run as simulate

EXTRA = "5f"


def run(tmp_path, name, extra_lines="", extra_control=""):
    """The pairft deck on the schematic of pair_abba, with the kit's typical HBT models."""
    deck = (ROOT / "benches" / "pairft.sp").read_text()
    title, body = deck.split("\n", 1)
    text = f"{title}\n{corner_libs(hbt='typ')}\n.include {ROOT / 'cells' / 'pair_abba.spice'}\n{extra_lines}\n{body}"
    text = text.replace(".endc", f"{extra_control}\n.endc")
    return simulate(Deck(name, text), tmp_path / name).figures


def test_schematic_halves_equal_the_bare_device(tmp_path):
    plain = run(tmp_path, "plain", extra_control="ac lin 1 20g 20g\nlet h21_low = mag(i(vcr))\nprint h21_low")
    assert plain["ratio_a"] == pytest.approx(1, abs=1e-3)
    assert plain["ratio_b"] == pytest.approx(1, abs=1e-3)
    # A single-pole extrapolation from 20 GHz reads about 20 % below the crossing, never a factor of 2.
    assert plain["ft_bare"] == pytest.approx(20e9 * plain["h21_low"], rel=0.3)


def test_added_base_capacitance_moves_only_its_own_half(tmp_path):
    plain = run(tmp_path, "plain")
    loaded_a = run(tmp_path, "loaded_a", extra_lines=f"Cextra b_a 0 {EXTRA}")
    loaded_bare = run(tmp_path, "loaded_bare", extra_lines=f"Cextra b_r 0 {EXTRA}")
    expected = loaded_bare["ft_bare"] / plain["ft_bare"]
    assert expected < 0.95
    assert loaded_a["ratio_a"] == pytest.approx(expected, rel=0.01)
    assert loaded_a["ratio_b"] == pytest.approx(1, abs=1e-3)
