from math import ceil

from .. import pdk
from . import arguments, mos
from .errors import BadArgument
from .placement import PlacementError, common_centroid, pattern
from .primitive import Primitive

ROWS = (1, 4)
REFERENCE = "XMREF"
DUMMY = "XMDUM"


def mirror(dev="sg13_hv_nmos", ratio=(1, 4), w=2.0, l=1.0, ng=2, centroid=True, rows=1, dummies=1, name=None,
           nwell=None, layout=None, devices=None, dummy_name=None, sources=None):
    """A current mirror of equal units: the diode-connected reference, then one output per further ratio term.

    With `centroid` the units lie on a common centroid over `rows` rows. Where two terms are odd no such
    grid exists, so every count is doubled and the netlist gives each device twice the units (1:3 is
    drawn as m=2 and m=6). Without it the reference units come first and each output's follow. Every row
    has `dummies` dummy units at both ends, and a tap ring encloses the array.

    `devices` names the instances, reference first, and `dummy_name` the dummies. `sources` puts the
    sources on one net or on one net per device (reference first) instead of vss (nmos) or vdd (pmos).
    The ring stays on the body net, so a cascode or a degenerated mirror keeps its substrate or n-well
    off the inner nodes. The dummies stay on the supply while a source uses it, and go to the body
    otherwise.
    """
    if dev not in mos.DEVICES:
        raise BadArgument("--dev", f"'{dev}' is not a device for a mirror; allowed: {', '.join(mos.DEVICES)}")
    terms = arguments.ratio(ratio, more=True)
    w, l, ng = mos.check_size(dev, w, l, ng)
    if not isinstance(centroid, bool):
        raise BadArgument("--centroid", f"'{centroid}' is not a choice; allowed: True or False")
    arguments.whole("--rows", rows, *ROWS)
    arguments.whole("--dummies", dummies, 0, 8)
    pmos = dev == "sg13_hv_pmos"
    if nwell is not None and not pmos:
        raise BadArgument("--nwell", f"'{nwell}' is a pmos-only option on an nmos; allowed: only with sg13_hv_pmos")
    arguments.net("--nwell", nwell, "vdd")

    # NETS
    rail = "vdd" if pmos else "vss"
    body = (nwell or rail) if pmos else rail
    outputs = ["out"] if len(terms) == 2 else [f"out{number}" for number in range(1, len(terms))]
    defaults = [REFERENCE] + (["XMOUT"] if len(terms) == 2 else [f"XMOUT{number}" for number in range(1, len(terms))])
    names, dummy_name = arguments.instance_names(devices, dummy_name, defaults, DUMMY)
    nets = source_nets(sources, len(terms), rail, ["ref", *outputs])
    tie = rail if rail in nets else body

    name = arguments.named(name, "mirror", dev, arguments.ratio_token(terms), f"w{arguments.token(w)}",
                           f"l{arguments.token(l)}", f"ng{ng}", "cc" if centroid else "side", f"rows{rows}",
                           f"d{dummies}", f"nw{nwell}" if pmos and nwell not in (None, "vdd") else None,
                           arguments.digest(devices=None if names == defaults else names,
                                            dummy_name=None if dummy_name == DUMMY else dummy_name,
                                            sources=None if nets == [rail] * len(terms) else nets))

    # PLACEMENT
    counts = list(terms)
    if centroid:
        try:
            grid = common_centroid(counts, rows)
        except PlacementError:
            counts = [2 * count for count in counts]
            grid = common_centroid(counts, rows)
    else:
        order = [index for index, count in enumerate(counts) for _ in range(count)]
        columns = ceil(len(order) / rows)
        order += [None] * (rows * columns - len(order))
        grid = [order[row * columns:(row + 1) * columns] for row in range(rows)]

    # ROLES
    roles = {0: mos.Role(names[0], "ref", "ref", nets[0])}
    roles.update({index: mos.Role(names[index], outputs[index - 1], "ref", nets[index])
                  for index in range(1, len(terms))})
    dummy = mos.Role(dummy_name, tie, tie, tie)

    layout = layout or pdk.new_layout()
    cell = layout.create_cell(name)
    shape = mos.unit(layout, dev, w, l, ng)
    padded = [[None] * dummies + row + [None] * dummies for row in grid]
    drawn = mos.array(layout, cell, dev, shape, padded, roles, dummy, body)

    # NETLIST
    lines = [mos.card(roles[index], body, dev, w, l, ng, counts[index]) for index in range(len(terms))]
    spare = sum(row.count(None) for row in padded)
    if spare:
        lines.append(mos.card(dummy, body, dev, w, l, ng, spare))
    terminals = list(dict.fromkeys(["ref", *outputs, *nets, body]))
    groups = []
    if centroid:
        groups.append({"devices": names, "place": pattern(grid), "rule": "centroid", "pitch": drawn.pitch,
                       "axis": [1, 0], "layer": "GatPoly.drawing", "units": counts})
    made = Primitive(name=name, layout=layout, cell=cell, terminals=terminals, devices=lines, pins=drawn.pins,
                     units=drawn.units, groups=groups, loop=drawn.loop)
    made.require_guard("ntap" if pmos else "ptap", body)
    made.add_body("ntap" if pmos else "ptap", body)
    return made


# ARGUMENTS

def source_nets(value, count, rail, taken):
    """The source net of every device, reference first; all of them on `rail` by default."""
    if value is None:
        return [rail] * count
    nets = [value] * count if isinstance(value, str) else value
    if not isinstance(nets, (tuple, list)) or len(nets) != count:
        raise BadArgument("--sources", f"{value!r} is neither one net nor {count} nets; allowed: one net, or one"
                                       f" per device ({count}) with the reference's first")
    for net in nets:
        # A name with a line break would break the one-line message that arguments.net gives.
        if not isinstance(net, str) or not net.isprintable():
            raise BadArgument("--sources", f"{net!r} is not a net name; allowed: letters, digits and _ such as vss")
        arguments.net("--sources", net, "vss")
        if net in taken:
            raise BadArgument("--sources", f"'{net}' is a drain of the mirror; allowed: nets other than"
                                           f" {', '.join(taken)}")
    return list(nets)
