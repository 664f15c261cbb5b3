from pathlib import Path

import pya

from .. import pdk
from . import arguments
from .draw import Canvas, bbox_um, box, cut_rules, snap
from .errors import BadArgument
from .primitive import Primitive, load

KINDS = {"ptap": "vss", "ntap": "vdd"}
IMPLANT_ENCLOSURE = 0.1     # pSD around the ptap diffusion, a margin over pSD_c1
WELL_ENCLOSURE = 0.4        # NWell around the ntap diffusion, a margin over NW_e
MIN_WIDTH = 0.66            # room for two rows of contacts, a margin over one row in its Activ
CLEARANCE = 1.0
WIDTH = 0.8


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
    layout = around.layout
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.place(around.cell)

    left, bottom, right, top = bbox_um(around.cell)
    if right <= left or top <= bottom:
        raise BadArgument("--around", f"'{around.name}' is empty; allowed: a cell with shapes")
    inner = [snap(left - clearance), snap(bottom - clearance), snap(right + clearance), snap(top + clearance)]
    outer = [snap(inner[0] - width), snap(inner[1] - width), snap(inner[2] + width), snap(inner[3] + width)]
    tap_loop(canvas, inner, outer, kind)

    # TIES TO THE INNER PINS OF THIS NET
    for metal, (x1, y1, x2, y2) in around.pins.get(net, []):
        if metal == "Metal1":
            continue
        for edge_x, strip in ((left, (outer[0], inner[0])), (right, (inner[2], outer[2]))):
            if abs(x1 - edge_x) < 1e-3 or abs(x2 - edge_x) < 1e-3:
                canvas.rect(metal, min(strip[0], edge_x), y1, max(strip[1], edge_x), y2)
                canvas.via_stack("Metal1", metal, strip[0], y1, strip[1], y2)

    ports = list(around.ports) + ([net] if net not in around.ports else [])
    pins = {key: list(places) for key, places in around.pins.items()}
    pins[net] = [("Metal1", (outer[0], outer[1], outer[2], inner[1]))] + pins.get(net, [])
    result = Primitive(name=name, layout=layout, cell=cell, ports=ports, devices=list(around.devices), pins=pins,
                       units={key: list(value) for key, value in around.units.items()},
                       groups=list(around.groups), guard=list(around.guard))
    result.require_guard(kind, net)
    return result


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
    contact = cut_rules("Cont")
    margin = contact.enclosure
    gap = contact.space + margin
    sides = [
        (outer[0] + margin, outer[1] + margin, outer[2] - margin, inner[1] - margin),
        (outer[0] + margin, inner[3] + margin, outer[2] - margin, outer[3] - margin),
        (outer[0] + margin, inner[1] + gap, inner[0] - margin, inner[3] - gap),
        (inner[2] + margin, inner[1] + gap, outer[2] - margin, inner[3] - gap),
    ]
    for side in sides:
        canvas.cuts("Cont.drawing", *side, contact.size, contact.space)
