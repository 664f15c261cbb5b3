# Cases from the random draw of primitive calls

Two random draws of `watl prim` calls on main at 4accc08 (seed 20261220, 40 calls, and seed 77031, 200
calls) found six calls whose cells were not DRC and LVS clean on their own or crashed. Each is now a
fixed test instance of `signoff/prims.toml`, built by `make prims` with the call below and judged
against a schematic written apart in `cells/`. The draw itself is not repeated in CI.

| instance | call |
|---|---|
| `pair_abba` | `pair --dev npn13G2 --nx 2 --place ABBA --dummies 1` |
| `pair_nx8_ab` | `pair --dev npn13G2 --nx 8 --place AB --dummies 2` |
| `pair_nx1_abab` | `pair --dev npn13G2 --nx 1 --place ABAB --dummies 1` |
| `pair_nx3_ab` | `pair --dev npn13G2 --nx 3 --place AB --dummies 0` |
| `mirror_p142_ntap` | `mirror --dev sg13_hv_pmos --ratio 1:4:2 --w 2 --l 0.5 --ng 1 --rows 4 --centroid`, then `ring --kind ntap` |
| `pair_hvp_ntap` | `pair --dev sg13_hv_pmos --w 10 --l 2 --ng 8 --place ABAB --dummies 1`, then `ring --kind ntap` |
| `caparray_c11_ptap` | `caparray --dev cap_cmim --w 2 --l 2 --ratio 1:1`, then `ring --kind ptap` |

`pair_abba` was built before by a bare pair and a ring in two calls. It is now the single call that the
plan gives, so it stands for the first case of the draw.

## Before the repair

The same calls were made with the code of ca18c2b, and `signoff run --only drc,lvs` was run on the
seven cells with the schematics above. Every instance failed:

| instance | result at ca18c2b |
|---|---|
| `pair_abba`, `pair_nx8_ab`, `pair_nx1_abab` | LVS: port vss lacks 2 npn13g2 substrate; unmatched nets of the layout: untied_substrate |
| `pair_nx3_ab` | LVS: the port vss has no label on a drawn shape of the top cell |
| `mirror_p142_ntap` | DRC: NW.b at (-2.08, 14.18) and (5.34, -0.66), V1.a at 8 places from (17.22, 0.22) |
| `pair_hvp_ntap` | DRC: NW.b1 and NBL.d at (121.72, 4.145) and (-2.08, 4.145). LVS: port vdd lacks 2 sg13_hv_pmos body; unmatched nets of the layout: well@(-1.78,1.44) |
| `caparray_c11_ptap` | no cell: `ring` ended in `ValueError: 'TopMetal1' is not in list` |

## Causes

- The npn13G2 pair had no substrate tie, and without dummies it drew no metal for its `vss` port.
- A ring tied only to pins that touch the cell's left or right edge. The body track of an HV pmos stops
  0.4 um inside its n-well, so the ntap ring was not tied, formed a second net `vdd` and kept 0.6 um
  of p-substrate between two n-wells that DRC took as different nets.
- Tied to the same net, the ring's n-well stays 0.6 um from the n-well inside, a notch below NW_b
  (0.62 um).
- The mirror's four body tracks and the Metal2 bus that joins them all end on the right edge. The ring
  drew one via stack for each, so their Via1 arrays overlapped and merged into cuts that are not
  0.19 um squares.
- The ring's via stack ended at Metal5, and the cap array's `vss` pin is on TopMetal1.

## After the repair

`signoff run signoff/prims.toml` at 2254972 passes with all eighteen instances, among them the seven
above. DRC, LVS and extraction pass on every one, and every bench figure is equal to the last digit to
that of ca18c2b. `make check-layout` passes on every cell.

## Rings around every kind of primitive

After the repair, ptap and ntap rings were drawn around nine primitives (two HV mirrors, an HV pmos
mirror with its own body net, an HV nmos and an HV pmos pair, two resistor arrays and two capacitor
arrays), each at the default clearance and width and at the least (0.5 and 0.66 um), 36 cells in all,
and `signoff run --only drc,lvs` was run on them with each cell's own netlist as its schematic. The
first version of the repair failed NW.f on four ntap rings at the least clearance, where a ptap ring or
the substrate tie of a resistor array inside came within 0.24 um of the ring's n-well. The ring at
ca18c2b draws its n-well in the same place (read from its code, not run). With the keep-outs of the
ring's n-well in place, all 36 cells passed DRC and LVS and `watl.check.rings` passed every one. This
sweep is not part of CI. The test `test_ntap_ring_at_least_clearance_keeps_substrate_ties_away` holds
the keep-out instead.
