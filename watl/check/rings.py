import argparse
import sys

import pya

from .. import pdk
from .geometry import METALS, CheckError, counted, footprints, load, name_of, trace

REACH = 1.0             # um of tap diffusion that one contact is taken to hold, in every direction
KINDS = ("ptap", "ntap")


def check(path, require=False):
    """Failure lines for one cell. An empty list means that every guard ring passes."""
    return report(path, require)[0]


def report(path, require=False):
    """Failure lines and a summary line for one cell. With require, a cell without guard entries fails."""
    name = name_of(path)
    try:
        sheet = load(path)
        name = sheet.name
        guard = sheet.meta.get("guard", [])
        if not guard:
            if require:
                raise CheckError("the JSON names no guard ring")
            return [], f"{name}: rings: pass, the JSON names no ring to check"
        failures = []
        for number, entry in enumerate(guard, 1):
            try:
                failures += [f"{name}: guard ring: {line}" for line in check_entry(sheet, number, entry)]
            except (CheckError, pdk.KitError) as error:
                failures.append(f"{name}: guard ring: can't check ({error})")
    except (CheckError, pdk.KitError) as error:
        return [f"{name}: guard ring: can't check ({error})"], f"{name}: rings: FAIL, not checked"
    verdict = "FAIL" if failures else "pass"
    tally = f"{counted(len(guard), 'ring')}, {counted(len(failures), 'failure')}"
    return failures, f"{name}: rings: {verdict}, {tally}"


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
    parser = argparse.ArgumentParser(prog="python -m watl.check.rings",
                                     description="Guard rings around the devices that each cell names")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--require", action="store_true", help="fail a cell whose JSON names no guard ring")
    arguments = parser.parse_args(argv)
    status = 0
    for path in arguments.files:
        failures, summary = report(path, arguments.require)
        for line in failures:
            print(line)
        print(summary)
        status = status or int(bool(failures))
    return status


if __name__ == "__main__":
    sys.exit(main())
