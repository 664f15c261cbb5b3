import math
from dataclasses import dataclass, field

import pya

from .. import pdk
from .draw import Canvas, bbox_um, cut_rules, snap
from . import arguments
from .errors import BadArgument
from .placement import PlacementError, common_centroid, pattern
from .primitive import Primitive
from .ring import limits as tap_limits

DEVICES = ("rppd",)
CONNECTIONS = ("separate", "series", "parallel")
DUMMIES_RANGE = (0, 8)
DUMMY = "XRDUM"
GRID = 0.005
LARGEST = 1000.0            # um, for w and l

TRACK_METAL = "Metal2"
TRACK_WIDTH = 0.8
TRACK_SPACE = 0.6
ROW_CLEARANCE = 0.6         # from a unit's outline to the first track, a margin over EXTB.c to the tap's pSD


@dataclass
class Unit:
    """One rppd variant and its two end pads, in its own um."""

    cell: pya.Cell
    outline: tuple
    bottom: tuple           # Metal1 pad (x1, y1, x2, y2)
    top: tuple


@dataclass
class Resistor:
    name: str
    nets: tuple             # (p, n)
    slots: list = field(default_factory=list)


def check_arguments(dev, units, w, l, connect, ratio, dummies):
    """The unit count of every resistor, after every argument has been checked; nothing is drawn here."""
    if dev not in DEVICES:
        raise BadArgument("--dev", f"'{dev}' is not a resistor; allowed: {', '.join(DEVICES)}")
    if connect not in CONNECTIONS:
        raise BadArgument("--connect", f"'{connect}' is not a connection; allowed: {', '.join(CONNECTIONS)}")
    if ratio is not None:
        ratio = arguments.ratio(ratio)
        if connect == "separate":
            raise BadArgument("--connect", "'separate' can't make the two values of a ratio; allowed: series or"
                              " parallel with --ratio")
    units = arguments.units(units, ratio)
    for argument, value, least in (("--w", w, pdk.rule("Rppd_a")), ("--l", l, pdk.rule("Rppd_e"))):
        arguments.size(argument, value, least, LARGEST)
    arguments.whole("--dummies", dummies, *DUMMIES_RANGE)
    if ratio is not None:
        return list(ratio)
    if units is None:
        units = 8
    return [1] * units if connect == "separate" else [units]


def unit(layout, dev, w, l):
    cell = pdk.pcell(layout, dev, w=arguments.length(w), l=arguments.length(l), b=0)
    pads = pya.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer("Metal1.pin")))).merged()
    boxes = sorted((polygon.bbox() for polygon in pads.each()), key=lambda found: found.bottom)
    if len(boxes) != 2:
        raise pdk.KitError(f"the kit's {dev} PCell drew {len(boxes)} Metal1 pins, not two")
    bottom, top = (tuple(value * pdk.DBU for value in (found.left, found.bottom, found.right, found.top))
                   for found in boxes)
    return Unit(cell, bbox_um(cell), bottom, top)


def resarray(dev="rppd", units=None, w=1.0, l=2.0, connect="separate", ratio=None, dummies=1, name=None,
             layout=None, vss="vss", devices=None, dummy_name=None):
    """rppd units of one size in one row with dummies at both ends, tied to vss.

    `connect` joins the units as separate resistors (r1_p, r1_n, ...), in series or in parallel (p, n).
    With `ratio` (a, b) two resistors ra and rb of a and b units are interdigitated on a common centroid.
    When a and b are both odd, no row gives them one centroid, so each count is doubled and ra has 2a
    units; the ratio holds, while the value of each resistor doubles (series) or halves (parallel).
    `units` defaults to 8, or to a + b with a ratio.

    Series units are written one line each with their inner nodes, because a merged line (l summed)
    would simulate without the end resistance of the inner contacts. LVS merges both sides alike.

    `devices` names the resistors in the order above (XRA and XRB, XR1 to XRn, or XR) and `dummy_name`
    the dummies. A series resistor's lines add the step number to its name (XRB1, XRB2 ...).
    """
    counts = check_arguments(dev, units, w, l, connect, ratio, dummies)
    if ratio is not None:
        defaults = ["XRA", "XRB"]
    elif connect == "separate":
        defaults = [f"XR{number}" for number in range(1, len(counts) + 1)]
    else:
        defaults = ["XR"]
    names, dummy_name = arguments.instance_names(devices, dummy_name, defaults, DUMMY)
    size = arguments.ratio_token(ratio) if ratio is not None else f"u{sum(counts)}"
    name = arguments.named(name, "resarray", dev, f"w{arguments.token(w)}", f"l{arguments.token(l)}", connect, size,
                           f"d{dummies}", arguments.digest(vss=None if vss == "vss" else vss,
                                                           devices=None if names == defaults else names,
                                                           dummy_name=None if dummy_name == DUMMY else dummy_name))

    # RESISTORS AND SLOTS
    if ratio is not None:
        try:
            grid = common_centroid(counts)
        except PlacementError:
            counts = [2 * count for count in counts]
            grid = common_centroid(counts)
        resistors = [Resistor(names[0], ("ra_p", "ra_n")), Resistor(names[1], ("rb_p", "rb_n"))]
        row = grid[0]
    elif connect == "separate":
        resistors = [Resistor(device, (f"r{number}_p", f"r{number}_n")) for number, device in enumerate(names, 1)]
        row = list(range(len(counts)))
    else:
        resistors = [Resistor(names[0], ("p", "n"))]
        row = [0] * counts[0]
    order = [None] * dummies + row + [None] * dummies
    for slot, owner in enumerate(order):
        if owner is not None:
            resistors[owner].slots.append(slot)

    # TERMINAL NETS AND NETLIST
    top, bottom = {}, {}
    lines = []
    for resistor in resistors:
        p, n = resistor.nets
        prefix = resistor.nets[0][:-2] or "r"
        if connect == "series" and len(resistor.slots) > 1:
            nodes = [p] + [f"{prefix}_{step}" for step in range(1, len(resistor.slots))] + [n]
            for step, slot in enumerate(resistor.slots):
                first, second = nodes[step], nodes[step + 1]
                top[slot], bottom[slot] = (first, second) if step % 2 == 0 else (second, first)
                lines.append(f"{resistor.name}{step + 1} {first} {second} {vss} {dev} w={arguments.length(w)} l={arguments.length(l)} b=0 m=1")
        else:
            for slot in resistor.slots:
                top[slot], bottom[slot] = p, n
            lines.append(f"{resistor.name} {p} {n} {vss} {dev} w={arguments.length(w)} l={arguments.length(l)} b=0 m={len(resistor.slots)}")
    dummy_count = order.count(None)
    if dummy_count:
        lines.append(f"{dummy_name} {vss} {vss} {vss} {dev} w={arguments.length(w)} l={arguments.length(l)} b=0 m={dummy_count}")

    # A step number can turn one name into another (XA's step 11 is XA1's step 1), so the lines are checked too.
    written = set()
    for line in lines:
        device = line.split()[0]
        if device.lower() in written:
            argument = "dummy_name" if device.lower() == dummy_name.lower() else "devices"
            raise BadArgument(argument, f"the series lines of {', '.join(names)} and {dummy_name} give two devices"
                                         f" named {device}; allowed: names that stay distinct with a step number added")
        written.add(device.lower())

    # UNITS
    layout = layout or pdk.new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    shape = unit(layout, dev, w, l)
    x1, y1, x2, y2 = shape.outline
    spacing = max(pdk.rule(rule) for rule in ("Sal_b", "EXTB_b", "pSD_b", "Gat_b"))
    pitch = round(math.ceil((x2 - x1 + spacing) / GRID - 1e-6) * GRID, 6)
    offset = snap(pitch / 2 - (x1 + x2) / 2, GRID)
    right = snap(pitch * len(order))
    footprints = {}
    pads = {}
    for slot, owner in enumerate(order):
        x0 = snap(slot * pitch + offset)
        canvas.place(shape.cell, x0, 0)
        device = dummy_name if owner is None else resistors[owner].name
        footprints.setdefault(device, []).append(tuple(round(value, 4) for value in (x0 + x1, y1, x0 + x2, y2)))
        pads[slot] = {side: (x0 + px1, py1, x0 + px2, py2) for side, (px1, py1, px2, py2)
                      in (("top", shape.top), ("bottom", shape.bottom))}

    # TRACKS
    rows = {"top": pack(top), "bottom": pack(bottom)}
    terminals = [net for resistor in resistors for net in resistor.nets] + [vss]
    pins = {}
    lowest = snap(y1 - ROW_CLEARANCE)
    for side, ends in (("top", top), ("bottom", bottom)):
        for net, row_number in rows[side].items():
            slots = sorted(slot for slot, found in ends.items() if found == net)
            step = row_number * (TRACK_WIDTH + TRACK_SPACE)
            if side == "top":
                ty1 = snap(y2 + ROW_CLEARANCE + step)
                ty2 = snap(ty1 + TRACK_WIDTH)
            else:
                ty2 = snap(y1 - ROW_CLEARANCE - step)
                ty1 = snap(ty2 - TRACK_WIDTH)
                lowest = min(lowest, ty1)
            tx1, tx2 = pads[slots[0]][side][0], pads[slots[-1]][side][2]
            canvas.rect(TRACK_METAL, tx1, ty1, tx2, ty2)
            if net in terminals:
                pins.setdefault(net, []).append((TRACK_METAL, (tx1, ty1, tx2, ty2)))
            for slot in slots:
                px1, py1, px2, py2 = pads[slot][side]
                canvas.rect("Metal1", px1, min(py1, ty1), px2, max(py2, ty2))
                canvas.via_stack("Metal1", TRACK_METAL, px1, ty1, px2, ty2)

    # SUBSTRATE TAP AND DUMMIES
    tap = tap_limits()
    tap_top = snap(lowest - (TRACK_SPACE if rows["bottom"] else 0))
    tap_bottom = snap(tap_top - tap["width"])
    canvas.rect("Activ", 0, tap_bottom, right, tap_top)
    canvas.rect("pSD", -tap["implant"], tap_bottom - tap["implant"], right + tap["implant"], tap_top + tap["implant"])
    contact = cut_rules("Cont")
    inset = contact.enclosure
    canvas.cuts("Cont.drawing", inset, tap_bottom + inset, right - inset, tap_top - inset, contact.size, contact.space)
    canvas.via_stack("Metal1", TRACK_METAL, 0, tap_bottom, right, tap_top)
    pins[vss] = [(TRACK_METAL, (0.0, tap_bottom, right, tap_top))]
    for slot, owner in enumerate(order):
        if owner is None:
            px1, _, px2, py2 = pads[slot]["top"]
            canvas.rect("Metal1", px1, tap_bottom, px2, py2)

    # MATCHED GROUP
    groups = []
    if ratio is not None:
        groups.append({"devices": [resistor.name for resistor in resistors], "rule": "centroid",
                       "layer": "PolyRes.drawing", "place": pattern(grid), "pitch": pitch, "counts": counts,
                       "axis": [1, 0]})
    return Primitive(name=name, layout=layout, cell=cell, terminals=terminals, devices=lines, pins=pins, units=footprints,
                     groups=groups, bodies=[{"kind": "ptap", "net": vss}])


def pack(terminals):
    """Track row of each net on one side, packing nets whose slot spans do not overlap into one row."""
    spans = {}
    for slot, net in terminals.items():
        first, last = spans.get(net, (slot, slot))
        spans[net] = (min(first, slot), max(last, slot))
    ends = []
    rows = {}
    for net, (first, last) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        free = [number for number, end in enumerate(ends) if end < first]
        number = free[0] if free else len(ends)
        if free:
            ends[number] = last
        else:
            ends.append(last)
        rows[net] = number
    return rows
