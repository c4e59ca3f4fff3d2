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
* Ports: VSS RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B AF NG25 NG50 NG100
*   NG25, NG50, NG100  the gates of the taps' switches (gain 25, 50, 100), 0 V = closed
.subckt agrix_gsel VSS RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B AF NG25 NG50 NG100
* Force switches: W/L 40 (two fingers of 10 um), about 1 kOhm closed at rail 1.6 V:
* 10 mV at I_S = 10 uA, out of MP0's 0.2 V of headroom at rail 1.6 V and full scale.
XMFA1 TA1 NG25 AF RSP sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFA2 TA2 NG50 AF RSP sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFA4 TA4 NG100 AF RSP sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* Sense switches: W/L 10, about 4 kOhm closed; with the pair's gate (about 1 pF)
* a pole near 40 MHz, far above the loop's unity gain (1 MHz or less).
XMSA1 TA1 NG25 A RSP sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSA2 TA2 NG50 A RSP sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSA4 TA4 NG100 A RSP sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* R2's twins: sense switches onto B, force switches onto BF (no current).
XMFB1 TB1 NG25 BF RSN sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFB2 TB2 NG50 BF RSN sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMFB4 TB4 NG100 BF RSN sg13_hv_pmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMSB1 TB1 NG25 B RSN sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSB2 TB2 NG50 B RSN sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMSB4 TB4 NG100 B RSN sg13_hv_pmos w=5u l=0.5u ng=1 m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends agrix_gsel
