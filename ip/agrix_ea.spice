* agrix_ea: the error amplifier around the core's input pair.
* Stage 1: the pair's drains X1/X2 are cascoded by MN1c/MN2c (gate VCAS, which
* rides on TAIL) up to D1/D2; PMOS loads MP1/MP2 have their gates on MID, the
* midpoint of the core's averaging resistors R3/R4, so at balance D1 = D2 = MID =
* the loads' own gate voltage. Cb across R3 and R4 damps the MID loop.
* Stage 2: MP3 (gate D2, 2 x MP2) + cascode MP3c (gate VCP, holds MP3's drain at
* the loads' VSD) into MN4c + MN4 (4 uA). MP3 thus sees the loads' VSG and VSD and
* its current is set by ratio: no systematic offset.
* Compensation: Cc + Rz from G to X2 (indirect Miller through MN2c); no capacitor
* from G returns to a node that follows VCC.
* Ports: VCC VSS X1 X2 D1 D2 MID G VCAS VCP NB2 NBC B
.subckt agrix_ea VCC VSS X1 X2 D1 D2 MID G VCAS VCP NB2 NBC B

* Pair cascodes: weak inversion at 2 uA (W/L 20) for a small VGS; VCAS sets the
* pair's VDS at about 0.25 V.
XMN1c D1 VCAS X1 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMN2c D2 VCAS X2 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Loads: 2 uA each, W/L 4 in moderate inversion (VSG about 0.8 V, gm about 20 uS,
* 0.3 x the pair's gm); W L = 144 um2 gives sigma(VT) 0.37 mV, 0.12 mV input-referred.
XMP1 D1 MID VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMP2 D2 MID VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* Cb across R3 and R4: 0.15 pF cap_cmim each. A larger Cb ties D2 to MID, which
* follows VCC less closely than MP3's own gate does: 0.29 pF cost 2.6 dB of VCC
* ripple rejection and 4 deg of phase margin at 50 mV (doc/failures.md).
XCb3 D1 MID cap_cmim w=10u l=10u m=1
XCb4 D2 MID cap_cmim w=10u l=10u m=1

* Second stage: MP3 = two copies of the load (4 uA), separate instances so that
* each draws its own mismatch. MP3c keeps MP3's drain S3 at VCC - VSG(load).
XMP3a S3 D2 VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMP3b S3 D2 VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* MP3c: small, so its drain junction at G (in a well that follows VCC) stays a few fF.
XMP3c G VCP S3 S3 sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MP3c's well on S3: 7.2 x 5.1 um, the n-well's junction to the substrate (doc/wells.md).
XWS3 S3 S3 VSS isolbox l=5.1u w=7.2u

* Sink: MN4 = 4 mirror units of the bias (1 uA each, L = 8 um), cascode MN4c.
XMN4c G NBC S4 VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN4a S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4b S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4c2 S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4d S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller compensation, indirect: Cc = 1.6 pF puts the loop's unity gain at 50 mV
* near 0.9 MHz at tt and slow_cold (own loop runs), with the follower degenerated
* by Rd in agrix_fb. Cc is kept small for a moving rail too: X2 follows A at
* only about 0.83 of its rate (the pair's body effect), so G - X2 must change
* during a rail ramp, and the EA pays for it with an input error of about
* Cc (1 - 0.83) dV/dt / gm1.
* Rz (10 kOhm) adds a zero near 10 MHz.
XCc G GZ cap_cmim w=33u l=33u m=1
XRz GZ X2 VSS rppd w=1u l=38u b=0 m=1
* Cr + Rr: Cc's twin from B to X1. On a moving rail B follows A (and G) exactly
* while X1 and X2 lag alike, so Cr puts into X1 the current that Cc puts into X2:
* common mode, no input error. Cr carries no loop signal (B is the quiet input).
* 20 us rail ramp of 0.9 V at 30 mV (bench/railramp.sp, fast_hot): OUT's worst
* deviation 15.3 mV without it, 7.3 mV with it. It costs about 2 dB of 1 MHz VCC
* ripple rejection, since B is free of the ripple that G carries.
XCr B BZ cap_cmim w=33u l=33u m=1
XRr BZ X1 VSS rppd w=1u l=38u b=0 m=1
.ends agrix_ea
