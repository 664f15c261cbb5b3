from dataclasses import dataclass
from fractions import Fraction

import pya

from .. import pdk
from . import arguments, mos
from .draw import Canvas, bbox_um, snap
from .errors import BadArgument
from .primitive import Primitive
from .ring import ring

DEVICES = ("npn13G2",)
MOS_DEFAULTS = {"w": 2.0, "l": 1.0, "ng": 2}
NX_RANGE = (1, 10)          # the model's valid Nx

TRACK_WIDTH = 0.8
TRACK_SPACE = 1.2
BASE_WIDTH = 0.3            # base tracks carry little current, so they are kept narrow for low capacitance
TRACK_METAL = "Metal3"
STRAP_WIDTH = 0.6
ROW_CLEARANCE = 0.6         # from a unit's outline to the first track
PATCH = 0.4                 # Metal1 added beyond a thin terminal bar to land a via
PART = "the row has no substrate tie, so the parent must enclose every device in a ptap ring tied to {vss}"


@dataclass
class Unit:
    """One PCell variant and where its terminals are, in its own um."""

    cell: pya.Cell
    nx: int
    outline: tuple
    centre: float            # x of the emitter centroid
    terminals: dict          # "C", "B", "E": (metal, (x1, y1, x2, y2))


def check_arguments(dev, nx, place, dummies):
    if dev not in DEVICES:
        raise BadArgument("--dev", f"'{dev}' is not a device; allowed: {', '.join(DEVICES + tuple(mos.DEVICES))}")
    counts = nx if isinstance(nx, (tuple, list)) else (nx, nx)
    if len(counts) != 2:
        raise BadArgument("--nx", "give one value for both devices or one per device, such as 2,1")
    for value in counts:
        if isinstance(value, bool) or not isinstance(value, int) or not NX_RANGE[0] <= value <= NX_RANGE[1]:
            raise BadArgument("--nx", f"'{value}' is out of range; allowed: integers {NX_RANGE[0]} to {NX_RANGE[1]}")
    check_place(place, dummies)
    return tuple(counts)


def check_place(place, dummies):
    if not isinstance(place, str) or set(place) != {"A", "B"} or place.count("A") != place.count("B"):
        raise BadArgument("--place", f"'{place}' is not a placement; allowed: letters A and B in equal counts,"
                          " such as AB, ABBA or ABAB")
    if offset_in_pitches(place) not in (0, 1):
        raise BadArgument("--place", f"'{place}' puts the centroids {offset_in_pitches(place)} pitches apart;"
                          " allowed: equal centroids (ABBA) or one pitch apart (AB, ABAB)")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= 8:
        raise BadArgument("--dummies", f"'{dummies}' is out of range; allowed: integers 0 to 8")


def offset_in_pitches(place):
    """How far B's centroid lies from A's, in unit pitches."""
    a = [at for at, letter in enumerate(place) if letter == "A"]
    b = [at for at, letter in enumerate(place) if letter == "B"]
    return abs(Fraction(sum(b), len(b)) - Fraction(sum(a), len(a)))


def unit(layout, dev, nx):
    cell = pdk.pcell(layout, dev, Nx=nx)
    windows = pya.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer("EmWind.drawing"))))
    if windows.is_empty():
        raise pdk.KitError(f"the kit's {dev} PCell drew no emitter window")
    xs = [(polygon.bbox().left + polygon.bbox().right) / 2 * pdk.DBU for polygon in windows.each()]
    terminals = {}
    texts = layout.layer(*pdk.layer("TEXT.drawing"))
    for found in cell.begin_shapes_rec(texts):
        shape = found.shape()
        if not shape.is_text() or shape.text.string not in ("C", "B", "E"):
            continue
        point = found.trans() * shape.text.trans.disp
        spot = pya.Point(point.x, point.y)
        # The pin layer tells which metal a terminal is on (the emitter's label also lies over its Metal1).
        metals = [metal for metal in ("Metal1", "Metal2")
                  if any(polygon.bbox().contains(spot) for polygon in
                         pya.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(f"{metal}.pin")))).each())]
        if len(metals) != 1:
            continue
        region = pya.Region(cell.begin_shapes_rec(layout.layer(*pdk.layer(f"{metals[0]}.drawing")))).merged()
        hit = [polygon.bbox() for polygon in region.each() if polygon.bbox().contains(spot)]
        if hit:
            area = hit[0]
            terminals[shape.text.string] = (metals[0], tuple(value * pdk.DBU for value in
                                                             (area.left, area.bottom, area.right, area.top)))
    if sorted(terminals) != ["B", "C", "E"]:
        raise pdk.KitError(f"could not find the C, B and E metal of the kit's {dev} PCell (found {sorted(terminals)})")
    return Unit(cell, nx, bbox_um(cell), sum(xs) / len(xs), terminals)


def pair(dev="npn13G2", nx=2, place="ABBA", dummies=1, name=None, nets=None, devices=None, dummy_name=None,
         vss="vss", layout=None, near=None, w=None, l=None, ng=None, nwell=None, part=False):
    """Two matched devices in one row, units placed by the letters of `place`, dummies at both ends.

    `near` lists nets whose tracks go next to the row ahead of the default order, which lets a cell of
    several rows give each net of a differential pair the near track once. w, l and ng size one unit of
    an HV MOS (w over all its fingers), and `nwell` names the n-well net of a pmos. Without `name` the
    cell is named from its parameters, such as pair_npn13G2_nx2_ABBA_d1.

    An npn13G2 row is placed as NAME_part inside a ptap ring to `vss`. With `part` the bare row is
    returned instead, named NAME_part by default, and its JSON states the ring that the parent must add.
    """
    if not isinstance(part, bool):
        raise BadArgument("--part", f"'{part}' is not a switch; allowed: True or False")
    if dev in mos.DEVICES:
        if part:
            raise BadArgument("--part", f"'{dev}' pairs always carry their own tap ring; allowed: only with"
                                        f" {', '.join(DEVICES)}")
        return mos_pair(dev, nx, place, dummies, name, nets, devices, dummy_name, vss, layout, near, w, l, ng, nwell)
    for argument, value in (("--w", w), ("--l", l), ("--ng", ng), ("--nwell", nwell)):
        if value is not None and dev in DEVICES:
            raise BadArgument(argument, f"'{value}' does not apply to {dev}; allowed: only with"
                                        f" {' or '.join(mos.DEVICES)}")
    counts = check_arguments(dev, nx, place, dummies)
    emitters = f"nx{counts[0]}" if counts[0] == counts[1] else f"nx{counts[0]}_{counts[1]}"
    top = arguments.named(name, "pair", dev, emitters, place, f"d{dummies}", wiring(nets, devices, dummy_name, vss,
                                                                                  near))
    inner = top if part and name else f"{top}_part"
    row = npn_row(dev, counts, place, dummies, inner, nets, devices, dummy_name, vss, layout, near)
    if part:
        row.part = PART.format(vss=vss)
        return row
    return ring(row, kind="ptap", net=vss, name=top)


def npn_row(dev, counts, place, dummies, name, nets, devices, dummy_name, vss, layout, near):
    """The bare row of an npn13G2 pair, without a substrate tie."""
    devices, dummy_name = arguments.instance_names(devices, dummy_name, ["XQA", "XQB"], "XQDUM")
    nets = nets or {"A": ("c_a", "b_a", "e_a"), "B": ("c_b", "b_b", "e_b")}
    layout = layout or pdk.new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)

    shapes = {count: unit(layout, dev, count) for count in sorted(set(counts))}
    widest = max(counts)
    pitch = snap(max(shape.outline[2] - shape.outline[0] for shape in shapes.values()))
    order = ["D"] * dummies + list(place) + ["D"] * dummies
    top = max(shape.outline[3] for shape in shapes.values())
    bottom = min(shape.outline[1] for shape in shapes.values())

    # TRACKS
    names = {"A": dict(zip("CBE", nets["A"])), "B": dict(zip("CBE", nets["B"]))}
    above = list(dict.fromkeys([names["A"]["C"], names["B"]["C"]]))
    below = list(dict.fromkeys([names["A"]["B"], names["B"]["B"], names["A"]["E"], names["B"]["E"], vss]))
    first = [net for net in (near or []) if net in above + below]
    above = [net for net in first if net in above] + [net for net in above if net not in first]
    below = [net for net in first if net in below] + [net for net in below if net not in first]
    clashes = set(above) & set(below)
    if clashes:
        raise BadArgument("nets", f"a collector shares a net with a base or emitter ({', '.join(sorted(clashes))})")
    bases = {names["A"]["B"], names["B"]["B"]}
    tracks = {}
    y = snap(top + ROW_CLEARANCE)
    for net in above:
        tracks[net] = (y, snap(y + TRACK_WIDTH), TRACK_METAL)
        y = snap(y + TRACK_WIDTH + TRACK_SPACE)
    y = snap(bottom - ROW_CLEARANCE)
    for net in below:
        width = BASE_WIDTH if net in bases else TRACK_WIDTH
        tracks[net] = (snap(y - width), y, TRACK_METAL)
        y = snap(y - width - TRACK_SPACE)
    # A signal track starts at its first unit and runs to the right edge, where the ports are.
    right = snap(pitch * len(order))
    pins = {}
    for net, (y1, y2, metal) in tracks.items():
        slots = [slot for slot, letter in enumerate(order) if letter != "D" and net in names[letter].values()]
        left = snap(min(slots) * pitch) if slots and net != vss else 0.0
        canvas.rect(metal, left, y1, right, y2)
        pins[net] = [(metal, (left, y1, right, y2))]

    # UNITS
    units = {}
    for slot, letter in enumerate(order):
        shape = shapes[widest if letter == "D" else counts["AB".index(letter)]]
        x0 = snap(slot * pitch + pitch / 2 - shape.centre)
        canvas.place(shape.cell, x0, 0)
        outline = (x0 + shape.outline[0], shape.outline[1], x0 + shape.outline[2], shape.outline[3])
        terminal = {key: (metal, (x1 + x0, y1, x2 + x0, y2)) for key, (metal, (x1, y1, x2, y2))
                    in shape.terminals.items()}
        device = dummy_name if letter == "D" else devices["AB".index(letter)]
        units.setdefault(device, []).append(tuple(round(value, 4) for value in outline))
        if letter == "D":
            _tie_dummy(canvas, terminal, tracks[vss])
        else:
            _strap(canvas, terminal, tracks, names[letter])

    # NETLIST
    lines = []
    for letter, device in zip("AB", devices):
        c, b, e = nets[letter]
        lines.append(f"{device} {c} {b} {e} {vss} {dev} Nx={counts['AB'.index(letter)]} m={place.count(letter)}")
    if dummies:
        lines.append(f"{dummy_name} {vss} {vss} {vss} {vss} {dev} Nx={widest} m={2 * dummies}")
    terminals = list(dict.fromkeys([*nets["A"], *nets["B"], vss]))

    rule = "centroid" if offset_in_pitches(place) == 0 else "offset"
    groups = [{"devices": list(devices), "place": place, "rule": rule, "pitch": pitch, "axis": [1, 0],
               "layer": "EmWind.drawing", "nx": list(counts)}]
    return Primitive(name=name, layout=layout, cell=cell, terminals=terminals, devices=lines, pins=pins, units=units,
                     groups=groups, bodies=[{"kind": "ptap", "net": vss}])


def mos_pair(dev, nx, place, dummies, name, nets, devices, dummy_name, vss, layout, near, w, l, ng, nwell):
    """An HV MOS pair in one row inside its own tap ring; the body is vss for an nmos and `nwell` for a pmos."""
    if nx != 2:
        raise BadArgument("--nx", f"'{nx}' does not apply to {dev}; allowed: only with {', '.join(DEVICES)}")
    if nwell is not None and dev != "sg13_hv_pmos":
        raise BadArgument("--nwell", f"'{nwell}' is a pmos-only option on an nmos; allowed: only with sg13_hv_pmos")
    sizes = {key: MOS_DEFAULTS[key] if value is None else value for key, value in (("w", w), ("l", l), ("ng", ng))}
    w, l, ng = mos.check_size(dev, sizes["w"], sizes["l"], sizes["ng"])
    arguments.net("--nwell", nwell, "vdd")
    check_place(place, dummies)
    body = (nwell or "vdd") if dev == "sg13_hv_pmos" else vss
    name = arguments.named(name, "pair", dev, f"w{arguments.token(w)}", f"l{arguments.token(l)}", f"ng{ng}", place,
                           f"d{dummies}", f"nw{body}" if body != "vdd" and dev == "sg13_hv_pmos" else None,
                           wiring(nets, devices, dummy_name, vss, near))
    nets = nets or {"A": ("d_a", "g_a", "s_a"), "B": ("d_b", "g_b", "s_b")}
    devices, dummy_name = arguments.instance_names(devices, dummy_name, ["XMA", "XMB"], "XMDUM")
    layout = layout or pdk.new_layout()
    cell = layout.create_cell(name)

    shape = mos.unit(layout, dev, w, l, ng)
    roles = {letter: mos.Role(device, *nets[letter]) for letter, device in zip("AB", devices)}
    dummy = mos.Role(dummy_name, body, body, body)
    grid = [[None] * dummies + list(place) + [None] * dummies]
    drawn = mos.array(layout, cell, dev, shape, grid, roles, dummy, body, near=near)

    # NETLIST
    lines = [mos.card(roles[letter], body, dev, w, l, ng, place.count(letter)) for letter in "AB"]
    if dummies:
        lines.append(mos.card(dummy, body, dev, w, l, ng, 2 * dummies))
    terminals = list(dict.fromkeys([*nets["A"], *nets["B"], body]))
    rule = "centroid" if offset_in_pitches(place) == 0 else "offset"
    groups = [{"devices": list(devices), "place": place, "rule": rule, "pitch": drawn.pitch, "axis": [1, 0],
               "layer": "GatPoly.drawing"}]
    made = Primitive(name=name, layout=layout, cell=cell, terminals=terminals, devices=lines, pins=drawn.pins,
                     units=drawn.units, groups=groups, loop=drawn.loop)
    made.require_guard("ntap" if dev == "sg13_hv_pmos" else "ptap", body)
    made.add_body("ntap" if dev == "sg13_hv_pmos" else "ptap", body)
    return made


def wiring(nets, devices, dummy_name, vss, near):
    """The name part of the arguments that only Python gives, where any differs from its default."""
    return arguments.digest(nets=nets, devices=devices, dummy_name=dummy_name, vss=None if vss == "vss" else vss,
                            near=near)


def _strap(canvas, terminal, tracks, names):
    """Collector up on Metal1, base down on Metal1, emitter down on Metal2, each with a via stack at its track."""
    metal, (x1, y1, x2, y2) = terminal["C"]
    middle = (x1 + x2) / 2
    left, right = snap(middle - STRAP_WIDTH / 2), snap(middle + STRAP_WIDTH / 2)
    track = tracks[names["C"]]
    canvas.rect(metal, left, y1, right, track[1])
    canvas.via_stack("Metal1", track[2], left, track[0], right, track[1])

    metal, (x1, y1, x2, y2) = terminal["B"]
    left, right = snap(x1 + 0.05), snap(x1 + 0.05 + STRAP_WIDTH)
    track = tracks[names["B"]]
    canvas.rect(metal, left, track[0], right, y2)
    canvas.via_stack("Metal1", track[2], left, track[0], right, track[1])

    metal, (x1, y1, x2, y2) = terminal["E"]
    left, right = snap(x2 - 0.05 - STRAP_WIDTH), snap(x2 - 0.05)
    track = tracks[names["E"]]
    canvas.rect(metal, left, track[0], right, y2)
    canvas.via_stack("Metal2", track[2], left, track[0], right, track[1])


def _tie_dummy(canvas, terminal, track):
    """Collector, base and emitter joined on Metal2 over the emitter strap, then down to the vss track."""
    _, (ex1, ey1, ex2, ey2) = terminal["E"]
    left, right = snap(ex2 - 0.05 - STRAP_WIDTH), snap(ex2 - 0.05)
    _, (cx1, cy1, cx2, cy2) = terminal["C"]
    _, (bx1, by1, bx2, by2) = terminal["B"]
    canvas.rect("Metal1", left, cy1, right, cy2 + PATCH)
    canvas.rect("Metal1", left, by1 - PATCH, right, by2)
    canvas.via_stack("Metal1", "Metal2", left, cy1, right, cy2 + PATCH)
    canvas.via_stack("Metal1", "Metal2", left, by1 - PATCH, right, by2)
    canvas.rect("Metal2", left, track[0], right, cy2 + PATCH)
    canvas.via_stack("Metal2", track[2], left, track[0], right, track[1])
