* agrix: the top level, high-side current-sense amplifier, gain 25 V/V.
* Included by the benches; not a signoff cell (its leaves are).
* Ports: VCC VSS RSP RSN OUT IBIAS
*   VCC   3.0 to 3.6 V supply        RSP  shunt's supply side (rail 1.6 to 2.5 V)
*   VSS   the die's ground           RSN  shunt's load side (RSP - 5 to 50 mV)
*   OUT   25 x Vsense, into the ADC  IBIAS 1 uA into the pin, from a source on VCC
* The ground pin is VSS, never GND, in every netlist of the IP: ngspice takes a node
* named gnd, in a subcircuit too, as its global ground (node 0), which would tie the
* die's ground to the board's wherever a bench moves one against the other.
.subckt agrix VCC VSS RSP RSN OUT IBIAS
* the EA's output and the feedback block's input are one net, G
xtop VCC VSS RSP RSN OUT IBIAS G G agrix_open
.ends agrix

* agrix_open: the same wiring with G as two ports, GEA (the EA's output, with Cc)
* and GFB (the feedback block's input, with the current limit's follower and the
* idle clamp). agrix joins them; the loop bench puts its probe between them and
* leaves the loop whole.
.subckt agrix_open VCC VSS RSP RSN OUT IBIAS GEA GFB
* R1's and R2's gain-25 taps (TA1, TB1) are wired to the pair's gates A and B: the
* taps for 50 and 100 V/V (TA2, TA4; TB2, TB4) are left on the strings, carrying no
* current, until their switches and the modes' logic join the top level.
xcore  RSP RSN TA4 TA2 A TB4 TB2 B A B TAIL X1 X2 D1 D2 MID OUT VSS agrix_core
xea    VCC VSS X1 X2 D1 D2 MID GEA VCAS VCP IBIAS NBC B RSN agrix_ea
xfb    VSS A GFB OUT LS PGOOD PG2 agrix_fb
xilim  VCC VSS GFB OUT LS IBIAS agrix_ilim
xclamp VCC VSS A GFB D2 IBIAS agrix_clamp
xpgood VCC VSS A OUT IBIAS MID PGOOD PG2 agrix_pgood
xbias  VCC VSS IBIAS TAIL NBC VCAS VCP agrix_bias
* Estimated wire loads between blocks (about 0.1 fF/um of metal over field). The
* sense lines A and B and the pair's drains X1/X2 run inside agrix_core, whose
* extraction carries them (A and B about 87 fF each): their estimates are gone.
* G, D2, MID and OUT run between blocks, which are not drawn together yet.
Cw_g   GEA VSS 30f
Cw_d2  D2  VSS 20f
Cw_mid MID VSS 20f
Cw_out OUT VSS 50f
.ends agrix_open
