import argparse
import sys

import pya

from .. import pdk
from . import geometry
from .geometry import METALS, CheckError, counted, footprints, trace

REACH = 1.0             # um of tap diffusion that one contact is taken to hold, in every direction
KINDS = ("ptap", "ntap")
GROUND = "vss"
LABEL = "guard ring"


def check(path):
    """Failure lines for one cell. An empty list means that every ring it needs passes."""
    return report(path)[0]


def report(path):
    """Failure lines and a summary line for one cell.

    Every npn13G2, found from the device layers, must sit in a closed ptap ring tied to vss, unless the
    JSON states that the cell is a part, which leaves that ring to the cell that places it. Rings named
    in the JSON are checked in both cases.
    """
    name = geometry.name_of(path)
    try:
        sheet = geometry.load(path)
        name = sheet.name
        part = statement(sheet)
        entries = sheet.meta.get("guard", [])
        devices = [] if part else hbts(sheet)
        failures = [f"{name}: {LABEL}: {line}" for line in ring_failures(sheet, "ptap", GROUND, devices)]
        failures += geometry.entry_failures(sheet, entries, LABEL, check_entry)
    except (CheckError, pdk.KitError) as error:
        return [f"{name}: {LABEL}: can't check ({error})"], f"{name}: rings: FAIL, not checked"
    if not devices and not entries and not part:
        return [], f"{name}: rings: no ring required"
    verdict = "FAIL" if failures else "part" if part else "pass"
    checked = [f"{len(devices)} HBT outlines checked for a ptap ring to {GROUND}"] if devices else []
    checked += [counted(len(entries), "ring") + " named in the JSON"] if entries else []
    checked += [counted(len(failures), "failure")] if checked else []
    checked += [f"ptap ring left to the parent ({part})"] if part else []
    return failures, f"{name}: rings: {verdict}, {', '.join(checked)}"


def statement(sheet):
    """The JSON's statement of what a parent must add, or None for a complete cell."""
    part = sheet.meta.get("part")
    if part is not None and (not isinstance(part, str) or not part.strip()):
        raise CheckError(f"the part statement {part!r} is not a sentence")
    return part


def hbts(sheet):
    """(where, outline) of every npn13G2 from its TRANS marker, and of every emitter window outside one."""
    windows = sheet.region("EmWind.drawing")
    marked = sheet.region("TRANS.drawing").interacting(windows)
    found = []
    for noun, region in (("npn13G2", marked), ("emitter window", windows - marked)):
        for polygon in sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            centre = polygon.bbox().center()
            where = f"{noun} at ({sheet.to_um(centre.x):.2f}, {sheet.to_um(centre.y):.2f})"
            found.append((where, pya.Region(polygon)))
    return found


def check_entry(sheet, number, entry):
    """Failure lines for one ring that the JSON names around devices of its own."""
    if not isinstance(entry, dict):
        raise CheckError(f"guard entry {number} is not an object")
    kind, net, devices = entry.get("kind"), entry.get("net"), entry.get("devices")
    if kind not in KINDS:
        raise CheckError(f"guard entry {number} has kind {kind!r}; allowed: {', '.join(KINDS)}")
    if not isinstance(net, str) or not net:
        raise CheckError(f"guard entry {number} names no net")
    if not isinstance(devices, list) or not devices or not all(isinstance(device, str) for device in devices):
        raise CheckError(f"guard entry {number} names no devices ({devices!r})")

    failures = []
    active = sheet.region("Activ.drawing")
    outlines = pya.Region()
    for device in devices:
        found = footprints(sheet, device)
        if not found:
            failures.append(f"{device} has no units")
        for index, box in enumerate(found, 1):
            if active.overlapping(pya.Region(box)).is_empty():
                failures.append(f"unit {index} of {device} has no Activ in its outline")
            outlines.insert(box)
    if failures:
        return failures
    return ring_failures(sheet, kind, net, [(", ".join(devices), outlines)])


def ring_failures(sheet, kind, net, devices):
    """Failure lines for (where, outline) pairs that must each lie inside a closed ring tied to net."""
    # TAP DIFFUSION
    tap = sheet.region("Activ.drawing") & sheet.region("Metal1.drawing")
    if kind == "ptap":
        tap &= sheet.region("pSD.drawing")
    else:
        tap = (tap & sheet.region("NWell.drawing")) - sheet.region("pSD.drawing")
    tap.merge()
    contacted = (tap & sheet.region("Cont.drawing").sized(int(round(REACH / sheet.layout.dbu)))).merged()

    # CLOSED LOOPS
    problems = {}
    for where, outline in devices:
        loops = enclosing(contacted, outline)
        if not loops:
            if tap.is_empty():
                problem = f"no {kind} diffusion under Metal1 for the ring around"
            elif enclosing(tap, outline):
                problem = f"a stretch of the {kind} loop more than {REACH:g} um from a contact, around"
            else:
                problem = f"no closed {kind} loop around"
        elif not any(tied(sheet, loop, net) for loop in loops):
            problem = f"the {kind} loop does not reach a '{net}' label on metal, around"
        else:
            continue
        problems.setdefault(problem, []).append(where)
    return [f"{problem} {', '.join(places)}" for problem, places in problems.items()]


def enclosing(region, outline):
    """Polygons of region that have a hole holding the whole outline."""
    found = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            inner = pya.Region(pya.Polygon(list(polygon.each_point_hole(hole))))
            if (outline - inner).is_empty():
                found.append(polygon)
                break
    return found


def tied(sheet, loop, net):
    """Whether the metal joined to the loop carries a label of net."""
    metal = trace(sheet, pya.Region(loop))
    for level in METALS:
        for string, point in sheet.texts(f"{level}.text"):
            if string == net and any(polygon.inside(point) for polygon in metal[level].each()):
                return True
    return False


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m watl.check.rings",
                                     description="Guard rings around every npn13G2 of a cell that is not a part,"
                                                 " and the rings that each cell's JSON names")
    parser.add_argument("files", nargs="*", metavar="CELL.gds",
                        help="cells, each with NAME.json beside it, which states whether the cell is a part")
    arguments = parser.parse_args(argv)
    if not arguments.files:
        parser.error("no cells given")
    return geometry.run(arguments.files, report)


if __name__ == "__main__":
    sys.exit(main())
