from dataclasses import dataclass
from pathlib import Path

import pya

from .. import pdk
from . import arguments
from .draw import METALS, Canvas, bbox_um, box, cut_rules, joined, snap, um
from .errors import BadArgument
from .keepout import UNDER_OXIDE, WELL_TO_DIFFUSION, WELL_TO_WELL, ceiling, space_beside
from .primitive import Primitive, load

KINDS = {"ptap": "vss", "ntap": "vdd"}
IMPLANT_ENCLOSURE = 0.1     # pSD around the ptap diffusion, a margin over pSD_c1
WELL_ENCLOSURE = 0.4        # NWell around the ntap diffusion, a margin over NW_e
MIN_WIDTH = 0.66            # room for two rows of contacts, a margin over one row in its Activ
CLEARANCE = 1.0
WIDTH = 0.8
LAYERS = METALS + ["TopMetal1"]
JOIN = 0.3                  # pin spans closer than this on one side share one via stack, a margin over Mn_b


def limits():
    """Enclosures of the tap diffusion and the least ring width in um, never below the kit's rules."""
    contact = cut_rules("Cont")
    return {"implant": max(IMPLANT_ENCLOSURE, pdk.rule("pSD_c1")), "well": max(WELL_ENCLOSURE, pdk.rule("NW_e")),
            "width": max(MIN_WIDTH, contact.size + 2 * contact.enclosure)}


def ring(around, kind="ptap", net=None, clearance=CLEARANCE, width=WIDTH, name=None):
    """A closed tap ring around a primitive or the top cell of a GDS file, tied to the inner pins of its net.

    Without `name` the ring is named after the cell inside and its kind, followed by each parameter that
    differs from its default (pair_ab_ntap_netvbody_c1p5).
    """
    if kind not in KINDS:
        raise BadArgument("--kind", f"'{kind}' is not a ring; allowed: {', '.join(KINDS)}")
    least = limits()
    if not width >= least["width"]:
        raise BadArgument("--width", f"'{width}' is too narrow; allowed: {least['width']:g} um or more")
    if not clearance >= 0.5:
        raise BadArgument("--clearance", f"'{clearance}' is too small; allowed: 0.5 um or more")
    arguments.net("--net", net, "vss")
    if name is not None:
        arguments.name(name)
    if not isinstance(around, Primitive):
        path = Path(around)
        if not path.is_file():
            raise BadArgument("--around", f"'{path}' does not exist; allowed: a GDS file")
        try:
            around = load(path)
        except (ValueError, RuntimeError) as error:
            raise BadArgument("--around", f"'{path}' can't be read as GDS ({error}); allowed: a GDS file") from None
    net = net or KINDS[kind]
    name = arguments.named(name, around.name, kind, f"net{net}" if net != KINDS[kind] else None,
                           f"c{arguments.token(clearance)}" if clearance != CLEARANCE else None,
                           f"w{arguments.token(width)}" if width != WIDTH else None)
    edges = bbox_um(around.cell)
    if edges[2] <= edges[0] or edges[3] <= edges[1]:
        raise BadArgument("--around", f"'{around.name}' is empty; allowed: a cell with shapes")

    # KEEP-OUTS OF THE RING'S N-WELL
    # Diffusion outside the n-wells inside keeps NW_d and NW_f from the ring's n-well (NW_d1 and NW_f1 under
    # thick oxide), and an n-well inside that is not on the ring's net keeps the spacing between n-wells of
    # different nets.
    wells = flat(around, "NWell.drawing")
    same = kind == "ntap" and {entry.get("net") for entry in around.guard if entry.get("kind") == "ntap"} == {net}
    inner = [snap(edges[0] - clearance), snap(edges[1] - clearance), snap(edges[2] + clearance),
             snap(edges[3] + clearance)]
    if kind == "ntap":
        outside = flat(around, "Activ.drawing") - wells
        oxide = flat(around, "ThickGateOx.drawing")
        away = [(outside - oxide, max(pdk.rule(rule) for rule in WELL_TO_DIFFUSION)),
                (outside & oxide, max(pdk.rule(rule) for rule in UNDER_OXIDE))]
        if not same:
            away.append((wells, max(pdk.rule(rule) for rule in WELL_TO_WELL)))
        for region, space in away:
            if region.is_empty():
                continue
            reach = space + least["well"]
            found = [value * pdk.DBU for value in (region.bbox().left, region.bbox().bottom, region.bbox().right,
                                                   region.bbox().top)]
            inner = [min(inner[0], snap(found[0] - reach)), min(inner[1], snap(found[1] - reach)),
                     max(inner[2], snap(found[2] + reach)), max(inner[3], snap(found[3] + reach))]

    # ROOM FOR A TOPMETAL1 LANDING
    # A TopMetal1 pin of the net lands on Metal5 beside the cell through one TopVia1 or more (top_via), so
    # the left and right sides move out where the ring lies too close to the cell's edge for one cut.
    if any(metal == "TopMetal1" for metal, _ in around.pins.get(net, [])):
        reach = ceiling(landing_room(flat(around, "Metal5.drawing")) - width)
        inner[0], inner[2] = min(inner[0], snap(edges[0] - reach)), max(inner[2], snap(edges[2] + reach))
    outer = [snap(inner[0] - width), snap(inner[1] - width), snap(inner[2] + width), snap(inner[3] + width)]

    layout = around.layout
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.place(around.cell)
    tap_loop(canvas, inner, outer, kind)
    if same and not wells.is_empty():
        close_wells(canvas, outer, wells)

    # TIES TO THE INNER PINS OF THIS NET
    # A refused ring takes its cell out of the shared layout again, so that the name stays free.
    try:
        tied = tie(canvas, around, net, edges, inner, outer)
        if not tied and around.pins.get(net):
            raise BadArgument("--net", f"'{net}' is a port of {around.name}, but no pin of it faces the ring with"
                                       " only wells and implants in between; allowed: a net with a pin end clear to"
                                       " the cell's edge")
    except BadArgument:
        layout.delete_cell(cell.cell_index())
        raise

    terminals = list(around.terminals) + ([net] if net not in around.terminals else [])
    pins = {key: list(places) for key, places in around.pins.items()}
    pins[net] = [("Metal1", (outer[0], outer[1], outer[2], inner[1]))] + pins.get(net, [])
    result = Primitive(name=name, layout=layout, cell=cell, terminals=terminals, devices=list(around.devices), pins=pins,
                       units={key: list(value) for key, value in around.units.items()},
                       groups=list(around.groups), guard=list(around.guard), bodies=list(around.bodies),
                       paths=dict(around.paths), loop={"kind": kind, "net": net, "outer": outer, "width": width})
    result.add_body(kind, net)
    guarded = diffused(around)
    if guarded:
        result.require_guard(kind, net, guarded)
    return result


def diffused(around):
    """Devices whose every unit holds diffusion, which the ring guards; capacitors and resistors hold none."""
    activ = flat(around, "Activ.drawing")
    return sorted(device for device, areas in around.units.items()
                  if areas and all(not (activ & pya.Region(box(*area))).is_empty() for area in areas))


def flat(around, name):
    index = around.layout.find_layer(*pdk.layer(name))
    if index is None:
        return pya.Region()
    return pya.Region(around.cell.begin_shapes_rec(index)).merged()


def close_wells(canvas, outer, wells):
    """Fill every gap narrower than NW_b between the ring's n-well and the n-well inside, which share a net."""
    half = pdk.to_dbu(pdk.rule("NW_b") / 2)
    ring_well = flat_of(canvas, "NWell.drawing")
    both = ring_well + wells
    closed = both.sized(half, 5).sized(-half, 5) & pya.Region(box(*outer)).sized(pdk.to_dbu(limits()["well"]))
    fill = closed - both
    if not fill.is_empty():
        canvas.polygon("NWell.drawing", fill.merged())


def flat_of(canvas, name):
    return pya.Region(canvas.cell.shapes(canvas.index(name))).merged()


# TIES

@dataclass(frozen=True)
class Side:
    """A side of the ring, outwards along x (axis 0) or y (axis 1) in the direction of `sign`."""

    axis: int
    sign: int

    def edge(self, area):
        return area[self.axis + (2 if self.sign > 0 else 0)]

    def rect(self, along, across):
        """A box from spans along the side's normal and across it, as (x1, y1, x2, y2)."""
        (a1, a2), (c1, c2) = sorted(along), sorted(across)
        return (a1, c1, a2, c2) if self.axis == 0 else (c1, a1, c2, a2)


# Tracks run along x to the cell's left and right edges, so only those sides are tied.
SIDES = (Side(0, -1), Side(0, 1))


def tie(canvas, around, net, edges, inner, outer):
    """Bridges from every pin end of net that faces the ring across to it, and via stacks in the ring.

    A pin is tied on a side where its end lies on the cell's edge, or where only wells and implants lie
    between its end and the edge. Pins of one side whose spans overlap share one via stack, to avoid
    two cut arrays on one spot.
    """
    pins = around.pins.get(net, [])
    if not pins:
        return 0
    metals = {level: flat(around, f"{level}.drawing") for level in LAYERS}
    width = inner[0] - outer[0]
    tied = 0
    for side in SIDES:
        edge, ring_in, ring_out = side.edge(edges), side.edge(inner), side.edge(outer)
        spans = []
        for metal, area in pins:
            if metal not in LAYERS:
                continue
            end = side.edge(area)
            low, high = tie_span(area, side, width)
            if not clear(metals, metal, area, side.rect((end, edge), (low, high))):
                continue
            canvas.rect(metal, *side.rect((end, ring_out), (low, high)))
            spans.append((low, high, LAYERS.index(metal)))
            tied += 1
        for low, high, highest in joined(spans, JOIN, max):
            canvas.via_stack("Metal1", LAYERS[min(highest, len(METALS) - 1)], *side.rect((ring_in, ring_out),
                                                                                         (low, high)))
        for low, high, level in spans:
            if LAYERS[level] == "TopMetal1":
                top_via(canvas, side, edge, ring_out, low, high, net, metals["Metal5"])
    return tied


def tie_span(area, side, width):
    """The span of a tie across the side: the pin's narrow side, widened to the ring's width where the face allows.

    A pin that meets the side with its long edge is tied by a bridge of that width at the middle of its
    face, never by its whole face, which would make wide metal.
    """
    low, high = area[1 - side.axis], area[3 - side.axis]
    narrow = min(area[2] - area[0], area[3] - area[1])
    across = min(high - low, max(narrow, width))
    middle = (low + high) / 2
    return snap(middle - across / 2), snap(middle + across / 2)


def clear(metals, metal, pin, corridor):
    """Whether nothing of the cell's metal but the pin's own piece lies in the corridor or near it on its layer.

    Near means closer than the keep-out spacing of the layer (space_beside), which covers the wide-metal
    rule whatever the widths, as between two cells.
    """
    x1, y1, x2, y2 = corridor
    if abs(x2 - x1) < 1e-6 or abs(y2 - y1) < 1e-6:
        return True
    region = pya.Region(box(*corridor))
    own = metals[metal].interacting(pya.Region(box(*pin)))
    for level, found in metals.items():
        if level == metal:
            others = found - own
            space = um(space_beside(f"{level}.drawing", others + region))
            if not (others & region.sized(space)).is_empty():
                return False
        elif not (found & region).is_empty():
            return False
    return True


def landing_space(metal5, landing=None):
    """The spacing in um between a TopMetal1 pin's Metal5 landing and the cell's Metal5, whatever their nets.

    It is the keep-out spacing of Metal5: Mn_e, since a landing is at least 1.26 um across, or Mn_f where
    the cell's Metal5 or the landing holds a shape wider than 10 um.
    """
    return space_beside("Metal5.drawing", metal5 if landing is None else metal5 + pya.Region(box(*landing)))


def landing_room(metal5):
    """The distance in um from the cell's edge to the ring's outer edge that one TopVia1 on a landing needs:
    the landing's spacing, the cut's Metal5 enclosure, the cut, and its TopMetal1 enclosure at the ring's
    outer edge. Only the cell's Metal5 is read: a landing wider than 10 um lies in a ring more than 10 um
    out, which leaves room for Mn_f."""
    return landing_space(metal5) + pdk.rule("TV1_c") + pdk.rule("TV1_a") + pdk.rule("TV1_d")


def top_via(canvas, side, edge, ring_out, low, high, net, metal5):
    """TopVia1 cuts under a TopMetal1 bridge, on Metal5 that reaches from the ring to the keep-out spacing
    of the cell's Metal5 short of the cell.

    The ring's side is narrower than TopMetal1's enclosure of its via allows, so the cuts sit partly over
    the clearance. ring() moves the tied sides out far enough for one cut.
    """
    cut, space = pdk.rule("TV1_a"), pdk.rule("TV1_b")
    below, above = pdk.rule("TV1_c"), pdk.rule("TV1_d")
    if high - low < cut + 2 * above - 1e-9:
        raise BadArgument("--around", f"the TopMetal1 pin of '{net}' is {high - low:g} um wide, too narrow for a"
                                      f" TopVia1; allowed: TopMetal1 pins of {cut + 2 * above:g} um or more")
    short = snap(edge + side.sign * landing_space(metal5, side.rect((edge, ring_out), (low, high))))
    canvas.rect("Metal5", *side.rect((short, ring_out), (low, high)))
    near = snap(short + side.sign * below)
    far = snap(ring_out - side.sign * above)
    canvas.cuts("TopVia1.drawing", *side.rect((near, far), (low + above, high - above)), cut, space)


def tap_loop(canvas, inner, outer, kind, well=True):
    """Contacted tap diffusion and Metal1 between two boxes, with its implant, or its NWell if `well`."""
    least = limits()
    loop = pya.Region(box(*outer)) - pya.Region(box(*inner))
    canvas.polygon("Activ.drawing", loop)
    canvas.polygon("Metal1.drawing", loop)
    if kind == "ptap":
        canvas.polygon("pSD.drawing", loop.sized(pdk.to_dbu(least["implant"])))
    elif well:
        canvas.polygon("NWell.drawing", loop.sized(pdk.to_dbu(least["well"])))

    # CONTACTS
    # Each corner square holds an array of its own, so that two rings sharing a side of equal length put
    # their contacts on the same spots.
    contact = cut_rules("Cont")
    margin = contact.enclosure
    gap = contact.space + margin
    sides = [
        (inner[0] + gap, outer[1] + margin, inner[2] - gap, inner[1] - margin),
        (inner[0] + gap, inner[3] + margin, inner[2] - gap, outer[3] - margin),
        (outer[0] + margin, inner[1] + gap, inner[0] - margin, inner[3] - gap),
        (inner[2] + margin, inner[1] + gap, outer[2] - margin, inner[3] - gap),
    ]
    for x1, x2 in ((outer[0], inner[0]), (inner[2], outer[2])):
        for y1, y2 in ((outer[1], inner[1]), (inner[3], outer[3])):
            sides.append((x1 + margin, y1 + margin, x2 - margin, y2 - margin))
    for side in sides:
        canvas.cuts("Cont.drawing", *side, contact.size, contact.space)
