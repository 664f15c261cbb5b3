import sys

import pya

from . import geometry
from .geometry import CheckError, counted, footprints, moments

LIMIT = 0.005           # um, for centroids in x and y and for every pitch step
RULES = ("centroid", "offset")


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
    devices, rule, layer, pitch = (group.get(key) for key in ("devices", "rule", "layer", "pitch"))
    if (not isinstance(devices, list) or not all(isinstance(device, str) for device in devices)
            or len(devices) < 2 or len(set(devices)) != len(devices)):
        raise CheckError(f"group {number} does not name two or more distinct devices ({devices!r})")
    if rule not in RULES:
        raise CheckError(f"group {number} has rule {rule!r}; allowed: {', '.join(RULES)}")
    if not isinstance(layer, str):
        raise CheckError(f"group {number} names no layer")
    if rule == "offset" and len(devices) != 2:
        raise CheckError(f"group {number} has the offset rule but {len(devices)} devices")
    if rule == "offset" and (isinstance(pitch, bool) or not isinstance(pitch, (int, float)) or pitch <= 0):
        raise CheckError(f"group {number} has no valid pitch ({pitch!r})")
    title = f"group {', '.join(devices)} ({group.get('place', rule)})"

    # UNITS FROM THE GDS
    shapes = sheet.region(layer)
    failures = []
    units = {}
    for device in devices:
        boxes = footprints(sheet, device)
        if not boxes:
            failures.append(f"{title}: {device} has no units")
            continue
        units[device] = []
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
            units[device].append((area, moment_x, moment_y))
    if failures:
        return failures

    centres = {}
    for device, found in units.items():
        area = sum(unit[0] for unit in found)
        centres[device] = (sum(unit[1] for unit in found) / area, sum(unit[2] for unit in found) / area)
    limit = sheet.to_dbu(LIMIT)

    # COMMON CENTROID
    if rule == "centroid":
        for axis, label, side in ((0, "x", "right of"), (1, "y", "above")):
            low = min(devices, key=lambda device: centres[device][axis])
            high = max(devices, key=lambda device: centres[device][axis])
            spread = centres[high][axis] - centres[low][axis]
            if spread > limit:
                failures.append(f"{title}: centroids differ by {nm(sheet, spread)} in {label}"
                                f" ({high} {side} {low}), limit {nm(sheet, limit)}")
        return failures

    # ONE PITCH APART
    first, second = devices
    if len(units[first]) != len(units[second]):
        failures.append(f"{title}: {first} has {counted(len(units[first]), 'unit')} and {second} has"
                        f" {len(units[second])}")
    step = sheet.to_dbu(pitch)
    row = sorted(unit[1] / unit[0] for found in units.values() for unit in found)
    errors = [(abs(right - left - step), left) for left, right in zip(row, row[1:])]
    if errors:
        error, left = max(errors)
        if error > limit:
            failures.append(f"{title}: the unit step after x = {sheet.to_um(left):.4f} um is off the pitch"
                            f" {pitch} um by {nm(sheet, error)}, limit {nm(sheet, limit)}")
    offset = abs(centres[second][0] - centres[first][0])
    if abs(offset - step) > limit:
        failures.append(f"{title}: centroids are {sheet.to_um(offset):.4f} um apart in x, not one pitch"
                        f" ({pitch} um) within {nm(sheet, limit)}")
    rise = abs(centres[second][1] - centres[first][1])
    if rise > limit:
        failures.append(f"{title}: centroids differ by {nm(sheet, rise)} in y, limit {nm(sheet, limit)}")
    return failures


def nm(sheet, value):
    return f"{sheet.to_um(value) * 1000:.1f} nm"


def main(argv=None):
    return geometry.main(argv, "python -m watl.check.centroid", "Centroids of the matched groups of each cell", report,
                         "group")


if __name__ == "__main__":
    sys.exit(main())
