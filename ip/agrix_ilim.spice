* agrix_ilim: the output current limit, a loop of its own with one dominant pole.
* A comparator (gates only on LS and OUT) integrates the excess of I_S over about
* 16 uA on VJ, and the follower MNJ then lifts G against the EA's sink, which
* turns MP0 down. It draws nothing from A.
* Ports: VCC VSS G OUT LS NBL
*   G    the EA's output;  LS  MPR's drain (agrix_fb), I_S / 2 through Rs to OUT
*   NBL  the bias unit's gate (IBIAS): 1 uA a unit
.subckt agrix_ilim VCC VSS G OUT LS NBL
* dnwell: an n-well's junction to the p-substrate, per um2 and um of edge, with the
* figures of the kit's ddnwpsub (diodes.lib; doc/wells.md), less its recombination
* term (isr, nr), on which ngspice's transient operating point stalled (doc/failures.md
* F16): reverse leakage reads low, the capacitance is the kit's. Local to this block.
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)

* Current limit. The comparator reads V(LS) - V(OUT) = I_S / 2 x Rs through two
* matched PMOS followers (MFA on OUT, MFB on LS; gates only, 0.5 uA each), which lift
* both inputs by one VSG so that the pair still works with OUT at VSS. Pair: MPCb
* (4 units, gate LSS) against MPCa (1 unit, gate OS), weak inversion (W/L 16, 0.2 to
* 0.8 uA a unit), balanced at V(LS) - V(OUT) = n UT ln 4 (about 64 mV at 27 C). Wells
* on their sources. Tail and follower currents are mirrored from NBL (1 uA).
XMFA VSS OUT OS OS sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMFB VSS LS LSS LSS sg13_hv_pmos w=8u l=2u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The followers' wells on their sources OS and LSS: 11.2 x 6.1 um each, the n-well's junction to the substrate (doc/wells.md).
DWOS VSS OS dnwell area=68.32 pj=34.6
DWLSS VSS LSS dnwell area=68.32 pj=34.6
XMPFA OS PBL VCC VCC sg13_hv_pmos w=5u l=4u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPFB LSS PBL VCC VCC sg13_hv_pmos w=5u l=4u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPLT T PBL VCC VCC sg13_hv_pmos w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPCa DA OS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb1 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb2 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb3 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMPCb4 DB LSS T T sg13_hv_pmos w=16u l=1u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* The pair's one well on T (five 16 x 1 um devices side by side): 19.2 x 15.2 um,
* the n-well's junction to the substrate (doc/wells.md).
DWT VSS T dnwell area=291.8 pj=68.8
* Symmetrical OTA output: I(MPCa) up through MNA2/MPD/MPO, I(MPCb) down through MNBO,
* 1:1 into VJ. VJ integrates the difference on CVJ (0.8 pF: the limit loop's one
* dominant pole, unity gain near 1 MHz); MNVL (50 nA) keeps VJ at VSS when the
* comparator is starved (OUT above about VCC - 1.7 V, where the load path itself
* holds I_S below 20 uA).
XMNDA DA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNDB DB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA2 PD DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPD PD PD VCC VCC sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPO VJ PD VCC VCC sg13_hv_pmos w=4u l=2u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNBO VJ DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNVL VJ NBL VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCVJ VJ VSS cap_cmim w=23u l=23u m=1
* MNJ: source follower from VCC onto G. Off in operation (VJ near 0 V, G above 1 V);
* over the limit it lifts G to VJ - VGS against the EA's 4 uA sink, with a low
* source impedance, so G adds no pole to the limit loop. W/L 24 (two fingers, G on
* the middle source: about 5 fF to VSS) keeps VGS, body effect included, low
* enough for VJ to stay below VCC at slow_cold, rail 2.5 V. The limit draws
* nothing from A.
XMNJ VCC VJ G VSS sg13_hv_nmos w=24u l=1u ng=2 m=1 as=4.08p ad=8.16p ps=12.68u pd=25.36u
* Bias: 1 uA from NBL into a PMOS diode, mirrored 1:1 (tail) and 1:2 (followers).
XMNL0 PBL NBL VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPL0 PBL PBL VCC VCC sg13_hv_pmos w=10u l=4u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends agrix_ilim
