import sys

import pya

from . import geometry
from .geometry import METALS, CheckError, footprints, trace

REACH = 1.0             # um of tap diffusion that one contact is taken to hold, in every direction
KINDS = ("ptap", "ntap")


def check(path, require=False):
    """Failure lines for one cell. An empty list means that every guard ring passes."""
    return report(path, require)[0]


def report(path, require=False):
    """Failure lines and a summary line for one cell. With require, a cell without guard entries fails."""
    return geometry.report(path, require, "guard", "guard ring", "rings", "ring", check_entry,
                           "the JSON names no ring to check")


def check_entry(sheet, number, entry):
    # GUARD ENTRY
    if not isinstance(entry, dict):
        raise CheckError(f"guard entry {number} is not an object")
    kind, net, devices = entry.get("kind"), entry.get("net"), entry.get("devices")
    if kind not in KINDS:
        raise CheckError(f"guard entry {number} has kind {kind!r}; allowed: {', '.join(KINDS)}")
    if not isinstance(net, str) or not net:
        raise CheckError(f"guard entry {number} names no net")
    if not isinstance(devices, list) or not devices or not all(isinstance(device, str) for device in devices):
        raise CheckError(f"guard entry {number} names no devices ({devices!r})")
    names = ", ".join(devices)

    # DEVICES
    failures = []
    active = sheet.region("Activ.drawing")
    boxes = []
    for device in devices:
        found = footprints(sheet, device)
        if not found:
            failures.append(f"{device} has no units")
        for index, box in enumerate(found, 1):
            if active.overlapping(pya.Region(box)).is_empty():
                failures.append(f"unit {index} of {device} has no Activ in its outline")
        boxes += found
    if failures:
        return failures

    # TAP DIFFUSION
    tap = active & sheet.region("Metal1.drawing")
    if kind == "ptap":
        tap &= sheet.region("pSD.drawing")
    else:
        tap = (tap & sheet.region("NWell.drawing")) - sheet.region("pSD.drawing")
    contacted = (tap & sheet.region("Cont.drawing").sized(int(round(REACH / sheet.layout.dbu)))).merged()

    # CLOSED LOOP
    outlines = pya.Region()
    for box in boxes:
        outlines.insert(box)
    loops = enclosing(contacted, outlines)
    if not loops:
        if tap.is_empty():
            return [f"no {kind} diffusion under Metal1 for the ring around {names}"]
        if enclosing(tap.merged(), outlines):
            return [f"the {kind} loop around {names} has a stretch more than {REACH:g} um from a contact"]
        return [f"no closed {kind} loop around {names}"]

    # GROUND LABEL
    for loop in loops:
        metal = trace(sheet, pya.Region(loop))
        for level in METALS:
            for string, point in sheet.texts(f"{level}.text"):
                if string == net and any(polygon.inside(point) for polygon in metal[level].each()):
                    return []
    return [f"the {kind} loop around {names} does not reach a '{net}' label on metal"]


def enclosing(region, outlines):
    """Polygons of region that have a hole holding every outline."""
    found = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            inner = pya.Region(pya.Polygon(list(polygon.each_point_hole(hole))))
            if (outlines - inner).is_empty():
                found.append(polygon)
                break
    return found


def main(argv=None):
    return geometry.main(argv, "python -m watl.check.rings", "Guard rings around the devices that each cell names",
                         report, "ring")


if __name__ == "__main__":
    sys.exit(main())
