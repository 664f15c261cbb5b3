import dataclasses
import math

import numpy as np

from .fourier import WINDOW, Spectrum
from .inputs import MeasureError, number
from .steps import first_crossing, stepped


def hd3_dbc(time, value, fundamental, fmax, window=WINDOW, start=None):
    """Third harmonic over the fundamental in dBc, both from the same window.

    fmax must reach the third harmonic. An exactly zero third harmonic gives -inf.
    """
    spectrum = Spectrum(time, value, fmax, window, start)
    fundamental = number("fundamental", fundamental, positive=True)
    first = spectrum.amplitude(fundamental)
    third = spectrum.amplitude(3 * fundamental)
    if first == 0:
        raise MeasureError(f"value: no tone at the fundamental {fundamental:.6g} Hz")
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / first)


def amplitude_at_hd3(amplitudes, hd3_values, limit_dbc):
    """Amplitude at which HD3 first reaches limit_dbc, as a Crossing.

    HD3 is interpolated linearly in dB against 20 log10(amplitude) between the first step at or above
    the limit and the step before it. A dip after a rise is allowed and only the first crossing counts.
    When no step reaches the limit, or the lowest step already does, a bound is returned and never
    raised.
    """
    amplitudes, hd3 = stepped("amplitudes", amplitudes, "hd3_values", hd3_values)
    if amplitudes[0] <= 0:
        raise MeasureError(f"amplitudes: {amplitudes[0]:g} at index 0 is not positive")
    limit = number("limit_dbc", limit_dbc)
    crossing = first_crossing(20 * np.log10(amplitudes), hd3, limit, falling=False)
    if crossing.found:
        return dataclasses.replace(crossing, value=float(10 ** (crossing.value / 20)))
    index = 0 if crossing.side == "below" else amplitudes.size - 1
    return dataclasses.replace(crossing, value=float(amplitudes[index]))
