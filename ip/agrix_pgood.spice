* agrix_pgood: the power order's lockouts and the soft start.
* PGOOD is high only with the bias present, VCC above about 2.5 V (absolute
* lockout) and VCC - A above the EA's headroom, about 0.35 V at rail 2.5 V
* (headroom lockout: a replica of the pair and its load, so it moves with the EA
* over corners and rails; it also holds PGOOD low while A is too low for the pair,
* a rail still rising). While PGOOD is low MNOUT holds OUT at GND, and agrix_fb's
* MPOFF and MNSW hold MP0 off. When PGOOD rises, PG2 climbs slowly and agrix_fb's
* MPSS lets MP0 in (soft start), so OUT rises without overshoot; the soft start
* waits while the EA's first stage carries no current (MID at VCC: its cascode
* bias VCAS still charging after the bias comes up), since the EA's sink would
* meanwhile pull G, and MP0's gate, to GND.
* Shut down (agrix_en: RUN low, the bias taken away) PGOOD falls as when the bias
* is late, and MNVD opens the VCC divider, the one branch here that draws from VCC
* without the bias.
* Ports: VCC VSS A OUT NBL MID RUN SD PGOOD PG2 ZA PGN
*   A    read by the replica's gate only;  MID  the EA loads' gate, read by a gate
*   NBL  the bias unit's gate (IBIAS);  RUN  agrix_en's run signal, VCC or 0 V;
*   SD   its complement;  ZA  the soft-start hold, low while the EA's first stage
*        is dead (agrix_bias's VCAS boost reads it)
*   PGOOD, PG2  to agrix_fb's switches;  PGN  PGOOD's complement, to agrix_fb's MNPC
.subckt agrix_pgood VCC VSS A OUT NBL MID RUN SD PGOOD PG2 ZA PGN
* dnwell: an n-well's junction to the p-substrate, per um2 and um of edge, with the
* figures of the kit's ddnwpsub (diodes.lib; doc/wells.md), less its recombination
* term (isr, nr), on which ngspice's transient operating point stalled (doc/failures.md
* F16): reverse leakage reads low, the capacitance is the kit's. Local to this block.
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)

* PGOOD: high only with the bias present, VCC above about 2.5 V (tt) and the
* headroom lockout's HH high. PGN is pulled up by a long PMOS (0.45 uA) and down
* by a bias unit (1 uA) through MNV and MNHG in series. MNV's gate VD = VCC less
* two PMOS diode drops: MNV conducts only when VCC exceeds two VSG(p) plus a
* VGS(n). MNHG's gate is HH (below). The inverter makes PGOOD = VCC or 0. PGN
* carries only small gates (a few fF), so MPPU lifts it within a fraction of a us.
XMPPU PGN VSS VCC VCC sg13_hv_pmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNV PGN VD PGH VSS sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNHG: W/L 1 like MNV; with HH at VCC it adds tens of mV to the pull-down path.
XMNHG PGH HH PGS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNPG PGS NBL VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI PGOOD PGN VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI PGOOD PGN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNOUT empties OUT (2 pF) in about 0.1 us once PGOOD falls and holds it at 0 V
* while VCC is up without the bias; off (gate PGN near 0 V) in operation, where
* it leaks about 40 pA at 105 C (5 uV at OUT).
XMNOUT OUT PGN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VD: two long PMOS diodes (W/L 1/4, wells on their sources) from VCC on a 2 MOhm
* load (four rhigh units of 0.5 MOhm, about 0.25 uA at VD = 0.5 V): the threshold
* is 2.48 V at tt, 2.66 V at ss 0 C (below VCC 3.0 V) and 2.15 V at ff 105 C (own
* runs, VCC ramped down at 18 mV/us, rail 1.6 V). The load is a resistor, not a
* bias unit: when VCC dips the bias source (fed by VCC) fails with it, and the
* IBIAS node then decays only slowly (still 0.46 V 1 us after the source reached
* 0 uA, against 0.77 V at 0.8 uA, fast_hot, rail 1.6 V): a bias-unit load kept
* VD up and MNV on, and PGOOD fell only once VCC had sunk below A, 0.5 us after
* the EA had lost G (powerup case 3, fast_hot, rail 1.6 V: 59 mV over the sense,
* 142 mV with the headroom lockout's three bias gates added on that node; 2 mV
* with the resistor). In operation it draws VD / 2 MOhm, about 0.9 uA at tt.
XMPD1 VD1 VD1 VCC VCC sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2 VD VD VD1 VD1 sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MPD2's well on VD1: 8.1 x 4.2 um, the n-well's junction to the substrate (doc/wells.md).
DWVD1 VSS VD1 dnwell area=34.02 pj=24.6
XRD1 VD rd1 VSS rhigh w=0.5u l=185u b=0 m=1
XRD2 rd1 rd2 VSS rhigh w=0.5u l=185u b=0 m=1
XRD3 rd2 rd3 VSS rhigh w=0.5u l=185u b=0 m=1
XRD4 rd3 rdb VSS rhigh w=0.5u l=185u b=0 m=1
* MNVD: the divider's foot, closed while running (gate RUN at VCC: tens of ohms
* against 2 MOhm, so the threshold does not move); open while shut down, so the
* divider draws nothing.
XMNVD rdb RUN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Soft start: PG2, the gate of agrix_fb's MPSS, climbs slowly once PGOOD rises
* (MPCH, W/L 0.5/70, about 0.65 uA, into CPG2: 0.086 V/us), so OUT rises without
* overshoot some 10 to 25 us after PGOOD at power-up, also with the bias at half
* its value. 0.12 V/us let OUT overshoot by 76 mV at power-up (rail after VCC,
* slow_cold, rail 2.5 V; limit 51.25 mV), 0.086 V/us by 19 mV at most; the wake
* (below) is 8.8 to 17.5 us with it (doc/failures.md F20). MNDIS (W/L 1, tens of uA) empties PG2 within 0.3 us when PGN rises, once
* MNDE lets it (below). CPG2: a PMOS gate over an n-well on GND (accumulation,
* about 7.6 pF for PG2 above 0.2 V, so the ramp is even where MPSS fades). MPCH no
* weaker: the operating point must find PG2 at VCC by Newton alone. In operation
* PG2 sits at VCC through MPCH's triode (about 1.4 MOhm) on 7.6 pF, so VCC ripple
* at 1 MHz reaches MPSS's gate about 37 dB down.
XMPCH PG2 ZAN VCC VCC sg13_hv_pmos w=0.5u l=70u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDIS PG2 PGN DIS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNDE DIS RUND VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCPG2 VSS PG2 VSS VSS sg13_hv_pmos w=42u l=42u ng=1 m=1 as=14.3p ad=14.3p ps=84.7u pd=84.7u
* The wake's head start. From PG2 at 0 V the ramp spends 15 us (rail 1.6 V) to
* 30 us (rail 2.5 V) below the level where MPSS starts to let MP0 in (PG2 about
* |VTP| below A): a wake from EN took 33 us at tt, rail 2.5 V (limit 20 us;
* doc/failures.md F20). So while shut down (RUN low, MPEN on) the follower MNFL,
* gate on A (no current from A), and the diode MNFD lift PG2 to about A less two
* NMOS thresholds (0 V at rail 1.6 V, about 0.9 V at 2.5 V), where MPSS still
* holds GM at A firmly. They only lift it: a shutdown entered while running
* leaves PG2 near VCC (signoff/pending, wake_overshoot_after_running). One
* threshold (PG2 about 0.8 V at rail 1.6 V) left MPSS too weak, and OUT overshot
* by 34 % of full scale on the wake. After EN rises MNDIS may not empty PG2
* until RUND rises: MPRD (W/L 0.5/250, about 0.2 uA) charges CRD (2 pF) past
* MNDE's threshold some 5 us after RUN at fast_hot (more at the other corners),
* when PGOOD is up (2 to 4 us) and PGN low (W/L 0.5/100 let MNDE in before PGN
* fell at fast_hot, and PG2 lost 0.4 V of its head start: F30). The ramp then
* starts from the follower's level. At power-up RUN is high
* from the start, MPEN is off and the ramp starts from 0 V as before: a precharge
* that also ran at power-up (MPEN on with PGOOD) let MP0 in while a late rail still
* rose and OUT overshot by 164 mV (powerup case 2, slow_cold, rail 2.5 V). In a VCC
* dip RUND holds on CRD, so MNDIS empties PG2 as before. W/L 0.05: a few uA at
* first; shut down, it settles to leakage.
XMPEN FLD RUN VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNFL FLD A FLS VSS sg13_hv_nmos w=1u l=20u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNFD FLS FLS PG2 VSS sg13_hv_nmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPRD RUND SD VCC VCC sg13_hv_pmos w=0.5u l=250u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNRD RUND SD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCRD RUND VSS cap_cmim w=36u l=36u m=1
* Headroom lockout. The EA holds G only with VCC - A above its own headroom (the
* pair's drains, cascodes and loads between A - VGS(pair) and VCC - VSG(load), and
* MP3c's range with G near A - |VTP| at 5 mV sense): about 0.1 V in DC at 30 mV
* sense with PGOOD held high, more at 5 mV, where at ss, 105 C OUT rang for 150 us
* with VCC - A at 0.32 V and settled in 70 us at 0.36 V; more while VCC falls fast.
* An absolute threshold can't follow that across the rails, so a replica compares
* VCC with A: MNR copies the pair (gate on A only, so nothing leaves A), and its
* source TR sits at the pair's TAIL, A - VGS(pair); MPX, from VCC onto HH, needs
* VSG = VGS(pair) + H to carry the trip current of MNHS and MNHB, so HH is high
* only with VCC - A > H. PGOOD follows HH through MNHG.
* The trip current comes from MPT, not from the bias: MPX is in strong inversion
* (its threshold falls with temperature as MNR's does, so H holds over 0 to 105 C)
* and its overdrive grows as the root of its current; fed from IBIAS it made H grow
* by 0.2 V from 0.7 to 1.3 uA (doc/failures.md F22). MPT's current depends on VCC
* and the PMOS's own threshold and mobility alone, so MPX's overdrive at the trip
* is a fixed share of VCC - |VTP| whatever the bias; MNR (weak inversion) still
* moves 20 to 24 mV over that range, which MNHB's small bias-unit share returns.
* bench/lockout.sp (rail 2.5 V, VCC - A ramped at 5 mV/us, IBIAS 0.7 to 1.3 uA;
* schematic of this block, extracted core): PGOOD rises at VCC - A = 0.365 to
* 0.368 V at tt, 0.357 to 0.360 V at slow_cold, 0.376 to 0.382 V at fast_hot, drift
* 3 to 6 mV (commit 4c4c6a4); 0.350 to 0.362 V at ss 105 C (res wcs), 0.416 to
* 0.426 V at fs 105 C and 0.417 to 0.420 V at fs 0 C, VCC 3.0 V (commit 6b12513,
* before MNTS and CNT). At rail 1.6 V the absolute lockout governs (VCC - A is 0.9
* V or more there).
* MPL: the loads' current density (0.25 uA at W/L 1/3, loads 3 uA at W/L 4).
XMPL DR DR VCC VCC sg13_hv_pmos w=2u l=6u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNR: the pair's current density (0.25 uA at W/L 3.75, pair 2 uA at W/L 30), so
* TR = TAIL; 15 um2 of gate, about 35 fF on A (the pair puts about 1 pF there).
XMNR DR A TR VSS sg13_hv_nmos w=7.5u l=2u ng=1 m=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* MNS: a quarter bias unit, 0.25 uA. With A too low for the pair (below about
* VGS + 0.3 V: a rail still rising) the sink leaves saturation, the branch
* starves, MPY with it, and HH falls: PGOOD waits for the rail too.
XMNS TR NBL VSS VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MPY: MPL x 16 (4 uA at most at 1 uA), MPX's supply, so it decides only when the
* branch starves; at x 4 it fell short near the trip current at 0.7 uA and its drop
* added 13 mV to the drift. L 3 um keeps the gate area of the x 4 copy (48 um2).
XMPY HY DR VCC VCC sg13_hv_pmos w=16u l=3u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* MPX: W/L 1/15, in strong inversion at the trip current: its VSG exceeds VGS(pair)
* by H (L sets it: L 13 um gave 0.29 V at ss 105 C, where the 5 mV point rang; L 15
* um 0.35 V, and 0.43 V at fs 105 C, 1.3 uA, against the 0.45 V allowed). Well on
* its source. Small (15 um2): HH must fall within a fraction of a us while VCC falls
* at 0.33 V/us (a larger MPX, W/L 0.01 at 1 x 100 um, held HH up through its
* channel charge until the EA had lost G).
XMPX HH TR HY HY sg13_hv_pmos w=1u l=15u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MPX's well on HY: 19.1 x 4.2 um, the n-well's junction to the substrate (doc/wells.md).
DWHY VSS HY dnwell area=80.22 pj=46.6
* The trip current: MPT (W/L 0.5/100, gate on VSS: VSG = VCC, about 0.4 uA at VCC
* 2.9 V) into the diode MNT, mirrored 1:1 by MNHS. MPT and MPX are both PMOS in
* strong inversion, so their mobility cancels in MPX's overdrive. Shut down, MNTS
* (W/L 1, gate RUN; about 1.5 mV in triode while running, under 1 % of the
* mirror) opens, NT rises to VCC and the branch draws nothing. MPT's own gate on SD
* (50 um2), or a switch MPTS between it and VCC, kicked NT 1.9 V below VSS as SD
* fell at power-up, and the model's DC deck stopped on a well diode (F22e).
XMPT NT VSS VCC VCC sg13_hv_pmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNT NT NT NTS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNTS NTS RUN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* CNT: 0.2 pF (cap_cmim) on NT. As VCC steps up, MPT's channel (50 um2) takes its
* charge partly from NT, whose own gates hold some 40 fF: NT swung 2 to 5 V below
* VSS, and the model's DC deck stopped on a well diode at 3 of 6 corners and
* rails (F22e). With 0.2 pF the swing is under 1 V; NT settles within about 0.5 us
* on MNT's 0.4 uA, while the bias itself still comes up.
XCNT NT VSS cap_cmim w=12u l=12u m=1
XMNHS HH NT VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNHB: a bias-unit share (W/L 0.5/34, about 0.03 uA at 1 uA) beside MNHS: it lifts
* H by as much as MNR's VGS grows with IBIAS (W/L 0.5/24 overshot: +22 mV drift at
* fs 105 C, +26 mV at ss 105 C).
XMNHB HH NBL VSS VSS sg13_hv_nmos w=0.5u l=34u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Soft-start hold. MPZ copies one EA load (gate MID) at a sixth of its W/L (0.5
* uA of its 3 uA) against a third of a bias unit (MNZ, 0.33 uA): ZA is high while
* each load carries more than about 2 uA, above the 1 uA that the EA's compensation
* buffers draw through the loads with the pair still dead, and the inverter gives MPCH's gate
* ZAN = 0 then (as before: PG2 charges). While the first stage is dead (MID at
* VCC: VCAS charges 3 pF from 0.25 uA for about 10 us after the bias comes up)
* ZAN = VCC: MPCH is off and PG2 stays where it is, so MP0 waits. MID carries
* the loads' common current whatever the EA's differential state, so the hold
* does not wait on the loop (the EA pulls G down while MPSS holds MP0 off). In
* operation MPZ's 24 um2 add about 60 fF to MID (the loads' gates: about 0.7 pF).
XMPZ ZA MID VCC VCC sg13_hv_pmos w=4u l=6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNZ ZA NBL VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZI ZAN ZA VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNZI ZAN ZA VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNZS: ZA at 0 V while shut down (gate SD). Shut down, MNZ (bias gone) and MPZ
* (MID near VCC) are both off and ZA floated to 1.8 V at fast_hot: the inverter
* MPZI/MNZI drew 20 uA through it (bench/shutdown.sp, doc/failures.md F19). W/L 1:
* its leakage while running is pA against MNZ's 0.33 uA.
XMNZS ZA SD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends agrix_pgood
