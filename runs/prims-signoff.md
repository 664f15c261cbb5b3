# Primitive sign-off, pair fT

Run: `signoff run signoff/prims.toml` at commit 5cc85f9, verdict SIGNOFF PASS. DRC, LVS and extraction
passed on `pair_abba`, `pair_nx21`, `pair_abab` and `ring_double`.

The `pairft` bench biases each half of the extracted `pair_abba` (npn13G2 Nx=2 m=2) and a bare device of
the same size at 1 mA per emitter and V_CE 1.2 V, and reads fT where |h21| crosses 1. One half is driven
at a time while the other half's base is held at AC ground.

| corner | fT bare (GHz) | fT half A (GHz) | fT half B (GHz) | ratio A | ratio B |
|---|---|---|---|---|---|
| typ | 378.3 | 296.0 | 296.0 | 0.782 | 0.782 |
| slow_hot | 261.0 | 211.7 | 211.7 | 0.811 | 0.811 |
| fast_cold | 543.8 | 410.7 | 410.7 | 0.755 | 0.755 |

The limit is 0.7 for each half. The worst case is fast_cold, where the intrinsic capacitance is
smallest, so the same wiring takes the largest share.
