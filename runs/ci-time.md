# CI time

`.ci/run` on a fresh clone of main with an empty HOME, pinned to two cores with `taskset -c 0,1` and
timed with `/usr/bin/time -v`. The budget is 50 minutes.

| commit | wall time | largest process | what ran |
|---|---|---|---|
| fca7ad8 | 1 min 35 s | 0.41 GB | set-up, every layout, 86 tests, layout checks, `signoff run` of prims (pairft at 3 corners) and mixif (gilbert, fault no_guard_ring) |
| 8faed8e | 1 min 21 s | 0.41 GB | as above with 157 tests, the wire resistance bound of the gilbert and the fault no_guard_ring_unstated |
| 60a3e59 | 2 min 8 s | 0.41 GB | as above with 364 tests, twelve primitive test instances and the benches mospair, mirror, resarray and caparray at 3 corners |
| 2f2183b | 2 min 41 s | 0.41 GB | as above with 593 tests, `make peak-ft` (54 sweeps on two workers) and `make hbt-model`, and the check that both reports match the committed ones |
| 76e6159 | 2 min 58 s | 0.41 GB | as above with 673 tests, among them the primitive calls in child processes that hold the temporary folder, names and output folders |
| fcc8ffb | 4 min 3 s | 0.42 GB | as above with 717 tests and eighteen primitive test instances, six of them calls of a random draw (DRC, LVS and extraction) |
| 2142a20 | 4 min 55 s | 0.42 GB | as above with 1099 tests and 25 primitive test instances, seven of them composed cells (DRC, LVS and extraction), and the gilbert built through the composition API |
| c212c48 | 4 min 37 s | 0.43 GB | as above with 1136 tests and one listed miss, and 30 primitive test instances, five of them composed cells of a random draw (DRC, LVS and extraction) |
| 9875354 | 9 min 30 s | 0.44 GB | as above with 1311 tests and two listed misses, the peak-fT sweep down to V_CE 0.6 V (108 sweeps), `make quad-bias`, and the mixer's schematic benches mixconv, mixp1db and rfport at 5 corners, with the faults quad_nx1, quad_nx1_offset and quad_nx1_centroid |
| 5d3e7c9 | 23 min 38 s | 0.44 GB | as above with 1417 tests, the bias cell's benches biasdc (5 corners and 40 mismatch samples) and startup (5 corners, dead state and two vdd ramps), the mixer's benches with the bias cell in place of ideal sources, and the fault no_startup |
| f982420 | 12 min 48 s | 0.44 GB | as above with 1448 tests, the wide-metal check `watl.check.wide` in the layout checks, and the primitives' fault ring_landing_mn_b |

The tile is not drawn yet, so there is no extracted-tile transient and no figure of time points per
second.

At f982420 the mixif spec stage took 485 s and its faults 136 s, against 947 s and 264 s at 5d3e7c9,
with the same benches and decks; the cause of the difference was not traced. The fault
ring_landing_mn_b took 19 s.

At 5d3e7c9 the mixif spec stage took 947 s and its faults 264 s of the run. With the bias cell in the
deck, mixp1db stays the longest bench. The fifteen startup runs finished within about 70 s of each other
on the two cores (by the times of their records), the 100 us ramps last. The startup bench states its
largest step, 10 ns, and runs with gear integration at a reltol of 1e-5 (the note *Bias*, Start-up).

## Time steps of the mixer's benches

Each transient bench takes the largest step whose IF bin agrees within 0.01 dB with the run at half that
step. The deck of mixconv as signoff ran it at slow_hot, on the mixer's schematic of commit d763bc9, was
rerun with ngspice at other steps (`tran STEP 30n 20n`), one process each, and the IF bin read from the
window. Wall time and peak memory are those of one ngspice process on an idle core.

| RF (dBm) | step (ps) | conversion gain (dB) | LO at the output (dBc) | wall time | peak memory |
|---|---|---|---|---|---|
| -30 | 0.5 | 1.8357 | -15.72 | 20.4 s | 74 MB |
| -30 | 1 | 1.8354 | -15.72 | 10.5 s | 45 MB |
| -30 | 2 | 1.8345 | -15.70 | 5.7 s | 36 MB |
| -30 | 4 | 1.8345 | -15.67 | 4.2 s | 27 MB |
| +3 | 0.25 | -0.4073 | -13.45 | 35.9 s | 128 MB |
| +3 | 0.5 | -0.3008 | -13.57 | 20.9 s | 74 MB |
| +3 | 1 | -0.2244 | -13.72 | 12.6 s | 45 MB |
| +3 | 2 | -0.1785 | -13.92 | 6.5 s | 37 MB |

- mixconv runs at 2 ps. It agrees with 1 ps within 0.0009 dB. The rule would allow 4 ps, but the post
  reads tones up to 200 GHz and refuses a grid coarser than 2.5 ps.
- At +3 dBm the gain moves by 0.05 to 0.11 dB per halving and has not settled at 0.25 ps, so no step meets
  the rule there. mixp1db runs at 1 ps. Its deck as signoff ran it at slow_hot (commit d763bc9), rerun at
  2, 1 and 0.5 ps, put the P1dB point at +0.667, +0.631 and +0.571 dBm, 0.04 and 0.06 dB per halving,
  against 15.6 dB of margin. The 0.5 ps run took 122 s and 195 MB. This stays open (the note *Mixer*,
  Benches).
- The longest bench is mixp1db, six steps at 1 ps: 72 s and 105 MB of peak memory for one ngspice
  process at fast_hot, measured with `/usr/bin/time -v`.
