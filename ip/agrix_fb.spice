* agrix_fb: the feedback PMOS and its switches.
* MP0 (gate GM, source AS, Rd from A; n-well on A) pulls I_S = Vsense / R1 out of
* A into OUT. Half of it is a replica MPR whose current returns to OUT through Rs;
* V(LS) - V(OUT) = I_S / 2 x Rs is what the current limit (agrix_ilim) reads.
* Nothing leaves A but into OUT.
* MP0 and MPR share a 10 kOhm source resistor Rd: it degenerates the follower, so
* the loop's gain at 50 mV (and with it the high-frequency plateau that the EA's
* cascode compensation leaves) drops by about 7 dB, while the 5 mV end, set by R1,
* hardly moves.
* The switches of the power order (agrix_pgood makes PGOOD and the soft start's
* PG2): while PGOOD is low MPOFF ties GM to A (MP0 off) and the switch MNSW, with
* its PMOS twin MPSW, cuts GM from the EA's output G, whose devices (MP3c, MP3) would
* otherwise drag GM, and A with it, into an unpowered VCC; when PGOOD rises MPSS lets
* MP0 in slowly as PG2 climbs.
* Ports: VSS A G OUT LS PGOOD PG2 PGN RUN
*   G      the EA's output (with the limit's follower and the idle clamp on it)
*   LS     the replica's drain, Rs to OUT: the current limit's sense
*   PGOOD  power good, VCC or 0;  PG2  the soft start's ramp, VCC in operation
*   PGN    PGOOD's complement (agrix_pgood): VCC while VCC is up and PGOOD low, else 0
*   RUN    agrix_en's run signal, VCC or 0 V
.subckt agrix_fb VSS A G OUT LS PGOOD PG2 PGN RUN
* dnwell: an n-well's junction to the p-substrate, per um2 and um of edge, with the
* figures of the kit's ddnwpsub (diodes.lib; doc/wells.md), less its recombination
* term (isr, nr), on which ngspice's transient operating point stalled (doc/failures.md
* F16): reverse leakage reads low, the capacitance is the kit's. Local to this block.
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)

* Output switch: no DC current, so no drop; gate on a filtered PGOOD. W/L 10: about
* 4 kOhm at slow_cold (G 1.7 V, gate 3.0 V), with GM's 0.3 pF a pole above 100 MHz;
* small, since its channel's 12 fF to its gate is the largest capacitance on G and GM
* that does not follow the rail (W/L 40 left a rail's 10 MHz ripple 1 dB higher).
XMNSW G SWG GM VSS sg13_hv_nmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* MPSW: MNSW's PMOS twin (a transmission gate). With VCC only a few hundred mV above
* A (VCC sagging, the headroom lockout just released) and G high (5 mV sense, G near
* A - |VTP|), MNSW's VGS fell to about 0.65 V at sf, 105 C: the switch all but
* opened and OUT swung 12 mV for over 70 us (bench lockout, IBIAS 1.0 uA; doc/failures.md
* F34). MPSW conducts with VSG = G once its gate SWP is low. Well on A, like MPOFF's.
XMPSW GM SWP G A sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* SWP: while PGOOD is low MPSU ties it to A, so MPSW is off (G and GM at or below A),
* also with VCC at 0 V, where G must not reach GM; W/L 0.025 passes about 1 uA, so in
* a VCC dip MPSW is off within about 1 us on CSWP. Once PGOOD is up (MNSG, gate on the
* filtered SWG: shut down, PG2 sits at its head start and the chain would draw from A
* through MPSU), MNSD (W/L 0.005, under 1 uA) lowers SWP slowly on CSWP (1 pF) once the
* soft start's PG2 passes two NMOS thresholds (MNSE's VGS below it), so MPSW closes
* over a few us near the end of the ramp, when the loop holds G at GM. RSE (1.8 MOhm
* beside MNSE) takes SWP the rest of the way to VSS: on MNSE alone SWP crept down on
* its subthreshold current and never settled, and Newton failed from pass 1's node
* sets (cmrr, inner and cmstep at fs, 0 C, VCC 3.0 V). Closed at once, or from the
* filtered PGOOD, it lifted XC over its n-well or slowed the wake (F34).
XMPSU SWP PGOOD A A sg13_hv_pmos w=0.5u l=20u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSD SWP PG2 SDG VSS sg13_hv_nmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNSG SDG SWG SDS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNSE SDS SDS VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRSE SDS VSS VSS rhigh w=0.5u l=555u b=0 m=1
XCSWP SWP VSS cap_cmim w=26u l=26u m=1

* MP0 and its replica MPR, equal halves (N = 1): W/L 200 each keeps 5 uA a half in
* weak to moderate inversion (VSD,sat near 0.12 V). Wells on A; sources on AS.
XMP0 OUT GM AS A sg13_hv_pmos w=100u l=0.5u ng=8 m=1 as=22.75p ad=19p ps=128.64u pd=103.04u
XMPR LS GM AS A sg13_hv_pmos w=100u l=0.5u ng=8 m=1 as=22.75p ad=19p ps=128.64u pd=103.04u
* Rd: one rppd, w = 1 um, l = 38 um (about 10 kOhm), A to AS. It carries I_S, so
* it drops 0.1 V at 50 mV: MP0 keeps about 0.2 V of VSD at rail 1.6 V with OUT at
* 1.25 V. Inside the loop it adds no error: all of I_S still reaches OUT. One
* resistor, not two units in series: with two, the loop bench's operating point
* at tt failed to converge (doc/failures.md).
XRd A AS VSS rppd w=1u l=38u b=0 m=1
* Rs: rsil, about 8 kOhm (TC1 +3100 ppm/K tracks the comparator's n UT ln 4
* threshold, about 64 mV at 27 C): the limit holds I_S / 2 x Rs at it, I_S near
* 16 uA (14 uA at slow_cold, 19 uA at fast_hot).
XRs LS OUT VSS rsil w=0.5u l=600u b=0 m=1

* Switch gate filter (0.6 MOhm, 0.6 pF): keeps VCC ripple off the switch's gate.
XRSWF PGOOD SWG VSS rhigh w=0.5u l=185u b=0 m=1
XCSWF SWG VSS cap_cmim w=20u l=20u m=1
* MPOFF: GM to A while PGOOD is low; off (VSG < 0) once VCC and the bias are up.
* W/L 8 holds GM within a few mV of A against the EA's 4 uA; gate overlap to
* PGOOD (which follows VCC) about 1 fF.
XMPOFF GM PGOOD A A sg13_hv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Soft start: MPSS (beside MPOFF) still holds GM, and through MNSW the EA's G, at
* A when PGOOD rises; its gate PG2 then climbs slowly (agrix_pgood, 0.06 V/us), so
* MP0's current grows under the loop's control and OUT rises without overshoot.
* W/L 8 like MPOFF; its gate overlap to GM is about 1 fF.
XMPSS GM PG2 A A sg13_hv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MNPC: G held near A while VCC is up and PGOOD low. With MP0 held off the loop is
* open and the EA drives G to 0 V; MNSW closing on that shared GM's charge with G's
* 1.6 pF (Cc) and, with A still low on a rising rail, MPSS (VSG = A, 0.65 V) could
* not hold GM: OUT rose ahead of the sense, by 66 mV with the EA's loads at twice
* their area (powerup case 2, VCC first, fast_hot, rail 2.5 V; doc/failures.md F32).
* With MNPC: 0.48 mV at fast_hot, 0.51 mV at slow_cold (all five cases). An NMOS
* with its gate on PGN is off whenever VCC is, so G is never tied to A while VCC is
* down (MP3c's drain on G sits in a well on VCC). W/L 2 passes MN4's 6 uA with G
* within a VGS of PGN; in operation PGN is 0 V and MNPC is off.
* MNPR in series (gate RUN): shut down, PGN is high too, and MN4's rest current
* (the bias at 1/200) flowed from the rail through MNPC: rsp_off 0.04 uA, not 0.01.
XMNPC G PGN PCM VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNPR PCM RUN A VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cout: 3 pF (cap_cmim) on OUT beside ROUT and the ADC's 2 pF: a pole at 250 kHz
* that holds what a rippling rail or ground leaves at OUT near 10 MHz (about 3 dB
* more rejection there at fast_hot) and narrows OUT's noise; settling to 1 % grows
* to about 3.8 us at slow_cold (limit 5 us).
XCout OUT VSS cap_cmim w=44.7u l=44.7u m=1
* The wells on A: MP0, MPR, MPOFF, MPSS, MPSW and MPSU in one n-well on A, about
* 27.1 x 14.4 um (390 um2, 83 um of edge: the devices' active areas, 0.62 um of
* enclosure and a tap ring; MPSW and MPSU a strip of 1.5 um beside MPOFF and MPSS),
* the n-well's junction to the substrate (doc/wells.md): 73 fF at 0 V, 45 to 41 fF
* at 1.6 to 2.5 V (27 C); the kit's MOS models hold no well junction.
DWA VSS A dnwell area=390.2 pj=83
.ends agrix_fb
