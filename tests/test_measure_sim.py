import math
import re

import numpy as np
import pytest

from conftest import ROOT
from watl.measure import (MeasureError, Spectrum, amplitude_at_hd3, conversion_gain_db, hd3_dbc, input_p1db,
                          source_amplitude)
from watl.sim import Deck, run

CASES = ROOT / "tests" / "cases" / "measure"
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+.\deE]+)\s*$", re.M)
RF = 5.8e9
LO = 5.7e9
IF = 100e6


def simulate(tmp_path, name):
    """The deck's plain-number parameters and the table it wrote."""
    text = (CASES / f"{name}.cir").read_text()
    result = run(Deck(name, text), tmp_path)
    return {key: float(value) for key, value in PARAMETER.findall(text)}, result.table(f"{name}.txt")


def fundamental(stage, amplitude, harmonic=1, points=4096):
    """Fourier coefficient of stage(amplitude sin theta) by the trapezoid rule over one period.

    The integrand is periodic and analytic, so the rule converges geometrically and 4096 points leave
    only rounding error.
    """
    theta = np.arange(points) * 2 * math.pi / points
    return abs(2 * np.mean(stage(amplitude * np.sin(theta)) * np.sin(harmonic * theta)))


# CONVERSION GAIN

def test_conversion_gain_of_an_ideal_multiplier(tmp_path):
    parameters, table = simulate(tmp_path, "multiplier")
    vs = source_amplitude(parameters["prf"])
    difference = table["v(if_p)"] - table["v(if_n)"]
    spectrum = Spectrum(table["time"], difference, fmax=RF + LO)

    # The matched input sees Vs / 2, and k vlo Vs / 2 x sin x sin leaves k vlo Vs / 4 at the difference
    # frequency, so the gain is k vlo / 2.
    expected = 20 * math.log10(parameters["k"] * parameters["vlo"] / 2)
    assert expected == pytest.approx(6.0206, abs=1e-4)
    assert conversion_gain_db(spectrum.amplitude(IF), vs) == pytest.approx(expected, abs=1e-3)

    # A low-side LO keeps the sense of the RF phase at the IF.
    phase = math.radians(parameters["phase_rf"] - parameters["phase_lo"])
    assert spectrum.tone(IF).phase == pytest.approx(phase, abs=1e-4)
    assert spectrum.dc == pytest.approx(parameters["vdiff"], abs=1e-7)
    assert Spectrum(table["time"], table["v(rf)"], fmax=RF).amplitude(RF) == pytest.approx(vs / 2, rel=1e-3)


# LO ALONE

def test_lo_alone_leaves_the_if_bin_empty_on_a_fine_grid(tmp_path):
    parameters, table = simulate(tmp_path, "lo_alone")
    time, value = table["time"], table["v(out)"]

    def limiter(x):
        return parameters["vlo"] * np.tanh(parameters["drive"] * x)

    # Harmonics of tanh(4 sin) fall below 1e-11 V beyond the 69th, and 8000 points resolve that.
    fine = Spectrum(time, value, fmax=69 * LO)
    assert fine.points == 8000
    assert fine.amplitude(LO) == pytest.approx(fundamental(limiter, 1), rel=1e-3)
    assert fine.amplitude(IF) < 1e-6

    # Every 40th sample leaves 200 per window, which folds the 7th LO harmonic onto the IF bin.
    with pytest.raises(MeasureError, match=r"^fmax: .* the grid gives 200"):
        Spectrum(time[::40], value[::40], fmax=7 * LO)
    coarse = Spectrum(time[::40], value[::40], fmax=LO)
    assert coarse.amplitude(IF) == pytest.approx(fundamental(limiter, 1, harmonic=7), rel=0.03)
    assert coarse.amplitude(IF) > 0.05


# COMPRESSION

def test_compression_of_a_tanh_stage(tmp_path):
    parameters, table = simulate(tmp_path, "tanh")
    gain, knee = parameters["gain"], parameters["knee"]
    powers = [parameters[f"p{step}"] for step in range(1, 7)]

    def stage(x):
        return gain * knee * np.tanh(x / knee)

    def reference_db(power):
        half = source_amplitude(power) / 2
        return 20 * math.log10(fundamental(stage, half) / half)

    # Harmonics above the 25th lie below 1e-8 V even at the highest step.
    measured = []
    for step, power in enumerate(powers, start=1):
        output = Spectrum(table["time"], table[f"v(out{step})"], fmax=25 * RF).amplitude(RF)
        measured.append(conversion_gain_db(output, source_amplitude(power)))
    reference = [reference_db(power) for power in powers]
    assert measured == pytest.approx(reference, abs=2e-3)

    found = input_p1db(powers, measured)
    assert found.found
    assert found.value == pytest.approx(input_p1db(powers, reference).value, abs=5e-3)

    # The exact point, found by bisection against the small-signal gain, differs from the steps'
    # interpolation by under 0.05 dB at 4 dB steps.
    small_signal = 20 * math.log10(gain)
    low, high = powers[0], powers[-1]
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if reference_db(middle) > small_signal - 1 else (low, middle)
    exact = (low + high) / 2
    assert exact == pytest.approx(-12.94, abs=0.01)
    assert input_p1db(powers, measured, small_signal_db=small_signal).value == pytest.approx(exact, abs=0.05)


# HD3

def test_hd3_and_its_search_on_a_cubic_stage(tmp_path):
    parameters, table = simulate(tmp_path, "cubic")
    a1, a3 = parameters["a1"], parameters["a3"]
    amplitudes = [parameters[f"amp{step}"] for step in range(1, 7)]

    def closed_form_db(amplitude):
        return 20 * math.log10((a3 * amplitude ** 2 / 4) / (a1 + 3 * a3 * amplitude ** 2 / 4))

    measured = [hd3_dbc(table["time"], table[f"v(out{step})"], 10e6, 30e6, window=100e-9)
                for step in range(1, 7)]
    assert measured == pytest.approx([closed_form_db(amplitude) for amplitude in amplitudes], abs=1e-3)

    # HD3 = r at a3 A^2 / 4 = r (a1 + 3 a3 A^2 / 4)
    limit = -40.0
    ratio = 10 ** (limit / 20)
    exact = math.sqrt(4 * ratio * a1 / (a3 * (1 - 3 * ratio)))
    found = amplitude_at_hd3(amplitudes, measured, limit)
    assert found.found
    assert found.value == pytest.approx(exact, rel=1e-3)
    stepped = amplitude_at_hd3(amplitudes, [closed_form_db(amplitude) for amplitude in amplitudes], limit)
    assert found.value == pytest.approx(stepped.value, rel=1e-5)
