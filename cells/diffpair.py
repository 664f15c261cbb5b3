import sys

from watl import prims


def draw():
    top = prims.Composite("diffpair_core")
    tail = prims.mirror(dev="sg13_hv_nmos", ratio=(1, 2), w=4.0, l=1.0, ng=2)
    pair = prims.pair(dev="npn13G2", nx=2, place="ABBA", dummies=1, part=True, devices=("XQ1", "XQ2"),
                      nets={"A": ("out_p", "in_p", "tail"), "B": ("out_n", "in_n", "tail")})

    # The pair sits 1 um above the mirror, and the tail joins them on Metal4 to their right.
    mirror = top.place(tail, "Xtail", nets={"ref": "ibias", "out": "tail"})
    row = top.place(pair, "Xpair", at=top.beside(mirror, pair, "north", gap=1.0))
    edge = max(mirror.bbox[2], row.bbox[2]) + 1.0
    top.bus([row.port("tail"), mirror.port("out")], at=edge, layer="Metal4", width=0.8)

    for name in ("out_p", "out_n", "in_p", "in_n"):
        top.export(row.port(name))
    top.export(mirror.port("ref"))
    top.export(mirror.port("vss"))
    return prims.ring(top.build(), kind="ptap", net="vss", name="diffpair")


def build(folder):
    return draw().write(folder)


if __name__ == "__main__":
    print(build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
