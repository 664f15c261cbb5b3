import argparse
import json
import random
from pathlib import Path

from watl import prims
from watl.prims import BadArgument

ROTATIONS = (0, 90, 180, 270)
SIDES = ("east", "west", "north", "south")
TRUNK_CLEARANCE = 1.8


def primitive(rng):
    kind = rng.choice(["npn", "hvn", "mirror", "resarray"])
    if kind == "npn":
        return prims.pair(dev="npn13G2", nx=rng.choice([1, 2]), place=rng.choice(["ABBA", "ABAB"]),
                          dummies=rng.choice([0, 1]), part=rng.random() < 0.5)
    if kind == "hvn":
        return prims.pair(dev="sg13_hv_nmos", w=rng.choice([1.0, 2.0, 5.0]), l=rng.choice([0.5, 1.0]),
                          ng=rng.choice([2, 4]), place=rng.choice(["ABBA", "ABAB"]), dummies=rng.choice([0, 1]))
    if kind == "mirror":
        return prims.mirror(dev="sg13_hv_nmos", ratio=(1, rng.choice([1, 2])), w=2.0, l=1.0, ng=2)
    return prims.resarray(w=0.5, l=1.0, units=rng.choice([2, 4]), connect="separate")


def compose(rng, name):
    """Two children side by side, vss ports facing one way joined by a Metal4 trunk, half of them ringed."""
    first, second = primitive(rng), primitive(rng)
    ring = rng.random() < 0.5
    top = prims.Composite(f"{name}_core" if ring else name)
    turn_a, flip_a = rng.choice(ROTATIONS), rng.random() < 0.5
    turn_b, flip_b = rng.choice(ROTATIONS), rng.random() < 0.5
    side, gap = rng.choice(SIDES), rng.choice([0.0, 0.5, 2.0])
    a = top.place(first, "Xa", rotation=turn_a, mirror=flip_a)
    nets = {net: "vss" if net == "vss" else f"b_{net}" for net in second.terminals}
    at = top.beside(a, second, side, rotation=turn_b, mirror=flip_b, gap=gap)
    b = top.place(second, "Xb", at=at, rotation=turn_b, mirror=flip_b, nets=nets)

    # VSS TRUNK
    facing = [(near, far) for near in a.ports_on("vss") for far in b.ports_on("vss")
              if near.orientation == far.orientation and near.orientation != 180]
    if facing:
        near, far = facing[0]
        boxes = [a.bbox, b.bbox]
        edge = {0: max(box[2] for box in boxes) + TRUNK_CLEARANCE, 90: max(box[3] for box in boxes) + TRUNK_CLEARANCE,
                270: min(box[1] for box in boxes) - TRUNK_CLEARANCE}[near.orientation]
        top.bus([near, far], at=round(edge, 3), layer="Metal4", width=0.8)

    seen = set()
    for placed in (a, b):
        for port in placed.ports:
            if port.net not in seen:
                seen.add(port.net)
                top.export(port)
    cell = top.build()
    return prims.ring(cell, kind="ptap", net="vss", name=name) if ring else cell


def main(seed, count, folder):
    rng = random.Random(seed)
    folder = Path(folder)
    made, refused = [], []
    for number in range(count):
        name = f"d{seed}_{number:03d}"
        try:
            compose(rng, name).write(folder)
        except BadArgument as error:
            refused.append([name, str(error)])
            continue
        made.append(name)
    (folder / "draw.json").write_text(json.dumps({"seed": seed, "made": made, "refused": refused}, indent=1) + "\n")
    limits = Path(__file__).resolve().parents[2] / "signoff" / "prims.limits.toml"
    cells = ", ".join(f'"{name}"' for name in made)
    (folder / "draw.toml").write_text(f'include = "{limits}"\n\n[library]\ncells = [{cells}]\n'
                                      'layout = "{cell}.gds"\nschematic = "{cell}.spice"\nparasitics = "rc"\n')
    print(f"{len(made)} written, {len(refused)} refused")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Compose cells at random through the public API and write those"
                                                 " it accepts, with draw.toml for a DRC and LVS run by hand.")
    parser.add_argument("seed", type=int)
    parser.add_argument("count", type=int)
    parser.add_argument("folder")
    arguments = parser.parse_args()
    main(arguments.seed, arguments.count, arguments.folder)
