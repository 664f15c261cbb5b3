import sys
import tempfile
from pathlib import Path

import pya

from watl import pdk, prims

HERE = Path(__file__).resolve().parent
WIDTH, HEIGHT = 900, 500

sys.path.insert(0, str(HERE.parent / "cells"))
import diffpair  # noqa: E402

# Each entry is the call as the page shows it.
CALLS = {
    "pair_npn": 'prims.pair(dev="npn13G2", nx=2, place="ABBA", dummies=1, name="pair_npn")',
    "ring": 'prims.ring(prims.pair(nx=1, place="AB", dummies=0, part=True, name="pair_ab"), kind="ptap")',
    "pair_hvn": 'prims.pair(dev="sg13_hv_nmos", w=2.0, l=1.0, ng=2, place="ABBA", dummies=1, name="pair_hvn")',
    "mirror_row": 'prims.mirror(dev="sg13_hv_nmos", ratio=(1, 4), centroid=True, name="mirror_row")',
    "mirror_2d": 'prims.mirror(dev="sg13_hv_pmos", ratio=(1, 3), rows=2, name="mirror_2d")',
    "resarray": 'prims.resarray(dev="rppd", ratio=(1, 4), connect="series", name="resarray")',
    "caparray": 'prims.caparray(dev="cap_cmim", w=5.0, l=5.0, ratio=(1, 4), name="caparray")',
    "diffpair": "diffpair.draw()",
}


def evaluate(call):
    return eval(call, {"prims": prims, "diffpair": diffpair})


def draw(name, call, folder):
    made = evaluate(call)
    gds = made.write(folder)
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(pdk.klayout_tech() / "tech" / "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.max_hier()
    view.zoom_fit()
    target = HERE / "img" / f"{name}.png"
    view.save_image(str(target), WIDTH, HEIGHT)
    return target


def main(names):
    (HERE / "img").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="watl-figures-") as folder:
        for name in names or CALLS:
            print(draw(name, CALLS[name], folder))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
