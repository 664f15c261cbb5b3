# Wiring resistance

Magic's resistance extraction finds no terminals of npn13G2 ("Missing terminal connection of device" in
the extract log), so every cell with an HBT is extracted with capacitance only. We stand in for the
missing wire resistance with our own upper bound of each net's series resistance, taken from the drawn
tracks and vias. `watl.check.wire_r` computes it.

```
python -m watl.check.wire_r build/gds/gilbert.gds [NET ...]
```

Without NET it bounds every net that has a label on a metal text layer or a pin in the cell's JSON. It
prints one line per net and a summary line naming the largest bound. A net that is not in the cell, a
missing or unreadable GDS, a label or pin on no metal, an open net or a missing kit value each give a
line that names the problem, and the exit status is 1.

## Method

A net is traced from its label, on any of Metal1 to Metal5, through every metal and via (Via1 to Via4)
that joins it. An internal net without a label, such as x_p in the gilbert, is traced from the pins
that the JSON gives for it. The Metal1 of a PCell is part of the net wherever it touches the net's
metal, because the shapes are flattened and merged before the trace.

Every label of the net and every pin in the JSON (taken at the centre of its box) must lie on the one
piece of metal that the trace finds. Otherwise the net is open, and its line gives the number of pieces
and the labels and pins on each, with layer and position in um. Shapes of one layer join where they
overlap or share an edge. Shapes that meet only at a corner are separate pieces, because a join of no
width carries no current.

Each merged metal polygon is covered by maximal rectangles, that is rectangles inside the polygon that
can't grow in any direction. We collect them by cutting the polygon into bands at every vertex, in x and
in y, and stretching each band piece across the polygon as far as the polygon holds its full width.
Rectangles that the others cover are then dropped, those of most squares first. A rectangle of length
L and width W (its shorter side) counts (L + W) / W squares, half its perimeter over its width.

Cuts of one via layer that join the net's metal on both sides and lie no more than 0.5 um apart form
one array. An array counts as its cuts in parallel, R_cut / n. Every rectangle and every array of the net
is then taken in series, with the sheet resistance of its metal and the resistance per cut of its via.

Because band pieces are stretched into maximal rectangles, no rectangle is thinner than the metal it
stands for. A long track crossed by short stubs counts as the track plus one rectangle per stub. A
naive split into slabs would instead make slivers between close stubs, and a 5 nm sliver of a 0.8 um
track would count 160 squares.

## Why it bounds from above

By Rayleigh's monotonicity law, removing conductor never lowers the resistance between two terminals.
Between any two points where current enters or leaves the net (device contacts, via landings, ports),
there is a chain of rectangles and via arrays, and keeping only that chain can only raise the
resistance. In the chain, current runs along each rectangle, which costs L / W squares over the full
width. Where it enters or leaves through a narrower landing or a side junction it spreads, and we
count one square more per rectangle for that. Every chain is part of the whole net, so the sum over
all rectangles and arrays bounds every terminal pair.

For a net with several branches the sum counts every branch, so it lies well above the resistance of
any one path. For the gilbert's vss, which takes in the guard ring and every dummy, it is a bound only.

## Assumptions

- The spreading of current where it enters a rectangle is covered by the one extra square per
  rectangle. This holds for landings that are not much narrower than the track they land on. A single
  cut on a plate many um wide can spread by more than one square, which the bound does not cover, and
  neither is a join of two shapes along a short piece of edge (down to one database unit).
- The cuts of one array share the current equally, in parallel. Cuts more than 0.5 um apart are
  separate arrays in series, even where two tracks overlap all along, which can only raise the bound.
- Cont (contacts to diffusion and poly), EmWind and everything inside a device are out of scope, and
  so are TopVia1 and the top metals.
- Where drawn shapes overlap with a small offset, the cover can count a little more than the shapes as
  drawn, never less.
- Every metal polygon must be Manhattan. A polygon with an edge at another angle fails the check.

## Kit values

The sheet and via resistances are read from the kit's files at every run, never typed in. The bound
uses the high-resistance corner of the Magic extraction tech file (variant `(hrhc)`, which `(hrlc)`
shares). The typical figure beside it comes from the kit's typical ITF file (RPSQ and RPV). A missing
value for a layer that a net uses, or a line of the read part that doesn't parse, fails the check.

| layer | hrhc, Magic | typ, ITF |
|---|---|---|
| Metal1 | 135 mOhm/sq | 0.110 Ohm/sq |
| Metal2 to Metal5 | 103 mOhm/sq | 0.088 Ohm/sq |
| Via1 to Via4 | 20000 mOhm per cut | 9 Ohm per via |

The ITF gives a via area of 0.0361 um2, a single 0.19 um cut, and its 9 Ohm equals the 9000 of Magic's
typical variant, so Magic's contact values are read per cut.

## Gilbert figures

From `make layout` and `make wire-r` at commit 7b86d90, with the quad on two rows of one Nx=2 unit a
device. The rf and em nets did not move from the earlier layout. The full output is in the report *Wire
resistance of the gilbert*.

| net | bound at hrhc (Ohm) | metal (Ohm) | vias (Ohm) | typ (Ohm) |
|---|---|---|---|---|
| rf_p | 101.7 | 21.7 | 80.0 | 54.3 |
| rf_n | 99.4 | 19.4 | 80.0 | 52.3 |
| em_p | 41.2 | 11.2 | 30.0 | 23.0 |
| em_n | 40.8 | 10.8 | 30.0 | 22.6 |
| x_p | 100.8 | 20.8 | 80.0 | 53.5 |
| x_n | 103.1 | 23.1 | 80.0 | 55.4 |
| lo_p | 155.6 | 35.6 | 120.0 | 84.1 |
| lo_n | 151.4 | 31.4 | 120.0 | 80.5 |
| out_p | 67.2 | 17.2 | 50.0 | 37.0 |
| out_n | 66.3 | 16.3 | 50.0 | 36.2 |
| vss | 457.4 | 127.4 | 330.0 | 254.4 |

The vias carry most of every bound. Each base strap lands on its 0.3 um base track (rf and lo) with a
single cut per via layer, and each single cut counts 20 Ohm at hrhc. A base track wide enough for two
cuts a layer would halve that part, which matters at the RF input, where base resistance adds noise.

### rf_p by hand

rf_p is one Metal3 base track with a strap down to each of the two units of XQ1. The dimensions below
are read off the built GDS and the JSON pins, and the squares follow the method above.

| piece | size (um) | count | squares each | squares |
|---|---|---|---|---|
| Metal3 base track, x 8.55 to 51.3 | 42.75 x 0.3 | 1 | 143.50 | 143.50 |
| Metal2 pad of the via stack | 0.6 x 0.3 | 2 | 3.00 | 6.00 |
| Metal1 strap, track to base bar | 0.6 x 3.21 | 2 | 6.35 | 12.70 |
| Metal1 base bar of the PCell | 3.8 x 0.24 | 2 | 16.83 | 33.67 |

At hrhc this gives 46.37 sq x 0.135 = 6.26 Ohm of Metal1 and 149.50 sq x 0.103 = 15.40 Ohm of Metal2
and Metal3, 21.66 Ohm of metal. The four single cuts (Via1 and Via2 at each unit) add 4 x 20 = 80 Ohm,
101.66 Ohm in all. The check gives 101.7 Ohm (metal 21.7, vias 80.0), and its squares per layer
(Metal1 46.4, Metal2 6.0, Metal3 143.5) match the table.

## Open items

- The rails of the mixer's stack (vdd and vss) and the driver's output and feedback nets join the table
  with their layouts.
