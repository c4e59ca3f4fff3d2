* agrix_fb: the feedback PMOS and what guards it.
* MP0 (gate GM, source AS, Rd from A; n-well on A) pulls I_S = Vsense / R1 out of
* A into OUT.
* Half of it is a replica MPR whose current returns to OUT through Rs; a
* comparator (gates only on LS and OUT) integrates the excess of I_S over about
* 16 uA on VJ, and the follower MNJ then lifts G: the output current limit, a
* loop of its own with one dominant pole. Nothing leaves A but into OUT.
* MP0 and MPR share a 10 kOhm source resistor Rd: it degenerates the follower, so
* the loop's gain at 50 mV (and with it the high-frequency plateau that the EA's
* cascode compensation leaves) drops by about 7 dB, while the 5 mV end, set by R1,
* hardly moves.
* Idle clamp: with no or reversed sense MP0 can't carry the loop's current, and the
* EA would drive G towards VCC. MNQ, a source follower's copy, holds G just below
* A (a few tens of mV) by injecting into D2 through MPQ1/MPQ2, which turns MP3 down;
* so G never rises above A (no p+ on GM forward into the wells on A) and
* wakes within a few tenths of a volt of its working point.
* Power order: PGOOD is high only with the bias present, VCC above about 2.5 V
* (absolute lockout) and VCC - A above the EA's headroom, about 0.35 V at rail
* 2.5 V (headroom lockout: a replica of the pair and its load, so it moves with
* the EA over corners and rails; it also holds PGOOD low while A is too low for
* the pair, a rail still rising). Without it MPOFF ties GM to A (MP0 off), MNOUT
* holds OUT at GND, and the NMOS switch MNSW cuts GM from the EA's output G, whose
* devices (MP3c, MP3) would otherwise drag GM, and A with it, into an unpowered
* VCC. When PGOOD rises, MPSS lets MP0 in slowly (soft start), so OUT rises
* without overshoot; the soft start waits while the EA's first stage carries no
* current (MID at VCC: its cascode bias VCAS still charging after the bias comes
* up), since the EA's sink would meanwhile pull G, and MP0's gate, to GND.
* Ports: VCC GND A G OUT NBL D2 MID (MID: the EA loads' gate, read by a gate only)
.subckt agrix_fb VCC GND A G OUT NBL D2 MID

* Output switch: no DC current, so no drop; gate on a filtered PGOOD. W/L 40 keeps
* it near 1 kOhm at slow_cold (G 1.7 V, gate 3.0 V), far above the loop's poles.
XMNSW G SWG GM GND sg13_hv_nmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* MP0 and its replica MPR, equal halves (N = 1): W/L 200 each keeps 5 uA a half in
* weak to moderate inversion (VSD,sat near 0.12 V). Wells on A; sources on AS.
XMP0 OUT GM AS A sg13_hv_pmos w=100u l=0.5u ng=8 m=1 as=22.75p ad=19p ps=128.64u pd=103.04u
XMPR LS GM AS A sg13_hv_pmos w=100u l=0.5u ng=8 m=1 as=22.75p ad=19p ps=128.64u pd=103.04u
* Rd: one rppd, w = 1 um, l = 38 um (about 10 kOhm), A to AS. It carries I_S, so
* it drops 0.1 V at 50 mV: MP0 keeps about 0.2 V of VSD at rail 1.6 V with OUT at
* 1.25 V. Inside the loop it adds no error: all of I_S still reaches OUT. One
* resistor, not two units in series: with two, the loop bench's operating point
* at tt failed to converge (doc/failures.md).
XRd A AS GND rppd w=1u l=38u b=0 m=1
* Rs: rsil, about 8 kOhm (TC1 +3100 ppm/K tracks the comparator's n UT ln 4
* threshold, about 64 mV at 27 C): the limit holds I_S / 2 x Rs at it, I_S near
* 16 uA (14 uA at slow_cold, 19 uA at fast_hot).
XRs LS OUT GND rsil w=0.5u l=600u b=0 m=1

* Current limit. The comparator reads V(LS) - V(OUT) = I_S / 2 x Rs through two
* matched PMOS followers (MFA on OUT, MFB on LS; gates only, 0.5 uA each), which lift
* both inputs by one VSG so that the pair still works with OUT at GND. Pair: MPCb
* (4 units, gate LSS) against MPCa (1 unit, gate OS), weak inversion (W/L 16, 0.2 to
* 0.8 uA a unit), balanced at V(LS) - V(OUT) = n UT ln 4 (about 64 mV at 27 C). Wells
* on their sources. Tail and follower currents are mirrored from NBL (1 uA).
XMFA GND OUT OS OS sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMFB GND LS LSS LSS sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPFA OS PBL VCC VCC sg13_hv_pmos w=5u l=4u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPFB LSS PBL VCC VCC sg13_hv_pmos w=5u l=4u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPLT T PBL VCC VCC sg13_hv_pmos w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPCa DA OS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb1 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb2 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb3 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb4 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* Symmetrical OTA output: I(MPCa) up through MNA2/MPD/MPO, I(MPCb) down through MNBO,
* 1:1 into VJ. VJ integrates the difference on CVJ (0.8 pF: the limit loop's one
* dominant pole, unity gain near 1 MHz); MNVL (50 nA) keeps VJ at GND when the
* comparator is starved (OUT above about VCC - 1.7 V, where the load path itself
* holds I_S below 20 uA).
XMNDA DA DA GND GND sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDB DB DB GND GND sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA2 PD DA GND GND sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD PD PD VCC VCC sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPO VJ PD VCC VCC sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNBO VJ DB GND GND sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNVL VJ NBL GND GND sg13_hv_nmos w=0.5u l=40u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCVJ VJ GND cap_cmim w=23u l=23u m=1
* MNJ: source follower from VCC onto G. Off in operation (VJ near 0 V, G above 1 V);
* over the limit it lifts G to VJ - VGS against the EA's 4 uA sink, with a low
* source impedance, so G adds no pole to the limit loop. W/L 24 (two fingers, G on
* the middle source: about 5 fF to GND) keeps VGS, body effect included, low
* enough for VJ to stay below VCC at slow_cold, rail 2.5 V. The limit draws
* nothing from A.
XMNJ VCC VJ G GND sg13_hv_nmos w=24u l=1u ng=2 m=1 as=4.08p ad=8.16p ps=12.68u pd=25.36u
* Bias: 1 uA from NBL into a PMOS diode, mirrored 1:1 (tail) and 1:2 (followers).
XMNL0 PBL NBL GND GND sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL0 PBL PBL VCC VCC sg13_hv_pmos w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Idle clamp. MNF follows A from VCC on 4 uA (4 bias units): VK = A - VGS(MNF).
* MNQ (gate G, source VK, same body as MNF) conducts once G - VK exceeds its own
* VGS: W/L 16 against MNQ's 8 at about half the current puts the clamp a few
* tens of mV below A, whatever the rail (both see the same source-bulk voltage). Its
* current, mirrored 1:1 by MPQ1/MPQ2, flows into D2 and turns MP3 down: a local
* loop that holds G with only the current needed (at most the 4 uA of MNFB).
* D2, not X2: X2 has no path for an injected current once the pair has switched
* to MN1, and the operating point then failed to converge. In operation G sits
* about 0.5 V below the clamp and MNQ is off. Schematic runs (tt, slow_cold, fast_hot, rails 1.6 and 2.5 V):
* G - A about -0.03 V at -5 mV sense and at most +0.07 V at -50 mV.
XMNF VCC A VK GND sg13_hv_nmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMNFB VK NBL GND GND sg13_hv_nmos w=8u l=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNQ QD G VK GND sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPQ1 QD QD VCC VCC sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* XRq1/XRq2 (1.2 MOhm, rhigh) hold QD at VCC while MNQ is off, so MPQ2 is firmly off
* and QD is no node that only leakage defines: without them the operating point
* failed to converge in some runs (doc/failures.md F8). The clamp then starts to
* inject once MNQ carries about 0.5 uA, which lifts its level by some 40 mV.
XRq1 VCC rqm GND rhigh w=0.5u l=185u b=0 m=1
XRq2 rqm QD GND rhigh w=0.5u l=185u b=0 m=1
XMPQ2 D2 QD VCC VCC sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PGOOD: high only with the bias present, VCC above about 2.5 V (tt) and the
* headroom lockout's HH high. PGN is pulled up by a long PMOS (0.45 uA) and down
* by a bias unit (1 uA) through MNV and MNHG in series. MNV's gate VD = VCC less
* two PMOS diode drops: MNV conducts only when VCC exceeds two VSG(p) plus a
* VGS(n). MNHG's gate is HH (below). The inverter makes PGOOD = VCC or 0. PGN
* carries only small gates (a few fF), so MPPU lifts it within a fraction of a us.
XMPPU PGN GND VCC VCC sg13_hv_pmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNV PGN VD PGH GND sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNHG: W/L 1 like MNV; with HH at VCC it adds tens of mV to the pull-down path.
XMNHG PGH HH PGS GND sg13_hv_nmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNPG PGS NBL GND GND sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPI PGOOD PGN VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI PGOOD PGN GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNOUT empties OUT (2 pF) in about 0.1 us once PGOOD falls and holds it at 0 V
* while VCC is up without the bias; off (gate PGN near 0 V) in operation, where
* it leaks about 40 pA at 105 C (5 uV at OUT).
XMNOUT OUT PGN GND GND sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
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
XRD1 VD rd1 GND rhigh w=0.5u l=185u b=0 m=1
XRD2 rd1 rd2 GND rhigh w=0.5u l=185u b=0 m=1
XRD3 rd2 rd3 GND rhigh w=0.5u l=185u b=0 m=1
XRD4 rd3 GND GND rhigh w=0.5u l=185u b=0 m=1
* Switch gate filter (0.6 MOhm, 0.6 pF): keeps VCC ripple off the switch's gate.
XRSWF PGOOD SWG GND rhigh w=0.5u l=185u b=0 m=1
XCSWF SWG GND cap_cmim w=20u l=20u m=1
* MPOFF: GM to A while PGOOD is low; off (VSG < 0) once VCC and the bias are up.
* W/L 8 holds GM within a few mV of A against the EA's 4 uA; gate overlap to
* PGOOD (which follows VCC) about 1 fF.
XMPOFF GM PGOOD A A sg13_hv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Soft start: MPSS (beside MPOFF) still holds GM, and through MNSW the EA's G, at
* A when PGOOD rises; its gate PG2 then climbs slowly (MPCH, W/L 0.5/100, about
* 0.45 uA, into CPG2: 0.06 V/us), so MP0's current grows under the loop's control
* and OUT rises without overshoot 15 to 30 us after PGOOD, also with the bias at
* half its value. MNDIS (W/L 1, tens of uA) empties PG2 within 0.3 us when PGN
* rises. CPG2: a PMOS gate over an n-well on GND (accumulation, about 7.6 pF for
* PG2 above 0.2 V, so the ramp is even where MPSS fades). MPCH no weaker: the
* operating point must find PG2 at VCC by Newton alone. In operation PG2 sits at
* VCC through MPCH's triode (about 2 MOhm) on 7.6 pF, so VCC ripple at 1 MHz
* reaches MPSS's gate about 40 dB down; MPSS's gate overlap to GM is about 1 fF.
XMPSS GM PG2 A A sg13_hv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPCH PG2 ZAN VCC VCC sg13_hv_pmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNDIS PG2 PGN GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCPG2 GND PG2 GND GND sg13_hv_pmos w=42u l=42u ng=1 m=1 as=14.3p ad=14.3p ps=84.7u pd=84.7u
* Headroom lockout. The EA holds G only with VCC - A above its own headroom (the
* pair's drains, cascodes and loads between A - VGS(pair) and VCC - VSG(load)):
* about 0.1 to 0.35 V in DC (schematic, VCC swept down with PGOOD held high, 10
* and 50 mV sense, OUT 5 mV off; tt, slow_cold, fast_hot, rails 1.6 and 2.5 V),
* more while VCC falls fast. An
* absolute threshold can't follow that across the rails, so a replica compares
* VCC with A: MNR copies the pair (gate on A only, so nothing leaves A), and its
* source TR sits at the pair's TAIL, A - VGS(pair); MPX, from VCC onto HH, needs
* VSG = VGS(pair) + H to beat the sink MNHS, so HH is high only with VCC - A > H.
* PGOOD follows HH through MNHG. Own runs (VCC ramped down and up at 12 to 18
* mV/us, 50 mV sense; schematic of this block, extracted core): at rail 2.5 V
* PGOOD falls and rises at VCC - A = 0.35 V at tt and slow_cold, 0.38 to 0.39 V
* at fast_hot, 0.38 V at fs 0 C and 0.27 V at sf 0 C (VCC 3.0 V); HH alone falls
* at 0.49 to 0.53 V at rail 1.6 V (the replica's body effect, which the EA's need
* shares in part). At slow_cold, rail 2.5 V, VCC 3.0 V, 5 mV sense with 50 mV of
* VCC ripple, VCC - A dips to 0.455 V: 0.1 V above the release.
* MPL: the loads' current density (0.25 uA at W/L 0.5, loads 2 uA at W/L 4).
XMPL DR DR VCC VCC sg13_hv_pmos w=3u l=6u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* MNR: the pair's current density (0.25 uA at W/L 3.75, pair 2 uA at W/L 30), so
* TR = TAIL; 15 um2 of gate, about 35 fF on A (the pair puts about 1 pF there).
XMNR DR A TR GND sg13_hv_nmos w=7.5u l=2u ng=1 m=1 as=2.55p ad=2.55p ps=15.68u pd=15.68u
* MNS: a quarter bias unit, 0.25 uA. With A too low for the pair (below about
* VGS + 0.3 V: a rail still rising) the sink leaves saturation, the branch
* starves, MPY with it, and HH falls: PGOOD waits for the rail too.
XMNS TR NBL GND GND sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MPY: MPL x 4 (1 uA at most), MPX's supply: twice MNHS, so it decides only when
* the branch starves.
XMPY HY DR VCC VCC sg13_hv_pmos w=12u l=6u ng=1 m=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* MPX: W/L 0.1, in strong inversion at 0.5 uA: its VSG exceeds VGS(pair) by H,
* about 0.35 V (L sets it: L 12 um gave 0.40 V at tt, rail 2.5 V, too near the
* 0.455 V that slow_cold leaves; L 10 um 0.35 V). Strong inversion keeps
* H flat over temperature, since MPX's and MNR's thresholds fall together.
* Well on its source. Small (10 um2): HH must fall within a fraction of a us
* while VCC falls at 0.33 V/us (a larger MPX, W/L 0.01 at 1 x 100 um, held HH
* up through its channel charge until the EA had lost G).
XMPX HH TR HY HY sg13_hv_pmos w=1u l=10u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MNHS: half a bias unit, 0.5 uA, the threshold current.
XMNHS HH NBL GND GND sg13_hv_nmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Soft-start hold. MPZ copies one EA load (gate MID) at a sixth of its W/L (0.33
* uA of its 2 uA) against an eighth of a bias unit (MNZ): ZA is high while each
* load carries more than about 0.75 uA, and the inverter gives MPCH's gate
* ZAN = 0 then (as before: PG2 charges). While the first stage is dead (MID at
* VCC: VCAS charges 3 pF from 0.25 uA for about 10 us after the bias comes up)
* ZAN = VCC: MPCH is off and PG2 stays where it is, so MP0 waits. MID carries
* the loads' common current whatever the EA's differential state, so the hold
* does not wait on the loop (the EA pulls G down while MPSS holds MP0 off). In
* operation MPZ's 24 um2 add about 60 fF to MID (the loads' gates: about 0.7 pF).
XMPZ ZA MID VCC VCC sg13_hv_pmos w=4u l=6u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNZ ZA NBL GND GND sg13_hv_nmos w=0.5u l=16u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPZI ZAN ZA VCC VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNZI ZAN ZA GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends agrix_fb
