# Wire resistance of the gilbert

Run at commit 25e3ec4 on the layout that `make layout` built there. The table is written by hand from
the output at the end.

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
| x_p | 138.1 | 28.1 | 110.0 | 73.2 | 60.5 | 68.9 | 113.4 | 11.1 | 10 / 68 | 6 / 12 | 2 / 8 |
| x_n | 140.3 | 30.3 | 110.0 | 75.1 | 67.1 | 68.9 | 106.7 | 31.0 | 10 / 68 | 6 / 12 | 2 / 8 |
| lo_p | 252.1 | 52.1 | 200.0 | 133.9 | 104.4 | 12.0 | 306.5 | 50.0 | 4 / 4 | 4 / 4 | 2 / 2 |
| lo_n | 253.7 | 53.7 | 200.0 | 135.3 | 104.4 | 12.0 | 299.2 | 73.4 | 4 / 4 | 4 / 4 | 2 / 2 |
| out_p | 118.3 | 28.3 | 90.0 | 64.3 | 76.0 | 9.3 | 138.9 | 26.9 | 4 / 8 | 4 / 8 | 2 / 8 |
| out_n | 115.2 | 25.2 | 90.0 | 61.6 | 76.0 | 9.3 | 113.5 | 21.9 | 4 / 8 | 4 / 8 | 2 / 8 |
| vss | 457.4 | 127.4 | 330.0 | 254.4 | 540.0 | 154.8 | 235.1 | 138.8 | 27 / 126 | 9 / 24 | 6 / 24 |

No net of the gilbert uses Metal5 or Via4.

## Output

```
gilbert: em_n: 40.8 ohm at hrhc (metal 10.8, vias 30.0), 22.6 ohm typ, Metal1 12.9 sq, Metal2 43.8 sq, Metal3 43.8 sq, Via1 4 arrays of 32 cuts, Via2 2 arrays of 4 cuts
gilbert: em_p: 41.2 ohm at hrhc (metal 11.2, vias 30.0), 23.0 ohm typ, Metal1 12.9 sq, Metal2 37.1 sq, Metal3 54.4 sq, Via1 4 arrays of 32 cuts, Via2 2 arrays of 4 cuts
gilbert: lo_n: 253.7 ohm at hrhc (metal 53.7, vias 200.0), 135.3 ohm typ, Metal1 104.4 sq, Metal2 12.0 sq, Metal3 299.2 sq, Metal4 73.4 sq, Via1 4 arrays of 4 cuts, Via2 4 arrays of 4 cuts, Via3 2 arrays of 2 cuts
gilbert: lo_p: 252.1 ohm at hrhc (metal 52.1, vias 200.0), 133.9 ohm typ, Metal1 104.4 sq, Metal2 12.0 sq, Metal3 306.5 sq, Metal4 50.0 sq, Via1 4 arrays of 4 cuts, Via2 4 arrays of 4 cuts, Via3 2 arrays of 2 cuts
gilbert: out_n: 115.2 ohm at hrhc (metal 25.2, vias 90.0), 61.6 ohm typ, Metal1 76.0 sq, Metal2 9.3 sq, Metal3 113.5 sq, Metal4 21.9 sq, Via1 4 arrays of 8 cuts, Via2 4 arrays of 8 cuts, Via3 2 arrays of 8 cuts
gilbert: out_p: 118.3 ohm at hrhc (metal 28.3, vias 90.0), 64.3 ohm typ, Metal1 76.0 sq, Metal2 9.3 sq, Metal3 138.9 sq, Metal4 26.9 sq, Via1 4 arrays of 8 cuts, Via2 4 arrays of 8 cuts, Via3 2 arrays of 8 cuts
gilbert: rf_n: 99.4 ohm at hrhc (metal 19.4, vias 80.0), 52.3 ohm typ, Metal1 51.4 sq, Metal2 6.0 sq, Metal3 115.0 sq, Via1 2 arrays of 2 cuts, Via2 2 arrays of 2 cuts
gilbert: rf_p: 101.7 ohm at hrhc (metal 21.7, vias 80.0), 54.3 ohm typ, Metal1 46.4 sq, Metal2 6.0 sq, Metal3 143.5 sq, Via1 2 arrays of 2 cuts, Via2 2 arrays of 2 cuts
gilbert: vss: 457.4 ohm at hrhc (metal 127.4, vias 330.0), 254.4 ohm typ, Metal1 540.0 sq, Metal2 154.8 sq, Metal3 235.1 sq, Metal4 138.8 sq, Via1 27 arrays of 126 cuts, Via2 9 arrays of 24 cuts, Via3 6 arrays of 24 cuts
gilbert: x_n: 140.3 ohm at hrhc (metal 30.3, vias 110.0), 75.1 ohm typ, Metal1 67.1 sq, Metal2 68.9 sq, Metal3 106.7 sq, Metal4 31.0 sq, Via1 10 arrays of 68 cuts, Via2 6 arrays of 12 cuts, Via3 2 arrays of 8 cuts
gilbert: x_p: 138.1 ohm at hrhc (metal 28.1, vias 110.0), 73.2 ohm typ, Metal1 60.5 sq, Metal2 68.9 sq, Metal3 113.4 sq, Metal4 11.1 sq, Via1 10 arrays of 68 cuts, Via2 6 arrays of 12 cuts, Via3 2 arrays of 8 cuts
gilbert: wire resistance: bounded, 11 nets, 0 failures, largest vss 457.4 ohm
```
