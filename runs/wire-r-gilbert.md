# Wire resistance of the gilbert

Run at commit 7b86d90, the two-row switching quad with one Nx=2 unit a quad device, on the layout that
`make layout` built there. The table is written by
hand from the output at the end.

```
make layout
make wire-r
```

The check exited with status 0. The bound uses the `(hrhc)` variant of the kit's Magic extraction tech
file, and the typical figure the kit's typical ITF file.

| net | hrhc (Ohm) | metal (Ohm) | vias (Ohm) | typ (Ohm) | Metal1 (sq) | Metal2 (sq) | Metal3 (sq) | Metal4 (sq) | Via1 arrays / cuts | Via2 arrays / cuts | Via3 arrays / cuts |
|---|---|---|---|---|---|---|---|---|---|---|---|
| rf_p | 101.7 | 21.7 | 80.0 | 54.3 | 46.4 | 6.0 | 143.5 | | 2 / 2 | 2 / 2 | |
| rf_n | 99.4 | 19.4 | 80.0 | 52.3 | 51.4 | 6.0 | 115.0 | | 2 / 2 | 2 / 2 | |
| em_p | 41.2 | 11.2 | 30.0 | 23.0 | 12.9 | 37.1 | 54.4 | | 4 / 32 | 2 / 4 | |
| em_n | 40.8 | 10.8 | 30.0 | 22.6 | 12.9 | 43.8 | 43.8 | | 4 / 32 | 2 / 4 | |
| x_p | 100.8 | 20.8 | 80.0 | 53.5 | 47.6 | 36.8 | 92.0 | 11.1 | 6 / 36 | 4 / 8 | 2 / 8 |
| x_n | 103.1 | 23.1 | 80.0 | 55.4 | 54.2 | 36.8 | 85.3 | 31.0 | 6 / 36 | 4 / 8 | 2 / 8 |
| lo_p | 155.6 | 35.6 | 120.0 | 84.1 | 52.2 | 6.0 | 221.0 | 50.0 | 2 / 2 | 2 / 2 | 2 / 2 |
| lo_n | 151.4 | 31.4 | 120.0 | 80.5 | 52.2 | 6.0 | 156.7 | 73.4 | 2 / 2 | 2 / 2 | 2 / 2 |
| out_p | 67.2 | 17.2 | 50.0 | 37.0 | 38.0 | 4.7 | 85.4 | 26.9 | 2 / 4 | 2 / 4 | 2 / 8 |
| out_n | 66.3 | 16.3 | 50.0 | 36.2 | 38.0 | 4.7 | 81.4 | 21.9 | 2 / 4 | 2 / 4 | 2 / 8 |
| vss | 457.4 | 127.4 | 330.0 | 254.4 | 540.0 | 154.8 | 235.1 | 138.8 | 27 / 126 | 9 / 24 | 6 / 24 |

No net of the gilbert uses Metal5 or Via4.

## Output

```
gilbert: em_n: 40.8 ohm at hrhc (metal 10.8, vias 30.0), 22.6 ohm typ, Metal1 12.9 sq, Metal2 43.8 sq, Metal3 43.8 sq, Via1 4 arrays of 32 cuts, Via2 2 arrays of 4 cuts
gilbert: em_p: 41.2 ohm at hrhc (metal 11.2, vias 30.0), 23.0 ohm typ, Metal1 12.9 sq, Metal2 37.1 sq, Metal3 54.4 sq, Via1 4 arrays of 32 cuts, Via2 2 arrays of 4 cuts
gilbert: lo_n: 151.4 ohm at hrhc (metal 31.4, vias 120.0), 80.5 ohm typ, Metal1 52.2 sq, Metal2 6.0 sq, Metal3 156.7 sq, Metal4 73.4 sq, Via1 2 arrays of 2 cuts, Via2 2 arrays of 2 cuts, Via3 2 arrays of 2 cuts
gilbert: lo_p: 155.6 ohm at hrhc (metal 35.6, vias 120.0), 84.1 ohm typ, Metal1 52.2 sq, Metal2 6.0 sq, Metal3 221.0 sq, Metal4 50.0 sq, Via1 2 arrays of 2 cuts, Via2 2 arrays of 2 cuts, Via3 2 arrays of 2 cuts
gilbert: out_n: 66.3 ohm at hrhc (metal 16.3, vias 50.0), 36.2 ohm typ, Metal1 38.0 sq, Metal2 4.7 sq, Metal3 81.4 sq, Metal4 21.9 sq, Via1 2 arrays of 4 cuts, Via2 2 arrays of 4 cuts, Via3 2 arrays of 8 cuts
gilbert: out_p: 67.2 ohm at hrhc (metal 17.2, vias 50.0), 37.0 ohm typ, Metal1 38.0 sq, Metal2 4.7 sq, Metal3 85.4 sq, Metal4 26.9 sq, Via1 2 arrays of 4 cuts, Via2 2 arrays of 4 cuts, Via3 2 arrays of 8 cuts
gilbert: rf_n: 99.4 ohm at hrhc (metal 19.4, vias 80.0), 52.3 ohm typ, Metal1 51.4 sq, Metal2 6.0 sq, Metal3 115.0 sq, Via1 2 arrays of 2 cuts, Via2 2 arrays of 2 cuts
gilbert: rf_p: 101.7 ohm at hrhc (metal 21.7, vias 80.0), 54.3 ohm typ, Metal1 46.4 sq, Metal2 6.0 sq, Metal3 143.5 sq, Via1 2 arrays of 2 cuts, Via2 2 arrays of 2 cuts
gilbert: vss: 457.4 ohm at hrhc (metal 127.4, vias 330.0), 254.4 ohm typ, Metal1 540.0 sq, Metal2 154.8 sq, Metal3 235.1 sq, Metal4 138.8 sq, Via1 27 arrays of 126 cuts, Via2 9 arrays of 24 cuts, Via3 6 arrays of 24 cuts
gilbert: x_n: 103.1 ohm at hrhc (metal 23.1, vias 80.0), 55.4 ohm typ, Metal1 54.2 sq, Metal2 36.8 sq, Metal3 85.3 sq, Metal4 31.0 sq, Via1 6 arrays of 36 cuts, Via2 4 arrays of 8 cuts, Via3 2 arrays of 8 cuts
gilbert: x_p: 100.8 ohm at hrhc (metal 20.8, vias 80.0), 53.5 ohm typ, Metal1 47.6 sq, Metal2 36.8 sq, Metal3 92.0 sq, Metal4 11.1 sq, Via1 6 arrays of 36 cuts, Via2 4 arrays of 8 cuts, Via3 2 arrays of 8 cuts
gilbert: wire resistance: bounded, 11 nets, 0 failures, largest vss 457.4 ohm
```
