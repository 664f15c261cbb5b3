# mixif

mixif is a double-balanced Gilbert-cell down-converter on npn13G2 followed by a class-AB rail-to-rail IF
driver, laid out as one tile. The RF is 5.8 GHz, the LO 5.7 GHz and the IF 100 MHz. The specification is
locked in `signoff/mixif.limits.toml`, and `signoff/mixif.toml` adds the cells, benches, project rows and
planted faults.

## Cells

| cell | contents | state |
|---|---|---|
| gilbert | RF pair, switching quad and their guard ring | drawn, DRC, LVS and extraction pass (see *Gilbert core*) |
| mixer | gilbert, loads, RF input network, LO bias | schematic, every project row met on it at the five corners (see *Mixer*), not drawn |
| bias | reference with start-up, mirrors for the mixer and the driver | schematic, every project row but three start-up voltage rows met on it at the five corners (see *Bias*), not drawn |
| ifdrv | fully differential IF driver with class-AB output | not designed |
| mixif | mixer, ifdrv and the bias, with fill | not drawn |

## Bias

Every bias current of the tile comes from an on-chip reference, and there is no reference pin. The bias
cell sums a PTAT current and a V_BE/R current, which rises by about 10 % from -40 to 125 C and spreads
1.35x over the five corners, and its start-up circuit draws under 1 uA once the reference runs (the note
*Bias*). A self-biased reference also has a stable state at zero current, which no bench from the
operating point shows.

The `startup` bench therefore starts the bias cell with the mixer from that dead state (vdd at 3.3 V, the
reference's nodes held at zero current by `.ic` through the operating point and released), and ramps
vdd from 0 V in 10 ns and in 100 us, at every locked corner. The bias cell's rows hold the settled
reference current and the mixer's tail to the clean design's operating point within 1 %, and the fault
`no_startup`, which removes the start-up circuit, fails the dead-state row. The tile's own rows
`bias_startup_idd` (2 % or less) and `bias_startup_vcm` (20 mV or less) need the tile and the driver and
stay on `signoff/pending`.
