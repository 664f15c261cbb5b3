import sys

from watl import prims
from watl.prims.compose import Composite

NMOS = dict(dev="sg13_hv_nmos", w=2.0, l=1.0, ng=2)
PMOS = dict(dev="sg13_hv_pmos", w=2.0, l=1.0, ng=2)
RAIL_WIDTH = 0.8            # supply rails and ties between children
RAIL_CLEARANCE = 1.0        # from a child's box to a rail beside it


def keepout_nn():
    left = prims.mirror(ratio=(1, 2), devices=("XM1", "XM2"), dummy_name="XMD1", **NMOS)
    right = prims.mirror(ratio=(1, 1), devices=("XM3", "XM4"), dummy_name="XMD2", **NMOS)
    top = Composite("keepout_nn")
    a = top.place(left, "Xa", nets={"ref": "ref_a", "out": "out_a"})
    b = top.place(right, "Xb", at=top.beside(a, right, "east"), nets={"ref": "ref_b", "out": "out_b"})

    # SUBSTRATE RAIL
    bottom = min(a.bbox[1], b.bbox[1]) - RAIL_CLEARANCE - RAIL_WIDTH
    top.bus([a.port("vss"), b.port("vss")], at=bottom, layer="Metal4", width=RAIL_WIDTH)

    for placed in (a, b):
        top.export(placed.port("ref"))
        top.export(placed.port("out"))
    top.export(a.port("vss"))
    return top.build()


def keepout_np():
    sink = prims.mirror(ratio=(1, 2), **NMOS)
    source = prims.mirror(ratio=(1, 1), **PMOS)
    top = Composite("keepout_np")
    n = top.place(sink, "Xn", nets={"ref": "ibias", "out": "mid"})
    p = top.place(source, "Xp", at=top.beside(n, source, "east"), nets={"ref": "mid"})

    # The sink's output crosses the keep-out on Metal4, above every layer of both mirrors.
    top.wire(n.port("out"), p.port("ref"), layer="Metal4")

    top.export(n.port("ref"))
    top.export(p.port("out"))
    top.export(n.port("vss"))
    top.export(p.port("vdd"))
    return top.build()


def keepout_pp():
    main = prims.mirror(ratio=(1, 1), **PMOS)
    apart = prims.mirror(ratio=(1, 2), nwell="vnw", **PMOS)
    top = Composite("keepout_pp")
    a = top.place(main, "Xa", nets={"ref": "ref_a", "out": "out_a"})
    b = top.place(apart, "Xb", at=top.beside(a, apart, "east"), nets={"ref": "ref_b", "out": "out_b"})

    # SUPPLY TIE
    top.wire(b.port("vdd"), a.port("vdd"), layer="Metal4", width=RAIL_WIDTH)

    for placed in (a, b):
        top.export(placed.port("ref"))
        top.export(placed.port("out"))
    top.export(a.port("vdd"))
    top.export(b.port("vnw"))
    return top.build()


def cascode_nn():
    lower = prims.mirror(ratio=(1, 1), devices=("XM1", "XM2"), dummy_name="XMD1", **NMOS)
    upper = prims.mirror(ratio=(1, 1), devices=("XM3", "XM4"), dummy_name="XMD2", sources=("a", "b"), **NMOS)
    top = Composite("cascode_nn")
    low = top.place(lower, "Xlow", nets={"ref": "a", "out": "b"})
    high = top.place(upper, "Xhigh", at=top.beside(low, upper, "north"))

    # CASCODE NODES
    top.wire(low.port("ref"), high.port("a"), layer="Metal4")
    edge = max(low.bbox[2], high.bbox[2]) + RAIL_CLEARANCE
    top.bus([high.port("b"), low.port("out")], at=edge, layer="Metal4")

    # SUBSTRATE TIE
    top.wire(high.port("vss"), low.port("vss"), layer="Metal4", width=RAIL_WIDTH)

    top.export(high.port("ref"))
    top.export(high.port("out"))
    top.export(low.port("vss"))
    return top.build()


def mirrors_two():
    unit = prims.mirror(ratio=(1, 2), **NMOS)
    top = Composite("mirrors_two")
    upper = top.place(unit, "Xup", nets={"ref": "ref_up", "out": "out_up"})

    # The lower copy is mirrored, so that the two vss tracks face each other across the keep-out.
    at = top.beside(upper, unit, "south", mirror=True)
    lower = top.place(unit, "Xdown", at=at, mirror=True, nets={"ref": "ref_down", "out": "out_down"})
    top.wire(upper.port("vss"), lower.port("vss"), width=RAIL_WIDTH)

    for placed in (upper, lower):
        top.export(placed.port("ref"))
        top.export(placed.port("out"))
    top.export(upper.port("vss"))
    return top.build()


def mirrors_abut():
    unit = prims.mirror(ratio=(1, 1), **NMOS)
    top = Composite("mirrors_abut")
    a = top.place(unit, "Xa", nets={"ref": "ref_a", "out": "out_a"})
    b = top.place(unit, "Xb", at=top.beside(a, unit, "east", abut=True), abut=True,
                  nets={"ref": "ref_b", "out": "out_b"})
    for placed in (a, b):
        top.export(placed.port("ref"))
        top.export(placed.port("out"))
    top.export(a.port("vss"))
    return top.build()


CASES = (keepout_nn, keepout_np, keepout_pp, cascode_nn, mirrors_two, mirrors_abut)


def build(folder):
    return [case().write(folder) for case in CASES]


if __name__ == "__main__":
    for path in build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"):
        print(path)
