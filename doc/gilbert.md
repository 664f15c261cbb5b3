# Gilbert core

The gilbert cell holds the RF pair and the switching quad of the mixer inside one ptap guard ring. The
degeneration, loads, RF input network and LO bias belong to the mixer cell around it.

## Circuit

| instance | role | collector | base | emitter | size |
|---|---|---|---|---|---|
| XQ1, XQ2 | RF pair | x_p, x_n | rf_p, rf_n | em_p, em_n | npn13G2 Nx=2 m=2 |
| XQ3, XQ4 | quad pair on x_p | out_p, out_n | lo_p, lo_n | x_p | npn13G2 Nx=2 m=1 |
| XQ5, XQ6 | quad pair on x_n | out_p, out_n | lo_n, lo_p | x_n | npn13G2 Nx=2 m=1 |
| XQDUM | dummies | vss | vss | vss | npn13G2 Nx=2 m=6 |

The sizes are set by the mixer's design, which runs about 3.0 mA a side. With the LO steered to one
side, the on device of a quad pair carries that current in its two emitters, about 1.5 mA each, which
lies inside the band where fT is at least 90 % of the peak (the report *Peak fT of npn13G2*, section
*Band for the quad*). Each quad device is therefore one Nx=2 unit. The schematic is
`cells/gilbert.spice`, and the layout script reads every size and instance name from it.

| port | connects to |
|---|---|
| rf_p, rf_n | RF pair bases (rf_n is AC-grounded in the mixer) |
| em_p, em_n | RF pair emitters, to the degeneration |
| lo_p, lo_n | quad bases |
| out_p, out_n | quad collectors, to the loads |
| vss | guard ring, dummies and substrate |

## Layout

The core is three rows of `watl.prims.pair`, each with one dummy at both ends. The RF pair is the bottom
row, placed ABBA. The quad sits above it on two rows, one quad pair each, so that the devices feeding
each output lie on a diagonal:

| row | units, left to right |
|---|---|
| top | XQDUM, XQ6, XQ5, XQDUM |
| middle | XQDUM, XQ3, XQ4, XQDUM |
| bottom | XQDUM, XQ1, XQ2, XQ2, XQ1, XQDUM |

XQ3 and XQ5 (out_p) and XQ4 and XQ6 (out_n) then share one centroid in x and y, so a gradient across
the quad moves both outputs alike. The two quad rows share one x and end where the RF row ends, so
their tracks reach the channel no further than the RF row's.

Collector tracks run above a row and base and emitter tracks below it, all on Metal3. Nets that join
rows (x_p, x_n, lo_p, lo_n, out_p, out_n) rise on Metal4 lines in a channel to the right of the rows, in
pairs separated by vss lines so that the LO lines stay off the outputs. The rows are arranged for
balance between the two sides:

- each quad row runs its common emitter between its two LO tracks
- each output and each LO line has the track next to the devices in one quad row and the outer track in
  the other

The whole core sits in a ptap ring of 0.8 um tap diffusion, contacted all round and tied to every
row's vss track.

`make check-layout` holds the rows and the quad to their centroids and the ring to its devices. The
JSON names four matched groups:

| devices | place | rule |
|---|---|---|
| XQ1, XQ2 | ABBA | one centroid |
| XQ3, XQ4 | AB | one pitch apart along the row |
| XQ5, XQ6 | BA | one pitch apart along the row |
| XQ3 with XQ5, XQ4 with XQ6 | AB/BA | one centroid |

In the last group each member is a set of devices. The check pools the emitter windows of each set and
holds the two centroids within 5 nm in x and y. The group carries the rows' pitch, so every quad unit is
also held to one lattice, and the columns of the two rows line up.

`cells/gilbert.py` composes the core with `prims.Composite`. The rows are asked for as parts and placed
1 um apart, and each channel line is a bus of the net's row ports. The rows take their device names from
`cells/gilbert.spice`, so they are placed without an instance prefix. A row knows only its own pair, so
the quad's group is added to the core once it is built.

## Figures

From `signoff run --only drc,lvs,pex` of a configuration that holds the gilbert alone (the limits of the
primitive sign-off, `parasitics = "rc"`), at commit
7b86d90: DRC, LVS and extraction pass, the cell is 3927 um2, and Magic extracts 73.0 fF of wiring
capacitance and no wire resistance. The total wiring capacitance on each signal net, to vss and to the
other nets, is:

| net | fF | net | fF |
|---|---|---|---|
| out_p | 10.7 | out_n | 11.1 |
| lo_p | 10.1 | lo_n | 9.3 |
| x_p | 12.3 | x_n | 15.3 |
| rf_p | 5.2 | rf_n | 5.2 |
| em_p | 7.4 | em_n | 7.2 |

The capacitance from the LO lines to the outputs is 0.11 to 0.12 fF for each of the four pairs of nets.

The RF row is the layout of `pair_abba`, whose wiring costs about 22 % of a device's fT at typ and 25 %
at fast_cold (the report *Primitive sign-off*, section *Pair fT*). No bench has measured the quad rows,
which hold one unit a device.

## The quad_nx1 fault

The planted fault `tests/faults/quad_nx1.patch` changes XQ3 to Nx=1 in the schematic. We applied it to a
copy of the same tree and ran `make layout`, `make check-layout` and the sign-off above. The layout
follows the schematic and draws XQ3 as one Nx=1 unit on the pitch of the Nx=2 units, and DRC, LVS and
extraction pass. `make check-layout` fails on the quad's group, and make stops there before the ring
check. XQ3 and XQ5 then hold three emitters against four in XQ4 and XQ6, so the pooled centroids differ
by 1425 nm in x (a sixth of the 8.55 um pitch) and 2985 nm in y. The row groups still pass, because each
pair's centroids stay one pitch apart.

## Open items

- Magic extracts no wire resistance next to an npn13G2, so the extracted netlist carries capacitance
  only. An upper bound of each net's series resistance from the drawn tracks and vias stands in (see
  *Wiring resistance* and the report *Wire resistance of the gilbert*). Most of it lies in the single
  cuts where each base strap lands on its 0.3 um base track. No bench adds these resistors to the
  extracted netlist yet.
- The centroid check reads only the groups that the JSON names. A gilbert whose JSON lost the quad's
  group would pass `make check-layout` on its three rows, and only the layout's tests, which look for
  the group in the build, would fail.
- No bench measures the core alone. The mixer's benches measure it inside the mixer's schematic (see
  *Mixer*), and after extraction once the mixer is drawn.
