import math
from dataclasses import dataclass

import pya

from .. import pdk
from .draw import Canvas, box, cut_rules, snap
from . import arguments
from .errors import BadArgument
from .placement import PlacementError, common_centroid, pattern
from .primitive import Primitive

DEVICES = {"cap_cmim": "cmim"}      # model: PCell
DUMMIES_RANGE = (0, 4)
DUMMY = "XCDUM"
GRID = 0.005
BUS_WIDTH = 0.5
COARSE = 0.01                       # gaps are drawn on this grid so that half a gap stays on GRID


@dataclass(frozen=True)
class Rules:
    """The kit's MIM and top-metal rules that the array is drawn to, in um."""

    mim_width: float
    mim_area: tuple          # least and greatest MIM area of one device, um2
    m5_enclosure: float      # of MIM
    m5_space: float          # between wide Metal5 sheets
    tm1_width: float
    tm1_space: float
    tm2_width: float
    tm2_space: float
    tv1: tuple               # size, space, Metal5 enclosure, TopMetal1 enclosure
    tv2: tuple               # size, space, TopMetal1 enclosure, TopMetal2 enclosure

    @property
    def plate(self):
        """The narrowest top plate that holds one TopVia2."""
        return max(self.tm1_width, self.tv2[0] + 2 * self.tv2[2])

    @property
    def lead(self):
        return max(self.tm2_width, self.tv2[0] + 2 * self.tv2[3])


def kit_rules():
    return Rules(
        mim_width=pdk.rule("Mim_a"), mim_area=(pdk.rule("Mim_f"), pdk.rule("Mim_g")),
        m5_enclosure=pdk.rule("Mim_c"), m5_space=pdk.rule("Mn_f"),
        tm1_width=pdk.rule("TM1_a"), tm1_space=pdk.rule("TM1_b"), tm2_width=pdk.rule("TM2_a"),
        tm2_space=pdk.rule("TM2_b"),
        tv1=tuple(pdk.rule(name) for name in ("TV1_a", "TV1_b", "TV1_c", "TV1_d")),
        tv2=tuple(pdk.rule(name) for name in ("TV2_a", "TV2_b", "TV2_c", "TV2_d")))


# ARGUMENTS

def check_arguments(dev, w, l, units, ratio, dummies, rules):
    """Unit counts of the one or two capacitors, after every argument has been checked."""
    if dev not in DEVICES:
        raise BadArgument("--dev", f"'{dev}' is not a capacitor; allowed: {', '.join(DEVICES)}")
    for argument, value in (("--w", w), ("--l", l)):
        arguments.size(argument, value, rules.mim_width)
    least, most = rules.mim_area
    if not least <= w * l <= most:
        raise BadArgument("--l", f"'{l}' with --w {w} gives {w * l:g} um2 of MIM; allowed: {least:g} to {most:g}"
                          " um2 per unit")
    if ratio is not None:
        ratio = arguments.ratio(ratio)
    units = arguments.units(units, ratio)
    arguments.whole("--dummies", dummies, *DUMMIES_RANGE)
    if ratio is not None:
        return list(ratio)
    return [4 if units is None else units]


# PLACEMENT

def arrangement(counts, width, height):
    """Rows and the device of each column, with the factor that every count was multiplied by.

    Every column holds units of one device only, so each top plate gets the same straight lead to its
    bus. The columns are ordered on a common centroid, which puts both devices' centroids on the centre
    of the array in x and y. Where both counts are odd no such order exists, and every count is doubled
    (the netlist's m says so).
    """
    for factor in (1, 2):
        scaled = [count * factor for count in counts]
        common = math.gcd(*scaled)
        choices = []
        for rows in range(1, common + 1):
            if common % rows:
                continue
            try:
                order = common_centroid([count // rows for count in scaled], rows=1)[0]
            except PlacementError:
                continue
            if None in order:
                continue
            aspect = abs(math.log(len(order) * width / (rows * height)))
            choices.append((aspect, rows, order))
        if choices:
            _, rows, order = min(choices, key=lambda choice: choice[:2])
            return rows, order, factor
    raise PlacementError(f"no common centroid for counts {arguments.spelled(counts)}")


# DRAWING

def caparray(dev="cap_cmim", w=5.0, l=5.0, units=None, ratio=None, dummies=1, name=None, layout=None, devices=None,
             dummy_name=None):
    """cap_cmim units on a common centroid inside rings of dummy units tied to vss.

    One value (`units` in parallel, 4 when left out) has ports top, bot and vss. With ratio=(a, b) two
    capacitors of a and b units share the bottom plate, with ports top_a, top_b, bot and vss. Where a and
    b are both odd they have no common centroid, so every unit count is doubled, which the netlist gives
    as m=2a and m=2b.

    `devices` names the capacitors (XC, or XCA and XCB) and `dummy_name` the dummies (XCDUM).
    """
    rules = kit_rules()
    counts = check_arguments(dev, w, l, units, ratio, dummies, rules)
    defaults = ["XC"] if len(counts) == 1 else ["XCA", "XCB"]
    names, dummy_name = arguments.instance_names(devices, dummy_name, defaults, DUMMY)
    size = arguments.ratio_token(ratio) if ratio is not None else f"u{sum(counts)}"
    name = arguments.named(name, "caparray", dev, f"w{arguments.token(w)}", f"l{arguments.token(l)}", size,
                           f"d{dummies}", arguments.digest(devices=None if names == defaults else names,
                                                           dummy_name=None if dummy_name == DUMMY else dummy_name))
    rows, order, factor = arrangement(counts, w, l)
    layout = layout or pdk.new_layout()
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)

    unit = pdk.pcell(layout, DEVICES[dev], w=arguments.length(w), l=arguments.length(l))
    found = pya.Region(unit.begin_shapes_rec(layout.layer(*pdk.layer("TopMetal1.drawing")))).bbox()
    if found.empty():
        raise pdk.KitError(f"the kit's {DEVICES[dev]} PCell drew no top plate")
    drawn = [value * pdk.DBU for value in (found.left, found.bottom, found.right, found.top)]

    # PITCH
    # The top plate is widened to hold a TopVia2. A TopMetal1 line tied to vss runs between every two
    # plates, so every unit sees the same neighbour on all four sides whatever device sits next to it.
    plate_x = snap(max(drawn[2] - drawn[0], rules.plate))
    plate_y = snap(max(drawn[3] - drawn[1], rules.plate))
    overhang = max(snap((plate_x - w) / 2), -drawn[0], drawn[2] - w)
    overhang_y = max(snap((plate_y - l) / 2), -drawn[1], drawn[3] - l)
    least_gap = 2 * rules.m5_enclosure + rules.m5_space
    gap_x = coarse(max(2 * overhang + 2 * rules.tm1_space + rules.tm1_width, least_gap))
    gap_y = coarse(max(2 * overhang_y + 2 * rules.tm1_space + rules.tm1_width, least_gap))
    gap_x = max(gap_x, coarse(rules.lead + rules.tm2_width + 2 * rules.tm2_space - w))
    pitch_x, pitch_y = snap(w + gap_x), snap(l + gap_y)
    columns = len(order)
    total_columns, total_rows = columns + 2 * dummies, rows + 2 * dummies
    width, height = snap(total_columns * pitch_x), snap(total_rows * pitch_y)
    tv1_size, tv1_space, tv1_m5, tv1_tm1 = rules.tv1
    border = coarse(max(rules.tm1_width, tv1_size + 2 * max(tv1_m5, tv1_tm1)))

    # UNITS
    footprints = {device: [] for device in names + [dummy_name]}
    plates = []
    holes = pya.Region()            # TopMetal1 of the tops, which the vss sheet keeps clear of
    for row in range(total_rows):
        for column in range(total_columns):
            x0, y0 = snap(column * pitch_x + gap_x / 2), snap(row * pitch_y + gap_y / 2)
            canvas.place(unit, x0, y0)
            inner = dummies <= row < dummies + rows and dummies <= column < dummies + columns
            device = order[column - dummies] if inner else None
            footprint = (snap(x0 - rules.m5_enclosure), snap(y0 - rules.m5_enclosure),
                         snap(x0 + w + rules.m5_enclosure), snap(y0 + l + rules.m5_enclosure))
            footprints[dummy_name if device is None else names[device]].append(footprint)
            if device is not None:
                centre_x, centre_y = snap(x0 + w / 2), snap(y0 + l / 2)
                plate = (snap(centre_x - plate_x / 2), snap(centre_y - plate_y / 2), snap(centre_x + plate_x / 2),
                         snap(centre_y + plate_y / 2))
                canvas.rect("TopMetal1", *plate)
                holes.insert(box(*plate))
                plates.append((device, plate))

    # METAL5
    # The shared bottom plate covers the inner block and the dummies' plates cover the rest; the two are
    # kept a wide-metal space apart.
    half = pdk.to_dbu(rules.m5_space / 2)
    block = box(dummies * pitch_x, dummies * pitch_y, (dummies + columns) * pitch_x, (dummies + rows) * pitch_y)
    outer = box(-border, -border, width + border, height + border)
    bottom = pya.Region(block).sized(-half)
    canvas.polygon("Metal5.drawing", bottom)
    canvas.polygon("Metal5.drawing", pya.Region(outer) - pya.Region(block).sized(half))

    # DUMMY BOTTOM PLATES TO VSS
    inset = max(tv1_m5, tv1_tm1)
    for x1, y1, x2, y2 in ((-border, -border, width + border, 0), (-border, height, width + border, height + border),
                           (-border, 0, 0, height), (width, 0, width + border, height)):
        canvas.cuts("TopVia1.drawing", x1 + inset, y1 + inset, x2 - inset, y2 - inset, tv1_size, tv1_space)

    # BOTTOM PLATE OUT ON METAL4
    # The bottom plate is enclosed by the dummies' Metal5, so it leaves the array below them.
    via4 = cut_rules("Via4")
    strip = (snap(dummies * pitch_x + rules.m5_space / 2 + via4.enclosure), snap(dummies * pitch_y + gap_y / 2),
             snap(dummies * pitch_x + gap_x / 2 - rules.m5_enclosure), snap((dummies + rows) * pitch_y - gap_y / 2))
    canvas.cuts("Via4.drawing", strip[0] + via4.enclosure, strip[1] + via4.enclosure, strip[2] - via4.enclosure,
                strip[3] - via4.enclosure, via4.size, via4.space)
    canvas.rect("Metal4", *strip)
    middle = snap((dummies + rows / 2) * pitch_y)
    exit_area = (snap(-border - rules.lead), snap(middle - rules.lead / 2), strip[2], snap(middle + rules.lead / 2))
    canvas.rect("Metal4", *exit_area)

    # LEADS AND BUSES
    # The first device's leads run north and the second's south, each the mirror image of the other, and
    # step down to a narrow Metal5 bus past the dummies. Every bus is as long per column as the others, and
    # it is narrow so that its two ends, which do not scale with the unit count, add little capacitance.
    # The vss sheet of TopMetal1 goes on over the pads, so that a lead couples to vss alone and not to a
    # lead of its own net in the next column.
    tv2_size, tv2_space, tv2_tm1, tv2_tm2 = rules.tv2
    lead, pad = rules.lead, rules.plate
    reach = snap(border + rules.tm1_space + pad / 2)
    spans = {}
    for device in range(len(counts)):
        centres = [snap((dummies + column + 0.5) * pitch_x) for column in range(columns) if order[column] == device]
        spans[device] = (centres, (max(centres) - min(centres) + pad) / len(centres))
    per_column = coarse(max(span for _, span in spans.values()))
    buses = {}
    for device, (centres, _) in spans.items():
        side = 1 if device == 0 else -1
        level = snap(height + reach) if device == 0 else snap(-reach)
        middle_x = sum(centres) / len(centres)
        length = per_column * len(centres)
        buses[device] = (snap(middle_x - length / 2), snap(level - BUS_WIDTH / 2), snap(middle_x + length / 2),
                         snap(level + BUS_WIDTH / 2))
        canvas.rect("Metal5", *buses[device])
        for centre in centres:
            column_plates = [area for found, area in plates
                             if found == device and abs((area[0] + area[2]) / 2 - centre) < GRID]
            for x1, y1, x2, y2 in column_plates:
                edge = y2 - tv2_tm1 if device == 0 else y1 + tv2_tm1 + tv2_size
                canvas.cuts("TopVia2.drawing", centre - tv2_size / 2, snap(edge - tv2_size), centre + tv2_size / 2,
                            snap(edge), tv2_size, tv2_space)
            first = (min(area[3] for area in column_plates) if device == 0 else
                     max(area[1] for area in column_plates))
            start = snap(first - side * (tv2_tm1 + tv2_size + tv2_tm2))
            canvas.rect("TopMetal2", centre - lead / 2, start, centre + lead / 2, snap(level + side * pad / 2))

            # down to the bus
            x1, x2 = snap(centre - pad / 2), snap(centre + pad / 2)
            y1, y2 = snap(level - pad / 2), snap(level + pad / 2)
            canvas.rect("TopMetal1", x1, y1, x2, y2)
            canvas.rect("Metal5", x1, y1, x2, y2)
            canvas.cuts("TopVia2.drawing", x1 + tv2_tm1, y1 + tv2_tm1, x2 - tv2_tm1, y2 - tv2_tm1, tv2_size, tv2_space)
            canvas.cuts("TopVia1.drawing", x1 + inset, y1 + inset, x2 - inset, y2 - inset, tv1_size, tv1_space)
            holes.insert(box(x1, y1, x2, y2))

    # TOPMETAL1 SHEET AND TOPMETAL2 FENCES
    # A fence tied to vss runs on every column boundary, so that each lead has vss at the same distance on
    # both sides and sees no other lead.
    zone = snap(reach + pad / 2 + rules.tm1_space + border)
    sheet = pya.Region(box(-border, -zone, width + border, height + zone))
    canvas.polygon("TopMetal1.drawing", sheet - holes.sized(pdk.to_dbu(rules.tm1_space)))
    for column in range(dummies, dummies + columns + 1):
        x1, x2 = snap(column * pitch_x - rules.tm2_width / 2), snap(column * pitch_x + rules.tm2_width / 2)
        canvas.rect("TopMetal2", x1, -zone, x2, snap(height + zone))
        for y1, y2 in ((-zone, 0.0), (height, snap(height + zone))):
            canvas.cuts("TopVia2.drawing", x1 + tv2_tm2, y1 + tv2_tm1, x2 - tv2_tm2, y2 - tv2_tm1, tv2_size,
                        tv2_space)

    # NETLIST
    size = f"w={arguments.length(w)} l={arguments.length(l)}"
    tops = ["top"] if len(counts) == 1 else ["top_a", "top_b"]
    lines = [f"{device} {top} bot {dev} {size} m={count * factor}"
             for device, top, count in zip(names, tops, counts)]
    if footprints[dummy_name]:
        lines.append(f"{dummy_name} vss vss {dev} {size} m={len(footprints[dummy_name])}")
    pins = {top: [("Metal5", buses[device])] for device, top in enumerate(tops)}
    pins["bot"] = [("Metal4", (exit_area[0], exit_area[1], snap(-border), exit_area[3]))]
    pins["vss"] = [("TopMetal1", (-border, -border, width + border, 0.0))]
    groups = []
    if len(counts) == 2:
        grid = [order] * rows
        groups.append({"devices": names, "rule": "centroid", "layer": "MIM.drawing", "place": pattern(grid),
                       "pitch": pitch_x, "pitch_y": pitch_y, "axis": [1, 0]})
    return Primitive(name=name, layout=layout, cell=cell, terminals=tops + ["bot", "vss"], devices=lines, pins=pins,
                     units={device: areas for device, areas in footprints.items() if areas}, groups=groups,
                     bodies=[{"kind": "ptap", "net": "vss"}])


def coarse(value):
    return round(math.ceil(round(value / COARSE, 6)) * COARSE, 6)
