* agrix_gsel: the gain's tap switches on R1 and R2 (agrix_core's tapped strings).
* Each tap of R1 (TA4, TA2, TA1: Ru/4, Ru/2, Ru, gains 100, 50, 25) has a sense
* switch to A, the pair's gate, which carries no current, and a force switch to AF,
* the feedback path (Rd and MP0 in agrix_fb), which carries I_S. The loop holds the
* selected tap, not AF, at B, so the force switch's resistance sits after the sense
* point, inside the loop, and neither switch's resistance enters the gain. R2's taps
* have the same sense switches, onto B, and the same force switches, onto BF, which
* goes nowhere: each tap of R2 carries what the tap of R1 carries in junction and
* gate capacitance, so A and B see equal source impedance at every gain.
* Switches: PMOS, gate low (0 V) = closed, gate at VCC = open; driven by agrix_ls.
* The taps sit at the rail less at most 50 mV (1.55 to 2.5 V): closed, each switch
* has VSG of 1.55 V or more, about 0.8 V over its threshold at ss, 0 C; open, its
* gate is at VCC (3.0 V or more), 0.5 V or more above the tap at rail 2.5 V, so it
* stays off at every rail and corner. Wells on RSP (R1's switches) and RSN (R2's):
* the string's highest node, so no junction is ever forward and the well's
* capacitance sits on the pin, not on a tap.
* Dummies: a sense switch that opens puts its channel's charge and its gate's step
* (0 to VCC through the overlap) on A, which floats on the pair's gate through the
* logic's break: A and B both rose 13 mV, and B's step reached G through the EA's
* compensation (MNCB's gate on B, Cc), MP0's current fell by a third for the break
* and OUT sagged by 4 to 5 % of full scale on a gain increase (doc/failures.md F20).
* Each sense switch has a half-width dummy on its A or B side, source and drain
* joined there, gate on the complement LH (agrix_ls): it forms its channel as the
* switch loses its own, and its two overlaps match the switch's one.
* The force switches have gates of their own (NGF25..., agrix_ls): on a gain change
* the new tap's close before the old tap's open, so I_S never stops; the sense
* switches break before they make, as the logic's selects do.
* Ports: VSS RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B AF NG25 NG50 NG100 NGF25 NGF50
*        NGF100 LH25 LH50 LH100
*   NG25, NG50, NG100     the sense switches' gates (gain 25, 50, 100), 0 V = closed
*   NGF25, NGF50, NGF100  the force switches' gates, 0 V = closed
*   LH25, LH50, LH100     NG's complements, the dummies' gates
.subckt agrix_gsel VSS RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B AF NG25 NG50 NG100 NGF25 NGF50 NGF100 LH25 LH50 LH100
* Force switches: W/L 40 (two fingers of 10 um), about 1 kOhm closed at rail 1.6 V:
* 10 mV at I_S = 10 uA, out of MP0's 0.2 V of headroom at rail 1.6 V and full scale.
XMFA1 TA1 NGF25 AF RSP sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFA2 TA2 NGF50 AF RSP sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFA4 TA4 NGF100 AF RSP sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* Sense switches: W/L 10, about 4 kOhm closed; with the pair's gate (about 1 pF)
* a pole near 40 MHz, far above the loop's unity gain (1 MHz or less).
XMSA1 TA1 NG25 A RSP sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSA2 TA2 NG50 A RSP sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSA4 TA4 NG100 A RSP sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* R2's twins: sense switches onto B, force switches onto BF (no current).
XMFB1 TB1 NGF25 BF RSN sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFB2 TB2 NGF50 BF RSN sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFB4 TB4 NGF100 BF RSN sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMSB1 TB1 NG25 B RSN sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSB2 TB2 NG50 B RSN sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSB4 TB4 NG100 B RSN sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* Dummies of the sense switches (W 2.5 um, half of theirs), wells as the switches'.
XDSA1 A LH25 A RSP sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XDSA2 A LH50 A RSP sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XDSA4 A LH100 A RSP sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XDSB1 B LH25 B RSN sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XDSB2 B LH50 B RSN sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XDSB4 B LH100 B RSN sg13_hv_pmos w=2.5u l=0.5u ng=1 m=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
.ends agrix_gsel
