import json
import os
import re
import shutil
import string
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import pya

from .. import pdk
from . import arguments
from .draw import Canvas, bbox_um, box
from .errors import BadArgument, NotWritten

AUTOMATIC_SUFFIX = re.compile(r"\$\d+$")     # KLayout's way of making a clashing cell name unique


class CellNameError(ValueError):
    pass


@dataclass(frozen=True)
class Port:
    """Where a net can be wired from outside: the face of a pin's metal on the side it looks out of.

    `centre` is the middle of the face, `width` its length, `orientation` the way it faces (0 east, 90
    north, 180 west, 270 south) and `area` the pin's metal (x1, y1, x2, y2) behind it, all in um.
    """

    name: str
    net: str
    layer: str
    centre: tuple
    width: float
    orientation: int
    area: tuple


def ports_of(pins, edges):
    """A port for every pin, facing the side of the cell's bounding box that the pin lies nearest.

    The first pin of a net gives the port named after the net, further pins NET:2, NET:3 and so on. On a
    tie the side is taken in the order east, west, north, south, because tracks run to the right.
    """
    found = []
    for net, places in pins.items():
        for number, (metal, area) in enumerate(places, 1):
            x1, y1, x2, y2 = area
            gaps = {0: edges[2] - x2, 180: x1 - edges[0], 90: edges[3] - y2, 270: y1 - edges[1]}
            facing = min((0, 180, 90, 270), key=lambda side: (round(gaps[side], 6), (0, 180, 90, 270).index(side)))
            centre = {0: (x2, (y1 + y2) / 2), 180: (x1, (y1 + y2) / 2), 90: ((x1 + x2) / 2, y2),
                      270: ((x1 + x2) / 2, y1)}[facing]
            width = y2 - y1 if facing in (0, 180) else x2 - x1
            found.append(Port(net if number == 1 else f"{net}:{number}", net, metal,
                              tuple(round(value, 4) for value in centre), round(width, 4), facing, tuple(area)))
    return found


def device_lines(lines):
    """Name, terminal nets and model of every device line of a netlist body."""
    found = {}
    for line in lines:
        words = line.split()
        plain = [word for word in words[1:] if "=" not in word]
        if not words or len(plain) < 2:
            continue
        found[words[0]] = {"nets": plain[:-1], "model": plain[-1]}
    return found


@dataclass
class Primitive:
    """A drawn cell with its netlist and the facts that the layout checks read."""

    name: str
    layout: pya.Layout
    cell: pya.Cell
    terminals: list
    devices: list                                # netlist lines, one per device as LVS merges it
    pins: dict = field(default_factory=dict)     # net: [(metal, (x1, y1, x2, y2))] in um
    units: dict = field(default_factory=dict)    # device: [footprint (x1, y1, x2, y2)] in um
    groups: list = field(default_factory=list)   # matched groups for the centroid check
    guard: list = field(default_factory=list)    # rings that must enclose named devices
    part: str = None                             # what a parent must add, for a cell that is not complete
    bodies: list = field(default_factory=list)   # {"kind": "ptap" or "ntap", "net": ...}: substrate and well nets
    paths: dict = field(default_factory=dict)    # device: its instance path in the schematic, where not its name
    loop: dict = None                            # the tap ring that is the cell's outermost part, for abutment
    exported: list = None                        # the ports a parent chose; None gives one port per pin

    @property
    def ports(self):
        """The cell's ports: those a parent exported, or one for every pin."""
        if self.exported is not None:
            return list(self.exported)
        return ports_of(self.pins, bbox_um(self.cell))

    def port(self, name):
        """One port by name, or BadArgument naming the ports there are."""
        for found in self.ports:
            if found.name == name:
                return found
        names = [found.name for found in self.ports]
        raise BadArgument("port", f"'{name}' is not a port of {self.name}; allowed: {', '.join(names) or 'none'}")

    def netlist(self):
        lines = [f".subckt {self.name} {' '.join(self.terminals)}", *self.devices, f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def metadata(self):
        meta = {
            "name": self.name,
            "kit": pdk.KIT,
            "terminals": self.terminals,
            "pins": {net: [[metal, rounded(area)] for metal, area in places] for net, places in self.pins.items()},
            "units": {device: [rounded(area) for area in areas] for device, areas in self.units.items()},
            "groups": self.groups,
            "guard": self.guard,
        }
        if self.part is not None:
            meta["part"] = self.part
        meta["bodies"] = self.bodies
        meta["devices"] = {device: {"path": self.paths.get(device, device), **facts}
                           for device, facts in device_lines(self.devices).items()}
        return meta

    def add_body(self, kind, net):
        """State that net is a substrate (ptap) or n-well (ntap) net of this cell, apart from its source rails."""
        entry = {"kind": kind, "net": net}
        if entry not in self.bodies:
            self.bodies.append(entry)

    def require_guard(self, kind, net, devices=None):
        """State that a tap ring of this kind must enclose these devices (all of them by default)."""
        entry = {"kind": kind, "net": net, "devices": sorted(self.units) if devices is None else list(devices)}
        if entry not in self.guard:
            self.guard.append(entry)

    def label(self, layout, cell):
        """A label for each terminal, on the metal behind the net's first port."""
        canvas = Canvas(layout, cell)
        ports = self.ports
        for net in self.terminals:
            for found in [found for found in ports if found.net == net][:1]:
                x1, y1, x2, y2 = found.area
                canvas.rect(f"{found.layer}.pin", x1, y1, x2, y2)
                canvas.text(f"{found.layer}.text", net, round((x1 + x2) / 2, 3), round((y1 + y2) / 2, 3))

    def write(self, folder):
        """Write NAME.gds, NAME.spice and NAME.json; the old files stay until all three are complete."""
        arguments.name(self.name)
        written = self.subtree()
        folder = Path(folder)
        targets = [folder / f"{self.name}.{suffix}" for suffix in ("json", "spice", "gds")]
        made = missing_parents(folder)
        try:
            folder.mkdir(parents=True, exist_ok=True)
            scratch = Path(tempfile.mkdtemp(prefix=f".{self.name}.", dir=folder))
        except OSError as error:
            remove_folders(made)
            raise BadArgument("--out", f"'{folder}' can't be used ({error.strerror}); allowed: a folder that can be"
                              " made and written") from None
        try:
            blocked = [target.name for target in targets if target.exists() and not target.is_file()]
            if blocked:
                raise BadArgument("--out", f"'{folder}' holds {blocked[0]}, which is not a file; allowed: a folder"
                                  " where NAME.gds, NAME.spice and NAME.json can be written")
            options = pya.SaveLayoutOptions()
            options.format = "GDS2"
            options.gds2_write_timestamps = False
            options.write_context_info = False
            options.select_all_cells()
            written.write(str(scratch / f"{self.name}.gds"), options)
            (scratch / f"{self.name}.spice").write_text(self.netlist())
            (scratch / f"{self.name}.json").write_text(json.dumps(self.metadata(), indent=1, sort_keys=True) + "\n")
            for target in targets:
                os.replace(scratch / target.name, target)
        except BaseException:
            shutil.rmtree(scratch, ignore_errors=True)
            remove_folders(made)
            raise
        shutil.rmtree(scratch, ignore_errors=True)
        return folder / f"{self.name}.gds"

    def subtree(self):
        """A copy of the layout that holds this cell, named and labelled, and exactly the cells below it.

        A parent built from this primitive shares its layout, so the layout can hold other top cells
        that place this one. Only this cell's own tree is kept, whatever else the layout holds.
        """
        if self.cell._destroyed() or not self.layout.is_valid_cell_index(self.cell.cell_index()):
            raise NotWritten(f"the top cell of {self.name} is no longer in its layout; nothing to write")
        written = self.layout.dup()
        kept = written.cell(self.cell.cell_index())
        inside = set(kept.called_cells()) | {kept.cell_index()}
        for index in [cell.cell_index() for cell in written.each_cell() if cell.cell_index() not in inside]:
            written.delete_cell(index)
        if kept.bbox().empty():
            raise NotWritten(f"the top cell of {self.name} is empty; nothing to write")
        inner = [variant_name(cell) if cell.is_pcell_variant() else cell.name for cell in written.each_cell()
                 if cell.cell_index() != kept.cell_index()]
        if self.name in inner:
            raise BadArgument("--name", f"'{self.name}' is already the name of a cell inside it; allowed: a name that"
                              " no cell inside uses")
        kept.name = self.name
        self.label(written, kept)
        name_variants(written, kept)
        return written


def missing_parents(folder):
    """The folders that mkdir would make for `folder`, deepest first."""
    missing = []
    for path in [folder, *folder.parents]:
        if os.path.lexists(path):
            break
        missing.append(path)
    return missing


def remove_folders(folders):
    for path in folders:
        try:
            path.rmdir()
        except OSError:
            break


def name_variants(layout, top):
    """Name every PCell variant below the top cell from its parameters, then refuse ambiguous names.

    Files are read together into one layout, where cells of one name merge. A KLayout name such as
    npn13G2$1 depends on the order in which variants were made, so it can stand for other geometry in
    another file.
    """
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index() and cell.is_pcell_variant():
            cell.name = variant_name(cell)
    seen = set()
    for cell in layout.each_cell():
        if AUTOMATIC_SUFFIX.search(cell.name):
            raise CellNameError(f"cell {cell.name} has an automatic name; name it where it is made")
        if cell.name in seen:
            raise CellNameError(f"two cells are named {cell.name}")
        seen.add(cell.name)


def variant_name(cell):
    """The PCell's name and each parameter that differs from its default, such as npn13G2_nx2.

    A variant of defaults alone is npn13G2_default, never the bare PCell name, which files from other
    flows use for whatever variant they made first.
    """
    declaration = cell.pcell_declaration()
    values = cell.pcell_parameters_by_name()
    parts = [declaration.name()]
    for parameter in declaration.get_parameters():
        value = values.get(parameter.name, parameter.default)
        if not same_value(value, parameter.default):
            parts.append(parameter.name.lower() + spelled(value))
    return "_".join(parts if len(parts) > 1 else parts + ["default"])


def same_value(value, default):
    # The kit's PCells take every value as a string, while a declared default can be a number (Nx "1", 1).
    if str(value) == str(default):
        return True
    try:
        return float(value) == float(default)
    except (TypeError, ValueError):
        return False


def spelled(value):
    """A parameter value in characters that every cell name allows, such as 0p5u for 0.5u."""
    text = str(value).replace(".", "p").replace("-", "m")
    allowed = string.ascii_letters + string.digits
    return "".join(char if char in allowed else f"x{ord(char):02x}" for char in text)


def rounded(area):
    return [round(value, 4) for value in area]


def read_gds(path):
    """The top cell of a GDS file, for a primitive that wraps it."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":   # a GDS stream starts with its HEADER record
        raise ValueError(f"{path} is not a GDS file")
    layout = pdk.new_layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path} has {len(tops)} top cells")
    return layout, tops[0]


def load(path):
    """A Primitive read back from NAME.gds with its NAME.json and NAME.spice, where they exist."""
    path = Path(path)
    layout, cell = read_gds(path)
    meta_path, spice_path = path.with_suffix(".json"), path.with_suffix(".spice")
    meta = json.loads(meta_path.read_text()) if meta_path.is_file() else {}
    devices = []
    if spice_path.is_file():
        devices = [line for line in spice_path.read_text().splitlines()
                   if line.strip() and not line.lower().startswith((".subckt", ".ends", "*"))]
    terminals = meta.get("terminals", [])
    return Primitive(
        name=meta.get("name", cell.name), layout=layout, cell=cell, terminals=list(terminals), devices=devices,
        pins={net: [(metal, tuple(area)) for metal, area in places] for net, places in meta.get("pins", {}).items()},
        units={device: [tuple(area) for area in areas] for device, areas in meta.get("units", {}).items()},
        groups=meta.get("groups", []), guard=meta.get("guard", []), part=meta.get("part"), bodies=meta.get("bodies", []),
        paths={device: facts["path"] for device, facts in meta.get("devices", {}).items()
               if isinstance(facts, dict) and facts.get("path", device) != device})


def shapes_text(cell, layout, layer_name):
    """Texts on one layer of the top cell."""
    layer, datatype = pdk.layer(layer_name)
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [(shape.text.string, shape.text.x * pdk.DBU, shape.text.y * pdk.DBU)
            for shape in cell.shapes(index).each() if shape.is_text()]


__all__ = ["Port", "Primitive", "read_gds", "load", "box"]
