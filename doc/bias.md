# Bias

The bias cell makes every bias current of the tile from an on-chip reference. There is no reference pin.
The schematic is `cells/bias.spice`, and every element is a kit device (npn13G2, sg13_hv_nmos,
sg13_hv_pmos, rppd, cap_cmim).

## Choice of reference

The mixer's tail is a voltage over rppd resistors, so whatever the bias does, the tail current carries
the rppd corner (plus or minus 10 % in sheet resistance). What the bias can choose is its temperature
dependence and how much it adds to the corners. The window it has to hit is narrow. At a fixed ibias of
100 uA the mixer's side current falls by about 10 % from -40 to 125 C, the quad needs at least about
1.0 mA per emitter at the hot corners to stay in its fT band, and the mixer had only 4 % of supply room at
fast_cold (the note *Mixer*, Bias of the quad).

- A plain delta-V_BE/R (PTAT) current rises by 71 % over the temperature range and spreads about 2.1x over
  the corners (design review B4), which no scaling fits into that window.
- A constant-gm reference sets gm, not current. Its current goes as 1 / (mu R^2), so it about doubles
  from -40 to 125 C as the mobility of the HV MOS falls, and the square doubles the rppd corner.
- A band-gap voltage over rppd needs an amplifier and a voltage-to-current stage in the bias cell.

We use the sum of a PTAT current and a V_BE/R current, which is the band-gap voltage over a resistor
without the amplifier. The ratio R2 / R1 sets the slope. We set it so that the sum rises by about 10 %
from -40 to 125 C, which cancels most of the mixer's own fall at a fixed ibias. The mixer's supply
current then stays within 0.3 % over temperature at typ (below).

## Circuit

| instances | role | size |
|---|---|---|
| XMP1, XMP2 | PTAT core, PMOS mirror, gate line pg | sg13_hv_pmos 10/2 um |
| XMN1, XMN2 | PTAT core, NMOS pair that holds na and nb at one voltage | sg13_hv_nmos 10/2 um |
| XQ1A, XQ1B | Q1, two units | npn13G2 Nx=1, diode connected |
| XQ2A to XQ2H | Q2, eight units, emitter area 8 times Q1's | npn13G2 Nx=2, diode connected |
| XR1 | PTAT resistor | rppd 0.5/12.4 um, 6.44 kOhm |
| XMN3, XR2 | copy of Q1's V_BE onto R2 | sg13_hv_nmos 15/2 um, rppd 0.5/105.5 um, 53.7 kOhm |
| XMP4, XMN4D, XMN4 | copy of the PTAT current into the sum | |
| XMPS | diode that carries the sum, gate line ps | sg13_hv_pmos 10/8 um |
| XCPG, XCPS | gate line capacitors to vdd | cap_cmim 26 x 26 um |
| XMS1 to XMS4, XMCS | start-up | |
| XMO1A to XMO1D | ibias, four units of ps | sg13_hv_pmos 10/8 um each |
| XMOP1A to XMOP2B | idp1 and idp2, two units each | sg13_hv_pmos 10/8 um each |
| XMPN, XMNR | NMOS gate line ng | sg13_hv_pmos 10/8 um, sg13_hv_nmos 10/16 um |
| XMON1A to XMON2B | idn1 and idn2, two units each | sg13_hv_nmos 10/16 um each |
| XML, XRLOB, XQL, XCY | y, two units through rppd above a V_BE | rppd 0.5/48.5 um, npn13G2 Nx=1, cap_cmim 26 x 26 um |
| XMPD, XMND, XMLS, XMPF | PMOS follower from y to lob | sg13_hv_pmos 10/1 um, 4 units at the follower |

The PTAT core forces na and nb to one voltage through the equal currents and sizes of XMN1 and XMN2, so
that R1 takes the difference of V_BE between Q1 and Q2, V_T ln(8). XMN3 shares the gate line of XMN1 and
puts Q1's V_BE on R2. The diode XMPS carries the V_BE/R2 current and a copy of the PTAT current, and every
output mirrors it. Each output unit is a separate X line because the kit draws MOS mismatch once per X
line whatever m is, so an `m=4` line would match as one device in the schematic and as four after
extraction (the same reason as for the HBTs of design review K2).

lob is the quad's base bias. y sits two units of current through XRLOB above the V_BE of XQL, so the
quad's emitters, one V_BE below lob, stay near a fixed level while V_BE moves with temperature. XMPD drops
y by one V_SG and the follower XMPF, at the same current density, puts lob back at y. The quad's base
current is taken from the follower's share of the four units of XMLS.

## Ports

| port | direction | description |
|---|---|---|
| ibias | output | sourced into the mixer's replica, about 90 uA at typ |
| lob | output | the quad's base bias, about 1.94 V, low impedance |
| idp1, idp2 | output | sourced for the driver, about 45 uA each at typ |
| idn1, idn2 | output | sunk for the driver, about 45 uA each at typ |
| vdd, vss | supply | 3.3 V and ground |

## Operating point

From `signoff run signoff/mixif.toml` at commit 37bb1ed (the biasdc bench, on the schematic). Each
output drives its load as in the tile: ibias the mixer's replica, lob the quad's bases, and the driver's
currents end at mid-supply.

| figure | unit | typ | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| ibias | uA | 89.8 | 78.3 | 86.3 | 96.0 | 105.4 |
| idp1, idp2 | uA | 44.9 | 39.2 | 43.1 | 48.0 | 52.7 |
| idn1, idn2 | uA | 45.0 | 39.2 | 43.2 | 48.1 | 52.7 |
| lob | V | 1.945 | 1.949 | 1.964 | 1.919 | 1.956 |
| supply current | uA | 409 | 353 | 399 | 432 | 488 |

The spread of ibias over the five corners is 1.35, within the plan's 1.5x. The supply current
includes the currents that the cell sources.

Over 40 mismatch samples at typ, the largest ratio error between outputs of one mirror is 0.31 %
(row `bias_mirror_err`, 1.3 % or less). ibias itself spreads more, with a standard deviation of 2.8 uA
(3.1 %, 83.8 to 95.1 uA over the samples), because the kit draws a 10 % area factor per npn13G2 X line,
and each X line of Q1 and Q2 moves the PTAT voltage.

## The equation against the simulation

At typ and 27 C the equation gives R1 = 6.44 kOhm and R2 = 53.7 kOhm from the rppd card (260 Ohm per
square over the width widened by 6 nm twice, and two heads of 35 Ohm um over the width). The PTAT current
is V_T ln(8) / R1 = 8.36 uA, Q1's V_BE at that current is 0.699 V from the card's saturation current, so
V_BE / R2 = 13.0 uA, and ibias = 4 x 21.4 = 85.5 uA. ngspice gives 89.8 uA into 1.9 V (5.0 % above). The
PTAT current is 9.0 uA in ngspice (biasop at commit f38e60c), 7.6 % above the equation, because the drain of XMN2 sits 0.7 V above
that of XMN1 and its lower V_GS adds about 5 mV across R1. `tests/test_hand_bias.py` holds both within
12 %, which a factor of 2 in either term or the area ratio taken the wrong way round would leave.

## Temperature and the mixer

The mixer's figures at typ over temperature, with the on-chip bias (`signoff sim signoff/mixif.toml
mixconv --schematic --corner typ --at temp=-40,27,125` and the same for mixp1db, at commit 37bb1ed):

| temperature | conversion gain (dB) | P1dB (dBm) | mixer supply current (mA) |
|---|---|---|---|
| -40 C | 2.71 | 0.32 | 6.142 |
| 27 C | 2.40 | 0.48 | 6.145 |
| 125 C | 1.89 | 0.58 | 6.125 |

The supply current holds within 0.3 %, because the reference's rise cancels the mixer's own fall at a
fixed ibias. The gain still falls by 0.8 dB, mostly because the RF pair's r_e grows with V_T against its
50 Ohm of degeneration, and P1dB rises by 0.26 dB for the same reason. Over the five corners, where the
rppd corner moves the tail as well, the mixer keeps 2.1 dB of margin on its gain row and 14.7 dB on P1dB
(the note *Mixer*, Results).

## Start-up

While the reference is dead, ng is at 0 V, so XMS2 is off and XMS3 pulls su up to one V_SG of XMS4 below
vdd. XMS1 then pulls the PMOS gate line pg down, current flows into the core, and the core's own loop
completes the start. XMS2 mirrors the reference from ng and holds su near 0 V once the reference has a
few percent of its current. From then on XMS1 is off, and the start-up draws only the current of XMS3,
0.41 to 0.71 uA (the most at fast_cold), while XMS1 leaks under 3 pA (the biasop bench, `signoff sim
signoff/mixif.toml biasop --schematic` at commit f38e60c, which reads the devices' currents at each corner). XMS4 keeps XMS3 below the card's 3.0 V while su sits low. XMS3's gate sits at vss rather than
on a node of the core, and the gate of XMCS holds su while XMS3's channel forms on a fast ramp of vdd,
which pulled su 0.5 V below vss in a draft without it.

XCPG and XCPS slow the PMOS gate lines as the start-up pulls them down. In a draft without them the
gate-drain capacitance of the output devices took ibias and y 0.2 to 0.8 V below vss. y has no path to vss until XQL
conducts, so XCY holds it.

The `startup` bench runs the bias cell with the mixer, as in the tile, in three ways at every locked
corner (tramp = 0, 10n and 100u).

- The dead state: vdd at 3.3 V, the reference's nodes (pg, ps, nd, na, nb, ne, nc, n4, ng) set by `.ic`
  to their values at zero current, held through the operating point and released at t = 0.
- vdd ramped from 0 V in 10 ns and in 100 us, every node discharged.

Each run goes on for 12 us after the release or the end of the ramp. The post script holds the reference
current (ibias, through a 0 V source between the cell and the mixer) and the mixer's tail voltage, from
10 us on, to the clean design's operating point in `benches/data/startup-clean.csv`, which `make
startup-clean` writes from the dead-state runs' own operating points. It fails a run whose ibias at the
first sample is 1 % of the clean figure or more, and a run whose log holds ngspice's warning of an `.ic` on
a missing node (design review B3).

The deck sets `.option method=gear reltol=1e-5`. With the default tolerance, ibias drifted by about 2 %
over 10 us after the start at fast_cold, although the operating point holds still there, and with
trapezoidal integration the 10 ns ramp stopped with "timestep too small". The time step is at most 10 ns.

From `signoff run signoff/mixif.toml` at commit 37bb1ed. The settling time is counted from t = 0, the
release or the start of the ramp, to the last sample outside 1 % of the clean figure. On the 100 us ramp
the currents follow vdd and come within 1 % about 5 us before the ramp ends.

| corner | dead state, ibias / tail (ns) | 10 ns ramp (ns) | 100 us ramp (us) |
|---|---|---|---|
| typ | 1021 / 1051 | 1632 / 1662 | 94.8 / 95.8 |
| slow_cold | 1033 / 1053 | 1743 / 1763 | 95.1 / 95.9 |
| slow_hot | 1258 / 1298 | 1953 / 1993 | 94.5 / 95.6 |
| fast_cold | 857 / 877 | 1345 / 1365 | 95.0 / 95.8 |
| fast_hot | 1046 / 1086 | 1491 / 1531 | 94.5 / 95.8 |

From 10 us on, ibias lies within 1.4e-7 % and the tail within 1.2e-5 % of the clean figures in every
run, against the rows' 1 % (`bias_dead_iref`, `bias_dead_tail`, `bias_ramp_iref`, `bias_ramp_tail`). The
tile's own rows `bias_startup_idd` and `bias_startup_vcm` need the tile and stay open.

The planted fault `no_startup` removes XMS1 to XMS4 and XMCS. The copy stays dead for the whole run at
every corner, so `bias_dead_iref` fails with 100 %.

## Device voltages

Settled states are held to the cards. At the operating point (biasdc) and in the settled window of every
start-up run, no HV MOS exceeds 2.58 V against the cards' 3.0 V, and no npn13G2 exceeds 1.29 V
V_CE against the card's 1.6 V.

During the start-up the rules of the plan for transients apply: the 3.3 V V_GS rating of the SG13G2
Process Specification (sections 2.4 and 2.5) for HV NMOS gates of 0.6 um or longer and HV PMOS gates of
0.5 um or longer, extended by the plan to V_GD and to -40 and 125 C, V_DS held to the supply, and a
conducting npn13G2 held to the card's 1.6 V from collector to emitter (design review T1). Every MOS of the
bias cell has a gate of 1 um or longer. The card's 1.6 V is the typical BV_CEO of the same specification,
whose minimum is 1.4 V, and a non-conducting npn13G2 is held to the minimum BV_CBO of 3.8 V.

Three rows of the start-up are not met (`signoff/pending`).

- `bias_start_vce_on`, 2.96 V at worst against 1.6 V, and 1.40 to 2.10 V even on the 100 us ramp. The
  devices are the mixer's, not the bias cell's: the helper XQH (up to 2.97 V) and the quad (2.3 V
  from the dead state, about 3 V on the 10 ns ramp). Each has a resistor from vdd in its collector, so
  while its current rises from zero through 1 % of its settled value, the resistor drops almost nothing
  and V_CE sits near vdd less its emitter's level. The slow ramp shows it too, so a slower bias would not
  help. It needs the mixer to bound those collectors while they conduct, as design review T1 asks of the
  driver's input pair, and it is an open item of the mixer.
- `bias_start_vg`, 3.39 V at worst against 3.3 V, V_GD of XMS1 for about 70 ns on the 10 ns ramps while
  su rises and pg is still low, and 3.31 to 3.33 V from the dead state.
- `bias_start_vds`, 3.40 V at worst against 3.3 V, the ibias outputs XMO1A to XMO1D at fast_cold from the
  dead state, whose drain dips 0.1 V below vss as the gate line ps falls. The drains of the core (XMP1,
  XMN3, XMP4, XMN4, XMPN) pass the supply by up to 0.03 V for tens of ns.

The post script prints every device that passes its settled limit during a run, with the time it
spends above it and the rule that judged it, into the run's `post.log`.
