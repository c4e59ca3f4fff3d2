* agrix: the top level, high-side current-sense amplifier, gain 25, 50 or 100 V/V.
* Included by the benches; not a signoff cell (its leaves are).
* Ports: VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100
*   VCC   3.0 to 3.6 V supply        RSP  shunt's supply side (rail 1.6 to 2.5 V)
*   VSS   the die's ground           RSN  shunt's load side (RSP - 5 to 50 mV)
*   OUT   gain x Vsense, to the ADC  IBIAS 1 uA into the pin, from a source on VCC
*   VDD   the control logic's 1.2 V supply (1.08 to 1.32 V)
*   EN    VDD levels: 1 runs, 0 (or VDD absent) shuts down
*   SEL25, SEL50, SEL100  VDD levels: the tap of R1 for gain 25, 50, 100 (one at a
*         time; all 0 is the break between two taps); agrix_ctrl drives them
* The ground pin is VSS, never GND, in every netlist of the IP: ngspice takes a node
* named gnd, in a subcircuit too, as its global ground (node 0), which would tie the
* die's ground to the board's wherever a bench moves one against the other.
.subckt agrix VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100
* the EA's output and the feedback block's input are one net, G; Rz's end and
* MNCB's source are one net, XC
xtop VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 G G XC XC agrix_open
.ends agrix

* agrix_open: the same wiring with G as two ports, GEA (the EA's output, with Cc)
* and GFB (the feedback block's input, with the current limit's follower and the
* idle clamp). agrix joins them; the loop bench puts its probe between them and
* leaves the loop whole. Likewise agrix_ea's XC, the compensation's inner loop, as
* two ports: XCZ (Cc + Rz's end) and XC (MNCB's source); agrix joins them, the
* inner bench (bench/inner.sp) probes between them.
* A is the pair's gate (the sense node), AF the feedback path's end of R1 (Rd, MP0
* and the wells on it): agrix_gsel joins both to the selected tap of R1.
.subckt agrix_open VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 GEA GFB XCZ XC
xcore  RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B TAIL X1 X2 D1 D2 MID OUT VSS agrix_core
xgsel  VSS RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B AF NG25 NG50 NG100 NGF25 NGF50 NGF100 LH25 LH50 LH100 agrix_gsel
xls25  VCC VSS VDD SEL25 RUN NG25 NGF25 LH25 agrix_ls
xls50  VCC VSS VDD SEL50 RUN NG50 NGF50 LH50 agrix_ls
xls100 VCC VSS VDD SEL100 RUN NG100 NGF100 LH100 agrix_ls
xen    VCC VSS EN IBIAS RUN SD agrix_en
xea    VCC VSS X1 X2 D1 D2 MID GEA VCAS VCP IBIAS NBC B RSN XCZ XC XC1 NW agrix_ea
* The junctions of MNCB's and MNCB1's isolated p-wells (agrix_ea, 14 x 12 um of nBuLay
* each as drawn), here since no extraction carries a well junction. The n-well's
* junction to the substrate (168 um2, 52 um) is a dnwell diode, ddnwpsub's figures. The
* p-well's junction to its n-well (XC, XC1 to NW) is a capacitor: the kit's dpwdnw
* capacitance (dincaparea in diodes.lib: 117.81 um2 x 0.967 fF/um2 / 1.275 + 37.6 um x
* 0.436 fF/um / 1.265) at 0.75 V reverse, where MNCB's VGS holds it in operation. The
* kit's whole isolbox, its forward diodes alone and its capacitance element alone each
* stopped ngspice's transients ('timestep too small' in that junction, about 3 us into
* a run from zero, as Cc lifts XC at PGOOD's rise) in some of the sign-off's runs
* (doc/failures.md F26). powerup prints the junction's worst forward bias and the row
* well_junction_forward holds it below 0.4 V (MPXC, agrix_ea); bench/wells.sp reads
* the kit's isolbox for the leakage.
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)
Cpw    XC  NW 102f
Cpw1   XC1 NW 102f
Dnw    VSS NW dnwell area=168 pj=52
Dnw1   VSS NW dnwell area=168 pj=52
xfb    VSS AF GFB OUT LS PGOOD PG2 PGN RUN agrix_fb
xilim  VCC VSS GFB OUT LS IBIAS agrix_ilim
xclamp VCC VSS AF GFB D2 IBIAS agrix_clamp
xpgood VCC VSS AF OUT IBIAS MID RUN SD PGOOD PG2 ZA PGN agrix_pgood
xbias  VCC VSS IBIAS TAIL NBC VCAS VCP ZA agrix_bias
* Estimated wire loads between blocks (about 0.1 fF/um of metal over field). The
* taps run inside agrix_core, whose extraction carries them; A and B run from
* agrix_gsel to the core's pair (about 100 um each), AF from agrix_gsel to agrix_fb.
* G, D2, MID and OUT run between blocks, which are not drawn together yet.
Cw_a   A   VSS 10f
Cw_b   B   VSS 10f
Cw_af  AF  VSS 20f
Cw_g   GEA VSS 30f
Cw_d2  D2  VSS 20f
Cw_mid MID VSS 20f
Cw_out OUT VSS 50f
.ends agrix_open
