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

The tile is not drawn yet, so there is no extracted-tile transient and no figure of time points per
second.
