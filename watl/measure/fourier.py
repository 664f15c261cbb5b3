import math
from typing import NamedTuple

import numpy as np

from .inputs import MeasureError, number, series

WINDOW = 10e-9              # s; one period of the 100 MHz IF
GRID_TOLERANCE = 1e-3       # of a step, for the time of every sample in the window
BIN_TOLERANCE = 1e-6        # of a bin, for a tone frequency
MINIMUM_POINTS = 16


class Tone(NamedTuple):
    amplitude: float
    phase: float            # rad, of a cosine, referred to time zero


class Spectrum:
    """The DFT of exactly one window of a record sampled on a uniform grid.

    The window runs from `start` (default: the last `window` seconds of the record) and holds N samples,
    the sample at its end being the first of the next period. The grid must resolve `fmax`, the highest
    frequency that the signal carries, so N / window must exceed 2 fmax. Every refusal raises MeasureError.
    """

    def __init__(self, time, value, fmax, window=WINDOW, start=None):
        time = series("time", time)
        value = series("value", value)
        if value.size != time.size:
            raise MeasureError(f"value: {value.size} samples against {time.size} times")
        if time.size < 2:
            raise MeasureError(f"time: {time.size} samples, at least {MINIMUM_POINTS + 1} are needed")
        falls = np.flatnonzero(np.diff(time) <= 0)
        if falls.size:
            raise MeasureError(f"time: does not increase at index {falls[0] + 1} ({time[falls[0] + 1]:.9g} s)")
        self.window = number("window", window, positive=True)
        self.fmax = number("fmax", fmax, positive=True)

        # WINDOW IN THE RECORD
        given = start is not None
        self.start = number("start", start) if given else time[-1] - self.window
        end = self.start + self.window
        inside = time[(time >= self.start) & (time <= end)]
        if inside.size < 2:
            raise MeasureError(f"start: the window from {self.start:.9g} s holds {inside.size} samples of the record")
        step = float(np.median(np.diff(inside)))
        slack = GRID_TOLERANCE * step
        if not given and self.start < time[0] - slack:
            raise MeasureError(f"time: the record spans {time[-1] - time[0]:.6g} s, shorter than the window of "
                               f"{self.window:.6g} s")
        if self.start < time[0] - slack or end > time[-1] + slack:
            raise MeasureError(f"start: the window from {self.start:.9g} to {end:.9g} s leaves the record "
                               f"({time[0]:.9g} to {time[-1]:.9g} s)")
        points = time[(time >= self.start - slack) & (time <= end + slack)]
        count = points.size - 1
        if count < MINIMUM_POINTS:
            raise MeasureError(f"time: the window holds {count} samples, at least {MINIMUM_POINTS} are needed")

        # UNIFORM GRID
        intervals = np.diff(points) / step - 1
        worst = int(np.argmax(np.abs(intervals)))
        if abs(intervals[worst]) > GRID_TOLERANCE:
            raise MeasureError(f"time: the grid is not uniform in the window, the step after {points[worst]:.9g} s "
                               f"is {intervals[worst] + 1:.6g} times the median (tolerance {GRID_TOLERANCE:g})")
        self.step = self.window / count
        offset = (points - (self.start + np.arange(count + 1) * self.step)) / self.step
        if abs(offset[0]) > GRID_TOLERANCE:
            if given:
                raise MeasureError(f"start: {self.start:.9g} s lies {offset[0]:+.3g} steps off the nearest sample")
            raise MeasureError(f"window: {self.window:.6g} s is not a whole number of steps of {step:.6g} s")
        if abs(offset[-1]) > GRID_TOLERANCE:
            raise MeasureError(f"window: {self.window:.6g} s is not a whole number of steps of {step:.6g} s")
        worst = int(np.argmax(np.abs(offset)))
        if abs(offset[worst]) > GRID_TOLERANCE:
            raise MeasureError(f"time: the sample at {points[worst]:.9g} s lies {offset[worst]:+.3g} steps off the "
                               f"uniform grid (tolerance {GRID_TOLERANCE:g})")

        # RESOLUTION
        needed = 2 * self.fmax * self.window
        if count <= needed * (1 + 1e-9):
            raise MeasureError(f"fmax: {self.fmax:.6g} Hz needs more than {needed:.6g} samples in the window of "
                               f"{self.window:.6g} s, the grid gives {count}")

        first = int(np.searchsorted(time, self.start - slack))
        self.samples = value[first:first + count]
        self.points = count
        self.bins = np.fft.rfft(self.samples) / count

    @property
    def dc(self):
        return float(np.mean(self.samples))

    def phasor(self, frequency):
        """Complex amplitude A exp(j phase) of the cosine at `frequency`, phase referred to time zero."""
        frequency = number("frequency", frequency, positive=True)
        if frequency > self.fmax:
            raise MeasureError(f"frequency: {frequency:.6g} Hz lies above fmax {self.fmax:.6g} Hz")
        cycles = frequency * self.window
        index = round(cycles)
        if abs(cycles - index) > BIN_TOLERANCE:
            raise MeasureError(f"frequency: {frequency:.9g} Hz is not on a bin of the {self.window:.6g} s window "
                               f"({cycles:.9g} cycles)")
        return 2 * self.bins[index] * np.exp(-2j * math.pi * index / self.window * self.start)

    def tone(self, frequency):
        phasor = self.phasor(frequency)
        return Tone(float(abs(phasor)), float(np.angle(phasor)))

    def amplitude(self, frequency):
        return float(abs(self.phasor(frequency)))


def tone(time, value, frequency, fmax, window=WINDOW, start=None):
    """Amplitude and phase of one tone from one window, as Spectrum checks it."""
    return Spectrum(time, value, fmax, window, start).tone(frequency)


def dc(time, value, fmax, window=WINDOW, start=None):
    """Mean of the samples of one window, as Spectrum checks it."""
    return Spectrum(time, value, fmax, window, start).dc
