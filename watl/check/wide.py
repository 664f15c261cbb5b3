"""Wide-metal spacing between two lines that are both wide.

The kit's DRC deck checks M1.e, M1.f, Mn.e, Mn.f and TM2.bR as the separation between a metal and its
own wide part. KLayout 0.30.8 reports no such separation where the line facing the wide one is wide too,
so the deck, and the sign-off that runs it, passes two wide lines at the least spacing (the README,
Known issues). This check stands in for those rules on every cell: it measures between the metal's edges
and the edges of its wide part, which finds a pair whatever the width of the other line, and keeps the
rules' spacings, widths and runs as the deck has them.
"""

import argparse
import sys

import pya

from .. import pdk
from . import geometry
from .geometry import CheckError, counted

LABEL = "wide spacing"

# (rule as the deck prints it, layer, spacing, width above which a line is wide, run above which the rule
# applies), all names in the kit's table. The deck leaves inductors out of the wide part of TopMetal2.
RULES = (
    ("M1.e", "Metal1.drawing", "M1_e", "M1_e_w", "M1_e_cr"),
    ("M1.f", "Metal1.drawing", "M1_f", "M1_f_w", "M1_f_cr"),
    *((f"M{level}.{kind}", f"Metal{level}.drawing", f"Mn_{kind}", f"Mn_{kind}_w", f"Mn_{kind}_cr")
      for level in range(2, 6) for kind in ("e", "f")),
    ("TM2.bR", "TopMetal2.drawing", "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
)
NOT_WIDE = {"TopMetal2.drawing": "IND.drawing"}


def check(path):
    """Failure lines for one cell. An empty list means that no pair of lines breaks a wide-metal rule."""
    return report(path)[0]


def report(path):
    """Failure lines and a summary line for the top cell of one GDS file."""
    name = geometry.name_of(path)
    try:
        layout, top = geometry.read_gds(path)
        name = top.name
        failures, layers = [], set()
        for rule in RULES:
            metal = region(layout, top, rule[1])
            if metal.is_empty():
                continue
            layers.add(rule[1])
            failures += [f"{name}: {LABEL}: {line}" for line in rule_failures(layout, top, metal, *rule)]
    except (CheckError, pdk.KitError) as error:
        return [f"{name}: {LABEL}: can't check ({error})"], f"{name}: {LABEL}: FAIL, not checked"
    if not layers:
        return [], f"{name}: {LABEL}: no metal, nothing checked"
    verdict = "FAIL" if failures else "pass"
    return failures, (f"{name}: {LABEL}: {verdict}, {counted(len(layers), 'metal layer')},"
                      f" {counted(len(failures), 'failure')}")


def region(layout, top, name):
    index = layout.find_layer(*pdk.layer(name))
    if index is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(index)).merged()


def rule_failures(layout, top, metal, rule, name, space_key, width_key, run_key):
    """One line for each pair of edges closer than the rule's spacing over more than its run, where one
    edge bounds a part of the metal wider than the rule's width."""
    space, width, run = (pdk.rule(key) for key in (space_key, width_key, run_key))
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))
    candidates = metal - region(layout, top, NOT_WIDE[name]) if name in NOT_WIDE else metal
    # A part wider than the width is what is left after shrinking by half the width from every side.
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return []
    pairs = metal.edges().separation_check(wide.edges(), int(round(space / dbu)), False, pya.Metrics.Euclidian,
                                           None, int(round(run / dbu)) + 1, None)
    lines, seen = [], set()
    for pair in pairs.each():
        # A gap comes in both orders, metal against wide part and back, and a gap between two wide parts
        # may come with edges of unequal extent; each gap is reported once.
        length, (x, y) = overlap(pair.first, pair.second)
        key = (pair.distance(), length, x, y)
        if key in seen:
            continue
        seen.add(key)
        lines.append(f"{rule}: {pair.distance() * dbu:.3f} um over a run of {length * dbu:.3f} um at"
                     f" ({x * dbu:.3f}, {y * dbu:.3f}); the rule asks {space:g} um beside a line wider than"
                     f" {width:g} um over a run of more than {run:g} um")
    return lines


def overlap(first, second):
    """The length over which two parallel edges face each other, and the middle of the gap between them, in
    database units. Edges at an angle give the shorter edge's length and the middle of their box."""
    if first.dy() == 0 and second.dy() == 0:
        low, high = max(min(first.x1, first.x2), min(second.x1, second.x2)), min(max(first.x1, first.x2),
                                                                                max(second.x1, second.x2))
        return high - low, ((low + high) / 2, (first.y1 + second.y1) / 2)
    if first.dx() == 0 and second.dx() == 0:
        low, high = max(min(first.y1, first.y2), min(second.y1, second.y2)), min(max(first.y1, first.y2),
                                                                                max(second.y1, second.y2))
        return high - low, ((first.x1 + second.x1) / 2, (low + high) / 2)
    centre = pya.EdgePair(first, second).bbox().center()
    return min(first.length(), second.length()), (centre.x, centre.y)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m watl.check.wide",
                                     description="Wide-metal spacing (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) between"
                                                 " lines of which both may be wide, which the kit's deck"
                                                 " does not report")
    parser.add_argument("files", nargs="+", metavar="CELL.gds")
    arguments = parser.parse_args(argv)
    return geometry.run(arguments.files, report)


if __name__ == "__main__":
    sys.exit(main())
