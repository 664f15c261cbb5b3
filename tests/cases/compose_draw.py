import argparse
import json
import random
import sys
from pathlib import Path

from watl import prims
from watl.prims import BadArgument

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "cells"))
from compose_draws import two  # noqa: E402

ROTATIONS = (0, 90, 180, 270)
SIDES = ("east", "west", "north", "south")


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
    first, second = primitive(rng), primitive(rng)
    turn_a, flip_a = rng.choice(ROTATIONS), rng.random() < 0.5
    turn_b, flip_b = rng.choice(ROTATIONS), rng.random() < 0.5
    side, gap, ring = rng.choice(SIDES), rng.choice([0.0, 0.5, 2.0]), rng.random() < 0.5
    return two(name, first, turn_a, flip_a, second, side, turn_b, flip_b, gap, ring)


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
