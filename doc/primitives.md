# Primitives

Every primitive is a function of `watl.prims` that returns a `Primitive`: the layout cell, its netlist
and its matched groups. `.write(folder)` writes `NAME.gds`, `NAME.spice` and `NAME.json`, and leaves the
previous files in place until all three are complete. `watl prim KIND` on the command line calls the
same function with the same arguments. The same arguments always give the same GDS, byte for byte.

```python
from watl import prims

mirror = prims.mirror(dev="sg13_hv_nmos", ratio=(1, 4), centroid=True, name="bias_n")
mirror.write("build/gds")        # bias_n.gds, bias_n.spice, bias_n.json
print(mirror.netlist())
```

The netlist gives each device as LVS merges it, so parallel units become `m` and shorted dummies are a
line of their own tied to the body net. The JSON holds the terminals, the pins, each device's instance
path and terminal nets, the footprint of every unit, the substrate and well nets, and the matched groups
that `watl.check.centroid` reads back from the GDS.

Bad input is refused before anything is drawn. The message names the argument and the values it
allows, and the command line prints it on one line and exits with status 2.

```
$ watl prim mirror --ratio 1:0
watl: --ratio: '1:0' has a term out of range; allowed: two or more whole numbers 1 to 8 such as 1:4
```

## Names and files

A cell's name is also the name of its subcircuit and of its three files, so it must start with a
letter and hold only letters, digits and `_`. Without `name` (or `--name`) a primitive is named from
its kind and every parameter that shapes it, so two different calls never write the same files and the
same call always does.

| call | name |
|---|---|
| `pair --dev npn13G2 --nx 2 --place ABBA --dummies 1` | `pair_npn13G2_nx2_ABBA_d1` |
| `pair --nx 2,1` | `pair_npn13G2_nx2_1_ABBA_d1` |
| `pair --nx 2 --part` | `pair_npn13G2_nx2_ABBA_d1_part` |
| `pair --dev sg13_hv_nmos --w 2 --l 1 --ng 2 --place ABAB` | `pair_sg13_hv_nmos_w2_l1_ng2_ABAB_d1` |
| `mirror --dev sg13_hv_nmos --ratio 1:4 --centroid` | `mirror_sg13_hv_nmos_1to4_w2_l1_ng2_cc_rows1_d1` |
| `resarray --dev rppd --units 8 --connect separate` | `resarray_rppd_w1_l2_separate_u8_d1` |
| `caparray --dev cap_cmim --ratio 1:4` | `caparray_cap_cmim_w5_l5_1to4_d1` |
| `ring --around p.gds --kind ntap --clearance 1.5` | `p_ntap_c1p5` |

A ring is named after the cell inside, its kind and each parameter that differs from its default. A
decimal point is written `p`. Arguments that only Python takes (the nets, device names and substrate net
of a pair, the device names of a mirror and of both arrays, the substrate net of a resistor array) and a
mirror's `sources` add `_h` and eight hexadecimal digits of a hash of their values where they differ
from the defaults.

`.write(folder)` writes exactly the cell and the cells below it, even where a parent built from the
primitive shares its layout (a pair still writes itself after a ring was drawn around it). A name or
folder that can't be used is refused like any other argument (`BadArgument`, exit status 2), and so is
a name that a cell inside already has. A top cell that is empty or no longer in its layout raises
`NotWritten` (exit status 2). In each case nothing is written, and a folder that the call made for the
output is removed again.

The layouts below are drawn by KLayout from the calls shown (`make figures`).

## Common centroid

Matched units are placed point-symmetric about the centre of their row or grid, so the centroids of
every device agree in x and y. A device with an odd count must take the centre slot, so two odd counts
cannot share one centroid. Every count is then doubled and the netlist says so (a 1:3 mirror is written
with m=2 and m=6). Slot pairs are filled from the centre outwards, with each device spread evenly along
that order, which gives BBABB for 1:4 and ABABABAB over BABABABA for 8:8 on two rows.

## Pair

```python
prims.pair(dev="npn13G2", nx=2, place="ABBA", dummies=1, name="pair_npn")
prims.pair(dev="sg13_hv_nmos", w=2.0, l=1.0, ng=2, place="ABBA", dummies=1, name="pair_hvn")
```

![npn13G2 pair, ABBA](img/pair_npn.png)

![sg13_hv_nmos pair, ABBA](img/pair_hvn.png)

Two devices in one row, their units in the order of `place` (AB, ABBA, ABAB) with `dummies` units at
both ends. For npn13G2, `nx` sets the emitters of one unit, and one value per device such as `nx=(2, 1)`
draws the smaller unit on the larger unit's pitch. For `sg13_hv_nmos` and `sg13_hv_pmos`, `w` is the
width of one unit over all its `ng` fingers and `l` the channel length, all in um. The kit's least finger
width and length are read from its PCells.

The MOS units have their fingers joined by a contacted poly bar above the diffusion and strapped in
Metal1, so the gate poly of a unit stays inside its footprint. Drains and gates go up to Metal3 tracks
above the row and sources down to tracks below it. Every MOS pair and mirror draws its own closed tap
ring: ptap to `vss` for an nmos, ntap to `nwell` (default `vdd`) for a pmos. The units share one
thick-oxide region, and pmos units one NWell. `nwell` on an nmos is refused.

An npn13G2 pair is complete as well. Its row is placed as the cell `NAME_part` inside a ptap ring to `vss`,
drawn by `prims.ring` with the ring's default clearance and width, so the pair is DRC and LVS clean by
itself. The `vss` track below the row is drawn with or without dummies, and the ring ties to it.

A cell that places several rows inside one ring (the Gilbert cell) asks for the bare row with
`part=True` (`--part`), which is named `NAME_part` by default. Its JSON then carries `part`, a sentence that
says what the parent must add, and `watl.check.rings` leaves the ptap ring to the parent. A complete cell
has no `part` key. `part` with an HV MOS device is refused, because its tap ring is part of the row.

| device | ports | netlist of ABBA |
|---|---|---|
| npn13G2 | c_a b_a e_a c_b b_b e_b vss | `XQA c_a b_a e_a vss npn13G2 Nx=2 m=2` |
| sg13_hv_nmos | d_a g_a s_a d_b g_b s_b vss | `XMA d_a g_a s_a vss sg13_hv_nmos w=2u l=1u ng=2 m=2` |
| sg13_hv_pmos | d_a g_a s_a d_b g_b s_b vdd | `XMA d_a g_a s_a vdd sg13_hv_pmos w=2u l=1u ng=2 m=2` |

## Mirror

```python
prims.mirror(dev="sg13_hv_nmos", ratio=(1, 4), centroid=True, name="mirror_row")
prims.mirror(dev="sg13_hv_pmos", ratio=(1, 3), rows=2, name="mirror_2d")
```

![sg13_hv_nmos mirror 1:4 in one row](img/mirror_row.png)

![sg13_hv_pmos mirror 1:3 on two rows, drawn as 2:6](img/mirror_2d.png)

Units of one size (`w`, `l`, `ng`, default 2 um, 1 um and 2 fingers). The reference `ref` is
diode-connected and drives every gate. A ratio of two terms gives one output `out`, and more terms give
`out1`, `out2` and so on (1:4:2). The units lie on a common centroid over `rows` rows (1 to 4), with
`dummies` units at both ends of each row. With `centroid=False` the reference units come first and the
outputs follow. Sources go to `vss` (nmos) or `vdd` (pmos) by default. `sources` (`--sources a,b`)
gives one net for every source or one per ratio term, reference first, each on a track of its own apart
from the body, which keeps the ring, so a cascode or a degenerated mirror leaves the substrate on `vss`.
`devices` and `dummy_name` name the instances (`XMREF`, `XMOUT` and `XMDUM` by default).

## Resistor array

```python
prims.resarray(dev="rppd", ratio=(1, 4), connect="series", name="resarray")
```

![rppd array 1:4 in series](img/resarray.png)

rppd units of one size (`w` 1 um and `l` 2 um by default) in one row, with `dummies` units at both ends
and a ptap strip below the row that ties the substrate and the dummies to `vss`. The unit pitch is the
largest spacing that the kit's rules ask between rppd bodies and their implants. Each unit end is
strapped through the same via array to a Metal2 track, so every unit carries the same wiring.

| connect | ports | use |
|---|---|---|
| separate | r1_p r1_n ... r8_p r8_n vss | units matched one against another |
| series, parallel | p n vss | one value |
| series or parallel with `ratio` | ra_p ra_n rb_p rb_n vss | two values interdigitated on a common centroid |

Series units are written one line each with their inner nodes (rb_1, rb_2 ...), so that a simulation of
the schematic keeps the end resistance of every unit. LVS merges them as it merges the layout.

## Capacitor array

```python
prims.caparray(dev="cap_cmim", w=5.0, l=5.0, ratio=(1, 4), name="caparray")
```

![cap_cmim array 1:4 with a ring of dummies](img/caparray.png)

cap_cmim units on a grid with a ring of `dummies` dummy units around it, both plates of every dummy tied
to `vss`. Every column holds units of one device only, and the columns are ordered on a common centroid.
One value (`units`, ports top bot vss) or two matched values (`ratio`, ports top_a top_b bot vss)
share one Metal5 bottom plate. Each column has one identical TopMetal2 lead to its bus, north for A and
south for B, and vss fences run between the columns, so that neighbouring leads of one net do not hide
part of each other's fringe. A unit below the
kit's least MIM width (rule Mim_a) or area (Mim_f) is refused.

Note that the top buses lie under the vss TopMetal1 sheet, so a parent cell reaches them from below.

## Ring

```python
prims.ring(prims.pair(nx=1, place="AB", dummies=0, part=True, name="pair_ab"), kind="ptap")
```

![ptap ring around an npn13G2 pair](img/ring.png)

A closed ring of contacted tap diffusion and Metal1 around a `Primitive` or the top cell of a GDS file.
The JSON records the ring, and `watl.check.rings` holds it to the devices with diffusion that it
encloses. A ring around capacitors or resistors alone names no devices. A ring never takes over the
`part` statement of the cell inside, so a ring of the wrong kind around a part still fails the ring
check.

The ring is tied to every pin of its net that ends at the cell's left or right edge, or that has only
wells and implants between its end and the edge, such as a body track of an HV pmos that stops inside
its n-well. The way out must also keep the keep-out spacing of its metal (see *Keep-outs* below) from
the cell's other metal on that layer, which covers the wider spacing beside wide metal whatever the
widths. Each such pin is carried out on its own metal to the ring by a bridge as wide as the pin's
narrow side, or the ring's width where the face is longer, at the middle of its face. A vertical track
thus meets the ring with 0.8 um, never with its whole length, which would be wide metal. The bridges of
one side whose spans overlap share one via stack down to Metal1. A pin on TopMetal1 lands on Metal5
through TopVia1 cuts that sit partly over the clearance, because the ring side is narrower than
TopMetal1's enclosure of the via allows. The landing is wide metal, so it keeps Mn_e (0.24 um) from the
cell's Metal5, or Mn_f (0.6 um) where a shape wider than 10 um takes part. With Mn_e one cut needs 1.18
um from the cell's edge to the ring's outer edge (Mn_e, 0.1 um of Metal5 around the cut, the 0.42 um cut
and 0.42 um of TopMetal1 around it). Where the clearance and width asked for come to less, the left and
right sides of the ring move out to that distance; the ring around the capacitor array at the least
clearance and width (0.5 and 0.66 um) lies 1.18 um out on those sides. A TopMetal1 pin narrower than
1.26 um (one cut and its enclosure) is refused (`--around`). Where the net is a port of the cell inside
and none of its pins can be reached, the ring is refused (`--net`, exit status 2), because the ring
would otherwise form a second net of the same name.

An ntap ring moves out, side by side, wherever the cell inside would come too close to its n-well.

| inside | kept from the ring's n-well |
|---|---|
| diffusion outside the n-wells | NW_d and NW_f, 0.31 um (NW_d1 and NW_f1, 0.62 um, under thick oxide) |
| an n-well on another net | NW_b1 and NBL_d, 2.2 um |

An n-well inside on the ring's own net (the cell's JSON names only ntap rings of that net) is merged
with the ring's n-well across every gap narrower than NW_b, to avoid a notch.

## Composing

A cell of our own is built from primitives with `prims.Composite`, which plays the part of a
gdsfactory component. Each child keeps its own cell and is placed with a move, a rotation by a multiple
of 90 degrees and a mirror about the x axis, in KLayout's order (mirror, rotation, move). The instance
name is a subcircuit instance name (`Xtail`), and `nets` maps the child's terminals onto the parent's
nets. `build()` returns a `Primitive`, so a composed cell is written, ringed and checked like any
other, and can itself be placed.

The example below is an npn13G2 pair on an sg13_hv_nmos mirror as its tail. The pair is asked for as a
part, so the ptap ring around the whole cell completes it, while the mirror carries its own ring. The
code is `diffpair.draw()` of `cells/diffpair.py`. The cell is the instance `diffpair` of the primitive
sign-off, with a schematic written apart (`cells/diffpair.spice`), and `make check-layout` checks it.

```python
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
```

![npn13G2 pair on an HV nmos mirror tail, composed](img/diffpair.png)

Every pin of a primitive gives a port: its metal, the centre and width of its face, and the way it
faces (0 east, 90 north, 180 west, 270 south), taken from the side of the cell's box that the pin lies
nearest. The first pin of a net gives the port named after the net, further pins `NET:2`, `NET:3` and
so on. `instance.port(name)` gives a port where the parent sees it, on the parent's net. `wire` joins
two ports of one net with one straight or L-shaped wire, `bus` runs ports of one net out to a straight
trunk on another metal, and `via` draws a stack of one net. `export` makes a child's port a port of the
parent, and the label is written on the metal behind it.

A wire or a bus takes the width it is given, or else the least that its layer and via stacks allow
(0.29 um from Metal3 to Metal4), and never the length of a port's face. Its landing reaches into the
port's metal no wider than the face. A face narrower than the route is met by a neck of the face's
width for the layer's spacing, so the full width keeps clear of the port's neighbours. Branches whose
landings on the trunk overlap or lie closer than the metal spacing share one via stack, and a gap
between a route's own shapes that is narrower than the spacing is filled. The parent's
cuts are drawn once, when the cell is built: wherever landings meet they share one lattice of the
kit's cut size and array spacing, and a cut that a child already holds is not drawn again.

Before a call draws anything, every shape of it is checked against the children's metal and cuts,
which are traced to nets from their pins through the via stack, and against the parent's own routes.
A shape that overlaps another net, or comes closer to it than the layer's spacing, is refused with one
line naming the child, the layer and both nets, and nothing of the call is drawn. A shape of the same
net may overlap. Metal that no pin reaches counts as another net. Only the least spacing is checked.
The wider spacing next to wide metal is left to the layout checks: the sign-off's DRC finds it where
one of the two lines is narrow, and `watl.check.wide` in `make check-layout` where both are wide, which
the kit's DRC deck does not report (the README, *Known issues*). A route that runs closer than the
spacing beside a shape of its own net that it does not touch is also left to DRC.

### Keep-outs

Each child publishes a keep-out on each side of its box, the largest spacing rule of the kit that a
layer near that side takes part in, less the layer's distance from the side. `place` refuses a child
whose box enters another child's keep-out, with one line naming both, and `beside` gives the place
exactly at the keep-out.

| layer near the side | rules |
|---|---|
| Activ | Act_b, NW_d, NW_f, TGO_d (NW_d1 and NW_f1 under thick oxide) |
| pSD | pSD_b |
| NWell | NW_b1, NBL_d, NW_d1, NW_f1 |
| Metal1 to Metal5 | M1_e or Mn_e, and M1_f or Mn_f where a shape is wider than 10 um |
| TopMetal1, TopMetal2 | TM1_b, TM2_b (TM2_bR above 5 um) |
| GatPoly, ThickGateOx, SalBlock, cuts | Gat_b, TGO_b and TGO_d, Sal_b, the cut spacing of large arrays |

A ptap-ringed cell keeps 0.31 um (pSD_b) on its ringed sides, and an n-well side keeps 2.2 um, so n-wells
of different nets never merge. Two rings of one kind and net may instead share a side with `abut=True`,
where their outer boxes overlap by exactly one ring width along a side of equal length and their
contacts and vias in the shared side coincide. Each corner of a ring holds its own contact array for
this reason.

### Bodies, names and the JSON

A primitive lists its substrate (ptap) and n-well (ntap) nets apart from its source rails. `place`
maps a ptap body only onto the parent's `vss` and an ntap body onto any net but `vss`, so a cascode can
take a mirror's sources off the rail (`mirror(..., sources=...)`) while its ring stays on the substrate.

The parent's netlist is its children's device lines, each name prefixed with its instance
(`Xtail_XMREF`), on the parent's nets. The JSON gathers the children's units, matched groups and rings in
the parent's coordinates. Each device records its schematic instance path (`Xtail/XMREF`) and terminal
nets, and each matched group its row axis, which turns with the child, so the centroid check measures AB
and ABAB offsets along the row in every orientation. A member of a group may also be a set of devices,
such as `[["XQ3", "XQ5"], ["XQ4", "XQ6"]]`, whose units the check pools into one centroid. A layout
script records devices of different rows this way, and a parent renames the devices of a set like any
other. A parent never takes over a child's `part` statement, so a missing ring is still seen. A layout
script that names its devices from one flat schematic places its children with `prefix=False`, and lines
of one device from several children then merge as LVS merges parallel units. The gilbert core is built
this way from its three rows, with its channel as buses.

## Test instances

Each primitive has test instances in the primitive sign-off, each with a bench that measures what the
layout costs after extraction. The figures below are the worst over typ, slow_hot and fast_cold, from
`signoff run signoff/prims.toml` at db30595 (SIGNOFF PASS). The same benches on the schematics
(`signoff sim signoff/prims.toml BENCH --schematic` at db30595) read within 3e-6 % of zero.

| cell | call | figure | limit | worst |
|---|---|---|---|---|
| pair_hvn_abba | `pair --dev sg13_hv_nmos --place ABBA` | drain current B over A, 10 uA | within 0.5 % | -0.0025 % |
| pair_hvp_abab | `pair --dev sg13_hv_pmos --place ABAB` | drain current B over A, 10 uA | within 0.5 % | +0.0009 % |
| mirror_n14 | `mirror --dev sg13_hv_nmos --ratio 1:4` | output over 4 times reference, 2 uA | within 1 % | -0.0041 % |
| mirror_p2d | `mirror --dev sg13_hv_pmos --ratio 1:3 --rows 2` | output over 3 times reference, 1 uA | within 1 % | -0.0006 % |
| resarray_r14 | `resarray --ratio 1:4 --connect series` | R_b over 4 R_a | within 0.5 % | -0.00006 % |
| resarray_sep8 | `resarray --units 8 --connect separate` | spread of the eight units | 0.5 % or less | 2e-13 % |
| caparray_c14 | `caparray --ratio 1:4` | C_b over 4 C_a | within 1 % | -0.016 % |

Each output is held at the reference's own V_DS, so that channel-length modulation cancels and the
figure is the layout's alone. No mismatch is simulated in these rows. The extracted wiring adds about
6 ohm to each 584 ohm rppd unit and about 7.6 fF to each 38.3 fF cap_cmim unit at typ, in the same
proportion on both sides of each ratio.

Further instances are held to DRC and LVS only. They are calls of a random draw that were not clean, or
did not run, before the repairs described in the report *Cases from the random draw of primitive calls*:
`pair_nx8_ab`, `pair_nx1_abab` and `pair_nx3_ab` (npn13G2 pairs on their own), `mirror_p142_ntap` and
`pair_hvp_ntap` (ntap rings around an HV pmos mirror on four rows and an HV pmos pair), and
`caparray_c11_ptap` (a ptap ring around a capacitor array with its TopMetal1 `vss`).
