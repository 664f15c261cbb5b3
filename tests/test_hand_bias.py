import math

import pytest

from watl.hand import bias
from watl.hand.bias import BiasError, reference
from watl.sim import Deck, corner_libs, run

# ibias at typ from ngspice against the reference's equation. The equation leaves out the offset that
# the unequal drain voltages of MN1 and MN2 add across R1, which puts the PTAT current about 8 % above
# V_T ln(8) / R1, and the mirror's output conductance.
TOLERANCE = 0.12


def operating_point(tmp_path):
    text = f"""bias_op: the bias cell alone at typ, ibias into 1.9 V
{corner_libs(mos="tt", res="typ", cap="typ", hbt="typ", dio="tt")}
.temp 27
.include {bias.SCHEMATIC}
XB ibias lob idp1 idp2 idn1 idn2 vdd 0 bias
Vsup vdd 0 3.3
Vib ibias 0 1.9
Vdp1 idp1 0 1.65
Vdp2 idp2 0 1.65
Vdn1 idn1 0 1.65
Vdn2 idn2 0 1.65
Ilob lob 0 15u
.control
op
let ibias_ua = i(vib) * 1e6
let ptat_ua = 8 * @q.xb.xq2a.qnpn13g2[ic] * 1e6
print ibias_ua ptat_ua
.endc
.end
"""
    result = run(Deck("bias_op", text), tmp_path / "op")
    return result.figure("ibias_ua"), result.figure("ptat_ua")


def test_ibias_matches_the_reference_equation_at_typ(tmp_path):
    hand = reference()
    simulated, ptat = operating_point(tmp_path)
    assert hand.ratio == 8
    assert hand.mirror == 4
    assert abs(hand.ibias * 1e6 / simulated - 1) < TOLERANCE
    assert abs(hand.ptat * 1e6 / ptat - 1) < TOLERANCE

    # a factor of 2 in either term, or the area ratio taken the wrong way round, leaves the band
    assert abs(2 * hand.ibias * 1e6 / simulated - 1) > TOLERANCE
    assert abs((hand.ibias + hand.mirror * hand.ptat) * 1e6 / simulated - 1) > TOLERANCE
    assert abs(hand.mirror * (hand.ctat - hand.ptat) * 1e6 / simulated - 1) > TOLERANCE


def test_rppd_follows_the_card():
    # 260 Ohm/sq over 0.5 um widened twice by 6 nm, and two heads of 35 Ohm um / 0.5 um
    assert bias.rppd_ohm(0.5e-6, 10e-6) == pytest.approx(260 * 10 / 0.512 + 2 * 70, rel=1e-9)
    assert bias.rppd_ohm(0.5e-6, 10e-6, corner="wcs") == pytest.approx(286 * 10 / 0.512 + 2 * 70, rel=1e-9)
    with pytest.raises(BiasError, match="res_nokit"):
        bias.sheet_resistance("nokit")


def test_thermal_voltage_of_the_ptat_term():
    hand = reference()
    assert hand.ptat * hand.r1 == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19 * math.log(8))


def test_a_schematic_without_r1_is_refused(tmp_path):
    text = bias.SCHEMATIC.read_text().replace("XR1 ", "XR9 ")
    path = tmp_path / "bias.spice"
    path.write_text(text)
    with pytest.raises(BiasError, match="no XR1"):
        reference(schematic=path)


def test_a_garbled_size_is_refused(tmp_path):
    text = bias.SCHEMATIC.read_text().replace("l=12.4u", "l=twelve", 1)
    path = tmp_path / "bias.spice"
    path.write_text(text)
    with pytest.raises(BiasError, match="not a plain size"):
        reference(schematic=path)
