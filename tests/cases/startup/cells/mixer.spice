.subckt mixer out_p out_n rf_in lo_p lo_n ibias lob_p lob_n vdd vss

XG out_p out_n qb_p qb_n rf_p rf_n em_p em_n vss gilbert

* LOADS
XRL1 vdd out_p vss rppd w=4u l=5.74u b=0 m=1
XRL2 vdd out_n vss rppd w=4u l=5.74u b=0 m=1

* DEGENERATION AND TAIL
XRE1 em_p tail vss rppd w=10u l=1.65u b=0 m=1
XRE2 em_n tail vss rppd w=10u l=1.65u b=0 m=1
XRT tail vss vss rppd w=10u l=1.27u b=0 m=2

* RF INPUT
* the 50 Ohm termination sits ahead of the coupling capacitor and takes no DC from a grounded source
XRM rf_in vss vss rppd w=10u l=1.65u b=0 m=1
XCI rf_in rf_p cap_cmim w=26u l=26u m=1
XCN rf_n vss cap_cmim w=36.5u l=36.5u m=1
XRBP rb rf_p vss rppd w=0.5u l=3.62u b=0 m=1
XRBN rb rf_n vss rppd w=0.5u l=3.62u b=0 m=1

* RF PAIR BIAS
* XQR replicates one RF device with its emitter resistance scaled; XQH supplies the base currents,
* which would otherwise come out of ibias and move the tail with beta. XRCH and XRCR take up voltage
* that would otherwise put both devices over 1.6 V from collector to emitter. XCB keeps the RF that
* XRBP feeds back off rb, which a large input would otherwise pump down through XQH's emitter.
XQH ch ibias rb vss npn13G2 Nx=1 m=1
XRCH vdd ch vss rppd w=0.5u l=22.11u b=0 m=1
XRH rb vss vss rppd w=0.5u l=23.1u b=0 m=1
XCB rb vss cap_cmim w=36.5u l=36.5u m=1
XQR cr rb er vss npn13G2 Nx=1 m=1
XRCR ibias cr vss rppd w=0.5u l=9.46u b=0 m=1
XRER er vss vss rppd w=0.5u l=6.64u b=0 m=1

* LO INPUT
* each side's base bias has its own port, joined in the tile, so that a bench can steer the quad by DC
XRLO lo_p lo_n vss rppd w=4u l=1.27u b=0 m=1
XCLP lo_p qb_p cap_cmim w=26u l=26u m=1
XCLN lo_n qb_n cap_cmim w=26u l=26u m=1
XRQP lob_p qb_p vss rppd w=0.5u l=3.62u b=0 m=1
XRQN lob_n qb_n vss rppd w=0.5u l=3.62u b=0 m=1

.ends mixer
