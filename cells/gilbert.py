import sys
from pathlib import Path

from watl import prims
from watl.netlist import NetlistError, integer, read_subckt
from watl.prims.compose import Composite
from watl.prims.draw import bbox_um, snap

SCHEMATIC = Path(__file__).with_suffix(".spice")
ROW_GAP = 1.0
CHANNEL_CLEARANCE = 1.0
CHANNEL_SPACE = 0.8
SHIELD_WIDTH = 0.8


def rows_of(schematic):
    """The RF pair and the two quad pairs, each as (A, B), bottom to top, and the dummy instance."""
    devices = [each for each in schematic.instances if each.model == "npn13G2"]
    dummies = [each for each in devices if len(set(each.nets)) == 1]
    active = [each for each in devices if each not in dummies]
    by_emitter = {}
    for each in active:
        by_emitter.setdefault(each.nets[2], []).append(each)
    tails = [net for net, group in by_emitter.items() if len(group) == 2]
    rf = sorted([each for each in active if each.nets[0] in tails], key=lambda each: each.name)
    quads = [sorted(by_emitter[each.nets[0]], key=lambda one: one.name) for each in rf]
    if len(quads) != 2 or len(rf) != 2 or len(dummies) != 1 or len(active) != 6:
        raise NetlistError(f"{SCHEMATIC.name}: expected an RF pair, two quad pairs and one dummy instance")
    return [rf, *quads], dummies[0]


def draw(schematic):
    schematic_rows, dummy = rows_of(schematic)
    per_row, left_over = divmod(integer(dummy, "m"), 2 * len(schematic_rows))
    if left_over or not per_row:
        raise NetlistError(f"{dummy.name}: m must give the same dummies at both ends of every row")
    rf, *quads = schematic_rows
    units = integer(rf[0], "m")
    if units != integer(rf[1], "m") or units % 2:
        raise NetlistError(f"{rf[0].name} and {rf[1].name} need one even m to sit as ABBA")
    quad = [device for pair in quads for device in pair]
    quad_units = integer(quad[0], "m")
    outputs = [{device.nets[0] for device in pair} for pair in quads]
    if any(integer(device, "m") != quad_units for device in quad) or len(outputs[0]) != 2 or outputs[0] != outputs[1]:
        raise NetlistError(f"{', '.join(device.name for device in quad)} need one m and one device on each output"
                           " in each pair to sit on a common centroid")

    # The upper quad row is flipped so that the devices of each output lie on a diagonal.
    flipped = quads[1][0].nets[0] == quads[0][0].nets[0]
    places = ["ABBA" * (units // 2), "AB" * quad_units, ("BA" if flipped else "AB") * quad_units]

    # ROWS
    top = Composite("gilbert_core", vss=dummy.nets[0])
    parts = []
    for number, ((a, b), place) in enumerate(zip(schematic_rows, places)):
        # A quad row runs its common emitter between the two LO tracks, so that both couple to it alike.
        # The second quad row puts its B collector next to the devices, so that each output and each LO
        # line has the near track in one row and the far track in the other.
        near = [a.nets[1], a.nets[2]] if number else []
        near += [b.nets[0]] if number == 2 else []
        parts.append(prims.pair(dev="npn13G2", nx=(integer(a, "Nx"), integer(b, "Nx")), place=place,
                                dummies=per_row, name=f"gilbert_row{number}", nets={"A": a.nets[:3], "B": b.nets[:3]},
                                devices=(a.name, b.name), dummy_name=dummy.name, vss=dummy.nets[0],
                                layout=top.layout, near=near, part=True))

    # The quad rows share one x and end where the RF row ends, so that no track runs further to the channel.
    x = snap(bbox_um(parts[0].cell)[2] - max(bbox_um(part.cell)[2] for part in parts[1:]))
    rows = []
    y = 0.0
    for number, part in enumerate(parts):
        _, bottom, _, upper = bbox_um(part.cell)
        rows.append(top.place(part, f"Xrow{number}", at=(x if number else 0.0, snap(y - bottom)), prefix=False))
        y = snap(y - bottom + upper + ROW_GAP)
    edge = max(placed.bbox[2] for placed in rows)

    # CHANNEL
    # Nets that join rows run up vertical Metal4 lines to the right of the rows, in pairs (quad tails, LO,
    # outputs) with a vss line between pairs to keep LO off the outputs.
    vss = dummy.nets[0]
    pairs = [[each.nets[0] for each in schematic_rows[0]], sorted({each.nets[1] for each in quad}),
             sorted({each.nets[0] for each in quad})]
    ports = {net: [found for placed in rows for found in placed.ports_on(net)] for net in sum(pairs, []) + [vss]}
    low = min(found.area[1] for net in sum(pairs, []) for found in ports[net])
    high = max(found.area[3] for net in sum(pairs, []) for found in ports[net])
    x = snap(edge + CHANNEL_CLEARANCE)
    shields = []
    for number, nets in enumerate(pairs):
        if number:
            shields.append(x)
            x = snap(x + SHIELD_WIDTH + CHANNEL_SPACE)
        for net in nets:
            width = max(found.width for found in ports[net])
            top.bus(ports[net], at=x, layer="Metal4", width=width)
            x = snap(x + width + CHANNEL_SPACE)
    for shield in shields:
        top.bus(ports[vss], at=shield, layer="Metal4", width=SHIELD_WIDTH, span=(low, high), pin=False)

    # QUAD CENTROID
    # Each row group holds one quad pair, so the devices of each output are matched across the rows here.
    row_group = rows[1].child.groups[0]
    sides = [[device for device in quad if device.nets[0] == net] for net in (quad[0].nets[0], quad[1].nets[0])]
    core = top.build(terminals=list(schematic.ports))
    core.groups.append({"devices": [[device.name for device in side] for side in sides],
                        "place": f"{'AB' * quad_units}/{'BA' * quad_units}", "rule": "centroid",
                        "pitch": row_group["pitch"], "axis": rows[1].axis(row_group["axis"]),
                        "layer": row_group["layer"],
                        "nx": [[integer(device, "Nx") for device in side] for side in sides]})
    return core


def build(folder):
    schematic = read_subckt(SCHEMATIC, "gilbert")
    core = draw(schematic)
    core.require_guard("ptap", net="vss")
    cell = prims.ring(core, kind="ptap", net="vss")
    cell.name = "gilbert"
    return cell.write(folder)


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
