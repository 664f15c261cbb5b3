import math
from dataclasses import dataclass

import pya

from .. import pdk

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}


# CUT RULES
# Every array takes the spacing of large arrays (Cnt_b1, V1_b1, Vn_b1), so that no array size needs a
# second rule, and a via's metal takes the end-cap enclosure on all four sides. The kit's table keeps one
# set of rules (Vn) for Via2 to Via4, which its rule deck reports as V2 to V4.
CUT_RULES = {
    "Cont": ("Cnt_a", "Cnt_b1", "Cnt_c"),
    "Via1": ("V1_a", "V1_b1", "V1_c1"),
    "Via2": ("Vn_a", "Vn_b1", "Vn_c1"),
    "Via3": ("Vn_a", "Vn_b1", "Vn_c1"),
    "Via4": ("Vn_a", "Vn_b1", "Vn_c1"),
}


METAL_SPACE_RULES = {"Metal1": "M1_b", "TopMetal1": "TM1_b"}      # Mn_b for Metal2 to Metal5


def metal_space(layer):
    """The least spacing of a metal in um, from the kit's table."""
    return pdk.rule(METAL_SPACE_RULES.get(layer, "Mn_b"))


@dataclass(frozen=True)
class Cut:
    size: float
    space: float
    enclosure: float


def cut_rules(layer):
    """Size, array spacing and enclosure of the Cont or ViaN cuts, from the kit's DRC table."""
    size, space, enclosure = (pdk.rule(name) for name in CUT_RULES[layer])
    return Cut(size, space, enclosure)


def um(value):
    return pdk.to_dbu(value)


def box(x1, y1, x2, y2):
    return pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Canvas:
    """A cell being drawn, with shapes given in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def index(self, name):
        layer, datatype = pdk.layer(drawing(name))
        return self.layout.layer(layer, datatype)

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.index(name)).insert(box(x1, y1, x2, y2))

    def polygon(self, name, polygon):
        self.cell.shapes(self.index(name)).insert(polygon)

    def text(self, name, string, x, y):
        self.cell.shapes(self.index(name)).insert(pya.Text(string, pya.Trans(um(x), um(y))))

    def place(self, child, x=0.0, y=0.0):
        return self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(um(x), um(y))))

    def cuts(self, name, x1, y1, x2, y2, size, space):
        """An array of square cuts centred in the box; at least one must fit."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = math.floor((x2 - x1 + space) / (size + space) + 1e-9)
        rows = math.floor((y2 - y1 + space) / (size + space) + 1e-9)
        if columns < 1 or rows < 1:
            raise ValueError(f"no {name} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
        pitch = size + space
        left = snap((x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2)
        bottom = snap((y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(name, x, y, x + size, y + size)
        return columns * rows

    def via_stack(self, lower, upper, x1, y1, x2, y2):
        """Metal pads on every layer from lower to upper and a via array between each pair."""
        start, stop = METALS.index(lower), METALS.index(upper)
        for at in range(start, stop + 1):
            self.rect(METALS[at], x1, y1, x2, y2)
        for at in range(start, stop):
            via = VIAS[(METALS[at], METALS[at + 1])]
            rules = cut_rules(via)
            inset = rules.enclosure
            self.cuts(f"{via}.drawing", x1 + inset, y1 + inset, x2 - inset, y2 - inset, rules.size, rules.space)


def joined(spans, gap, keep):
    """Spans (low, high, level) merged where they overlap or lie closer than gap; keep(a, b) joins two levels."""
    merged = []
    for low, high, level in sorted(spans):
        if merged and low < merged[-1][1] + gap - 1e-9:
            last = merged[-1]
            merged[-1] = (last[0], max(last[1], high), keep(last[2], level))
        else:
            merged.append((low, high, level))
    return merged


def snap(value, grid=None):
    """A length on the kit's grid, or on the grid given."""
    grid = grid or pdk.rule("grid")
    return round(round(value / grid) * grid, 6)


def drawing(name):
    return name if "." in name else f"{name}.drawing"


def bbox_um(cell):
    found = cell.bbox()
    return found.left * pdk.DBU, found.bottom * pdk.DBU, found.right * pdk.DBU, found.top * pdk.DBU
