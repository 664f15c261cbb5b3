import math

import numpy as np


class MeasureError(ValueError):
    """An input that a measurement refuses; the message starts with the argument's name."""


def number(name, value, positive=False):
    """A finite float, and above zero if asked."""
    if value is None:
        raise MeasureError(f"{name}: missing")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: {value!r} is not a number") from None
    if not math.isfinite(result):
        raise MeasureError(f"{name}: {result} is not finite")
    if positive and result <= 0:
        raise MeasureError(f"{name}: {result:g} is not positive")
    return result


def series(name, values):
    """A 1-D array of finite floats."""
    if values is None:
        raise MeasureError(f"{name}: missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not an array of numbers") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: a 1-D array is needed, got {array.ndim} dimensions")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise MeasureError(f"{name}: {array[bad[0]]} at index {bad[0]} is not finite")
    return array


def ascending(name, values):
    """Refuses a step that does not rise above the one before."""
    falls = np.flatnonzero(np.diff(values) <= 0)
    if falls.size:
        index = falls[0] + 1
        raise MeasureError(f"{name}: {values[index]:g} at index {index} does not rise above {values[index - 1]:g}")
