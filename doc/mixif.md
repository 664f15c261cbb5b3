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
| ifdrv | fully differential IF driver with class-AB output | not designed |
| mixif | mixer, ifdrv and the bias, with fill | not drawn |

## Bias

Every bias current of the tile comes from an on-chip reference, and there is no reference pin. A
self-biased reference (constant-gm, PTAT or bandgap) also has a stable state at zero current, and a bench
that starts from the operating point never shows it. The reference must therefore have a start-up
circuit, or a topology with only one stable state.

The `startup` bench checks this. It starts with vdd at 0 V and every node discharged, ramps vdd to
3.3 V in 10 ns and in 100 us, and compares the settled supply current and IF output common mode with
their operating-point values at every corner. The project rows `bias_startup_idd` (2 % or less) and
`bias_startup_vcm` (20 mV or less) of `signoff/mixif.toml` hold them, and stay on `signoff/pending`
until the reference and its bench exist.
