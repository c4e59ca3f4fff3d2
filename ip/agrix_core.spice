* agrix_core: the matched heart of Agrix, drawn as one common-centroid core.
* Input pair MN1/MN2 (gates on the sense nodes A and B), the gain resistors
* R1 (RSP to A), R2 (RSN to B), ROUT (OUT to GND), and the averaging pair R3/R4
* that joins the pair's drains D1/D2 at MID (the load gates). All resistors are
* built from one rppd unit (Ru = 5 kOhm, w = 2 um) or one rhigh unit, one
* orientation, so heads and temperature coefficients scale together:
* gain = ROUT / R1 = 25 Ru / Ru = 25.
* Ports: RSP RSN A B TAIL X1 X2 D1 D2 MID OUT VSS
.subckt agrix_core RSP RSN A B TAIL X1 X2 D1 D2 MID OUT VSS

* Input pair: 2 halves each (2 x 2 quad, common centroid). W L = 480 um2 per side
* for sigma(VT) = 7 mV um / sqrt(480 um2) = 0.32 mV; W/L = 30 keeps 2 uA a side
* in weak inversion (gm/Id about 28 /V). 4 fingers of 15 um each half.
XMN1a X1 A TAIL VSS sg13_hv_nmos w=60u l=4u ng=4 m=1 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMN1b X1 A TAIL VSS sg13_hv_nmos w=60u l=4u ng=4 m=1 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMN2a X2 B TAIL VSS sg13_hv_nmos w=60u l=4u ng=4 m=1 as=15.9p ad=11.4p ps=92.12u pd=61.52u
XMN2b X2 B TAIL VSS sg13_hv_nmos w=60u l=4u ng=4 m=1 as=15.9p ad=11.4p ps=92.12u pd=61.52u

* R1 = 2 series x 2 parallel units = 1 Ru (5 kOhm): I_S = Vsense / R1, 1 to 10 uA.
XR1a RSP r1m1 VSS rppd w=2u l=38.4u b=0 m=1
XR1b r1m1 A VSS rppd w=2u l=38.4u b=0 m=1
XR1c RSP r1m2 VSS rppd w=2u l=38.4u b=0 m=1
XR1d r1m2 A VSS rppd w=2u l=38.4u b=0 m=1
* R2 = R1, in the RS- input: carries gate current only, kept for symmetry.
XR2a RSN r2m1 VSS rppd w=2u l=38.4u b=0 m=1
XR2b r2m1 B VSS rppd w=2u l=38.4u b=0 m=1
XR2c RSN r2m2 VSS rppd w=2u l=38.4u b=0 m=1
XR2d r2m2 B VSS rppd w=2u l=38.4u b=0 m=1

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

* Dummies at the ends of the resistor array and beside the quad: all on GND.
XRD1 VSS VSS VSS rppd w=2u l=38.4u b=0 m=1
XRD2 VSS VSS VSS rppd w=2u l=38.4u b=0 m=1
XMND1 VSS VSS VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMND2 VSS VSS VSS VSS sg13_hv_nmos w=15u l=4u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
.ends agrix_core
