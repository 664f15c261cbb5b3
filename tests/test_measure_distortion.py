import math

import numpy as np
import pytest

from watl.measure import Crossing, MeasureError, amplitude_at_hd3, hd3_dbc

TONE = 10e6
WINDOW = 100e-9
AMPLITUDES = [0.1, 0.2, 0.4, 0.8, 1.6]


def cubic(amplitude, a1=4.0, a3=2.0, points=2000):
    time = np.arange(2 * points + 1) * (WINDOW / points)
    x = amplitude * np.sin(2 * math.pi * TONE * time)
    return time, a1 * x + a3 * x ** 3


def closed_form_db(amplitude, a1=4.0, a3=2.0):
    return 20 * math.log10(abs(a3 * amplitude ** 2 / 4) / abs(a1 + 3 * a3 * amplitude ** 2 / 4))


# HD3 FROM ONE WINDOW

@pytest.mark.parametrize("amplitude, a3", [(0.05, 2.0), (0.3, 2.0), (0.3, -2.0), (1.0, 0.5)])
def test_hd3_of_a_cubic(amplitude, a3):
    time, value = cubic(amplitude, a3=a3)
    assert hd3_dbc(time, value, TONE, 3 * TONE, window=WINDOW) == pytest.approx(closed_form_db(amplitude, a3=a3),
                                                                                abs=1e-9)


def test_hd3_ignores_the_second_harmonic_and_dc():
    time, value = cubic(0.3)
    skewed = value + 0.5 + 0.2 * np.cos(4 * math.pi * TONE * time)
    assert hd3_dbc(time, skewed, TONE, 3 * TONE, window=WINDOW) == pytest.approx(closed_form_db(0.3), abs=1e-9)


def test_hd3_of_a_pure_tone_is_minus_infinity_or_far_below():
    time, value = cubic(0.3, a3=0.0)
    assert hd3_dbc(time, value, TONE, 3 * TONE, window=WINDOW) < -250


def test_hd3_refusals():
    time, value = cubic(0.3)
    with pytest.raises(MeasureError, match=r"^frequency: .* above fmax"):
        hd3_dbc(time, value, TONE, 3 * TONE * 0.999, window=WINDOW)
    with pytest.raises(MeasureError, match=r"^frequency: .* not on a bin"):
        hd3_dbc(time, value, 10.5e6, 40e6, window=WINDOW)
    with pytest.raises(MeasureError, match=r"^value: no tone at the fundamental"):
        hd3_dbc(time, np.zeros_like(value), TONE, 3 * TONE, window=WINDOW)
    with pytest.raises(MeasureError, match=r"^fundamental:"):
        hd3_dbc(time, value, 0.0, 3 * TONE, window=WINDOW)
    with pytest.raises(MeasureError, match=r"^value: 4000 samples against 4001 times"):
        hd3_dbc(time, value[:-1], TONE, 3 * TONE, window=WINDOW)
    with pytest.raises(MeasureError, match=r"^value: nan at index 9"):
        hd3_dbc(time, np.where(np.arange(value.size) == 9, math.nan, value), TONE, 3 * TONE, window=WINDOW)


# AMPLITUDE SEARCH

def test_search_is_exact_on_a_power_law():
    # HD3 of a weak cubic rises 2 dB per dB of amplitude, which linear interpolation in dB follows exactly.
    hd3 = [-80 + 40 * math.log10(amplitude / 0.1) for amplitude in AMPLITUDES]
    found = amplitude_at_hd3(AMPLITUDES, hd3, -40)
    assert found == Crossing(pytest.approx(1.0, rel=1e-12), "at", 4)


@pytest.mark.parametrize("excess, side", [(-0.001, "above"), (0.0, "at"), (0.001, "at")])
def test_just_short_of_at_and_just_past_the_limit(excess, side):
    found = amplitude_at_hd3(AMPLITUDES, [-70, -60, -55, -50, -40 + excess], -40)
    assert found.side == side
    if side == "above":
        assert found == Crossing(1.6, "above")
    else:
        assert found.value == pytest.approx(10 ** ((20 * math.log10(0.8) + 20 * math.log10(2) * 10 / (10 + excess))
                                                   / 20))


def test_lowest_step_past_the_limit_gives_a_bound_below():
    assert amplitude_at_hd3(AMPLITUDES, [-39, -30, -20, -10, 0], -40) == Crossing(0.1, "below", 0)


def test_no_crossing_gives_a_bound_above():
    assert amplitude_at_hd3(AMPLITUDES, [-90, -80, -70, -60, -50], -40) == Crossing(1.6, "above")


@pytest.mark.parametrize("hd3, index, rise", [
    ([-60, -45, -38, -50, -30], 2, (5, 7)),
    ([-60, -45, -30, -50, -38], 2, (5, 15)),
    ([-60, -38, -45, -30, -50], 1, (20, 22)),
    ([-60, -30, -45, -38, -50], 1, (20, 30)),
])
def test_first_crossing_counts_after_a_dip(hd3, index, rise):
    found = amplitude_at_hd3(AMPLITUDES, hd3, -40)
    below, rise_total = rise
    expected = AMPLITUDES[index - 1] * 2 ** (below / rise_total)
    assert found == Crossing(pytest.approx(expected), "at", index)


def test_search_refusals():
    cases = [
        ((None, [-50, -30]), r"^amplitudes: missing"),
        (([0.1, 0.2], None), r"^hd3_values: missing"),
        (([0.1, 0.2, 0.4], [-50, -30]), r"^hd3_values: 2 values against 3 steps"),
        (([0.1], [-50]), r"^amplitudes: 1 steps, at least 2"),
        (([0.2, 0.1], [-50, -30]), r"^amplitudes: .* does not rise above"),
        (([0.1, 0.1], [-50, -30]), r"^amplitudes: .* does not rise above"),
        (([0.0, 0.1], [-50, -30]), r"^amplitudes: 0 at index 0 is not positive"),
        (([-0.1, 0.1], [-50, -30]), r"^amplitudes: -0.1 at index 0 is not positive"),
        (([0.1, 0.2], [-50, math.nan]), r"^hd3_values: nan at index 1"),
        (([0.1, 0.2], [-50, -math.inf]), r"^hd3_values: -inf at index 1"),
        (([0.1, "0.2 V"], [-50, -30]), r"^amplitudes: not an array of numbers"),
    ]
    for (amplitudes, hd3), message in cases:
        with pytest.raises(MeasureError, match=message):
            amplitude_at_hd3(amplitudes, hd3, -40)
    with pytest.raises(MeasureError, match=r"^limit_dbc: missing"):
        amplitude_at_hd3([0.1, 0.2], [-50, -30], None)
