import argparse
import json
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import pya

from .. import pdk

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]      # VIAS[k] joins METALS[k] to METALS[k + 1]
GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    """An input that a check can't read, which always counts as a failure."""


@dataclass
class Sheet:
    """The flattened top cell of NAME.gds with the facts of NAME.json."""

    name: str
    layout: pya.Layout
    top: pya.Cell
    meta: dict

    def region(self, name):
        """Merged shapes of one kit layer, flattened, in database units."""
        index = self.layout.find_layer(*pdk.layer(name))
        if index is None:
            return pya.Region()
        return pya.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, name):
        """(string, point) of every text on one kit layer, flattened."""
        index = self.layout.find_layer(*pdk.layer(name))
        if index is None:
            return []
        found = []
        walk = self.top.begin_shapes_rec(index)
        while not walk.at_end():
            shape = walk.shape()
            if shape.is_text():
                found.append((shape.text.string, walk.trans() * shape.text.trans.disp))
            walk.next()
        return found

    def box(self, area):
        """An area in um from the JSON as a box in database units."""
        x1, y1, x2, y2 = (int(round(value / self.layout.dbu)) for value in area)
        return pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def to_dbu(self, microns):
        return Fraction(str(microns)) / Fraction(str(self.layout.dbu))

    def to_um(self, value):
        return float(value) * self.layout.dbu


def name_of(path):
    return Path(path).stem


def load(path):
    """NAME.gds with NAME.json beside it. Anything missing or unreadable raises CheckError."""
    path = Path(path)
    layout, top = read_gds(path)
    meta_path = path.with_suffix(".json")
    if not meta_path.is_file():
        raise CheckError(f"{meta_path} does not exist")
    try:
        meta = json.loads(meta_path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{meta_path} is not JSON ({error})") from None
    if not isinstance(meta, dict):
        raise CheckError(f"{meta_path} does not hold an object")
    for key, kind in (("units", dict), ("groups", list), ("guard", list)):
        if not isinstance(meta.get(key, kind()), kind):
            raise CheckError(f"{meta_path} has a '{key}' that is not a {kind.__name__}")
    return Sheet(str(meta.get("name") or path.stem), layout, top, meta)


def read_gds(path):
    """The layout of a GDS file and its one top cell, which holds shapes. Anything else raises CheckError."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if not head:
        raise CheckError(f"{path} is empty")
    if head != GDS_HEADER:
        raise CheckError(f"{path} is not a GDS file")
    layout = pya.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} can't be read ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, expected one")
    if tops[0].bbox().empty():
        raise CheckError(f"{path} has no shapes")
    return layout, tops[0]


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def footprints(sheet, device):
    """Unit outlines of one device from the JSON, as boxes. A malformed outline raises CheckError."""
    areas = sheet.meta.get("units", {}).get(device)
    if areas is None:
        return []
    if not isinstance(areas, list):
        raise CheckError(f"the units of {device} are not a list")
    boxes = []
    for area in areas:
        if (not isinstance(area, list) or len(area) != 4
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in area)):
            raise CheckError(f"a unit of {device} is not [x1, y1, x2, y2] ({area!r})")
        boxes.append(sheet.box(area))
    return boxes


def moments(region):
    """Exact area and first moments (area, x area, y area) of a region in database units."""
    area = moment_x = moment_y = Fraction(0)
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for number, points in enumerate(contours):
            twice = sixfold_x = sixfold_y = 0
            for first, second in zip(points, points[1:] + points[:1]):
                cross = first.x * second.y - second.x * first.y
                twice += cross
                sixfold_x += (first.x + second.x) * cross
                sixfold_y += (first.y + second.y) * cross
            # Contours come in either winding, so the sign is set by hand: hull adds, holes subtract.
            sign = (1 if twice > 0 else -1) * (1 if number == 0 else -1)
            area += sign * Fraction(twice, 2)
            moment_x += sign * Fraction(sixfold_x, 6)
            moment_y += sign * Fraction(sixfold_y, 6)
    return area, moment_x, moment_y


def trace(sheet, seed, level=0, metals=None, vias=None):
    """Metal on Metal1 to Metal5 joined to the metal of one level that touches seed, through Via1 to Via4."""
    metals = metals or [sheet.region(f"{metal}.drawing") for metal in METALS]
    vias = vias or [sheet.region(f"{via}.drawing") for via in VIAS]
    reached = [pya.Region() for _ in METALS]
    reached[level] = metals[level].interacting(seed)
    counts = None
    while counts != [region.count() for region in reached]:
        counts = [region.count() for region in reached]
        for lower in range(len(VIAS)):
            up = vias[lower].interacting(reached[lower]).interacting(metals[lower + 1])
            reached[lower + 1] = (metals[lower + 1].interacting(up) + reached[lower + 1]).merged()
        for lower in reversed(range(len(VIAS))):
            down = vias[lower].interacting(reached[lower + 1]).interacting(metals[lower])
            reached[lower] = (metals[lower].interacting(down) + reached[lower]).merged()
    return dict(zip(METALS, reached))


def entry_failures(sheet, entries, label, checker):
    """Failure lines of checker over the JSON entries of one cell; an entry it can't read fails."""
    failures = []
    for number, entry in enumerate(entries, 1):
        try:
            failures += [f"{sheet.name}: {label}: {line}" for line in checker(sheet, number, entry)]
        except (CheckError, pdk.KitError) as error:
            failures.append(f"{sheet.name}: {label}: can't check ({error})")
    return failures


def report(path, require, key, label, summary, noun, checker, nothing):
    """Failure lines and a summary line for the entries of one key of a cell's JSON.

    Every failure line carries `label` and the summary line carries `summary` in its place, so that a
    fault whose test looks for the label is not caught by a passing run.
    """
    name = name_of(path)
    try:
        sheet = load(path)
        name = sheet.name
        entries = sheet.meta.get(key, [])
        if not entries:
            if require:
                raise CheckError(f"the JSON names no {noun}")
            return [], f"{name}: {summary}: {nothing}"
        failures = entry_failures(sheet, entries, label, checker)
    except (CheckError, pdk.KitError) as error:
        return [f"{name}: {label}: can't check ({error})"], f"{name}: {summary}: FAIL, not checked"
    verdict = "FAIL" if failures else "pass"
    return failures, f"{name}: {summary}: {verdict}, {counted(len(entries), noun)}, {counted(len(failures), 'failure')}"


def main(argv, program, description, reporter, noun):
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--require", action="store_true", help=f"fail a cell whose JSON names no {noun}")
    arguments = parser.parse_args(argv)
    return run(arguments.files, lambda path: reporter(path, arguments.require))


def run(paths, reporter):
    """Print the failure lines and the summary line of each cell; 1 if any cell failed, else 0."""
    status = 0
    for path in paths:
        failures, summary = reporter(path)
        for line in failures:
            print(line)
        print(summary)
        status = status or int(bool(failures))
    return status
