import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import pya

from .. import pdk
from .geometry import METALS, VIAS, CheckError, counted, load, name_of, trace

CORNER = "hrhc"         # Magic's high-resistance variant, which carries the bound
ARRAY_GAP = 0.5         # um; cuts closer than this at one landing form one array
ITF_ENTRY = re.compile(r"(CONDUCTOR|VIA)\s+(\S+)\s*\{([^{}]*)\}$")


def magic_file():
    return pdk.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def itf_file():
    return pdk.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


# KIT VALUES

@dataclass
class Values:
    """Ohms per square of each metal and ohms per cut of each via, as one kit file gives them."""

    source: str
    sheet: dict
    cut: dict

    def per_square(self, metal):
        return self.lookup(self.sheet, metal, "sheet resistance")

    def per_cut(self, via):
        return self.lookup(self.cut, via, "resistance per cut")

    def lookup(self, table, name, what):
        value = table.get(name.lower())
        if value is None:
            raise pdk.KitError(f"{self.source} gives no {what} for {name}")
        return value


def kit_lines(path):
    path = Path(path)
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise pdk.KitError(f"can't read {path.name} ({error})") from None


def positive(text, path, number, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise pdk.KitError(f"{Path(path).name} line {number}: '{text}' is not a resistance in '{line.strip()}'")
    return value


def store(table, key, value, path, number):
    if key in table:
        raise pdk.KitError(f"{Path(path).name} line {number}: a second value for {key}")
    table[key] = value


def read_magic(path=None, corner=CORNER):
    """Metal and via resistances of one variant of the extract section of Magic's tech file."""
    path = Path(path or magic_file())
    sheet, cut = {}, {}
    inside = reading = found = False
    for number, line in enumerate(kit_lines(path), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            reading = f"({corner})" in "".join(words[1:]).split(",")
            found = found or reading
            continue
        if not reading or words[0] not in ("resist", "contact"):
            continue

        # Magic gives milliohms per square and per cut.
        if words[0] == "resist" and len(words) in (3, 4) and "/" in words[1]:
            plane = words[1].rsplit("/", 1)[1].lower()
            store(sheet, plane, positive(words[2], path, number, line) / 1000, path, number)
        elif words[0] == "contact" and len(words) == 3:
            store(cut, words[1].lower(), positive(words[2], path, number, line) / 1000, path, number)
        else:
            raise pdk.KitError(f"{path.name} line {number}: can't read '{line.strip()}'")
    if not found:
        raise pdk.KitError(f"{path.name} has no ({corner}) variant in its extract section")
    return Values(f"{path.name} ({corner})", sheet, cut)


def read_itf(path=None):
    """RPSQ of every conductor and RPV of every via of the kit's typical ITF file, in ohms."""
    path = Path(path or itf_file())
    sheet, cut = {}, {}
    for number, line in enumerate(kit_lines(path), 1):
        words = line.split()
        if not words or words[0] not in ("CONDUCTOR", "VIA"):
            continue
        match = ITF_ENTRY.match(line.strip())
        if not match:
            raise pdk.KitError(f"{path.name} line {number}: can't read '{line.strip()}'")
        kind, name, body = match.groups()
        fields = {}
        for item in body.split():
            key, equals, value = item.partition("=")
            if not key or not equals or not value:
                raise pdk.KitError(f"{path.name} line {number}: can't read '{item}' in '{line.strip()}'")
            fields[key] = value
        key, table = ("RPSQ", sheet) if kind == "CONDUCTOR" else ("RPV", cut)
        if key in fields:
            store(table, name.lower(), positive(fields[key], path, number, line), path, number)
    return Values(f"{path.name} (typ)", sheet, cut)


# NET

@dataclass
class Net:
    """Squares of each metal and the cut count of each via array of one net."""

    name: str
    squares: dict           # metal: squares
    arrays: dict            # via: [cuts of each array]

    def ohms(self, values):
        return sum(self.parts(values))

    def parts(self, values):
        """Ohms of the metal and of the vias."""
        metal = sum(values.per_square(layer) * count for layer, count in self.squares.items() if count)
        vias = sum(values.per_cut(via) / cuts for via, found in self.arrays.items() for cuts in found)
        return metal, vias


def spot(point):
    return pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def pin_seeds(sheet, net):
    """(level, centre) of each pin of the net in the JSON."""
    pins = sheet.meta.get("pins", {})
    if not isinstance(pins, dict):
        raise CheckError("the JSON has 'pins' that are not an object")
    seeds = []
    for entry in pins.get(net, []):
        if (not isinstance(entry, list) or len(entry) != 2 or entry[0] not in METALS
                or not isinstance(entry[1], list) or len(entry[1]) != 4
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in entry[1])):
            raise CheckError(f"a pin of {net} is not [MetalN, [x1, y1, x2, y2]] ({entry!r})")
        seeds.append((METALS.index(entry[0]), sheet.box(entry[1]).center()))
    return seeds


def nets_of(sheet):
    labelled = {string for metal in METALS for string, _ in sheet.texts(f"{metal}.text")}
    pins = sheet.meta.get("pins", {})
    return sorted(labelled | set(pins if isinstance(pins, dict) else []))


def metal_regions(sheet):
    # Shapes that meet only at a corner are kept apart, because a join of no width carries no current
    # and the cover would count nothing for it.
    return [sheet.region(f"{metal}.drawing").merged(True, 0) for metal in METALS]


def measure(sheet, net, metals=None, vias=None):
    """The squares and via arrays of one net, whose labels on metal and pins must all lie on one piece."""
    metals = metals or metal_regions(sheet)
    vias = vias or [sheet.region(f"{via}.drawing") for via in VIAS]

    # SEEDS
    seeds = [(level, point, "label") for level, metal in enumerate(METALS)
             for string, point in sheet.texts(f"{metal}.text") if string == net]
    seeds += [(level, point, "pin") for level, point in pin_seeds(sheet, net)]
    if not seeds:
        raise CheckError(f"no label or pin of {net} in the cell")
    for level, point, kind in seeds:
        if metals[level].interacting(spot(point)).is_empty():
            raise CheckError(f"the {net} {kind} at {where(sheet, point)} lies on no {METALS[level]}")

    # PIECES
    pieces = []
    for seed in seeds:
        level, point, _ = seed
        held = next((piece for piece in pieces if not piece[0][level].interacting(spot(point)).is_empty()), None)
        if held is None:
            held = (list(trace(sheet, spot(point), level, metals, vias).values()), [])
            pieces.append(held)
        held[1].append(seed)
    if len(pieces) > 1:
        found = [f"piece {number} holds {listed([seen(sheet, seed) for seed in held])}"
                 for number, (_, held) in enumerate(pieces, 1)]
        raise CheckError(f"{net} is open in {len(pieces)} pieces: {'; '.join(found)}")
    reached = pieces[0][0]

    # METAL
    squares = {}
    for metal, region in zip(METALS, reached):
        squares[metal] = 0.0
        for polygon in region.each():
            if not polygon.is_rectilinear():
                raise CheckError(f"{net} has a {metal} polygon at {where(sheet, polygon.bbox().center())}"
                                 " that is not Manhattan")
            squares[metal] += sum(square_count(box) for box in cover(polygon))

    # VIA ARRAYS
    # Cuts more than ARRAY_GAP apart are separate arrays even where two tracks overlap all along, because
    # taking two landings as one array in parallel would not bound.
    arrays = {}
    reach = int(round(ARRAY_GAP / 2 / sheet.layout.dbu))
    for lower, via in enumerate(VIAS):
        cuts = vias[lower].interacting(reached[lower]).interacting(reached[lower + 1])
        groups = cuts.sized(reach).merged() & reached[lower] & reached[lower + 1]
        counts = [cuts.overlapping(pya.Region(group)).count() for group in groups.each()]
        arrays[via] = [count for count in counts if count]
    return Net(net, squares, arrays)


def where(sheet, point):
    return f"({sheet.to_um(point.x):.3f}, {sheet.to_um(point.y):.3f})"


def seen(sheet, seed):
    level, point, kind = seed
    return f"the {kind} on {METALS[level]} at {where(sheet, point)}"


def listed(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


# MAXIMAL RECTANGLES

def cover(polygon):
    """Maximal rectangles of a Manhattan polygon that together cover it, none covered by the others."""
    found = set()
    for flip in (pya.Trans(), pya.Trans(pya.Trans.M45)):
        region = pya.Region(polygon).transformed(flip)
        frame = region.bbox()
        levels = sorted({point.y for piece in region.each() for point in piece.each_point_hull()}
                        | {point.y for piece in region.each() for hole in range(piece.holes())
                           for point in piece.each_point_hole(hole)})
        for low, high in zip(levels, levels[1:]):
            band = region & pya.Region(pya.Box(frame.left, low, frame.right, high))
            for piece in band.each():
                # flip is a mirror and so its own inverse
                found.add(grown(region, piece.bbox()).transformed(flip))

    # Dropping the dearest first keeps few squares where drawn shapes overlap with an offset.
    kept = sorted(found, key=lambda box: (-square_count(box), box.left, box.bottom, box.right, box.top))
    for box in list(kept):
        rest = pya.Region()
        for other in kept:
            if other != box:
                rest.insert(other)
        if (pya.Region(box) - rest).is_empty():
            kept.remove(box)
    return kept


def grown(region, box):
    """box stretched up and down as far as region holds its whole width."""
    frame = region.bbox()
    low, high = frame.bottom, frame.top
    for gap in (pya.Region(pya.Box(box.left, frame.bottom, box.right, frame.top)) - region).each():
        edge = gap.bbox()
        if edge.top <= box.bottom:
            low = max(low, edge.top)
        elif edge.bottom >= box.top:
            high = min(high, edge.bottom)
    return pya.Box(box.left, low, box.right, high)


def square_count(box):
    """Half the perimeter over the width, so one square more than length over width."""
    short, long = sorted((box.width(), box.height()))
    return (long + short) / short


# REPORT

def report(path, nets=(), bound=None, typical=None):
    """A line per net, a summary line and the number of failures for one cell."""
    name = name_of(path)
    try:
        sheet = load(path)
        name = sheet.name
        bound = bound or read_magic()
        typical = typical or read_itf()
        nets = list(nets) or nets_of(sheet)
        if not nets:
            raise CheckError("no net is labelled on metal or named in the pins")
        metals = metal_regions(sheet)
        vias = [sheet.region(f"{via}.drawing") for via in VIAS]
    except (CheckError, pdk.KitError) as error:
        return [f"{name}: wire_r: can't bound ({error})"], f"{name}: wire resistance: FAIL, not bounded", 1

    lines, figures, failures = [], {}, 0
    for net in nets:
        try:
            found = measure(sheet, net, metals, vias)
            metal_ohms, via_ohms = found.parts(bound)
            typ = found.ohms(typical)
        except (CheckError, pdk.KitError) as error:
            lines.append(f"{name}: {net}: can't bound ({error})")
            failures += 1
            continue
        figures[net] = metal_ohms + via_ohms
        parts = [f"{layer} {count:.1f} sq" for layer, count in found.squares.items() if count]
        parts += [f"{via} {counted(len(counts), 'array')} of {sum(counts)} cuts"
                  for via, counts in found.arrays.items() if counts]
        lines.append(f"{name}: {net}: {figures[net]:.1f} ohm at {CORNER} (metal {metal_ohms:.1f}, vias"
                     f" {via_ohms:.1f}), {typ:.1f} ohm typ, {', '.join(parts)}")
    verdict = "FAIL" if failures else "bounded"
    summary = f"{name}: wire resistance: {verdict}, {counted(len(nets), 'net')}, {counted(failures, 'failure')}"
    if figures:
        largest = max(figures, key=figures.get)
        summary += f", largest {largest} {figures[largest]:.1f} ohm"
    return lines, summary, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m watl.check.wire_r",
                                     description="Upper bound of the series resistance of each net of a cell")
    parser.add_argument("file", metavar="FILE.gds")
    parser.add_argument("nets", nargs="*", metavar="NET", help="nets to bound (default: every labelled or pinned net)")
    arguments = parser.parse_args(argv)
    lines, summary, failures = report(arguments.file, arguments.nets)
    for line in lines:
        print(line)
    print(summary)
    return int(bool(failures))


if __name__ == "__main__":
    sys.exit(main())
