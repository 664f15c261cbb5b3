import math

import pytest

from watl.measure import MeasureError, available_power_dbm, conversion_gain_db, source_amplitude


def test_source_amplitude_from_available_power():
    # -30 dBm is 1 uW, and Vs^2 = 8 x 50 Ohm x 1 uW gives 20 mV.
    assert source_amplitude(-30) == pytest.approx(0.02, rel=1e-12)
    assert source_amplitude(0, resistance=100) == pytest.approx(math.sqrt(0.8), rel=1e-12)
    assert source_amplitude(10) == pytest.approx(math.sqrt(4), rel=1e-12)


@pytest.mark.parametrize("power", [-80.0, -30.0, 0.0, 7.5])
def test_available_power_inverts_source_amplitude(power):
    assert available_power_dbm(source_amplitude(power)) == pytest.approx(power, abs=1e-12)
    assert available_power_dbm(source_amplitude(power, 75), 75) == pytest.approx(power, abs=1e-12)


def test_conversion_gain_is_referred_to_half_the_source_amplitude():
    assert conversion_gain_db(0.01, 0.02) == pytest.approx(0, abs=1e-12)
    assert conversion_gain_db(0.02, 0.02) == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert conversion_gain_db(0.0316227766, 0.002) == pytest.approx(30, abs=1e-8)
    assert conversion_gain_db(0.001, 0.02) < conversion_gain_db(0.002, 0.02)


@pytest.mark.parametrize("bad", [0.0, -0.01, math.nan, math.inf, None, "10 mV"])
def test_conversion_gain_refuses_nonpositive_or_non_finite_amplitudes(bad):
    with pytest.raises(MeasureError, match=r"^if_amplitude:"):
        conversion_gain_db(bad, 0.02)
    with pytest.raises(MeasureError, match=r"^source_amplitude:"):
        conversion_gain_db(0.01, bad)


def test_smallest_positive_amplitudes_are_accepted():
    assert conversion_gain_db(1e-300, 1e-300) == pytest.approx(20 * math.log10(2))
    assert available_power_dbm(1e-150) < -2900


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "-30 dBm"])
def test_source_amplitude_refuses_a_power_that_is_not_finite(bad):
    with pytest.raises(MeasureError, match=r"^power_dbm:"):
        source_amplitude(bad)


def test_source_amplitude_refuses_a_power_out_of_range():
    with pytest.raises(MeasureError, match=r"^power_dbm: .* no finite amplitude"):
        source_amplitude(1e6)
    with pytest.raises(MeasureError, match=r"^power_dbm: .* no finite amplitude"):
        source_amplitude(-1e6)


@pytest.mark.parametrize("bad", [0.0, -50.0, math.nan, None])
def test_bad_resistance_is_refused(bad):
    with pytest.raises(MeasureError, match=r"^resistance:"):
        source_amplitude(-30, resistance=bad)
    with pytest.raises(MeasureError, match=r"^resistance:"):
        available_power_dbm(0.02, resistance=bad)


@pytest.mark.parametrize("bad", [0.0, -0.02, math.inf])
def test_available_power_refuses_a_bad_amplitude(bad):
    with pytest.raises(MeasureError, match=r"^amplitude:"):
        available_power_dbm(bad)
