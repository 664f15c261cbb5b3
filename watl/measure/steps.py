from dataclasses import dataclass

import numpy as np

from .inputs import MeasureError, ascending, series


@dataclass(frozen=True)
class Crossing:
    """Where a stepped figure first reaches its limit.

    side "at": value is the point, interpolated between step `index` and the one before.
    side "above": no step reached the limit, so the point lies above value, the highest step.
    side "below": the lowest step had already reached the limit, so the point lies at or below value,
    that step.
    """

    value: float
    side: str
    index: int | None = None

    @property
    def found(self):
        return self.side == "at"


def stepped(name, steps, figure_name, figures, most=None):
    """Ascending steps and one finite figure per step."""
    steps = series(name, steps)
    figures = series(figure_name, figures)
    if steps.size < 2:
        raise MeasureError(f"{name}: {steps.size} steps, at least 2 are needed")
    if most is not None and steps.size > most:
        raise MeasureError(f"{name}: {steps.size} steps, at most {most} are allowed")
    if figures.size != steps.size:
        raise MeasureError(f"{figure_name}: {figures.size} values against {steps.size} steps")
    ascending(name, steps)
    return steps, figures


def first_crossing(steps, figures, limit, falling):
    """The first step whose figure has reached the limit, interpolated linearly against the steps.

    A falling figure reaches the limit at or below it, a rising one at or above it. Whatever the
    figure does after that step does not count.
    """
    reached = figures <= limit if falling else figures >= limit
    hits = np.flatnonzero(reached)
    if not hits.size:
        return Crossing(float(steps[-1]), "above")
    index = int(hits[0])
    if index == 0:
        return Crossing(float(steps[0]), "below", 0)
    x0, x1 = steps[index - 1], steps[index]
    y0, y1 = figures[index - 1], figures[index]
    return Crossing(float(x0 + (limit - y0) * (x1 - x0) / (y1 - y0)), "at", index)
