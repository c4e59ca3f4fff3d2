* agrix_core: the matched heart of Agrix, drawn as one common-centroid core.
* Input pair MN1/MN2 (gates on the sense nodes A and B), the gain resistors
* R1 (RSP to its taps), R2 (RSN to its taps), ROUT (OUT to VSS), and the averaging
* pair R3/R4 that joins the pair's drains D1/D2 at MID (the load gates). All
* resistors are built from one rppd unit (Ru = 5 kOhm, w = 2 um) or one rhigh unit,
* one orientation, so heads and temperature coefficients scale together:
* gain = ROUT / R1 = 25 Ru / (Ru, Ru/2, Ru/4) = 25, 50, 100.
* Ports: RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B TAIL X1 X2 D1 D2 MID OUT VSS
*   TA4 TA2 TA1  R1's taps at Ru/4, Ru/2, Ru (gain 100, 50, 25); TB4 TB2 TB1, R2's
*   A B          the pair's gates, joined to a tap outside the core (the top level)
.subckt agrix_core RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B TAIL X1 X2 D1 D2 MID OUT VSS

* Input pair: 2 halves each (2 x 2 quad, common centroid). W L = 960 um2 per side
* for sigma(VT) = 7 mV um / sqrt(960 um2) = 0.23 mV (the plan's offset sigma of
* 0.45 mV shared with the loads and the buffers' sinks); W/L = 60 keeps 2 uA a
* side in weak inversion (gm/Id about 28 /V, VGS some 25 mV below W/L 30's). No
* larger: its capacitance on TAIL carries a rail step into D1 and D2 (F21c).
* 8 fingers of 15 um each half.
XMN1a X1 A TAIL VSS sg13_hv_nmos w=120u l=4u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u
XMN1b X1 A TAIL VSS sg13_hv_nmos w=120u l=4u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u
XMN2a X2 B TAIL VSS sg13_hv_nmos w=120u l=4u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u
XMN2b X2 B TAIL VSS sg13_hv_nmos w=120u l=4u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u

* R1: a string of rppd units tapped at Ru/4, Ru/2 and Ru, one tap for each gain
* (ROUT / R1 = 100, 50, 25). RSP - [4 units in parallel] - TA4 - [4 in parallel] -
* TA2 - [2 in parallel] - TA1: every segment is whole units, so each tap's ratio to
* ROUT holds as the units match. I_S = Vsense / R1 flows from RSP to the selected
* tap and leaves the core there, into the feedback path; the part of the string
* beyond the tap carries no current. At gain 25 R1's mismatch averages over all 10
* units.
XR1a RSP TA4 VSS rppd w=2u l=38.4u b=0 m=1
XR1b RSP TA4 VSS rppd w=2u l=38.4u b=0 m=1
XR1c RSP TA4 VSS rppd w=2u l=38.4u b=0 m=1
XR1d RSP TA4 VSS rppd w=2u l=38.4u b=0 m=1
XR1e TA4 TA2 VSS rppd w=2u l=38.4u b=0 m=1
XR1f TA4 TA2 VSS rppd w=2u l=38.4u b=0 m=1
XR1g TA4 TA2 VSS rppd w=2u l=38.4u b=0 m=1
XR1h TA4 TA2 VSS rppd w=2u l=38.4u b=0 m=1
XR1i TA2 TA1 VSS rppd w=2u l=38.4u b=0 m=1
XR1j TA2 TA1 VSS rppd w=2u l=38.4u b=0 m=1
* R2 = R1, the same string in the RS- input (RSN to TB4, TB2, TB1): it carries gate
* current only; the selected tap goes to B as R1's to A, so A and B see equal
* source resistance at every gain.
XR2a RSN TB4 VSS rppd w=2u l=38.4u b=0 m=1
XR2b RSN TB4 VSS rppd w=2u l=38.4u b=0 m=1
XR2c RSN TB4 VSS rppd w=2u l=38.4u b=0 m=1
XR2d RSN TB4 VSS rppd w=2u l=38.4u b=0 m=1
XR2e TB4 TB2 VSS rppd w=2u l=38.4u b=0 m=1
XR2f TB4 TB2 VSS rppd w=2u l=38.4u b=0 m=1
XR2g TB4 TB2 VSS rppd w=2u l=38.4u b=0 m=1
XR2h TB4 TB2 VSS rppd w=2u l=38.4u b=0 m=1
XR2i TB2 TB1 VSS rppd w=2u l=38.4u b=0 m=1
XR2j TB2 TB1 VSS rppd w=2u l=38.4u b=0 m=1

* ROUT = 25 Ru in series = 125 kOhm: Vout = 25 x Vsense.
XRO01 OUT ro01 VSS rppd w=2u l=38.4u b=0 m=1
XRO02 ro01 ro02 VSS rppd w=2u l=38.4u b=0 m=1
XRO03 ro02 ro03 VSS rppd w=2u l=38.4u b=0 m=1
XRO04 ro03 ro04 VSS rppd w=2u l=38.4u b=0 m=1
XRO05 ro04 ro05 VSS rppd w=2u l=38.4u b=0 m=1
XRO06 ro05 ro06 VSS rppd w=2u l=38.4u b=0 m=1
XRO07 ro06 ro07 VSS rppd w=2u l=38.4u b=0 m=1
XRO08 ro07 ro08 VSS rppd w=2u l=38.4u b=0 m=1
XRO09 ro08 ro09 VSS rppd w=2u l=38.4u b=0 m=1
XRO10 ro09 ro10 VSS rppd w=2u l=38.4u b=0 m=1
XRO11 ro10 ro11 VSS rppd w=2u l=38.4u b=0 m=1
XRO12 ro11 ro12 VSS rppd w=2u l=38.4u b=0 m=1
XRO13 ro12 ro13 VSS rppd w=2u l=38.4u b=0 m=1
XRO14 ro13 ro14 VSS rppd w=2u l=38.4u b=0 m=1
XRO15 ro14 ro15 VSS rppd w=2u l=38.4u b=0 m=1
XRO16 ro15 ro16 VSS rppd w=2u l=38.4u b=0 m=1
XRO17 ro16 ro17 VSS rppd w=2u l=38.4u b=0 m=1
XRO18 ro17 ro18 VSS rppd w=2u l=38.4u b=0 m=1
XRO19 ro18 ro19 VSS rppd w=2u l=38.4u b=0 m=1
XRO20 ro19 ro20 VSS rppd w=2u l=38.4u b=0 m=1
XRO21 ro20 ro21 VSS rppd w=2u l=38.4u b=0 m=1
XRO22 ro21 ro22 VSS rppd w=2u l=38.4u b=0 m=1
XRO23 ro22 ro23 VSS rppd w=2u l=38.4u b=0 m=1
XRO24 ro23 ro24 VSS rppd w=2u l=38.4u b=0 m=1
XRO25 ro24 VSS VSS rppd w=2u l=38.4u b=0 m=1

* Averaging resistors R3 (D1-MID), R4 (D2-MID): rhigh, 2 units of 0.6 MOhm each.
* No DC current flows at balance; stage-1 gain to D2 is gm1 R4 / 2, about 30 dB.
XR3a D1 r3m VSS rhigh w=0.5u l=185u b=0 m=1
XR3b r3m MID VSS rhigh w=0.5u l=185u b=0 m=1
XR4a D2 r4m VSS rhigh w=0.5u l=185u b=0 m=1
XR4b r4m MID VSS rhigh w=0.5u l=185u b=0 m=1

* Dummies at the ends of the resistor array and beside the quad: all on VSS.
XRD1 VSS VSS VSS rppd w=2u l=38.4u b=0 m=1
XRD2 VSS VSS VSS rppd w=2u l=38.4u b=0 m=1
XMND1 VSS VSS VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMND2 VSS VSS VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
.ends agrix_core
