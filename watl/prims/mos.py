import math
from dataclasses import dataclass
from decimal import Decimal

import pya

from .. import pdk
from .arguments import length
from .draw import Canvas, box, cut_rules, snap
from .errors import BadArgument
from .ring import limits as tap_limits, tap_loop

DEVICES = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
WIDEST = 10.0               # um of one finger
LONGEST = 10.0              # um
FINGERS = (1, 20)
GRID = Decimal("0.01")      # um per finger and of l, so that the PCell draws exactly the netlist's size

STRAP_WIDTH = 0.4
TRACK_WIDTH = 0.5
TRACK_SPACE = 0.4
TRACK_METAL = "Metal3"
ROW_CLEARANCE = 0.6         # from a unit's thick oxide to the first track
UNIT_GAP = 0.6              # Activ to Activ between neighbouring units
RING_CLEARANCE = 0.4        # thick oxide to the tap ring, a margin over TGO_b
BUS_WIDTH = 0.5             # Metal2 joining the tracks of one net on several rows
BUS_SPACE = 0.5


@dataclass(frozen=True)
class Role:
    """What one unit's terminals connect to."""

    device: str
    drain: str
    gate: str
    source: str


@dataclass
class Unit:
    """One PCell variant and where its parts are, in its own um."""

    cell: pya.Cell
    finger: float               # width of one finger
    activ: tuple                # (x1, y1, x2, y2)
    columns: list               # x centre of each source or drain Metal1 column, left to right
    gates: tuple                # (x1, x2) from the first finger's left edge to the last one's right edge
    oxide: tuple                # the PCell's ThickGateOx box
    implant: tuple              # the PCell's pSD box, or None for an nmos


# ARGUMENTS

def check_size(dev, w, l, ng):
    """w, l and ng as numbers, or BadArgument naming the first that the kit's PCell can't draw."""
    least_width, least_length = pcell_minimum(dev)
    w, l = number("--w", w), number("--l", l)
    if isinstance(ng, bool) or not isinstance(ng, int) or not FINGERS[0] <= ng <= FINGERS[1]:
        raise BadArgument("--ng", f"'{ng}' is out of range; allowed: integers {FINGERS[0]} to {FINGERS[1]}")
    finger = Decimal(str(w)) / ng
    shown = snap(float(finger))
    if finger < Decimal(str(least_width)):
        raise BadArgument("--w", f"'{w}' gives {shown:g} um per finger, below the kit's minimum; allowed:"
                                 f" {least_width:g} um or more per finger ({least_width * ng:g} um for ng={ng})")
    if finger > Decimal(str(WIDEST)):
        raise BadArgument("--w", f"'{w}' gives {shown:g} um per finger; allowed: {WIDEST:g} um or less per finger")
    if finger % GRID:
        raise BadArgument("--w", f"'{w}' gives about {shown:g} um per finger, off the {GRID} um grid; allowed: a"
                                 f" multiple of {GRID} um per finger")
    if Decimal(str(l)) < Decimal(str(least_length)):
        raise BadArgument("--l", f"'{l}' is below the kit's minimum; allowed: {least_length:g} um or more")
    if Decimal(str(l)) > Decimal(str(LONGEST)) or Decimal(str(l)) % GRID:
        raise BadArgument("--l", f"'{l}' is not drawn; allowed: multiples of {GRID} um up to {LONGEST:g} um")
    return w, l, ng


def number(argument, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadArgument(argument, f"'{value}' is not a number; allowed: a length in um such as 2.0")
    return float(value)


def pcell_minimum(dev):
    """Least finger width and channel length in um, from the defaults Wmin and Lmin of the kit's PCell."""
    pdk.library()
    declaration = pya.Library.library_by_name(pdk.LIBRARY).layout().pcell_declaration(DEVICES[dev])
    if declaration is None:
        raise pdk.KitError(f"the kit has no PCell {DEVICES[dev]}")
    defaults = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    try:
        return microns(defaults["Wmin"]), microns(defaults["Lmin"])
    except (KeyError, ValueError):
        raise pdk.KitError(f"the kit's {DEVICES[dev]} PCell declares no Wmin and Lmin") from None


def microns(text):
    text = str(text).strip()
    scale = {"u": 1.0, "n": 1e-3}.get(text[-1:], None)
    if scale is None:
        return float(text)
    return round(float(text[:-1]) * scale, 6)


def card(role, body, dev, w, l, ng, count):
    return (f"{role.device} {role.drain} {role.gate} {role.source} {body} {dev} w={length(w)} l={length(l)}"
            f" ng={ng} m={count}")


# THE UNIT

def unit(layout, dev, w, l, ng):
    cell = pdk.pcell(layout, DEVICES[dev], w=length(w), l=length(l), ng=ng)

    def boxes(name):
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(name))))
        return sorted((tuple(value * pdk.DBU for value in (found.left, found.bottom, found.right, found.top))
                       for found in (polygon.bbox() for polygon in region.merged().each())))

    activ, metal, fingers = boxes("Activ.drawing"), boxes("Metal1.drawing"), boxes("GatPoly.drawing")
    oxide, implant = boxes("ThickGateOx.drawing"), boxes("pSD.drawing")
    if len(activ) != 1 or len(metal) != ng + 1 or len(fingers) != ng or len(oxide) != 1:
        raise pdk.KitError(f"the kit's {DEVICES[dev]} PCell for w={w} l={l} ng={ng} drew {len(activ)} Activ,"
                           f" {len(metal)} Metal1 and {len(fingers)} GatPoly shapes; expected 1, {ng + 1} and {ng}")
    if (dev == "sg13_hv_pmos") != (len(implant) == 1):
        raise pdk.KitError(f"the kit's {DEVICES[dev]} PCell drew {len(implant)} pSD shapes")
    x1, y1, x2, y2 = activ[0]
    return Unit(cell=cell, finger=round(y2 - y1, 4), activ=activ[0],
                columns=[round((left + right) / 2, 4) for left, _, right, _ in metal],
                gates=(fingers[0][0], fingers[-1][2]), oxide=oxide[0], implant=implant[0] if implant else None)


@dataclass(frozen=True)
class Bar:
    """The gate strap above the fingers, in the unit's own um."""

    poly: tuple
    metal: tuple
    contacts: tuple


def gate_bar(shape):
    """Poly across the finger ends, contacted to a Metal1 bar that clears the drain and source straps."""
    top = shape.activ[3]
    contact, via = cut_rules("Cont"), cut_rules("Via1")
    height = snap(max(via.size + 2 * via.enclosure, contact.size + 2 * pdk.rule("M1_c1")))
    metal_low = snap(top + max(pdk.rule("M1_b"), pdk.rule("Mn_b")))
    metal = (metal_low, snap(metal_low + height))
    middle = (metal[0] + metal[1]) / 2
    contacts = (snap(middle - contact.size / 2), snap(middle + contact.size / 2))
    if contacts[0] - top < pdk.rule("Cnt_e"):
        raise pdk.KitError("the gate contacts would sit closer to Activ than Cnt_e")
    poly = (snap(top + (pdk.rule("Gat_d") + pdk.rule("Gat_c")) / 2), snap(contacts[1] + pdk.rule("Cnt_d")))
    return Bar(poly=poly, metal=metal, contacts=contacts)


# THE ARRAY

@dataclass
class Drawn:
    pins: dict
    units: dict
    pitch: float
    loop: dict = None           # the tap ring: kind, outer box and width


def array(layout, cell, dev, shape, grid, roles, dummy, body, near=None):
    """Rows of units (grid, bottom row first; a role key per slot, None for a dummy), strapped to Metal3 tracks.

    Drains and gates go up to tracks above their row and sources down to tracks below it. A closed tap
    ring around the units ties the body (ptap for an nmos, ntap in one NWell for a pmos) to the track of
    `body` below the bottom row. The tracks of a net on several rows are joined on Metal2 at the right.
    """
    canvas = Canvas(layout, cell)
    bar = gate_bar(shape)
    pitch = snap(shape.activ[2] - shape.activ[0] + UNIT_GAP)
    bottom = shape.oxide[1]
    top = max(shape.oxide[3], bar.poly[1], bar.metal[1])

    # TRACK ORDER
    rows = []
    for number, row in enumerate(grid):
        above = [net for key in row if key is not None for net in (roles[key].drain, roles[key].gate)]
        below = [roles[key].source for key in row if key is not None]
        below += [dummy.source] * (None in row) + [body] * (number == 0)
        above = list(dict.fromkeys([net for net in near or [] if net in above] + above))
        below = list(dict.fromkeys([net for net in near or [] if net in below] + below))
        rows.append((above, below))
    clashes = {net for above, below in rows for net in above if any(net in other for _, other in rows)}
    if clashes:
        raise BadArgument("nets", f"a drain or gate shares a net with a source or the body"
                                  f" ({', '.join(sorted(clashes))})")

    # ROW HEIGHTS
    # Every row takes the room of the most tracks that any row has, so that rows lie on one pitch and
    # a grid that is point-symmetric stays so in y.
    step = TRACK_WIDTH + TRACK_SPACE
    lowest = max(len(below) for _, below in rows) * step - TRACK_SPACE + ROW_CLEARANCE - bottom
    height = snap(lowest + top + ROW_CLEARANCE + max(len(above) for above, _ in rows) * step)
    origins = [snap(lowest + number * height) for number in range(len(rows))]
    tracks = []         # (row, net, y1, y2)
    for number, (above, below) in enumerate(rows):
        y = snap(origins[number] + top + ROW_CLEARANCE)
        for net in above:
            tracks.append((number, net, y, snap(y + TRACK_WIDTH)))
            y = snap(y + step)
        y = snap(origins[number] + bottom - ROW_CLEARANCE)
        for net in below:
            tracks.append((number, net, snap(y - TRACK_WIDTH), y))
            y = snap(y - step)
    where = {(number, net): (y1, y2) for number, net, y1, y2 in tracks}

    # WELLS AND IMPLANTS
    columns = max(len(row) for row in grid)
    offset = snap(pitch / 2 - (shape.activ[0] + shape.activ[2]) / 2)
    oxide = (snap(offset + shape.oxide[0]), snap(origins[0] + shape.oxide[1]),
             snap((columns - 1) * pitch + offset + shape.oxide[2]), snap(origins[-1] + top))
    canvas.rect("ThickGateOx.drawing", *oxide)
    pmos = dev == "sg13_hv_pmos"
    if pmos:
        canvas.rect("pSD.drawing", snap(offset + shape.implant[0]), snap(origins[0] + shape.implant[1]),
                    snap((columns - 1) * pitch + offset + shape.implant[2]), snap(origins[-1] + shape.implant[3]))
    clearance = max(RING_CLEARANCE, pdk.rule("TGO_b"))
    loop = tap_ring(canvas, [snap(oxide[0] - clearance), snap(oxide[1] - clearance), snap(oxide[2] + clearance),
                             snap(oxide[3] + clearance)], "ntap" if pmos else "ptap")

    # TRACK ENDS
    multirow = sorted({net for _, net, _, _ in tracks if sum(1 for row, other, _, _ in tracks if other == net) > 1})
    right = snap(max(loop[2], columns * pitch))
    buses = {}
    x = right
    for net in multirow:
        buses[net] = (snap(x + BUS_SPACE), snap(x + BUS_SPACE + BUS_WIDTH))
        x = buses[net][1]
    end = x

    # UNITS
    units = {}
    starts = {}
    for number, row in enumerate(grid):
        y0 = origins[number]
        for slot, key in enumerate(row):
            x0 = snap(slot * pitch + offset)
            canvas.place(shape.cell, x0, y0)
            role = dummy if key is None else roles[key]
            footprint = (x0 + shape.activ[0], y0 + bottom, x0 + shape.activ[2], y0 + top)
            units.setdefault(role.device, []).append(tuple(round(value, 4) for value in footprint))
            for net, left in strap_unit(canvas, shape, bar, x0, y0, role, key is None, number, where):
                starts[(number, net)] = min(starts.get((number, net), left), left)

    # BODY TIES
    y1, y2 = where[(0, body)]
    ring_bottom = (loop[1], snap(loop[1] + loop[4]))
    for side in (loop[0], snap(loop[2] - loop[4])):
        canvas.via_stack("Metal1", "Metal2", side, ring_bottom[0], snap(side + loop[4]), ring_bottom[1])
        canvas.rect("Metal2", side, min(y1, ring_bottom[0]), snap(side + loop[4]), max(y2, ring_bottom[1]))
        canvas.via_stack("Metal2", TRACK_METAL, side, y1, snap(side + loop[4]), y2)
        starts[(0, body)] = min(starts.get((0, body), side), side)

    # TRACKS AND BUSES
    pins = {}
    for number, net, y1, y2 in tracks:
        left = snap(starts[(number, net)])
        canvas.rect(TRACK_METAL, left, y1, end, y2)
        pins.setdefault(net, []).append((TRACK_METAL, (left, y1, end, y2)))
        if net in buses:
            canvas.via_stack("Metal2", TRACK_METAL, buses[net][0], y1, buses[net][1], y2)
    for net, (x1, x2) in buses.items():
        spans = [(y1, y2) for _, other, y1, y2 in tracks if other == net]
        low, high = min(y1 for y1, _ in spans), max(y2 for _, y2 in spans)
        canvas.rect("Metal2", x1, low, x2, high)
        pins[net].append(("Metal2", (x1, low, x2, high)))

    if pmos:
        well = tap_limits()["well"]
        canvas.rect("NWell.drawing", snap(loop[0] - well), snap(loop[1] - well), snap(loop[2] + well),
                    snap(loop[3] + well))
    return Drawn(pins=pins, units=units, pitch=pitch,
                 loop={"kind": "ntap" if pmos else "ptap", "net": body, "outer": list(loop[:4]), "width": loop[4]})


def strap_unit(canvas, shape, bar, x0, y0, role, dummy, row, where):
    """Gate bar, drain and source straps of one unit; yields (net, left x) of every track it lands on."""
    half = STRAP_WIDTH / 2
    canvas.rect("GatPoly.drawing", x0 + shape.gates[0], y0 + bar.poly[0], x0 + shape.gates[1], y0 + bar.poly[1])
    canvas.rect("Metal1", x0 + shape.gates[0], y0 + bar.metal[0], x0 + shape.gates[1], y0 + bar.metal[1])
    contact = cut_rules("Cont")
    canvas.cuts("Cont.drawing", x0 + shape.gates[0] + pdk.rule("Cnt_d"), y0 + bar.contacts[0],
                x0 + shape.gates[1] - pdk.rule("Cnt_d"), y0 + bar.contacts[1], contact.size, contact.space)
    finger_top = snap(y0 + shape.activ[1] + shape.finger)
    finger_bottom = snap(y0 + shape.activ[1])

    for index, centre in enumerate(shape.columns):
        left, right = snap(x0 + centre - half), snap(x0 + centre + half)
        canvas.via_stack("Metal1", "Metal2", left, finger_bottom, right, finger_top)
        source = index % 2 == 0
        if source:
            canvas.via_stack("Metal1", "Metal2", left, y0 + bar.metal[0], right, y0 + bar.metal[1])
        if dummy:
            # Every terminal of a dummy goes down to the rail, its gate through the source column below.
            y1, y2 = where[(row, role.source)]
            canvas.rect("Metal2", left, y1, right, y0 + bar.metal[1] if source else finger_top)
            canvas.via_stack("Metal2", TRACK_METAL, left, y1, right, y2)
            yield role.source, left
            continue
        if source:
            y1, y2 = where[(row, role.source)]
            canvas.rect("Metal2", left, y1, right, finger_top)
            canvas.via_stack("Metal2", TRACK_METAL, left, y1, right, y2)
            yield role.source, left
            y1, y2 = where[(row, role.gate)]
            canvas.rect("Metal2", left, y0 + bar.metal[0], right, y2)
            canvas.via_stack("Metal2", TRACK_METAL, left, y1, right, y2)
            yield role.gate, left
        else:
            y1, y2 = where[(row, role.drain)]
            canvas.rect("Metal2", left, finger_bottom, right, y2)
            canvas.via_stack("Metal2", TRACK_METAL, left, y1, right, y2)
            yield role.drain, left


def tap_ring(canvas, inner, kind):
    """A closed loop of contacted tap diffusion and Metal1 outside inner; returns (x1, y1, x2, y2, width)."""
    width = tap_limits()["width"]
    outer = [snap(inner[0] - width), snap(inner[1] - width), snap(inner[2] + width), snap(inner[3] + width)]
    tap_loop(canvas, inner, outer, kind, well=False)
    return (*outer, width)
