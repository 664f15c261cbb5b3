# watl

watl is a Python library of layout primitives for the IHP SG13G2 process. Its first product is mixif, a
double-balanced Gilbert-cell down-converter on npn13G2 (5.8 GHz RF, 5.7 GHz LO, 100 MHz IF) followed by
a class-AB rail-to-rail IF driver, laid out as one tile and signed off after extraction over corners and
mismatch.

## Getting started

The project runs on a machine with the SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout, Magic, Netgen,
ngspice and the `signoff` command. Two commands do all of the set-up on a fresh machine:

```
make          # builds every layout, then runs signoff on each configuration
make test     # builds every layout, runs the tests and the layout checks, then signoff, and prints the open items
```

Both create a Python environment in `build/venv` with the packages that watl imports (klayout and numpy,
and pytest for the tests).

## Sign-off

`signoff` is a tool the project needs and does not ship. It judges DRC, LVS, extraction and every row of
the specification after extraction:

```
signoff run signoff/prims.toml    # one test instance of each primitive, with our own limits
signoff run signoff/mixif.toml    # the tile's cells against the locked specification
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`, which `make test` prints. A cell that is not drawn
yet, such as the mixer, is measured on its schematic: signoff reports each of its rows as
`ROW/schematic`, and the row itself stays open until the layout exists.

`make study` runs the project's own hand analysis of npn13G2: the peak-fT sweep, the lumped model of
the paper against ngspice, and `make quad-bias`, which holds the mixer's switching quad to the band where
fT is at least 90 % of its peak at every locked corner.

The bias cell's `startup` bench holds each start-up run to the clean design's operating point, which is
committed in `benches/data/startup-clean.csv`. After a change to the bias cell or the mixer, `make
startup-clean` writes it again from the design's own runs, or the start-up rows fail.

## Primitives

| command | result |
|---|---|
| `watl prim pair --dev npn13G2 --nx 2 --place ABBA --dummies 1` | two matched devices in one row, dummies at both ends, inside a ptap ring to vss |
| `watl prim pair --dev sg13_hv_nmos --w 2 --l 1 --ng 2 --place ABAB` | the same for HV MOS, inside its own tap ring |
| `watl prim mirror --dev sg13_hv_nmos --ratio 1:4 --centroid` | reference and output units on a common centroid, in one row or on `--rows` |
| `watl prim resarray --dev rppd --units 8 --connect separate` | rppd units with dummies, separate, in series or in parallel, or two values by `--ratio` |
| `watl prim caparray --dev cap_cmim --ratio 1:4` | cap_cmim units on a common centroid inside a ring of dummies |
| `watl prim ring --around cell.gds --kind ptap` | a closed tap ring around the top cell of a GDS file |

Each command writes `NAME.gds`, `NAME.spice` and `NAME.json` (the matched groups and guard rings that
the layout checks read) into `--out`. In Python, `watl.prims.pair()`, `mirror()`, `resarray()`,
`caparray()` and `ring()` take the same arguments and return a `Primitive` whose `.write(folder)` does
the same. Without `--name` a cell is named from its parameters (`pair_npn13G2_nx2_ABBA_d1` for the first
command), and a given name must start with a letter and hold only letters, digits and `_`. Bad input,
an output folder that can't be written and an empty cell are refused on one line with exit status 2,
and nothing is written. The page *Primitives* in `doc/` shows each call with its layout and its name
(`make figures` draws the PNGs).

Without `--part`, a written cell is complete: it is DRC and LVS clean by itself, with its substrate
tied. A cell that places several npn13G2 rows inside one ring asks for the bare rows with `--part`
(`part=True`). The JSON of such a row holds `part`, a sentence saying what the parent must add (the ptap
ring to vss). MOS pairs always carry their tap rings, so `--part` is refused for them.

Cells of your own are composed in Python. `watl.prims.Composite` places primitives with a move, a
rotation by a multiple of 90 degrees and a mirror, maps their nets onto its own, joins their ports with
wires, buses and via stacks, and refuses a child that comes closer to another than the kit's spacing
rules allow, or a route that meets another net. `build()` returns a `Primitive` with the composed netlist and JSON, which is written,
ringed and checked like any other. The section *Composing* of the page *Primitives* builds a pair on a
mirror tail this way, and the gilbert core is built the same way.

Run the command line from a checkout as `PYTHONPATH=. build/venv/bin/python -m watl.cli`, or install the
package with `pip install .` to get `watl` on the path.

## Layout checks

`make check-layout` runs the checks that signoff does not make on every built cell:

- `watl.check.centroid` holds each cell to the matched groups that its JSON names.
- `watl.check.rings` finds every npn13G2 of a cell from the device layers of the GDS and requires a
  closed ptap ring tied to vss around it, plus any further ring that the JSON names. A cell whose JSON
  carries a `part` statement leaves the ptap ring to the cell that places it and is reported as `part`,
  never as a pass. A statement that is not a sentence fails the check.
- `watl.check.wide` holds every metal to the kit's wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f and
  TM2.bR) between two lines that are both wide, which the sign-off's DRC does not report (see *Known
  issues*). It reads the GDS alone and prints each pair with its spacing, run and place.

The three checks run on `build/gds/` and on `build/gds/inner/`, which holds complete cells that other
cells of `build/gds/` place inside a further ring.

Every failure line of the ring check says "guard ring". `watl.check.wire_r` bounds the series
resistance of a cell's nets from its drawn tracks and vias, which stands in for the wire resistance that
extraction does not give next to an HBT (see *Wiring resistance* in `doc/`).

## Known issues

- The sign-off's DRC runs the kit's deck, which checks M1.e, M1.f, Mn.e, Mn.f and TM2.bR in one way: as
  the separation between a metal and its own wide part. KLayout 0.30.8 reports no pair there when the line
  facing the wide one is wide too. The deck (`ihp-sg13g2.drc`, flat, BEOL only), run on 2026-12-24 on a
  test cell with two Metal5 pairs 0.21 um apart, reported M5.e for a 5 um square beside a 0.19 um line and
  nothing for the same square beside a 1.59 by 1.64 um pad; the other rules of that form were not run this
  way. So two wide lines at the least spacing pass the sign-off. `watl.check.wide` stands in for these
  rules in `make check-layout` on every built cell. The planted fault `ring_landing_mn_b` of `signoff run
  signoff/prims.toml` puts a ring's Metal5 landing 0.21 um beside the bottom plate of `caparray_c11_ptap`,
  and the check must report it as M5.e at (49.745, -0.820).

## The HBT study

Before the mixer is sized, two runs of our own check npn13G2 on the kit's models:

```
make peak-ft      # fT against current density, Nx 1, 2 and 4, V_CE 1.0 and 1.5 V, three HBT corners, three temperatures
make hbt-model    # the lumped HBT model of the paper against ngspice at 5.8 GHz
```

They write `runs/peak-ft.md` (with `runs/peak-ft.svg`), `runs/peak-ft.json` (the band where fT is at
least 90 % of the peak, which the mixer's quad bias is held to) and `runs/hbt-model.md`. These reports
are committed. `make test` runs both again and fails if a report differs from the committed one.

Our own ngspice runs go through `watl.sim`. It runs one ngspice process a deck, one thread each, on as
many workers as there are usable cores, each worker in its own folder. It writes a `.spiceinit` into each
folder that loads the kit's OSDI models by absolute path under `$PDK_ROOT/ihp-sg13g2`, so neither `PDK`
nor HOME matters, and puts the deck's seed under its title. A failed run, a failed measure or a missing
vector raises `SimError` with the deck and the line. `watl.measure` turns simulated records into
figures: a tone from exactly one 10 ns window, conversion gain referred to the available source power,
the input 1 dB compression point, HD3 and the amplitude at which HD3 reaches a limit.

## Folders

| folder | contents |
|---|---|
| `watl/` | the library: `pdk.py`, `prims/`, `check/`, `sim/` (ngspice runner), `measure/`, `hand/` (the study), `cli.py` |
| `cells/` | schematics (SPICE) and layout scripts |
| `benches/` | ngspice decks |
| `signoff/` | configurations, the locked specification, `pending` |
| `tests/` | pytest, `tests/faults/` for planted faults |
| `doc/` | design notes, the HBT study and the review table |
| `runs/` | short reports of named runs |
