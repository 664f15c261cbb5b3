# The HBT study

Before the mixer is sized we measured where npn13G2 is fastest on the kit's model and checked the
lumped HBT model of *165-GHz Transceiver in SiGe Technology* (Section III-C) against ngspice at 5.8 GHz.
The figures of the lumped model come from `make hbt-model` at commit 10b3d99, and those of the sweep
from `make peak-ft` at commit 1792ced. The full tables are in the reports *Peak fT of npn13G2* and
*Lumped HBT model against ngspice* in `runs/`.

## Peak fT and the band for the quad

fT is f times |h21| at 20 GHz, where |h21| falls at 20 dB per decade, which is how device data define it.
The sweep covers Nx of 1, 2 and 4, V_CE of 0.6, 0.8, 1.0 and 1.5 V, the HBT corners typ, wcs and bcs and
the temperatures -40, 27 and 125 C (108 sweeps). The sweeps at 1.0 and 1.5 V are those of commit 10b3d99,
unchanged. The lower two were added because the mixer's quad runs at 0.75 to 0.90 V, and their current
grids stop lower (3.83 mA per emitter at 0.6 V, 4.64 mA at 0.8 V), where the slope check still holds.

- The peak lies between 1.49 and 2.86 mA per emitter (24 to 45 mA/um2 of mask emitter), the lowest at
  wcs, 125 C and 0.6 V. At typ, 27 C and 1.5 V it is 2.74 mA per emitter with fT = 356 GHz. Over the
  sweeps the peak fT runs from 198 GHz (wcs, 125 C, 0.6 V) to 495 GHz (bcs, -40 C, 1.5 V).
- Nx hardly matters. The three Nx of one corner, temperature and V_CE give one curve within 0.7 % of
  peak fT, because the card scales currents and capacitances with Nx.
- The |h21| = 1 crossing lies 1.04 to 1.25 times above f |h21| at the peak. Nothing is read from it.

Each quad device is one Nx=2 unit, and with the LO steered to one side it carries the whole current of
its side. The band where fT is at least 90 % of the peak moves down with V_CE. From 1.5 V to 0.6 V its
low edge falls by 12 to 41 % and its high edge by 24 to 46 % over the locked corners, so the band must be
read at the quad's own V_CE. `make quad-bias` does so, interpolating both edges linearly in V_CE between
the swept values, and fails a V_CE outside 0.6 to 1.5 V. For the mixer of `cells/mixer.spice`, biased by
the bias cell at commit 37bb1ed, it finds every on device between 22.4 % above the low edge (slow_cold,
1.184 mA per emitter at 0.931 V) and 58.1 % below the high edge (fast_hot), in the report *Bias of the
switching quad*.

The card's valid range ends at 3 mA per emitter. Every peak lies inside it, and many high edges beyond.

## The lumped model at 5.8 GHz

The paper's model takes the terminal transconductance gm,eff, fT and R_B and R_E of the card. We compared
it with ngspice on one Nx=2 device at 1.5 V, typ and 27 C, at the peak density and at the band's low edge.

| quantity | hand against ngspice | held (20 %, 10 deg, 1 dB) |
|---|---|---|
| Im Z_in, eq. (8) | within 1.9 to 7.2 % | yes |
| \|A_I\|, eq. (9) | within 0.8 to 3.1 % | yes |
| gm,eff = gm / (1 + gm R_E) | within 1.0 to 3.1 % | yes |
| Re Z_in, eq. (8) | 70 Ohm against 242 to 362 Ohm | no |
| phase of A_I, eq. (9) | 6.7 and 14.1 deg off | at the low edge only |
| G, eq. (11), R_P = 400 Ohm | 7.4 to 8.5 dB high | no |

At 5.8 GHz the signal is far below fT but only 3.9 to 8 times above fT / beta0, so the base current through
r_pi still counts. Adding r_pi = beta0 / gm,eff to the same lumped circuit brings Re Z_in within 10 to 12 %
and the phase within 0.4 deg. Eq. (11) takes the collector-shorted fT and so leaves out the Miller
capacitance of a loaded stage. With the loaded stage's own input it lands within 0.02 dB. For the mixer
this means that the RF input match must be designed on the simulated input impedance, never on R_B + R_E,
and that eq. (11) overstates a stage's gain here by about 8 dB. The three misses stay open in
`signoff/pending` with their figures.

The model heats itself by 50 K at the peak density, and its thermal pole lies near 32 MHz. A DC finite
difference therefore puts gm 31 to 44 % above what the 5.8 GHz signal sees. The hand model takes gm
isothermally (`selft=0` with `dtemp` at the operating point's rise), which matches Re y21 at 5.8 GHz.

## Simulation and measurement code

`watl.sim` runs our own ngspice decks, one process and one thread a deck, each worker in its own folder.
It writes a `.spiceinit` that loads the kit's OSDI models by absolute path, puts the seed under the deck's
title (ngspice draws `.param` values before it reads a seed from `.spiceinit`), and raises on an error, a
failed measure, a missing vector or a singular matrix, naming the deck line where it can.

`watl.measure` reads a tone from exactly one 10 ns window. It refuses a grid whose sample rate is not above
twice the highest frequency that the signal carries, because 200 points per window fold the LO's 7th
harmonic onto the IF bin. Each kind of figure is held to a second simulation in `tests/test_measure_sim.py`:

- conversion gain on an ideal multiplier, to 0.001 dB of its exact gain
- the LO alone at the output, whose IF bin reads under 1 uV
- compression of a tanh stage, to 0.05 dB of the P1dB from a quadrature of its Fourier integral
- HD3 of a cubic stage, to 0.001 dB of the closed form, and the amplitude at -40 dBc to 0.1 %

A compression point or an HD3 amplitude that the steps do not reach is returned as a bound above the
highest step (or below the lowest), never as a number, and the bench decides what that means for its row.
