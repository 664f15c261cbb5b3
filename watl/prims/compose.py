from dataclasses import dataclass, field

import pya

from .. import pdk
from . import arguments
from .draw import METALS, VIAS, Canvas, bbox_um, box, cut_rules, joined, snap, um
from .errors import BadArgument
from .keepout import KeepoutError, ceiling, keepout
from .nets import UNPORTED, conductors, space
from .primitive import Port, Primitive, device_lines
from .ring import limits as ring_limits

TURNS = {0: 0, 90: 1, 180: 2, 270: 3}
SIDE_OF = {0: "east", 90: "north", 180: "west", 270: "south"}
WIDTH_RULES = {"Metal1": "M1_a", "TopMetal1": "TM1_a"}     # Mn_a for Metal2 to Metal5
CUT_LAYERS = ("Cont", "Via1", "Via2", "Via3", "Via4")


# PLACEMENT

@dataclass
class Instance:
    """A child as its parent placed it: the transformation and the parent's net for each child net."""

    name: str
    child: Primitive
    trans: pya.Trans
    nets: dict
    cell: pya.Cell              # the child's cell in the parent's layout
    abut: list = field(default_factory=list)
    prefix: bool = True         # device names prefixed with the instance name
    own: dict = None            # the child's keep-out on its own sides, once measured
    found: object = None        # the child's conductors by net as the parent sees them, once found

    def device(self, name):
        """A child's device name as the parent's netlist writes it."""
        return f"{self.name}_{name}" if self.prefix else name

    def path(self, name):
        """A child's device as an instance path of the parent's schematic."""
        inner = self.child.paths.get(name, name)
        return f"{self.name}/{inner}" if self.prefix else inner

    def net(self, net):
        """The parent's net for one net of the child; nets that are not terminals stay inside the child."""
        if net in self.nets:
            return self.nets[net]
        return f"{self.name}_{net}"

    def box(self, area):
        """A box of the child in um as the parent sees it."""
        found = self.trans * pya.Box(*(um(value) for value in area))
        return tuple(round(value * pdk.DBU, 4) for value in (found.left, found.bottom, found.right, found.top))

    def point(self, x, y):
        found = self.trans * pya.Point(um(x), um(y))
        return round(found.x * pdk.DBU, 4), round(found.y * pdk.DBU, 4)

    def turn(self, orientation):
        """A direction of the child in degrees as the parent sees it."""
        angle = -orientation if self.trans.is_mirror() else orientation
        return (angle + 90 * self.trans.angle) % 360

    def axis(self, vector):
        found = self.trans * pya.Vector(*vector)
        return [int(found.x), int(found.y)]

    @property
    def bbox(self):
        return self.box(bbox_um(self.child.cell))

    @property
    def ports(self):
        return [self.moved(found) for found in self.child.ports]

    def port(self, name):
        """One port of the child as the parent sees it, named after the child's port and on the parent's net."""
        return self.moved(self.child.port(name))

    def ports_on(self, net):
        """Every port of the child on one of the parent's nets."""
        return [found for found in self.ports if found.net == net]

    def moved(self, found):
        return Port(found.name, self.net(found.net), found.layer, self.point(*found.centre), found.width,
                    self.turn(found.orientation), self.box(found.area))

    def keepout(self):
        """The child's keep-out on each side of the parent (east, north, west, south)."""
        if self.own is None:
            self.own = self.child_keepout()
        own = self.own
        sides = {}
        for degrees, side in SIDE_OF.items():
            sides[SIDE_OF[self.turn(degrees)]] = own[side]
        return sides

    def child_keepout(self):
        try:
            return keepout(self.child.layout, self.child.cell)
        except KeepoutError as error:
            raise BadArgument("place", f"{self.name}: {error}") from None


class Composite:
    """A cell built from placed primitives, wires and via stacks, which gives a Primitive with build().

    Children keep their own cells. Each child is placed with a move, a rotation by a multiple of 90
    degrees and an optional mirror about the x axis (applied first), and its nets are mapped onto the
    parent's. `vss` is the parent's substrate net, the only net a child's ptap body may go to.
    """

    def __init__(self, name, vss="vss", layout=None):
        self.name = arguments.name(name)
        self.vss = arguments.net("--vss", vss, "vss") or "vss"
        self.layout = layout or pdk.new_layout()
        if self.layout.cell(name) is not None:
            raise BadArgument("--name", f"'{name}' is already a cell of the layout; allowed: a new name")
        self.cell = self.layout.create_cell(name)
        self.canvas = Canvas(self.layout, self.cell)
        self.instances = []
        self.pins = {}
        self.exported = []
        self.copies = {}
        self.found = {}         # id of a child: (child, its conductors in its own coordinates)
        self.routes = {}        # (layer, net): pya.Region of what the parent drew
        self.landings = {}      # cut layer: [area], drawn by cuts() when the cell is built

    # CHILDREN

    def place(self, child, name, at=(0.0, 0.0), rotation=0, mirror=False, nets=None, abut=False, prefix=True):
        """Place a child; its origin goes to `at` after the mirror and the rotation.

        `nets` maps child terminals to the parent's nets (by default each keeps its name). A child whose
        keep-out reaches another child is refused, unless `abut` is set and the two are tap rings of one
        kind and net that share exactly one side. Without `prefix` the child's device names are kept, for
        a layout script whose children take their names from one flat schematic. Lines of one name from
        several children must then agree in all but m, and are merged as LVS merges parallel units.
        """
        if not isinstance(child, Primitive):
            raise BadArgument("place", f"'{child!r}' is not a primitive; allowed: a Primitive such as prims.pair()")
        if not isinstance(name, str) or not arguments.INSTANCE.fullmatch(name):
            raise BadArgument("place", f"'{name}' is not an instance name; allowed: X, then letters, digits and _")
        if any(placed.name == name for placed in self.instances):
            raise BadArgument("place", f"'{name}' is already placed in {self.name}; allowed: a new instance name")
        if child.cell.cell_index() == self.cell.cell_index() and child.layout is self.layout or (
                child.layout is self.layout and self.cell.cell_index() in child.cell.called_cells()):
            raise BadArgument("place", f"{child.name} is {self.name} or holds it; a cell can't be placed into itself")
        turns = quarter_turns(rotation)
        if not isinstance(mirror, bool):
            raise BadArgument("--mirror", f"'{mirror}' is not a switch; allowed: True or False")
        try:
            x, y = (float(value) for value in at)
        except (TypeError, ValueError):
            raise BadArgument("at", f"'{at}' is not a point; allowed: (x, y) in um") from None
        if snap(x) != round(x, 6) or snap(y) != round(y, 6):
            raise BadArgument("at", f"'{at}' is off the 5 nm grid; allowed: multiples of 0.005 um")
        mapping = self.mapping(child, nets or {})

        trans = pya.Trans(turns, mirror, um(x), um(y))
        if not isinstance(prefix, bool):
            raise BadArgument("--prefix", f"'{prefix}' is not a switch; allowed: True or False")
        placed = Instance(name, child, trans, mapping, None, prefix=prefix)
        self.check_bodies(placed)
        abutted = [other for other in self.instances if self.check_keepouts(other, placed, abut)]
        placed.cell = self.copy(child)
        for other in abutted:
            other.abut.append(placed.name)
            placed.abut.append(other.name)
        self.cell.insert(pya.CellInstArray(placed.cell.cell_index(), trans))
        self.instances.append(placed)
        for net, places in child.pins.items():
            self.pins.setdefault(placed.net(net), []).extend((metal, placed.box(area)) for metal, area in places)
        return placed

    def beside(self, other, child, side="east", rotation=0, mirror=False, gap=0.0, abut=False):
        """Where to place a child so that it lies on one side of another at their keep-out, or abutted.

        The child's box is aligned with the other's bottom edge (east or west) or left edge (north or
        south). With `abut` the child's tap ring is laid over one side of the other's ring instead.
        """
        if side not in ("east", "west", "north", "south"):
            raise BadArgument("--side", f"'{side}' is not a side; allowed: east, west, north or south")
        trial = Instance("Xtrial", child, pya.Trans(quarter_turns(rotation), bool(mirror), 0, 0), {}, child.cell)
        facing = {"east": "west", "west": "east", "north": "south", "south": "north"}[side]
        if abut:
            if other.child.loop is None or child.loop is None:
                raise BadArgument("abut", f"{other.name} or {child.name} has no tap ring outside; allowed: two"
                                          " ringed children")
            near, far = other.box(other.child.loop["outer"]), trial.box(child.loop["outer"])
            width = other.child.loop["width"]
            space = -width
        else:
            near, far = other.bbox, trial.bbox
            space = max(other.keepout()[side], trial.keepout()[facing], gap)
        if side in ("east", "west"):
            x = near[2] + space - far[0] if side == "east" else near[0] - space - far[2]
            y = near[1] - far[1]
        else:
            y = near[3] + space - far[1] if side == "north" else near[1] - space - far[3]
            x = near[0] - far[0]
        return snap(x), snap(y)

    def mapping(self, child, nets):
        if not isinstance(nets, dict):
            raise BadArgument("nets", f"'{nets}' is not a mapping; allowed: a dict of child net to parent net")
        unknown = sorted(set(nets) - set(child.terminals))
        if unknown:
            raise BadArgument("nets", f"'{unknown[0]}' is not a terminal of {child.name}; allowed:"
                                      f" {', '.join(child.terminals)}")
        for net in nets.values():
            arguments.net("nets", net, "tail")
        return {net: nets.get(net, net) for net in child.terminals}

    def check_bodies(self, placed):
        for body in placed.child.bodies:
            parent = placed.net(body["net"])
            if body["kind"] == "ptap" and parent != self.vss:
                raise BadArgument("nets", f"the substrate net {body['net']} of {placed.name} goes to {parent};"
                                          f" allowed: the parent's vss ({self.vss})")
            if body["kind"] == "ntap" and parent == self.vss:
                raise BadArgument("nets", f"the n-well net {body['net']} of {placed.name} goes to the parent's"
                                          f" vss; allowed: a well net other than {self.vss}")

    def check_keepouts(self, other, placed, abut):
        first, second = other.bbox, placed.bbox
        for near, far in ((other, placed), (placed, other)):
            reach = grown(near.bbox, near.keepout())
            box = far.bbox
            if overlap(reach, box):
                refused = self.abutment_refused(other, placed) if abut else None
                if abut and refused is None:
                    return True
                depth = min(reach[2] - box[0], box[2] - reach[0], reach[3] - box[1], box[3] - reach[1])
                why = f" (no abutment: {refused})" if refused else ""
                raise BadArgument("place", f"the keep-out of {near.name} ({near.child.name}) reaches {depth:.3f} um"
                                           f" into {far.name} ({far.child.name}){why}; allowed: boxes"
                                           f" {gap_needed(first, second, other.keepout(), placed.keepout())}")
        return False

    def abutment_refused(self, first, second):
        """Why two children can't share a ring side, or None where they can."""
        loops = [placed.child.loop for placed in (first, second)]
        if None in loops:
            return "both must be tap rings"
        if loops[0]["kind"] != loops[1]["kind"] or loops[0]["width"] != loops[1]["width"]:
            return "the rings differ in kind or width"
        if first.net(loops[0]["net"]) != second.net(loops[1]["net"]):
            return "the rings are on different nets"
        return None if self.abutted(first, second, loops) else "the rings do not overlap in exactly one side"

    def abutted(self, first, second, loops):
        """Whether two tap rings of one kind, width and net overlap in exactly one side, and nothing else does."""
        outer = [placed.box(loop["outer"]) for placed, loop in zip((first, second), loops)]
        width = loops[0]["width"]
        shared = (max(outer[0][0], outer[1][0]), max(outer[0][1], outer[1][1]),
                  min(outer[0][2], outer[1][2]), min(outer[0][3], outer[1][3]))
        along_x = abs(shared[2] - shared[0] - width) < 1e-6 and outer[0][1] == outer[1][1] and outer[0][3] == outer[1][3]
        along_y = abs(shared[3] - shared[1] - width) < 1e-6 and outer[0][0] == outer[1][0] and outer[0][2] == outer[1][2]
        if not (along_x or along_y):
            return False
        # Only the rings may meet. Every other shape of each child must keep its keep-out from the other's ring.
        # A ring's implant (ptap) or n-well (ntap) reaches past its outer edge as far as the other ring's
        # reaches inside its inner edge, so the core is taken that much smaller.
        margin = ring_limits()["implant" if loops[0]["kind"] == "ptap" else "well"]
        for near, far, box in ((first, second, outer[1]), (second, first, outer[0])):
            inside = near.bbox
            core = (box[0] + width + margin, box[1] + width + margin, box[2] - width - margin,
                    box[3] - width - margin)
            if overlap(inside, core):
                return False
        return self.cuts_agree(first, second, shared)

    def cuts_agree(self, first, second, shared):
        """Whether the contacts and vias of both rings in the shared side coincide or keep their spacing."""
        strip = pya.Region(pya.Box(*(um(value) for value in shared)))
        for layer in CUT_LAYERS:
            rules = cut_rules(layer)
            found = pya.Region()
            for placed in (first, second):
                index = placed.child.layout.find_layer(*pdk.layer(f"{layer}.drawing"))
                if index is not None:
                    found += pya.Region(placed.child.cell.begin_shapes_rec(index)).transformed(placed.trans)
            found = (found & strip.sized(um(rules.space))).merged()
            size = um(rules.size)
            if any(not polygon.is_box() or polygon.bbox().width() != size or polygon.bbox().height() != size
                   for polygon in found.each()):
                return False
            if not found.space_check(um(rules.space)).is_empty():
                return False
        return True

    def copy(self, child):
        """The child's cell in the parent's layout, copied once with its tree where it was drawn apart."""
        if child.layout is self.layout:
            return child.cell
        key = id(child)
        if key in self.copies:
            return self.copies[key][1]
        tree = set(child.cell.called_cells()) | {child.cell.cell_index()}
        mapped = {}
        for index in child.layout.each_cell_bottom_up():
            if index in tree:
                mapped[index] = self.copy_cell(child, child.layout.cell(index), mapped)
        self.copies[key] = (child, self.layout.cell(mapped[child.cell.cell_index()]))
        return self.copies[key][1]

    def copy_cell(self, child, source, mapped):
        if source.is_pcell_variant():
            declaration = source.pcell_declaration()
            made = self.layout.create_cell(declaration.name(), pdk.LIBRARY, source.pcell_parameters_by_name())
            if made is None:
                raise pdk.KitError(f"the kit has no PCell {declaration.name()}")
            return made.cell_index()
        name = source.name if source.cell_index() != child.cell.cell_index() else child.name
        existing = self.layout.cell(name)
        if existing is not None:
            raise BadArgument("place", f"{child.name} holds a cell named {name}, which {self.name} already holds;"
                                       " allowed: children whose own cells have distinct names")
        made = self.layout.create_cell(name)
        made.copy_shapes(source)
        for instance in source.each_inst():
            array = instance.cell_inst
            made.insert(pya.CellInstArray(mapped[array.cell_index], array.trans, array.a, array.b, array.na, array.nb)
                        if array.is_regular_array() else pya.CellInstArray(mapped[array.cell_index], array.trans))
        return made.cell_index()

    # WIRING

    def rect(self, layer, x1, y1, x2, y2):
        self.canvas.rect(layer, snap(x1), snap(y1), snap(x2), snap(y2))

    def via(self, lower, upper, x1, y1, x2, y2, net):
        """A via stack of one net from one metal to another over a box, refused where it meets another net."""
        arguments.net("via", net, "vss")
        route = Route(self, "via", net)
        route.stack(lower, upper, (x1, y1, x2, y2))
        route.draw()

    def wire(self, start, end, layer=None, width=None):
        """Join two ports of one net with a straight or an L-shaped wire, and via stacks where layers differ.

        The wire leaves `start` the way it faces and turns once towards `end`. Its width is the one given,
        or the least that the layer and any via stack allow. A port face narrower than the wire is met by a
        neck of the face's width, so that the full width keeps the layer's spacing from the port's neighbours.
        """
        for port in (start, end):
            if not isinstance(port, Port):
                raise BadArgument("wire", f"'{port!r}' is not a port; allowed: a port such as instance.port('out')")
        if start.net != end.net:
            raise BadArgument("wire", f"{start.name} is on {start.net} and {end.name} on {end.net}; allowed: two ports"
                                      " of one net")
        layer = layer or start.layer
        width = route_width("--width", layer, [start.layer, end.layer], width)
        route = Route(self, "wire", start.net)
        (x1, y1), (x2, y2) = start.centre, end.centre
        corner = (x2, y1) if start.orientation in (0, 180) else (x1, y2)
        points = [(x1, y1)] + ([corner] if corner not in ((x1, y1), (x2, y2)) else []) + [(x2, y2)]
        if len(points) == 2 and points[0] == points[1]:
            points = points[:1]
        beyond = (points[1], points[-2]) if len(points) > 1 else (None, None)
        points[0] = route.approach(start, width, layer, beyond[0])
        points[-1] = route.approach(end, width, layer, beyond[1])
        for number, (a, b) in enumerate(zip(points, points[1:])):
            bent = (number > 0, number < len(points) - 2)
            route.segment(layer, a, b, width, bent)
        route.draw()

    def bus(self, ports, at, layer="Metal4", width=None, span=None, pin=True):
        """A straight trunk at x = at (ports facing east or west) or y = at (north or south) that joins ports.

        Each port runs on its own layer to the far edge of the trunk in a branch of the bus's width, which
        is the one given or the least that the layers and via stacks allow. Branches whose landings on the
        trunk meet or lie closer than the layers' spacing share one via stack. With `pin` the trunk becomes
        the first pin of the net.
        """
        ports = list(ports)
        if not ports:
            raise BadArgument("bus", "no ports given; allowed: one or more ports of one net")
        for port in ports:
            if not isinstance(port, Port):
                raise BadArgument("bus", f"'{port!r}' is not a port; allowed: a port such as instance.port('out')")
        nets = {port.net for port in ports}
        if len(nets) != 1:
            raise BadArgument("bus", f"the ports are on {', '.join(sorted(nets))}; allowed: ports of one net")
        facing = {port.orientation in (0, 180) for port in ports}
        if len(facing) != 1:
            raise BadArgument("bus", "the ports face along both axes; allowed: all east or west, or all north or"
                                     " south")
        across = facing.pop()
        net = nets.pop()
        width = route_width("--width", layer, [port.layer for port in ports], width)
        route = Route(self, "bus", net)
        landings = []
        for port in ports:
            centre = port.centre[1] if across else port.centre[0]
            target = (at + width / 2, centre) if across else (centre, at + width / 2)
            start = route.approach(port, width, port.layer, target)
            route.segment(port.layer, start, target, width, (False, True))
            level = METALS.index(port.layer)
            landings.append((centre - width / 2, centre + width / 2, (level, level)))
        gap = max(space(metal) for port in ports for metal in via_path(port.layer, layer))
        merged = joined(landings, gap, lambda first, second: (min(first[0], second[0]), max(first[1], second[1])))
        for low, high, (lowest, highest) in merged:
            area = (at, low, at + width, high) if across else (low, at, high, at + width)
            trunk = METALS.index(layer)
            route.stack(METALS[min(lowest, trunk)], METALS[max(highest, trunk)], area)
        low, high = merged[0][0], merged[-1][1]
        if span is not None:
            low, high = min(low, span[0]), max(high, span[1])
        trunk = tuple(snap(value) for value in ((at, low, at + width, high) if across else (low, at, high, at + width)))
        route.add(layer, trunk)
        route.draw()
        if pin:
            self.pins[net] = [(layer, trunk)] + self.pins.get(net, [])
        return trunk

    def conductors(self, placed):
        """A placed child's metals and cuts by net, in the parent's coordinates."""
        if placed.found is None:
            key = id(placed.child)
            if key not in self.found:
                child = placed.child
                try:
                    self.found[key] = (child, conductors(child.layout, child.cell, child.pins))
                except ValueError as error:
                    raise BadArgument("place", f"{placed.name} ({child.name}): {error}; allowed: pins on their"
                                               " metal") from None
            placed.found = self.found[key][1].transformed(placed.trans)
        return placed.found

    def refuse_meeting(self, call, net, layer, area):
        """BadArgument where a shape of net would overlap a shape of another net, or come within its spacing."""
        gap = space(layer)
        for placed in self.instances:
            found = self.conductors(placed)
            pieces = found.meeting(layer, area, gap)
            if pieces.is_empty():
                continue
            same = pya.Region()
            for child_net, regions in found.nets.items():
                if placed.net(child_net) == net:
                    same += regions[layer]
            other = pieces - same
            if other.is_empty():
                continue
            names = [name if name == UNPORTED else placed.net(name) for name in found.nets_of(layer, other)]
            names = [name for name in names if name != net] or [UNPORTED]
            centre = other.bbox().center()
            raise BadArgument(call, f"the {net} {call} on {layer} meets {names[0]} of {placed.name}"
                                    f" ({placed.child.name}) at ({centre.x * pdk.DBU:g}, {centre.y * pdk.DBU:g});"
                                    f" allowed: routes {gap:g} um or more from other nets")
        reach = pya.Region(box(*area)).sized(max(um(gap) - 1, 0))
        for (drawn, other), region in self.routes.items():
            if drawn == layer and other != net and not region.interacting(reach).is_empty():
                centre = (region.interacting(reach)).bbox().center()
                raise BadArgument(call, f"the {net} {call} on {layer} meets the {other} route of {self.name} at"
                                        f" ({centre.x * pdk.DBU:g}, {centre.y * pdk.DBU:g}); allowed: routes"
                                        f" {gap:g} um or more from other nets")

    def cuts(self):
        """Draw every cut that routes asked for, once.

        Landings that meet or lie closer than the cut spacing share one lattice, so their cuts coincide or
        keep the spacing, and a cut that a child already holds is not drawn again. A landing that the shared
        lattice misses gets a lattice of its own, clear of the cuts around it.
        """
        for layer, areas in self.landings.items():
            rules = cut_rules(layer)
            children = pya.Region()
            for placed in self.instances:
                children += self.conductors(placed).layers[layer]
            wanted = pya.Region()
            for area in areas:
                wanted.insert(box(*area))
            drawn = pya.Region()
            for cluster in wanted.sized(um(rules.space) // 2).merged().each():
                drawn += lattice(wanted & pya.Region(cluster), rules, children + drawn)
            for area in areas:
                landing = pya.Region(box(*area))
                if (drawn + children).inside(landing).is_empty():
                    drawn += lattice(landing, rules, children + drawn)
                if (drawn + children).inside(landing).is_empty():
                    raise BadArgument("via", f"no {layer} cut fits the landing at {area} clear of the cuts around it;"
                                             f" allowed: landings of {rules.size + 2 * rules.enclosure:g} um or more"
                                             " that keep the cut spacing from other cuts")
            shapes = self.cell.shapes(self.canvas.index(f"{layer}.drawing"))
            for cut in drawn.each():
                shapes.insert(cut.bbox())
        self.landings = {}

    def export(self, port, name=None):
        """Make a child's port a port of the parent; its net becomes a terminal."""
        if not isinstance(port, Port):
            raise BadArgument("export", f"'{port!r}' is not a port; allowed: a port such as instance.port('out')")
        name = name or port.net
        if any(found.name == name for found in self.exported):
            raise BadArgument("export", f"'{name}' is already a port of {self.name}; allowed: a new port name")
        self.exported.append(Port(name, port.net, port.layer, port.centre, port.width, port.orientation, port.area))

    # THE CELL

    def build(self, terminals=None):
        """The composed Primitive: children's devices under instance-prefixed names on the parent's nets."""
        if not self.instances:
            raise BadArgument("place", f"{self.name} holds no child; allowed: a cell with placed primitives")
        self.cuts()
        lines, units, groups, guard, bodies, paths = {}, {}, [], [], [], {}
        for placed in self.instances:
            for line in placed.child.devices:
                words = line.split()
                facts = device_lines([line]).get(words[0])
                if facts is None:
                    raise BadArgument("place", f"{placed.name}: can't read the netlist line '{line}'")
                name = placed.device(words[0])
                params = {key: value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
                entry = ([placed.net(net) for net in facts["nets"]], facts["model"], params)
                if name in lines:
                    merge(lines, name, entry)
                else:
                    lines[name] = entry
                paths[name] = placed.path(words[0])
            for device, areas in placed.child.units.items():
                units.setdefault(placed.device(device), []).extend(placed.box(area) for area in areas)
            for group in placed.child.groups:
                moved = dict(group, devices=[placed.device(member) if isinstance(member, str)
                                             else [placed.device(device) for device in member]
                                             for member in group["devices"]])
                if "axis" in group:
                    moved["axis"] = placed.axis(group["axis"])
                if moved not in groups:
                    groups.append(moved)
            for entry in placed.child.guard:
                guard.append({"kind": entry["kind"], "net": placed.net(entry["net"]),
                              "devices": [placed.device(device) for device in entry["devices"]]})
            for body in placed.child.bodies:
                mapped = {"kind": body["kind"], "net": placed.net(body["net"])}
                if mapped not in bodies:
                    bodies.append(mapped)
        devices = [" ".join([name, *nets, model, *(f"{key}={value}" for key, value in params.items())])
                   for name, (nets, model, params) in lines.items()]
        paths = {name: path for name, path in paths.items() if path != name}
        if terminals is None:
            terminals = list(dict.fromkeys(port.net for port in self.exported))
            for body in bodies:
                if body["net"] not in terminals:
                    terminals.append(body["net"])
        for net in terminals:
            arguments.net("terminals", net, "vss")
        missing = [net for net in terminals if net not in self.pins]
        if missing:
            raise BadArgument("terminals", f"'{missing[0]}' has no pin in {self.name}; allowed: nets of placed"
                                           " children")
        return Primitive(name=self.name, layout=self.layout, cell=self.cell, terminals=terminals, devices=devices,
                         pins={net: list(places) for net, places in self.pins.items()}, units=units, groups=groups,
                         guard=guard, bodies=bodies, paths=paths, exported=list(self.exported) or None)


class Route:
    """The shapes of one net that a wiring call draws, checked against every other net before any is drawn."""

    def __init__(self, parent, call, net):
        self.parent = parent
        self.call = call
        self.net = net
        self.shapes = []        # (metal, area)
        self.cuts = []          # (cut layer, area where its array goes)

    def add(self, layer, area):
        x1, y1, x2, y2 = area
        self.shapes.append((layer, (snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))))

    def segment(self, layer, start, end, width, turned):
        """A straight piece, extended by half its width at each end that turns into another piece."""
        if start == end:
            return
        half = width / 2
        (ax, ay), (bx, by) = start, end
        if ay == by:
            sign = 1 if bx > ax else -1
            self.add(layer, (ax - sign * half * turned[0], ay - half, bx + sign * half * turned[1], ay + half))
        elif ax == bx:
            sign = 1 if by > ay else -1
            self.add(layer, (ax - half, ay - sign * half * turned[0], ax + half, by + sign * half * turned[1]))
        else:
            raise BadArgument(self.call, f"the {self.net} route from {start} to {end} is not straight; allowed:"
                                         " pieces along x or y")

    def stack(self, lower, upper, area):
        """Pads on every metal from lower to upper, and the area of each cut array between them."""
        path = via_path(lower, upper)
        for metal in path:
            self.add(metal, area)
        x1, x2 = sorted(snap(value) for value in area[0::2])
        y1, y2 = sorted(snap(value) for value in area[1::2])
        for below, above in zip(path, path[1:]):
            cut = VIAS[(below, above)]
            rules = cut_rules(cut)
            inset = rules.enclosure
            room = min(x2 - x1, y2 - y1) - 2 * inset
            if room < rules.size - 1e-9:
                raise BadArgument(self.call, f"the {self.net} landing at ({(x1 + x2) / 2:g}, {(y1 + y2) / 2:g}) is"
                                             f" {min(x2 - x1, y2 - y1):g} um wide, too narrow for a {cut} cut;"
                                             f" allowed: {rules.size + 2 * inset:g} um or more")
            self.cuts.append((cut, (x1 + inset, y1 + inset, x2 - inset, y2 - inset)))

    def approach(self, port, width, layer, toward):
        """Meet a port with a route of this width on layer, and give the point where the full width starts.

        A landing of the route's width, at most the face's, reaches into the port's metal. Where the face
        is narrower than the route and the route leaves along the port's normal, a neck of the face's width
        runs out the layer's spacing first.
        """
        x1, y1, x2, y2 = port.area
        x, y = port.centre
        along_x = port.orientation in (0, 180)
        outward = 1 if port.orientation in (0, 90) else -1
        across = min(width, port.width)
        depth = min(width, x2 - x1 if along_x else y2 - y1)
        inside = ((x - outward * depth, y - across / 2, x, y + across / 2) if along_x
                  else (x - across / 2, y - outward * depth, x + across / 2, y))
        if port.layer == layer:
            self.add(layer, inside)
        else:
            self.stack(port.layer, layer, inside)
        if toward is None or port.width >= width - 1e-9:
            return port.centre
        ahead = (toward[0] - x) * outward if along_x else (toward[1] - y) * outward
        if (toward[1] != y if along_x else toward[0] != x) or ahead <= 0:
            return port.centre
        reach = min(space(layer), ahead)
        start = (x + outward * reach, y) if along_x else (x, y + outward * reach)
        half = port.width / 2
        self.add(layer, (x, y - half, start[0], y + half) if along_x else (x - half, y, x + half, start[1]))
        return start

    def close(self):
        """Fill every gap between the route's own shapes that is narrower than the layer's spacing."""
        for layer in sorted({layer for layer, _ in self.shapes}):
            region = pya.Region()
            for drawn, area in self.shapes:
                if drawn == layer:
                    region.insert(box(*area))
            region.merge()
            half = (um(space(layer)) - 1) // 2
            gaps = region.sized(half).sized(-half) - region
            for piece in gaps.decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids).each():
                fill = piece.bbox()
                self.shapes.append((layer, tuple(round(value * pdk.DBU, 6) for value in (fill.left, fill.bottom,
                                                                                        fill.right, fill.top))))

    def draw(self):
        self.close()
        for layer, area in self.shapes + self.cuts:
            self.parent.refuse_meeting(self.call, self.net, layer, area)
        for layer, area in self.shapes:
            self.parent.rect(layer, *area)
            self.parent.routes.setdefault((layer, self.net), pya.Region()).insert(box(*area))
        for layer, area in self.cuts:
            self.parent.landings.setdefault(layer, []).append(area)
            self.parent.routes.setdefault((layer, self.net), pya.Region()).insert(box(*area))


def route_width(argument, layer, layers, width):
    """A route's width: the one given, or the least that its layer, the ports' layers and the via stacks allow."""
    least = max(pdk.rule(WIDTH_RULES.get(metal, "Mn_a")) for metal in {layer, *layers} if metal in METALS)
    for metal in layers:
        path = via_path(metal, layer)
        for below, above in zip(path, path[1:]):
            rules = cut_rules(VIAS[(below, above)])
            least = max(least, rules.size + 2 * rules.enclosure)
    least = ceiling(least)
    if width is None:
        return least
    if isinstance(width, bool) or not isinstance(width, (int, float)) or not width >= least - 1e-9:
        raise BadArgument(argument, f"'{width}' is narrower than {layer} and its via stacks allow; allowed:"
                                    f" {least:g} um or more")
    return snap(width)


def lattice(within, rules, avoid):
    """Cuts of one array centred on a region's box, each inside the region and the cut spacing from avoid."""
    found = within.bbox()
    size, pitch = um(rules.size), um(rules.size + rules.space)
    columns = max((found.width() + pitch - size) // pitch, 0)
    rows = max((found.height() + pitch - size) // pitch, 0)
    left = um(snap(found.center().x * pdk.DBU - ((columns - 1) * pitch + size) * pdk.DBU / 2))
    bottom = um(snap(found.center().y * pdk.DBU - ((rows - 1) * pitch + size) * pdk.DBU / 2))
    cuts = pya.Region()
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            cut = pya.Region(pya.Box(x, y, x + size, y + size))
            if (cut - within).is_empty() and avoid.interacting(cut.sized(um(rules.space) - 1)).is_empty():
                cuts += cut
    return cuts


def merge(lines, name, entry):
    """Add the units of a line to another line of the same device, which must agree in all but m."""
    nets, model, params = lines[name]
    others = {key: value for key, value in params.items() if key.lower() != "m"}
    given = {key: value for key, value in entry[2].items() if key.lower() != "m"}
    if (nets, model, others) != (entry[0], entry[1], given):
        raise BadArgument("place", f"two children write {name} differently; allowed: lines of one name that"
                                   " differ only in m")
    count = sum(int(each.get("m", each.get("M", "1"))) for each in (params, entry[2]))
    key = next((key for key in params if key.lower() == "m"), "m")
    lines[name] = (nets, model, {**params, key: str(count)})


# GEOMETRY

def quarter_turns(rotation):
    """A rotation in degrees as KLayout's count of quarter turns, or BadArgument."""
    if isinstance(rotation, bool) or not isinstance(rotation, int) or rotation % 360 not in TURNS:
        raise BadArgument("--rotation", f"'{rotation}' is not a turn; allowed: 0, 90, 180 or 270 degrees")
    return TURNS[rotation % 360]


def grown(area, sides):
    return (area[0] - sides["west"], area[1] - sides["south"], area[2] + sides["east"], area[3] + sides["north"])


def overlap(first, second):
    """Whether two boxes share area; boxes that touch do not."""
    return (min(first[2], second[2]) - max(first[0], second[0]) > 1e-6
            and min(first[3], second[3]) - max(first[1], second[1]) > 1e-6)


def gap_needed(first, second, near, far):
    """The spacing the two boxes need along the axis where they overlap least, as words."""
    along_x = min(first[2], second[2]) - max(first[0], second[0])
    along_y = min(first[3], second[3]) - max(first[1], second[1])
    if along_x <= along_y:
        left_first = first[0] + first[2] <= second[0] + second[2]
        need = max(near["east"], far["west"]) if left_first else max(near["west"], far["east"])
        return f"{need:g} um apart in x"
    below_first = first[1] + first[3] <= second[1] + second[3]
    need = max(near["north"], far["south"]) if below_first else max(near["south"], far["north"])
    return f"{need:g} um apart in y"


def via_path(lower, upper):
    """The metals from one layer to another, or BadArgument where no via stack joins them."""
    if lower not in METALS or upper not in METALS:
        raise BadArgument("wire", f"no via stack joins {lower} and {upper}; allowed: {', '.join(METALS)}")
    start, stop = sorted((METALS.index(lower), METALS.index(upper)))
    return METALS[start:stop + 1]


__all__ = ["Composite", "Instance"]
