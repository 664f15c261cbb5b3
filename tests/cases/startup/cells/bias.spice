.subckt bias ibias lob idp1 idp2 idn1 idn2 vdd vss

* PTAT CORE
* MN1 and MN2 carry equal currents at equal sizes, so they hold na and nb at the same voltage, and R1
* takes the difference of V_BE between Q1 (2 units) and Q2 (8 units of twice the emitter), V_T ln(8).
* Each unit is its own X line, because the kit draws HBT mismatch once per X line.
XMP1 nd pg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=1
XMP2 pg pg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=1
XMN1 nd nd na vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMN2 pg nd nb vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XQ1A na na vss vss npn13G2 Nx=1 m=1
XQ1B na na vss vss npn13G2 Nx=1 m=1
XR1 nb ne vss rppd w=0.5u l=12.4u b=0 m=1
XQ2A ne ne vss vss npn13G2 Nx=2 m=1
XQ2B ne ne vss vss npn13G2 Nx=2 m=1
XQ2C ne ne vss vss npn13G2 Nx=2 m=1
XQ2D ne ne vss vss npn13G2 Nx=2 m=1
XQ2E ne ne vss vss npn13G2 Nx=2 m=1
XQ2F ne ne vss vss npn13G2 Nx=2 m=1
XQ2G ne ne vss vss npn13G2 Nx=2 m=1
XQ2H ne ne vss vss npn13G2 Nx=2 m=1

* V_BE / R2 AND THE SUM
* MN3 shares the gate of MN1 and copies Q1's V_BE onto R2. MN4 sinks a copy of the PTAT current. The
* diode MPS carries both, and every output mirrors it.
XMN3 ps nd nc vss sg13_hv_nmos w=15u l=2u ng=1 m=1
XR2 nc vss vss rppd w=0.5u l=105.5u b=0 m=1
XMP4 n4 pg vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=1
XMN4D n4 n4 vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMN4 ps n4 vss vss sg13_hv_nmos w=10u l=2u ng=1 m=1
XMPS ps ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1

* GATE LINE CAPACITORS
* They slow the PMOS gate lines as the start-up pulls them down from vdd, which would otherwise couple
* through the gate-drain capacitance and take the outputs and y below vss.
XCPG vdd pg cap_cmim w=26u l=26u m=1
XCPS vdd ps cap_cmim w=26u l=26u m=1

* START-UP
* While the reference is dead, ng is at 0 V and XMS3 pulls su up to a V_SG below vdd, so XMS1 pulls the
* PMOS gate line down and current flows into the core. XMS2 mirrors the reference from ng and holds su
* near 0 V once the reference passes a few percent of its current, after which XMS3 draws under 1 uA.
* XMS4 keeps XMS3 under 3.0 V from drain to source while su sits low. The gate of XMCS holds su while
* XMS3's channel forms on a fast vdd ramp, which would otherwise pull su below vss.
XMS1 pg su vss vss sg13_hv_nmos w=0.5u l=8u ng=1 m=1
XMS2 su ng vss vss sg13_hv_nmos w=1u l=2u ng=1 m=1
XMS3 su vss sm vdd sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XMS4 sm sm vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMCS vss su vss vss sg13_hv_nmos w=10u l=5u ng=1 m=1

* OUTPUTS
* One X line a unit, because the kit draws MOS mismatch once per X line whatever m is
XMO1A ibias ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMO1B ibias ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMO1C ibias ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMO1D ibias ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMOP1A idp1 ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMOP1B idp1 ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMOP2A idp2 ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMOP2B idp2 ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMPN ng ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=1
XMNR ng ng vss vss sg13_hv_nmos w=10u l=16u ng=1 m=1
XMON1A idn1 ng vss vss sg13_hv_nmos w=10u l=16u ng=1 m=1
XMON1B idn1 ng vss vss sg13_hv_nmos w=10u l=16u ng=1 m=1
XMON2A idn2 ng vss vss sg13_hv_nmos w=10u l=16u ng=1 m=1
XMON2B idn2 ng vss vss sg13_hv_nmos w=10u l=16u ng=1 m=1

* QUAD BASE BIAS
* y sits two units of current through XRLOB above the V_BE of XQL, so that the quad's emitters stay
* near a fixed level while its V_BE moves with temperature. XMPD drops y by one V_SG, and the follower
* XMPF, at the same current density and bulk, puts lob back at y. The quad's base current is taken
* from XMPF's share of the four units of XMLS. y has no path to vss until XQL conducts, so XCY holds it
* while XML's gate falls at start-up.
XML y ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=3
XRLOB y yd vss rppd w=0.5u l=48.5u b=0 m=1
XQL yd yd vss vss npn13G2 Nx=1 m=1
XCY y vss cap_cmim w=26u l=26u m=1
XMPD lg lg y vdd sg13_hv_pmos w=10u l=1u ng=1 m=1
XMND lg ng vss vss sg13_hv_nmos w=10u l=16u ng=1 m=1
XMLS lob ps vdd vdd sg13_hv_pmos w=10u l=8u ng=1 m=4
XMPF vss lg lob vdd sg13_hv_pmos w=10u l=1u ng=1 m=4

.ends bias
