# Composed cells of a random draw

Two random draws of 300 cells composed through the public API on main at d1ecb2d found five cells that
were not DRC clean and one that shorted two nets. Each cell is one or two primitives placed with a
rotation and a mirror, the second `beside` the first, the two vss ports that face one way joined by a
Metal4 `bus` to a trunk 1.8 um beyond both, and every first port of a net exported. The five are now
fixed instances of `signoff/prims.toml`, built by `make layout` from `cells/compose_draws.py` and judged
against schematics written apart in `cells/`.

| instance | first child | second child | bus | ring |
|---|---|---|---|---|
| `k045` | npn13G2 pair, nx 1, ABBA, turned 90 | HV nmos pair w 2, l 0.5, ng 4, ABAB, to the west, turned 180 | yes | no |
| `k053` | npn13G2 pair, nx 2, ABAB, turned 90 and mirrored | HV nmos pair w 2, l 1, ng 4, ABAB, 2 um to the north, turned 180 | yes | ptap |
| `k089` | HV nmos pair w 5, l 0.5, ng 2, ABBA with dummies, turned 270 and mirrored | four separate rppd units, to the east, mirrored | yes | ptap |
| `k042` | npn13G2 pair, nx 2, ABAB with dummies, turned 270 and mirrored | HV nmos pair w 1, l 1, ng 2, ABAB with dummies, to the south, turned 180 and mirrored | yes | ptap |
| `k081` | HV nmos pair w 2, l 1, ng 2, ABBA with dummies, turned 90 | npn13G2 pair part, nx 2, ABAB, to the south, turned 180 | no | ptap |

## Before the repair

The same script was run with the code of d1ecb2d, and `signoff run --only drc,lvs` judged the five
cells against the netlists the API wrote. LVS passed on all five; DRC failed on every one.

| instance | DRC at d1ecb2d | cause |
|---|---|---|
| `k045` | M3.f at (-21.987, 5.64) | the branch from the HV nmos pair's vss port was as wide as the port's face, a Metal3 slab 19.74 um wide that made the child's track wide metal |
| `k053` | V3.a at (-13.355, 48.3) and 3 more | two Via3 arrays 30 nm apart at one landing of the trunk merged into 0.22 um cuts |
| `k089` | M3.f at (-0.7, -11.057); V3.b at (10.39, -11) and 3 more | an 18.02 um branch slab as in `k045`, and Via3 cuts of two arrays 0.22 um apart |
| `k042` | V3.a at (12.88, -62.91) and 3 more | two Via3 arrays at one landing, as in `k053` |
| `k081` | M3.f at (13.161, -1.235) and (-0.7, 15.056) | the ring tied the turned HV nmos pair's vertical vss track by a slab as long as the track |

The crossing case, two npn13G2 parts (`nx=1, place="ABBA", dummies=0, part=True`), the first mirrored
and the second beside it to the east at 0.5 um, with a Metal4 bus from each one's east vss port, was
built with the same code. LVS reported "the ports vss and b_c_b are shorted": the first part's branch
ran across the second part on Metal3. It is now `test_branch_across_another_net_is_refused_and_draws_nothing`
in `tests/test_routing.py`, and the call is refused naming `b_c_b`, `Xb` and Metal3.

## After the repair

At c212c48, `.ci/run` on a fresh clone ran `signoff run signoff/prims.toml` with the five instances:
DRC, LVS and extraction pass on all 30 instances, and the verdict is SIGNOFF PASS. The gilbert is XOR-clean against
its build at d1ecb2d, because its branches already had the width of its tracks and its landings never
met. `diffpair`, `keepout_nn`, `keepout_np`, `keepout_pp` and `cascode_nn` changed where a branch had
taken a face longer than the call's width, where a wire had taken a port's width by default, or where
a wire's end had overhung its port by half its width.

## A further draw

`PYTHONPATH=. build/venv/bin/python tests/cases/compose_draw.py 20261221 150 FOLDER` at 628e167 composes
150 cells with `two()` of `cells/compose_draws.py`, from npn13G2 and HV nmos pairs, HV nmos mirrors and
rppd arrays in random orientations, half of them ringed. The API wrote 114 and refused 36: 16 finger
widths off the kit's range, 11 children holding a cell name already in the parent, 8 vss branches that
met another net, and one ring whose net had no pin it could reach. `signoff run FOLDER/draw.toml --only
drc,lvs`, against the netlists the API wrote, passed DRC on all 114 and LVS on 100. Each of the 14 LVS
failures is a cell whose two vss nets the draw left joined only through the substrate (no two vss
ports faced one way, and the cell had no ring or held a part), and `watl.check.rings` fails all 14.

The same draw was run once more with `Composite.refuse_meeting` replaced by a function that does
nothing, so that the 8 refused cells were drawn. LVS found shorted ports in all 8 and DRC an M3.b
space in one, so none of the refusals in this draw was a false alarm.
