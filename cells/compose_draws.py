import sys

from watl import prims
from watl.prims.draw import snap

NPN = dict(dev="npn13G2")
HVN = dict(dev="sg13_hv_nmos")
TRUNK_WIDTH = 0.8
TRUNK_CLEARANCE = 1.8       # from the children's boxes to the trunk's edge at `at`


def two(name, first, rot_a, mir_a, second, side, rot_b, mir_b, gap, ring, bus=True):
    """Two children side by side, their vss ports facing one way joined by a Metal4 trunk, every net exported."""
    top = prims.Composite(f"{name}_core" if ring else name)
    a = top.place(first, "Xa", rotation=rot_a, mirror=mir_a)
    nets = {net: ("vss" if net == "vss" else f"b_{net}") for net in second.terminals}
    at = top.beside(a, second, side, rotation=rot_b, mirror=mir_b, gap=gap)
    b = top.place(second, "Xb", at=at, rotation=rot_b, mirror=mir_b, nets=nets)

    # VSS TRUNK
    # The first two vss ports that face one way, and a trunk beyond both children on that side
    facing = [(near, far) for near in a.ports_on("vss") for far in b.ports_on("vss")
              if near.orientation == far.orientation]
    if bus and facing:
        near, far = facing[0]
        boxes = [a.bbox, b.bbox]
        edge = {0: max(box[2] for box in boxes) + TRUNK_CLEARANCE,
                90: max(box[3] for box in boxes) + TRUNK_CLEARANCE,
                180: min(box[0] for box in boxes) - TRUNK_CLEARANCE,
                270: min(box[1] for box in boxes) - TRUNK_CLEARANCE}[near.orientation]
        top.bus([near, far], at=snap(edge), layer="Metal4", width=TRUNK_WIDTH)

    seen = set()
    for placed in (a, b):
        for port in placed.ports:
            if port.net not in seen:
                seen.add(port.net)
                top.export(port)
    cell = top.build()
    return prims.ring(cell, kind="ptap", net="vss", name=name) if ring else cell


def k045():
    return two("k045", prims.pair(nx=1, place="ABBA", dummies=0, **NPN), 90, False,
               prims.pair(w=2.0, l=0.5, ng=4, place="ABAB", dummies=0, **HVN), "west", 180, False, 0.0, False)


def k053():
    return two("k053", prims.pair(nx=2, place="ABAB", dummies=0, **NPN), 90, True,
               prims.pair(w=2.0, l=1.0, ng=4, place="ABAB", dummies=0, **HVN), "north", 180, False, 2.0, True)


def k089():
    return two("k089", prims.pair(w=5.0, l=0.5, ng=2, place="ABBA", dummies=1, **HVN), 270, True,
               prims.resarray(w=0.5, l=1.0, units=4, connect="separate"), "east", 0, True, 0.0, True)


def k042():
    return two("k042", prims.pair(nx=2, place="ABAB", dummies=1, **NPN), 270, True,
               prims.pair(w=1.0, l=1.0, ng=2, place="ABAB", dummies=1, **HVN), "south", 180, True, 0.0, True)


def k081():
    return two("k081", prims.pair(w=2.0, l=1.0, ng=2, place="ABBA", dummies=1, **HVN), 90, False,
               prims.pair(nx=2, place="ABAB", dummies=0, part=True, **NPN), "south", 180, False, 0.0, True, bus=False)


CASES = (k045, k053, k089, k042, k081)


def build(folder):
    return [case().write(folder) for case in CASES]


if __name__ == "__main__":
    for path in build(sys.argv[1] if len(sys.argv) > 1 else "build/gds"):
        print(path)
