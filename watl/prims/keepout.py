import math

import pya

from .. import pdk
from .draw import bbox_um

SIDES = ("east", "north", "west", "south")

# SPACING A NEIGHBOUR MUST KEEP
# Each layer lists every spacing rule of the kit's table that it takes part in against a layer of another
# cell, so that a rule between two layers is covered from either side. Wide metal takes its own rule.
WELL_TO_DIFFUSION = ("NW_d", "NW_f")     # n-well to diffusion outside it
UNDER_OXIDE = ("NW_d1", "NW_f1")        # the same under ThickGateOx
WELL_TO_WELL = ("NW_b1", "NBL_d")       # n-wells of different nets
SPACE = {
    "Activ.drawing": ("Act_b", *WELL_TO_DIFFUSION, "TGO_d"),
    "Activ.mask": ("Act_b", *WELL_TO_DIFFUSION, "TGO_d"),
    "GatPoly.drawing": ("Gat_b", "Gat_d"),
    "Cont.drawing": ("Cnt_b1",),
    "Metal1.drawing": ("M1_b", "M1_e"),
    "Metal2.drawing": ("Mn_b", "Mn_e"),
    "Metal3.drawing": ("Mn_b", "Mn_e"),
    "Metal4.drawing": ("Mn_b", "Mn_e"),
    "Metal5.drawing": ("Mn_b", "Mn_e"),
    "Via1.drawing": ("V1_b1",),
    "Via2.drawing": ("Vn_b1",),
    "Via3.drawing": ("Vn_b1",),
    "Via4.drawing": ("Vn_b1",),
    "TopVia1.drawing": ("TV1_b",),
    "TopVia2.drawing": ("TV2_b",),
    "TopMetal1.drawing": ("TM1_b",),
    "TopMetal2.drawing": ("TM2_b",),
    "NWell.drawing": (*WELL_TO_WELL, *UNDER_OXIDE),
    "pSD.drawing": ("pSD_b",),
    "ThickGateOx.drawing": ("TGO_b", "TGO_d"),
    "SalBlock.drawing": ("Sal_b",),
}
WIDE = {   # layer: (width above which, rule)
    "Metal1.drawing": ("M1_f_w", "M1_f"),
    **{f"Metal{level}.drawing": ("Mn_f_w", "Mn_f") for level in range(2, 6)},
    "TopMetal2.drawing": ("TM2_bR_w", "TM2_bR"),
}

# Device markers and layers that lie inside a device's own drawn layers, and labels. The kit's table
# holds no spacing for them against another cell.
INSIDE = ("EmWind.drawing", "MIM.drawing", "Vmim.drawing", "TRANS.drawing", "Substrate.drawing",
          "HeatTrans.drawing", "HeatRes.drawing", "EXTBlock.drawing", "PolyRes.drawing", "nSD.block",
          "TEXT.drawing")


class KeepoutError(ValueError):
    pass


def keepout(layout, cell):
    """Distance in um that another cell's bounding box must keep from each side of this cell's box."""
    names = {entry: name for name, entry in pdk.layers().items()}
    edges = bbox_um(cell)
    needs = {side: 0.0 for side in SIDES}
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        region = pya.Region(cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        if name is None:
            raise KeepoutError(f"layer {info.layer}/{info.datatype} of {cell.name} is not in the kit's layer table")
        if name in INSIDE or name.endswith((".pin", ".text")):
            continue
        if name not in SPACE:
            raise KeepoutError(f"{cell.name} draws {name}, for which no spacing to another cell is known")
        regions[name] = region.merged()
    for name, region in regions.items():
        widen(needs, edges, region, space_beside(name, region))
    if "Activ.drawing" in regions and "ThickGateOx.drawing" in regions:
        covered = regions["Activ.drawing"] & regions["ThickGateOx.drawing"]
        if not covered.is_empty():
            widen(needs, edges, covered, max(pdk.rule(rule) for rule in UNDER_OXIDE))
    return {side: ceiling(value) for side, value in needs.items()}


def space_beside(name, region):
    """The spacing in um that a shape drawn beside region on one layer keeps from it, whatever its net: the
    largest rule of SPACE, and the layer's wide-metal rule where region holds a shape wider than its limit."""
    rules = [pdk.rule(rule) for rule in SPACE[name]]
    if name in WIDE:
        width, rule = WIDE[name]
        # A shape wider than the limit is what is left after shrinking by half the limit from every side.
        if not region.sized(-pdk.to_dbu(pdk.rule(width) / 2)).is_empty():
            rules.append(pdk.rule(rule))
    return max(rules)


def widen(needs, edges, region, space):
    found = region.bbox()
    insets = {"east": edges[2] - found.right * pdk.DBU, "west": found.left * pdk.DBU - edges[0],
              "north": edges[3] - found.top * pdk.DBU, "south": found.bottom * pdk.DBU - edges[1]}
    for side, inset in insets.items():
        needs[side] = max(needs[side], space - inset)


def ceiling(value, grid=0.005):
    return round(math.ceil(round(value / grid, 6)) * grid, 6) if value > 0 else 0.0
