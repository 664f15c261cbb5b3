# The mixer with the extracted gilbert

The mixer is not drawn, so its rows are measured on its schematic, where the gilbert is also a
schematic. To see what the gilbert's drawn wiring costs, we ran the mixer's benches with the gilbert
replaced by its extraction.

```
signoff extract signoff/mixif.toml gilbert          # build/extracted/gilbert.spice, capacitance only
```

In a copy of the tree at commit 428ba34, that file was given as the gilbert's schematic (a `[[cell]]`
entry `schematic = "ext/gilbert.spice"` added to the copy's configuration), and

```
signoff sim signoff/mixif.toml mixconv --schematic
signoff sim signoff/mixif.toml mixp1db --schematic
signoff sim signoff/mixif.toml rfport --schematic
```

ran at the five locked corners. The device voltages were read from the mixer's own schematics by net
name, and the extracted gilbert keeps the names of x_p and x_n. The table is written by hand from the
copy's `spec/values.csv` and that of `signoff run signoff/mixif.toml` at commit 9875354. Each cell gives
the schematic's figure, then the figure with the extracted gilbert.

| row | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| mixer_conv_gain (dB) | 2.53 / 2.48 | 2.63 / 2.59 | 1.83 / 1.79 | 3.01 / 2.96 | 2.04 / 1.98 |
| mixer_p1db (dBm) | 1.08 / 1.05 | 1.11 / 1.09 | 0.63 / 0.62 | 1.13 / 1.09 | 0.88 / 0.85 |
| mixer_out_dc (mV) | 0.0002 / 0.0018 | 0.0003 / 0.0023 | 0.0002 / 0.0021 | 0.0003 / 0.0015 | 0.0002 / 0.0015 |
| mixer_idd (mA) | 6.68 / 6.68 | 6.71 / 6.71 | 6.17 / 6.17 | 7.02 / 7.02 | 6.54 / 6.54 |
| mixer_s11 (dB) | -33.7 / -32.6 | -30.1 / -29.4 | -29.3 / -28.7 | -24.5 / -24.4 | -24.6 / -24.4 |
| mixer_vce (V) | 1.09 / 1.09 | 1.18 / 1.18 | 0.99 / 0.98 | 1.26 / 1.26 | 1.26 / 1.26 |
| mixer_p1db_vce (V) | 1.44 / 1.44 | 1.42 / 1.43 | 1.38 / 1.36 | 1.53 / 1.53 | 1.44 / 1.41 |

The gilbert's 73 fF of wiring costs 0.04 to 0.06 dB of conversion gain and up to 0.04 dB of P1dB. Its
small asymmetry (x_n carries about 3 fF more than x_p) leaves 1.5 to 2.3 uV of output DC against 7.5 mV.

- The extraction carries no wire resistance next to an npn13G2 (the `tool:` row `watl:pex:hbt_wire_r`).
  The bound of the report *Wire resistance of the gilbert* puts up to 23 Ohm (typ) in series with each
  emitter net, against R_E of 50 Ohm, which no run here includes.
- This run first showed that signoff takes microvolts of output DC printed in mV for a missing prefix and
  leaves the row unmeasured, so the bench now lists `vout_dc_mv` in `as_printed`.
