# Gilbert core

The gilbert cell holds the RF pair and the switching quad of the mixer inside one ptap guard ring. The
degeneration, loads, RF input network and LO bias belong to the mixer cell around it.

## Circuit

| instance | role | collector | base | emitter | size |
|---|---|---|---|---|---|
| XQ1, XQ2 | RF pair | x_p, x_n | rf_p, rf_n | em_p, em_n | npn13G2 Nx=2 m=2 |
| XQ3, XQ4 | quad, left pair | out_p, out_n | lo_p, lo_n | x_p | npn13G2 Nx=2 m=2 |
| XQ5, XQ6 | quad, right pair | out_p, out_n | lo_n, lo_p | x_n | npn13G2 Nx=2 m=2 |
| XQDUM | dummies | vss | vss | vss | npn13G2 Nx=2 m=6 |

The sizes are a first estimate for 2.2 mA per side. Each device carries 0.55 mA per emitter, below the
density of peak fT, and the study of the fT band will revise the quad. The schematic is
`cells/gilbert.spice`, and the layout script reads every size and instance name from it.

| port | connects to |
|---|---|
| rf_p, rf_n | RF pair bases (rf_n is AC-grounded in the mixer) |
| em_p, em_n | RF pair emitters, to the degeneration |
| lo_p, lo_n | quad bases |
| out_p, out_n | quad collectors, to the loads |
| vss | guard ring, dummies and substrate |

## Layout

Each matched pair is one row of `watl.prims.pair`, placed ABBA with one dummy at each end. The RF pair is
the bottom row and the two quad pairs sit above it. Collector tracks run above a row and base and emitter
tracks below it, all on Metal3. Nets that join rows (x_p, x_n, lo_p, lo_n, out_p, out_n) rise on Metal4
lines in a channel to the right of the rows, in pairs separated by vss lines so that the LO lines stay
off the outputs.

The rows are arranged for balance between the two sides:

- each quad row runs its common emitter between its two LO tracks
- each output and each LO line has the track next to the devices in one quad row and the outer track in
  the other

The whole core sits in a ptap ring of 0.8 um tap diffusion, contacted all round and tied to every
row's vss track. `make check-layout` holds the rows to their centroids and the ring to its devices.

`cells/gilbert.py` composes the core with `prims.Composite`. The rows are asked for as parts and placed
1 um apart, and each channel line is a bus of the net's row ports. The rows take their device names from
`cells/gilbert.spice`, so they are placed without an instance prefix. Moving the drawing onto the
composition API changed only the ring's corner contacts, and the figures below did not move (the report
*The gilbert and the primitives after the composition API*).

## Figures

From `signoff run signoff/mixif.toml` at commit 5cc85f9: DRC, LVS and extraction pass, the cell is
3927 um2, and Magic extracts 95 fF of wiring capacitance and no wire resistance. The total wiring
capacitance on each signal net is:

| net | fF | net | fF |
|---|---|---|---|
| out_p | 16.6 | out_n | 15.6 |
| lo_p | 14.4 | lo_n | 15.0 |
| x_p | 16.8 | x_n | 19.9 |
| rf_p | 5.2 | rf_n | 5.2 |
| em_p | 7.4 | em_n | 7.2 |

The capacitance from the LO lines to the outputs is 0.15 to 0.16 fF for each of the four pairs of nets.

The same row layout costs about 22 % of a device's fT at typ and 25 % at fast_cold, as the report
*Primitive sign-off, pair fT* gives.

## Open items

- Magic extracts no wire resistance next to an npn13G2, so the extracted netlist carries capacitance
  only. An upper bound of each net's series resistance from the drawn tracks and vias stands in (see
  *Wiring resistance*). Most of it lies in the single cuts where each base strap lands on its 0.3 um
  base track. No bench adds these resistors to the extracted netlist yet.
- No bench measures the core alone yet. The conversion gain and compression rows are measured on the
  tile once the mixer is drawn.
