import math

import numpy as np
import pytest

from watl.measure import WINDOW, MeasureError, Spectrum, dc, tone
from watl.measure.fourier import BIN_TOLERANCE, GRID_TOLERANCE, MINIMUM_POINTS

RF = 5.8e9
LO = 5.7e9
IF = 100e6


def grid(points=4000, periods=3, start=0.0):
    """Sample times of `periods` windows of `points` samples each, with the closing sample."""
    return start + np.arange(periods * points + 1) * (WINDOW / points)


def cosine(time, frequency, amplitude=1.0, phase=0.0):
    return amplitude * np.cos(2 * math.pi * frequency * time + phase)


# TONES AND DC

def test_amplitude_phase_and_dc_of_several_tones():
    time = grid(start=17e-9)
    value = 0.3 + cosine(time, RF, 1.2, 0.7) + cosine(time, IF, 0.01, -0.2) + cosine(time, 3 * RF, 0.05, 2.0)
    spectrum = Spectrum(time, value, fmax=3 * RF)
    assert spectrum.points == 4000
    assert spectrum.tone(RF).amplitude == pytest.approx(1.2, rel=1e-9)
    assert spectrum.tone(RF).phase == pytest.approx(0.7, abs=1e-9)
    assert spectrum.tone(IF).amplitude == pytest.approx(0.01, rel=1e-9)
    assert spectrum.tone(IF).phase == pytest.approx(-0.2, abs=1e-9)
    assert spectrum.tone(3 * RF).amplitude == pytest.approx(0.05, rel=1e-9)
    assert spectrum.dc == pytest.approx(0.3, abs=1e-12)
    assert spectrum.tone(LO).amplitude < 1e-12


def test_sine_reads_as_cosine_a_quarter_period_late():
    time = grid()
    found = tone(time, np.sin(2 * math.pi * IF * time), IF, fmax=IF)
    assert found.amplitude == pytest.approx(1, rel=1e-12)
    assert found.phase == pytest.approx(-math.pi / 2, abs=1e-9)


def test_phase_does_not_depend_on_the_window():
    time = grid()
    value = cosine(time, IF, 0.5, 1.1)
    early = tone(time, value, IF, fmax=IF, start=0.0)
    late = tone(time, value, IF, fmax=IF, start=13e-9)
    assert early.phase == pytest.approx(1.1, abs=1e-9)
    assert late.phase == pytest.approx(1.1, abs=1e-9)


@pytest.mark.parametrize("first, last", [(1.0, 2.0), (2.0, 1.0)])
def test_default_window_is_the_last_of_the_record(first, last):
    time = grid(periods=2)
    amplitude = np.where(time < WINDOW, first, last)
    value = cosine(time, RF, amplitude) + amplitude / 10
    assert tone(time, value, RF, fmax=RF).amplitude == pytest.approx(last, rel=1e-9)
    assert tone(time, value, RF, fmax=RF, start=0.0).amplitude == pytest.approx(first, rel=1e-9)
    assert dc(time, value, fmax=RF) == pytest.approx(last / 10, abs=1e-12)
    assert dc(time, value, fmax=RF, start=0.0) == pytest.approx(first / 10, abs=1e-12)


def test_longer_window_for_a_slow_tone():
    time = np.arange(2001) * 50e-12
    value = cosine(time, 10e6, 0.4) + cosine(time, 30e6, 0.004)
    spectrum = Spectrum(time, value, fmax=30e6, window=100e-9)
    assert spectrum.amplitude(10e6) == pytest.approx(0.4, rel=1e-9)
    assert spectrum.amplitude(30e6) == pytest.approx(0.004, rel=1e-9)


# BINS

def test_tone_just_off_a_bin_is_refused():
    time = grid()
    value = cosine(time, RF)
    on_bin = 58 / WINDOW
    assert tone(time, value, on_bin * (1 + 0.5 * BIN_TOLERANCE / 58), fmax=2 * RF).amplitude == pytest.approx(1)
    with pytest.raises(MeasureError, match=r"^frequency: .* not on a bin"):
        tone(time, value, on_bin * (1 + 2 * BIN_TOLERANCE / 58), fmax=2 * RF)
    with pytest.raises(MeasureError, match=r"^frequency: .* not on a bin"):
        tone(time, value, 5.85e9, fmax=2 * RF)


@pytest.mark.parametrize("frequency", [0.0, -IF, math.nan, None, "100 MHz"])
def test_bad_frequency_is_refused(frequency):
    time = grid()
    with pytest.raises(MeasureError, match=r"^frequency:"):
        tone(time, cosine(time, IF), frequency, fmax=IF)


def test_tone_above_fmax_is_refused():
    time = grid()
    with pytest.raises(MeasureError, match=r"^frequency: .* above fmax"):
        tone(time, cosine(time, RF), RF, fmax=LO)


# RESOLUTION

@pytest.mark.parametrize("fmax, refused", [(10e9, 200), (7 * LO, 798)])
def test_grid_of_exactly_twice_fmax_is_refused(fmax, refused):
    time = grid(points=refused, periods=1)
    with pytest.raises(MeasureError, match=r"^fmax: .* the grid gives %d" % refused):
        Spectrum(time, cosine(time, IF), fmax=fmax)
    time = grid(points=refused + 1, periods=1)
    assert Spectrum(time, cosine(time, IF), fmax=fmax).amplitude(IF) == pytest.approx(1)


def test_understated_fmax_lets_the_seventh_lo_harmonic_into_the_if_bin():
    time = grid(points=200, periods=1)
    value = cosine(time, LO) + cosine(time, 7 * LO, 0.05)
    assert Spectrum(time, value, fmax=LO).amplitude(IF) == pytest.approx(0.05, rel=1e-6)
    with pytest.raises(MeasureError, match=r"^fmax: .* more than 798 samples .* the grid gives 200"):
        Spectrum(time, value, fmax=7 * LO)


def test_too_few_points_in_the_window():
    time = grid(points=MINIMUM_POINTS - 1, periods=1)
    with pytest.raises(MeasureError, match=r"^time: the window holds %d samples" % (MINIMUM_POINTS - 1)):
        Spectrum(time, cosine(time, IF), fmax=IF)
    time = grid(points=MINIMUM_POINTS, periods=1)
    assert Spectrum(time, cosine(time, IF), fmax=IF).amplitude(IF) == pytest.approx(1)


# GRID

def test_record_one_step_shorter_than_the_window():
    time = grid(periods=1)
    with pytest.raises(MeasureError, match=r"^time: the record spans .* shorter than the window"):
        Spectrum(time[1:], cosine(time[1:], IF), fmax=IF)
    assert Spectrum(time, cosine(time, IF), fmax=IF).points == 4000


def test_window_leaving_the_record_is_refused():
    time = grid(periods=2)
    step = WINDOW / 4000
    assert Spectrum(time, cosine(time, IF), fmax=IF, start=time[-1] - WINDOW).points == 4000
    with pytest.raises(MeasureError, match=r"^start: .* leaves the record"):
        Spectrum(time, cosine(time, IF), fmax=IF, start=time[-1] - WINDOW + step)
    with pytest.raises(MeasureError, match=r"^start: .* leaves the record"):
        Spectrum(time, cosine(time, IF), fmax=IF, start=-step)
    with pytest.raises(MeasureError, match=r"^start: .* holds 0 samples"):
        Spectrum(time, cosine(time, IF), fmax=IF, start=1e-6)


def test_start_between_samples_is_refused():
    time = grid(periods=2)
    step = WINDOW / 4000
    with pytest.raises(MeasureError, match=r"^start: .* off the nearest sample"):
        Spectrum(time, cosine(time, IF), fmax=IF, start=5e-9 + 0.5 * step)
    with pytest.raises(MeasureError, match=r"^start: .* off the nearest sample"):
        Spectrum(time, cosine(time, IF), fmax=IF, start=5e-9 + 1.1 * GRID_TOLERANCE * step)
    assert Spectrum(time, cosine(time, IF), fmax=IF, start=5e-9 + 0.9 * GRID_TOLERANCE * step).points == 4000


@pytest.mark.parametrize("start", [None, 0.0])
def test_window_not_a_whole_number_of_steps_is_refused(start):
    time = grid(periods=2)
    with pytest.raises(MeasureError, match=r"^window: .* not a whole number of steps"):
        Spectrum(time, cosine(time, IF), fmax=IF, window=WINDOW + 0.5 * WINDOW / 4000, start=start)


@pytest.mark.parametrize("shift, refused", [(0.9, False), (1.1, True)])
def test_one_sample_off_the_grid(shift, refused):
    time = grid(periods=1)
    time[1234] += shift * GRID_TOLERANCE * WINDOW / 4000
    if refused:
        with pytest.raises(MeasureError, match=r"^time: the grid is not uniform"):
            Spectrum(time, cosine(time, IF), fmax=IF)
    else:
        assert Spectrum(time, cosine(time, IF), fmax=IF).amplitude(IF) == pytest.approx(1, rel=1e-6)


def test_slow_drift_off_the_grid_is_refused():
    time = grid(periods=1)
    time = time + 2 * GRID_TOLERANCE * (WINDOW / 4000) * np.sin(math.pi * time / WINDOW)
    with pytest.raises(MeasureError, match=r"^time: the sample at .* off the uniform grid"):
        Spectrum(time, cosine(time, IF), fmax=IF)


def test_simulator_timepoints_are_refused():
    steps = np.resize([2e-12, 3e-12], 4000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    with pytest.raises(MeasureError, match=r"^time: the grid is not uniform"):
        Spectrum(time, cosine(time, IF), fmax=IF)


# GARBLED INPUT

def test_missing_truncated_or_garbled_arrays_are_refused():
    time = grid(periods=1)
    value = cosine(time, IF)
    cases = [
        (None, value, r"^time: missing"),
        (time, None, r"^value: missing"),
        (time, value[:-1], r"^value: 4000 samples against 4001 times"),
        (time[:1], value[:1], r"^time: 1 samples"),
        ([], [], r"^time: 0 samples"),
        (["0", "1e-12", "x"], [0, 0, 0], r"^time: not an array of numbers"),
        (time, np.vstack([value, value]), r"^value: a 1-D array"),
        (time[::-1], value, r"^time: does not increase at index 1"),
    ]
    for times, values, message in cases:
        with pytest.raises(MeasureError, match=message):
            Spectrum(times, values, fmax=IF)


@pytest.mark.parametrize("name, bad", [("time", math.nan), ("value", math.nan), ("value", math.inf)])
def test_non_finite_samples_are_refused(name, bad):
    arrays = {"time": grid(periods=1)}
    arrays["value"] = cosine(arrays["time"], IF)
    arrays[name][77] = bad
    with pytest.raises(MeasureError, match=rf"^{name}: {bad} at index 77 is not finite"):
        Spectrum(arrays["time"], arrays["value"], fmax=IF)


@pytest.mark.parametrize("argument, bad", [("fmax", 0.0), ("fmax", -1e9), ("fmax", math.nan), ("fmax", None),
                                           ("window", 0.0), ("window", -WINDOW), ("window", math.inf),
                                           ("start", math.nan), ("start", "late")])
def test_bad_settings_are_refused(argument, bad):
    time = grid(periods=1)
    settings = {"fmax": IF, "window": WINDOW, "start": None, argument: bad}
    with pytest.raises(MeasureError, match=rf"^{argument}:"):
        Spectrum(time, cosine(time, IF), **settings)
