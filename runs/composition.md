# The gilbert and the primitives after the composition API

The gilbert core is now composed through `prims.Composite` (its three rows placed as parts, its channel
drawn as buses), and every tap ring draws a contact array of its own in each corner so that two rings
can share a side. This report compares the layouts and figures with those of 0c2a9ce, the last commit
before the change. Both sides were built with `make layout` in their own checkout and run through
`signoff run signoff/prims.toml`. The new side is commit 7537679, where `signoff run
signoff/mixif.toml` was run as well.

## The gilbert

An XOR per layer of `gilbert.gds` against the old one leaves only `Cont` (0.563 um2). The ring holds
1432 contacts against 1440 before, because each corner now carries its own 2 x 2 array, and no other
layer differs. A build of the old drawing code with the new ring corners is XOR-clean against the
composed one.

| figure | 0c2a9ce | 7537679 |
|---|---|---|
| DRC, LVS, extraction (`signoff run signoff/mixif.toml`) | pass | pass |
| wiring capacitance after extraction | 95.47 fF | 95.47 fF |
| faults `no_guard_ring` and `no_guard_ring_unstated` | caught | caught |
| `make wire-r`, each of the eleven nets | the report *Wire resistance of the gilbert* | equal to the last digit |

## The primitive benches

Worst over typ, slow_hot and fast_cold, from `report.json` of each run.

| figure | 0c2a9ce | 7537679 |
|---|---|---|
| pair_ft_ratio_a | 0.75516299536 | 0.75516299536 |
| pair_ft_ratio_b | 0.75521687569 | 0.75521687569 |
| mirror_n14_ratio_err (%) | -0.004106234697 | -0.004106223594 |
| mirror_p2d_ratio_err (%) | -0.0005987861983 | -0.0005988847306 |
| pair_hvn_err (%) | -0.002483903538 | -0.0024839102 |
| pair_hvp_err (%) | 0.00094591205988 | 0.0009459056761 |
| resarray_r14_err (%) | -5.917408564e-05 | -5.917408564e-05 |
| caparray_c14_err (%) | -0.01611428243 | -0.01611428243 |

The MOS figures move in the eighth significant digit, where the extracted ring contacts of the mirrors
and MOS pairs changed with the corners. The pair's fT ratios, which the gilbert's rows share, are
unchanged.

## Composed instances

The run at 7537679 gave SIGNOFF PASS with 25 instances. DRC, LVS and extraction pass on the seven
composed ones, whose schematics are written apart in `cells/`:

| cell | what it shows |
|---|---|
| diffpair | the example of the page *Primitives*: an npn13G2 pair part on an HV nmos mirror tail, bused on Metal4, in a ptap ring |
| keepout_nn | two nmos mirrors at their keep-out (0.31 um, pSD_b) |
| keepout_np | an nmos mirror beside a pmos mirror at the pmos n-well's keep-out (2.2 um) |
| keepout_pp | two pmos mirrors with n-wells on vdd and vnw at their keep-out (2.2 um) |
| cascode_nn | a cascode of two nmos mirrors, the upper sources on the lower drains, both rings on vss |
| mirrors_two | two mirrors of one call in one cell, their device names prefixed by instance |
| mirrors_abut | two nmos mirrors sharing one ring side |
