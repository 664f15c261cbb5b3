import math
import sys
from dataclasses import dataclass
from fractions import Fraction

import pya

from . import geometry
from .geometry import CheckError, counted, footprints, moments

LIMIT = 0.005           # um, for device centroids along and across the row and in x and y
LATTICE = 0.001         # um, for every unit on the pitch lattice and every row gap
RULES = ("centroid", "offset")
AXES = ((1, 0), (-1, 0), (0, 1), (0, -1))


@dataclass(eq=False)        # hashed by identity, as a key of the lattice slots
class Unit:
    """One unit of a group, with the moments of the group's layer inside its footprint."""

    where: str              # unit N of DEVICE at (x, y), from the footprint centre
    area: Fraction
    moment_x: Fraction
    moment_y: Fraction
    extent: int             # footprint across the axis
    along: Fraction         # own centroid along the axis
    across: Fraction        # and to the left of it


def check(path, require=False):
    """Failure lines for one cell. An empty list means that every matched group passes."""
    return report(path, require)[0]


def report(path, require=False):
    """Failure lines and a summary line for one cell. With require, a cell without groups fails."""
    return geometry.report(path, require, "groups", "centroid", "centroid", "group", check_group,
                           "no matched groups, nothing checked")


def check_group(sheet, number, group):
    # GROUP ENTRY
    if not isinstance(group, dict):
        raise CheckError(f"group {number} is not an object")
    devices, rule, layer, pitch, pitch_y = (group.get(key) for key in ("devices", "rule", "layer", "pitch", "pitch_y"))
    members = members_of(devices)
    if members is None:
        raise CheckError(f"group {number} does not name two or more distinct devices or sets of devices"
                         f" ({devices!r})")
    if rule not in RULES:
        raise CheckError(f"group {number} has rule {rule!r}; allowed: {', '.join(RULES)}")
    if not isinstance(layer, str):
        raise CheckError(f"group {number} names no layer")
    if rule == "offset" and len(members) != 2:
        raise CheckError(f"group {number} has the offset rule but {len(members)} devices")
    if (rule == "offset" or pitch is not None) and not positive(pitch):
        raise CheckError(f"group {number} has no valid pitch ({pitch!r})")
    if pitch_y is not None and not positive(pitch_y):
        raise CheckError(f"group {number} has no valid pitch_y ({pitch_y!r})")
    axis = direction(group.get("axis"))
    if axis is None:
        raise CheckError(f"group {number} has no valid axis ({group.get('axis')!r});"
                         f" allowed: {', '.join(str(list(choice)) for choice in AXES)}")
    title = f"group {', '.join(members)} ({group.get('place', rule)})"

    # UNITS FROM THE GDS
    shapes = sheet.region(layer)
    failures = []
    units = {}
    for member, names in members.items():
        units[member] = []
        for device in names:
            boxes = footprints(sheet, device)
            if not boxes:
                failures.append(f"{title}: {device} has no units")
            for index, box in enumerate(boxes, 1):
                outline = pya.Region(box)
                inside = shapes.inside(outline)
                centre = box.center()
                where = f"unit {index} of {device} at ({sheet.to_um(centre.x):.3f}, {sheet.to_um(centre.y):.3f})"
                if not (shapes.overlapping(outline) - inside).is_empty():
                    failures.append(f"{title}: a {layer} shape crosses the outline of {where}")
                area, moment_x, moment_y = moments(inside)
                if area <= 0:
                    failures.append(f"{title}: {where} has no {layer} shape")
                    continue
                extent = box.height() if axis[0] else box.width()
                units[member].append(Unit(where, area, moment_x, moment_y, extent,
                                          *project(axis, moment_x / area, moment_y / area)))
    if failures:
        return failures

    centres = {}
    for member, found in units.items():
        area = sum(unit.area for unit in found)
        centres[member] = (sum(unit.moment_x for unit in found) / area, sum(unit.moment_y for unit in found) / area)
    limit = sheet.to_dbu(LIMIT)

    # COMMON CENTROID
    if rule == "centroid":
        for index, label, side in ((0, "x", "right of"), (1, "y", "above")):
            low = min(members, key=lambda member: centres[member][index])
            high = max(members, key=lambda member: centres[member][index])
            spread = centres[high][index] - centres[low][index]
            if spread > limit:
                failures.append(f"{title}: centroids differ by {nm(sheet, spread)} in {label}"
                                f" ({high} {side} {low}), limit {nm(sheet, limit)}")

    # ONE PITCH APART ALONG THE AXIS
    else:
        first, second = members
        if len(units[first]) != len(units[second]):
            failures.append(f"{title}: {first} has {counted(len(units[first]), 'unit')} and {second} has"
                            f" {len(units[second])}")
        (first_along, first_across), (second_along, second_across) = (project(axis, *centres[member])
                                                                        for member in (first, second))
        offset = second_along - first_along
        if abs(abs(offset) - sheet.to_dbu(pitch)) > limit:
            far, near = (second, first) if offset > 0 else (first, second)
            order = f" ({far} further along than {near})" if offset else ""
            failures.append(f"{title}: centroids are {sheet.to_um(abs(offset)):.4f} um apart along the axis"
                            f" {list(axis)}, not one pitch ({pitch} um) within {nm(sheet, limit)}{order}")
        rise = second_across - first_across
        if abs(rise) > limit:
            left, right = (second, first) if rise > 0 else (first, second)
            failures.append(f"{title}: centroids differ by {nm(sheet, abs(rise))} across the axis {list(axis)}"
                            f" ({left} left of {right}, looking along the axis), limit {nm(sheet, limit)}")

    if pitch is not None:
        failures += lattice(sheet, title, pitch, pitch_y, [unit for found in units.values() for unit in found])
    return failures


def members_of(devices):
    """The members of a group by label, each a device or a set of devices whose units count as one, or None.

    A set is a list of two or more names and is labelled with its names joined by '+', such as XQ3+XQ5.
    No device may appear twice in a group.
    """
    if not isinstance(devices, list) or len(devices) < 2:
        return None
    members = {}
    for entry in devices:
        if isinstance(entry, str):
            names = [entry]
        elif isinstance(entry, list) and len(entry) >= 2 and all(isinstance(name, str) for name in entry):
            names = list(entry)
        else:
            return None
        members["+".join(names)] = names
    named = [name for names in members.values() for name in names]
    if len(members) != len(devices) or len(set(named)) != len(named):
        return None
    return members


def lattice(sheet, title, pitch, pitch_y, units):
    """Failure lines for units off the pitch lattice along the axis or off their rows across it.

    The device centroids alone can't show a moved unit: 5 nm on one unit of a device with two or more
    units moves its centroid by 2.5 nm or less, which is inside LIMIT.
    """
    step = sheet.to_dbu(pitch)
    tolerance = sheet.to_dbu(LATTICE)
    failures = []

    # ALONG THE AXIS
    # The lattice is the one on which the most units lie, so that a moved unit is named rather than the
    # units measured from it. On a tie the unit least far along sets it.
    def fitting(origin):
        return sum(1 for unit in units if abs((unit.along - origin.along) - round((unit.along - origin.along) / step)
                                              * step) <= tolerance)

    start = min(units, key=lambda unit: (-fitting(unit), unit.along))
    slots = {}
    for unit in units:
        offset = unit.along - start.along
        slots[unit] = round(offset / step)
        error = abs(offset - slots[unit] * step)
        if error > tolerance:
            failures.append(f"{title}: {unit.where} is {nm(sheet, error)} off the pitch lattice ({pitch} um)"
                            f" from {start.where}, limit {nm(sheet, tolerance)}")

    # ROWS ACROSS THE AXIS
    rows = []
    for unit in sorted(units, key=lambda unit: unit.across):
        if rows and unit.across - rows[-1][0].across <= tolerance:
            rows[-1].append(unit)
        else:
            rows.append([unit])
    rows = [sorted(row, key=lambda unit: unit.along) for row in rows]
    for row in rows:
        taken = {}
        for unit in row:
            if slots[unit] in taken:
                failures.append(f"{title}: {unit.where} is on the same lattice point as {taken[slots[unit]].where}")
            taken.setdefault(slots[unit], unit)

    # ROW GAPS
    levels = [sum(unit.across for unit in row) / len(row) for row in rows]
    gaps = [upper - lower for lower, upper in zip(levels, levels[1:])]
    extent = min(unit.extent for unit in units)
    close = False
    for index, gap in enumerate(gaps):
        if gap < extent:
            close = True
            lower, upper = rows[index], rows[index + 1]
            stray, kept = (upper, lower) if len(upper) <= len(lower) else (lower, upper)
            failures.append(f"{title}: {members(stray)} is {nm(sheet, gap)} across the axis from"
                            f" {members(kept)}, closer than the least unit extent across it"
                            f" ({sheet.to_um(extent):.3f} um)")
    # Stray units make the gaps meaningless, so they are reported alone.
    if close:
        return failures
    if len(gaps) >= 2:
        least = min(range(len(gaps)), key=lambda index: gaps[index])
        greatest = max(range(len(gaps)), key=lambda index: gaps[index])
        spread = gaps[greatest] - gaps[least]
        if spread > tolerance:
            failures.append(f"{title}: rows are unevenly spaced, {sheet.to_um(gaps[least]):.4f} um after"
                            f" {members(rows[least])} and {sheet.to_um(gaps[greatest]):.4f} um after"
                            f" {members(rows[greatest])} ({nm(sheet, spread)} apart),"
                            f" limit {nm(sheet, tolerance)}")
    if pitch_y is not None:
        for index, gap in enumerate(gaps):
            error = abs(gap - sheet.to_dbu(pitch_y))
            if error > tolerance:
                failures.append(f"{title}: the row after {members(rows[index])} is"
                                f" {sheet.to_um(gap):.4f} um away, off pitch_y {pitch_y} um by {nm(sheet, error)},"
                                f" limit {nm(sheet, tolerance)}")
    return failures


def members(row):
    """A row named by its first unit along the axis."""
    if len(row) == 1:
        return row[0].where
    return f"the row of {row[0].where} and {counted(len(row) - 1, 'more unit')}"


def direction(value):
    """The row axis as one of AXES, or None for anything else."""
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(part, (int, float)) and not isinstance(part, bool) for part in value)):
        return None
    for axis in AXES:
        if tuple(value) == axis:
            return axis
    return None


def project(axis, x, y):
    """(along, across) of a point, with across measured to the left when looking along the axis."""
    ax, ay = axis
    return x * ax + y * ay, y * ax - x * ay


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def nm(sheet, value):
    return f"{sheet.to_um(value) * 1000:.1f} nm"


def main(argv=None):
    return geometry.main(argv, "python -m watl.check.centroid", "Centroids of the matched groups of each cell", report,
                         "group")


if __name__ == "__main__":
    sys.exit(main())
