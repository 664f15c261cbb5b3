from dataclasses import dataclass

import pya

from .. import pdk
from .draw import box, cut_rules, metal_space, um

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")
STACK = tuple(zip(METALS, CUTS, METALS[1:]))
UNPORTED = "a net with no port"


def space(layer):
    """The spacing a route keeps on a metal or cut layer in um: the metal's least, or the cut's array spacing."""
    if layer in METALS:
        return metal_space(layer)
    if layer == "TopVia1":
        return pdk.rule("TV1_b")
    return cut_rules(layer).space


@dataclass
class Conductors:
    """A cell's metals and cuts, each merged, and the part of each that every net holds."""

    layers: dict                # layer: pya.Region
    nets: dict                  # net: {layer: pya.Region}

    def transformed(self, trans):
        return Conductors({layer: region.transformed(trans) for layer, region in self.layers.items()},
                          {net: {layer: region.transformed(trans) for layer, region in found.items()}
                           for net, found in self.nets.items()})

    def meeting(self, layer, area, distance):
        """The cell's pieces of one layer that overlap a box in um or come closer than distance to it."""
        reach = pya.Region(box(*area)).sized(max(um(distance) - 1, 0))
        return self.layers[layer].interacting(reach)

    def nets_of(self, layer, pieces):
        """The nets that hold any of the pieces, or UNPORTED for pieces that no net reaches."""
        found, left = [], pieces.dup()
        for net, regions in self.nets.items():
            held = pieces & regions[layer]
            if not held.is_empty():
                found.append(net)
                left -= regions[layer]
        if not left.is_empty():
            found.append(UNPORTED)
        return found


def conductors(layout, cell, pins):
    """Metals and cuts of a cell, with each net's part found from its pins through the via stack.

    A piece belongs to a net when its pin lies on it, or when a cut joins it to a piece of the net. Pieces
    that no pin reaches (inside a device, or on a net without a port) belong to none. A pin on no metal of
    its layer raises ValueError.
    """
    layers = {}
    for layer in METALS + CUTS:
        index = layout.find_layer(*pdk.layer(f"{layer}.drawing"))
        layers[layer] = pya.Region(cell.begin_shapes_rec(index)).merged() if index is not None else pya.Region()
    nets = {}
    for net, places in pins.items():
        found = {layer: pya.Region() for layer in layers}
        for metal, area in places:
            if metal not in found:
                continue
            under = layers[metal].interacting(pya.Region(box(*area)))
            if under.is_empty():
                raise ValueError(f"the pin of {net} at {tuple(area)} lies on no {metal}")
            found[metal] += under
        count = -1
        while count != sum(region.count() for region in found.values()):
            count = sum(region.count() for region in found.values())
            for lower, cut, upper in STACK:
                found[cut] = layers[cut].interacting(found[lower]) + layers[cut].interacting(found[upper])
                found[cut].merge()
                found[lower] = (found[lower] + layers[lower].interacting(found[cut])).merged()
                found[upper] = (found[upper] + layers[upper].interacting(found[cut])).merged()
        nets[net] = found
    return Conductors(layers, nets)
