import math
import shutil

import pytest

from watl.hand import card
from watl.hand.card import CardError

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "hbt_model"


def case_folder(tmp_path, edit=None):
    folder = tmp_path / "models"
    shutil.copytree(CASES, folder)
    if edit:
        path = folder / card.MODEL_FILE
        path.write_text(edit(path.read_text()))
    return folder


# CASE CARD

@pytest.mark.parametrize("nx, corner, re, rb", [
    (1, "typ", 40.0, 56.0),
    (2, "typ", 20.0, 28 * math.sqrt(2)),
    (4, "typ", 10.0, 28.0),
    (4, "wcs", 15.0, 35.0),
])
def test_card_of_the_case_is_evaluated(nx, corner, re, rb):
    values = card.read_card(nx, corner, folder=CASES)
    assert values.re == pytest.approx(re)
    assert values.base_ohm == pytest.approx(rb)


def test_card_takes_the_four_terminal_subcircuit_and_its_defaults():
    values = card.read_card(4, "typ", folder=CASES)
    assert values.rth == pytest.approx(1000)
    assert values.thermal_pole_hz == pytest.approx(1 / (2 * math.pi * 1000 * 0.9e-12))


def test_instance_nx_reaches_the_defaults(tmp_path):
    folder = case_folder(tmp_path, lambda text: text.replace("+El=le*1e6\n", "+El=le*1e6*Nx\n"))
    assert card.card_value("cth", 4, folder=folder) == pytest.approx(1e-12 * 0.9 * 4)
    assert card.card_value("cth", 2, folder=folder) == pytest.approx(1e-12 * 0.5 * 0.9 * 2)


def test_missing_parameter_fails(tmp_path):
    folder = case_folder(tmp_path, lambda text: text.replace("+ rbi = '20*(4/Nx)**0.5*vbic_rbx'\n", ""))
    with pytest.raises(CardError, match="rbi"):
        card.read_card(2, "typ", folder=folder)
    with pytest.raises(CardError, match="no parameter rbi"):
        card.card_value("rbi", 2, folder=folder)


@pytest.mark.parametrize("garbled", ["'20*(4/Nx**0.5*vbic_rbx'", "'20x*(4/Nx)'", "'20*(4/Nx)*vbic_rbz'", "'0*Nx'"])
def test_garbled_value_fails(tmp_path, garbled):
    folder = case_folder(tmp_path, lambda text: text.replace("'20*(4/Nx)**0.5*vbic_rbx'", garbled))
    with pytest.raises(CardError):
        card.read_card(2, "typ", folder=folder)


def test_missing_corner_or_subcircuit_fails(tmp_path):
    with pytest.raises(CardError, match="hbt_bcs"):
        card.read_card(2, "bcs", folder=CASES)
    folder = case_folder(tmp_path, lambda text: text.replace(".subckt npn13G2 c", ".subckt npn13G3 c"))
    with pytest.raises(CardError, match="no subcircuit"):
        card.read_card(2, "typ", folder=folder)
    with pytest.raises(CardError, match="can't read"):
        card.read_card(2, "typ", folder=tmp_path / "nokit")


# KIT CARD

def test_kit_card_scales_with_nx():
    cards = {nx: card.read_card(nx, "typ") for nx in (1, 2, 4)}
    for nx, values in cards.items():
        assert values.re == pytest.approx(cards[4].re * 4 / nx)
        assert values.rbx == pytest.approx(cards[4].rbx * (4 / nx) ** 0.95)
        assert values.rbi == pytest.approx(cards[4].rbi * (4 / nx) ** 0.95)
    assert cards[1].base_ohm > cards[2].base_ohm > cards[4].base_ohm


def test_kit_corners_scale_the_resistances():
    typ, wcs, bcs = (card.read_card(2, corner) for corner in ("typ", "wcs", "bcs"))
    assert bcs.re < typ.re < wcs.re
    assert bcs.base_ohm < typ.base_ohm < wcs.base_ohm


def test_kit_parameter_follows_temperature_and_defaults():
    hot, room = card.card_value("tf", 2, "typ", 125), card.card_value("tf", 2, "typ", 27)
    assert hot / room == pytest.approx((398 / 300) ** 0.7)
    assert card.card_value("td", 2) == 0


# EXPRESSIONS

def test_card_expression_is_evaluated_and_a_call_is_refused():
    names = {"nx": 2, "vbic_re": 1.27}
    assert card.evaluate("7.13E+00*(4/Nx)**1*vbic_re", names) == pytest.approx(7.13 * 2 * 1.27)
    assert card.evaluate("'2*Nx'", names) == pytest.approx(4)
    with pytest.raises(CardError, match="can't evaluate"):
        card.evaluate("exp(Nx)", names)
    with pytest.raises(CardError, match="can't evaluate"):
        card.evaluate("unknown*2", names)
    with pytest.raises(CardError, match="not finite"):
        card.evaluate("1e308*10", names)


# HEADER

HEADER = """* header of a made-up card
* Emitter size (mask):                  Nx *(0.05 x 0.80) um^2 with Nx = 1 - 10
* ic: <(0.002*Nx) A  vbe :(0.65 - 0.96) V
.subckt npn13G2 c b e bn
.ends npn13G2
"""


def test_header_values_are_parsed(tmp_path):
    path = tmp_path / "card.lib"
    path.write_text(HEADER)
    assert card.emitter_area(path) == pytest.approx(0.04)
    assert card.valid_ic_ma(path) == pytest.approx(2.0)


@pytest.mark.parametrize("line, reader", [("Emitter size", "emitter_area"), ("ic: <", "valid_ic_ma")])
def test_header_without_the_line_fails(tmp_path, line, reader):
    path = tmp_path / "card.lib"
    path.write_text("\n".join(text for text in HEADER.splitlines() if line not in text))
    with pytest.raises(CardError, match="card.lib: no"):
        getattr(card, reader)(path)


def test_header_of_a_missing_file_or_device_fails(tmp_path):
    with pytest.raises(CardError, match="can't read nothere.lib"):
        card.emitter_area(tmp_path / "nothere.lib")
    path = tmp_path / "card.lib"
    path.write_text(HEADER.replace("npn13G2", "npn13G3"))
    with pytest.raises(CardError, match="no subcircuit npn13G2"):
        card.valid_ic_ma(path)
