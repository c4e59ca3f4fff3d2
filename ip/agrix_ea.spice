* agrix_ea: the error amplifier around the core's input pair.
* Stage 1: the pair's drains X1/X2 are cascoded by MN1c/MN2c (gate VCAS, which
* rides on TAIL) up to D1/D2; PMOS loads MP1/MP2 have their gates on MID, the
* midpoint of the core's averaging resistors R3/R4, so at balance D1 = D2 = MID =
* the loads' own gate voltage. Cb across R3 and R4 damps the MID loop.
* Stage 2: MP3 (gate D2, 2 x MP2) + cascode MP3c (gate VCP, holds MP3's drain at
* the loads' VSD) into MN4c + MN4 (6 uA). MP3 thus sees the loads' VSG and VSD and
* its current is set by ratio: no systematic offset.
* Compensation: Cc + Rz from G into XC, the source of a common-gate buffer MNCB
* whose gate is B and whose body is its own source, in an isolated p-well: XC
* follows B, and so the rail, one for one. Cc's current reaches D2 through MNCB
* (indirect Miller, as through a cascode), so the second stage holds G to XC, and
* G follows the rail with MP0's source: a rippling rail leaves MP0's VSG, and I_S,
* alone. No capacitor from G returns to a node that follows VCC.
* Ports: VCC VSS X1 X2 D1 D2 MID G VCAS VCP NB2 NBC B RSN XCZ XC XC1 NW
*   B    the quiet sense node (R2 from RSN), the buffers' gate
*   RSN  the shunt's load side: the isolated p-wells' n-well, which follows the rail
*   XCZ, XC  one net split in two: Rz's end (XCZ) and MNCB's source (XC), which the
*        top level joins (agrix, as it joins G). The cut opens the inner loop alone:
*        Cc + Rz is that loop's only branch and carries no other signal (bench/inner.sp).
*   XC, XC1, NW  the isolated p-wells (MNCB's, MNCB1's bodies) and their n-well: the
*        top level hangs the junction diodes (the kit's dpwdnw figures) on them, since no
*        extraction of this block carries a well junction
.subckt agrix_ea VCC VSS X1 X2 D1 D2 MID G VCAS VCP NB2 NBC B RSN XCZ XC XC1 NW

* Pair cascodes: weak inversion at 2 uA (W/L 20) for a small VGS; VCAS sets the
* pair's VDS at about 0.25 V.
XMN1c D1 VCAS X1 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMN2c D2 VCAS X2 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Loads: 3 uA each (the pair's 2 uA and a buffer's 1 uA), W/L 4 in moderate
* inversion (VSG about 0.85 V, gm about 25 uS, 0.4 x the pair's gm); W L = 144 um2
* gives sigma(VT) 0.37 mV, 0.15 mV input-referred. Twice the area (and so MP3's)
* took part in D2's ringing after a rail step (doc/failures.md F21c), and slowed G's
* following of the rail: 1.5 dB less rail ripple rejection at 1 MHz (F32).
XMP1 D1 MID VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMP2 D2 MID VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u

* Cb across R3 and R4: 0.15 pF cap_cmim each. A larger Cb ties D2 to MID, which
* follows VCC less closely than MP3's own gate does: 0.29 pF cost 2.6 dB of VCC
* ripple rejection and 4 deg of phase margin at 50 mV (doc/failures.md).
XCb3 D1 MID cap_cmim w=10u l=10u m=1
XCb4 D2 MID cap_cmim w=10u l=10u m=1

* Second stage: MP3 = two copies of the load (6 uA), separate instances so that
* each draws its own mismatch. MP3c keeps MP3's drain S3 at VCC - VSG(load).
XMP3a S3 D2 VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u
XMP3b S3 D2 VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1 as=8.16p ad=4.56p ps=49.36u pd=24.76u
* MP3c: small, so its drain junction at G (to its well on VCC) stays a few fF. Its
* well on VCC, as its replica MPC2's: a well on S3 stalled ngspice's operating
* point in its junction diode (doc/failures.md F16).
XMP3c G VCP S3 VCC sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Sink: MN4 = twice a load's 3 uA, as MP3 carries, built of what it mirrors: 4 bias
* units (1 uA each, 2u/8u) as the tail's 4 (the pair's 2 uA a side), and two copies
* of a buffer's sink (4 x 4 units, below), so each part keeps its ratio at every
* corner. Cascode MN4c.
XMN4c G NBC S4 VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN4a S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4b S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4c2 S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4d S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e11 S4 NB2 n4e11 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e12 n4e11 NB2 n4e12 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e13 n4e12 NB2 n4e13 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e14 n4e13 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e21 S4 NB2 n4e21 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e22 n4e21 NB2 n4e22 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e23 n4e22 NB2 n4e23 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e24 n4e23 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e31 S4 NB2 n4e31 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e32 n4e31 NB2 n4e32 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e33 n4e32 NB2 n4e33 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e34 n4e33 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e41 S4 NB2 n4e41 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e42 n4e41 NB2 n4e42 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e43 n4e42 NB2 n4e43 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e44 n4e43 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f11 S4 NB2 n4f11 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f12 n4f11 NB2 n4f12 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f13 n4f12 NB2 n4f13 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f14 n4f13 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f21 S4 NB2 n4f21 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f22 n4f21 NB2 n4f22 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f23 n4f22 NB2 n4f23 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f24 n4f23 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f31 S4 NB2 n4f31 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f32 n4f31 NB2 n4f32 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f33 n4f32 NB2 n4f33 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f34 n4f33 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f41 S4 NB2 n4f41 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f42 n4f41 NB2 n4f42 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f43 n4f42 NB2 n4f43 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f44 n4f43 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller compensation, indirect, into a buffer that follows the rail: Cc = 1.6 pF
* puts the loop's unity gain at 50 mV near 0.9 MHz (tt), with the follower
* degenerated by Rd in agrix_fb. Rz (1 kOhm, short: the phase margin is 80 deg or
* more) keeps G tied to XC up to 10 MHz, where the loop has no gain left.
XCc G GZ cap_cmim w=33u l=33u m=1
XRz GZ XCZ VSS rppd w=1u l=3.8u b=0 m=1
* MNCB: common gate, gate B, source XC, body XC, drain D2. W/L 2 at 1 uA: a VGS
* high enough that D2 keeps MNCB saturated down to the headroom lockout (W/L 20
* let OUT overshoot 162 mV in a VCC dip at rail 2.5 V, tt; W/L 2: 43 mV). With
* its body on the substrate it followed the rail at only 0.85 (body effect) and the
* rail reached OUT 20 dB below at 100 kHz (doc/failures.md F14): hence the isolated
* p-well. XC sits a VGS below the rail, D2 a load's VSG below VCC.
XMNCB D2 B XC XC sg13_hv_nmos w=2u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Damping of the inner loop G - Cc - XC - MNCB - D2 - MP3 - G: with D2 a bare
* capacitance its two poles sit near 7 MHz (phase margin 35 deg, D2 rings 70 % after
* a rail step: signoff sim inner cmstep, tt, commit b84ee60 with both left out).
* 20 kOhm + 2 pF from D2 to VCC (MP3's source, which D2 follows) make D2 resistive
* there: phase margin 87 deg or more (bench/inner.sp, every rail and gain), D2 rings
* 5.4 % at most (cmstep); tt, slow_cold and fast_hot, commit b84ee60.
* No twin on D1: one there put VCC's ripple on OUT 20 dB higher (doc/failures.md F16).
XRdd2 D2 DD2 VSS rppd w=1u l=77u b=0 m=1
XCdd2 DD2 VCC cap_cmim w=36.5u l=36.5u m=1
* MNCB1: its twin into D1, so both loads carry the same 1 uA; no capacitor on XC1.
XMNCB1 D1 B XC1 XC1 sg13_hv_nmos w=2u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The buffers' sinks, 1 uA each, of the bias unit itself (2u/8u): 4 strings in
* parallel of 4 units in series, so the current stays the unit's (a device of other
* L carries another current and moves the systematic offset) and the mismatch
* averages over 16 units: about 0.06 mV input-referred each (0.23 mV as one unit).
* Their mismatch lands in D1 and D2 like the pair's. Cascoded like MN4 and the tail
* (MNBSc, MNBTc, gate NBC), so all their units sit at one VDS: uncascoded at XC
* (about 1 V) they carried about 1 % more than MN4's units (F14).
XMNBSc XC NBC XCS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNBS11 XCS NB2 nbs11 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS12 nbs11 NB2 nbs12 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS13 nbs12 NB2 nbs13 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS14 nbs13 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS21 XCS NB2 nbs21 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS22 nbs21 NB2 nbs22 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS23 nbs22 NB2 nbs23 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS24 nbs23 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS31 XCS NB2 nbs31 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS32 nbs31 NB2 nbs32 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS33 nbs32 NB2 nbs33 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS34 nbs33 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS41 XCS NB2 nbs41 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS42 nbs41 NB2 nbs42 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS43 nbs42 NB2 nbs43 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBS44 nbs43 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBTc XC1 NBC XCT VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNBT11 XCT NB2 nbt11 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT12 nbt11 NB2 nbt12 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT13 nbt12 NB2 nbt13 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT14 nbt13 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT21 XCT NB2 nbt21 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT22 nbt21 NB2 nbt22 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT23 nbt22 NB2 nbt23 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT24 nbt23 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT31 XCT NB2 nbt31 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT32 nbt31 NB2 nbt32 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT33 nbt32 NB2 nbt33 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT34 nbt33 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT41 XCT NB2 nbt41 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT42 nbt41 NB2 nbt42 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT43 nbt42 NB2 nbt43 VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBT44 nbt43 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The isolated p-wells' n-well NW is tied to RSN: both junctions follow the rail, so
* no current of their capacitance reaches XC. Their junctions (p-well to n-well, and
* n-well to substrate) are diodes of the kit's figures on the ports XC, XC1 and NW, in the
* top level (ip/agrix.spice; doc/wells.md).
* MPXC: holds XC below its n-well when Cc lifts it. G jumped from about 0.1 V to A
* (1.45 V) as agrix_fb's MNSW joined it to MP0's gate at PGOOD's rise, Cc carried the
* step into XC, and XC rose 0.53 V over NW (powerup, rail first, fast_hot, rail 1.6 V).
* agrix_fb's MNPC now holds G near A while PGOOD is low, so that step is gone (the
* wells' forward bias 0.12 V at most at fast_hot, 0.30 V before); MPXC stays for any
* other step that Cc carries into XC.
* Its gate is XC1, the twin buffer's source, which no capacitor moves: it conducts
* only once XC is a VSG over XC1 (about NW - 0.2 V at 105 C), and is off in operation,
* where XC = XC1. Well on NW (its source sits a VGS below it). L = 1 um: 10 uA at
* 0.3 V overdrive against Cc's 11 uA of that step.
XMPXC VSS XC1 XC NW sg13_hv_pmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* RNW: the n-wells' tie to RSN, 1 kOhm (of the order of the well's own resistance to
* its tap). Tied straight to RSN, the wells' 0.34 pF rang with the pin's 1 nH at some
* GHz as a transient operating point switched the sources on, and the run stalled
* (F16); 1 kOhm damps that, and NW still follows RSN to 0.3 ns.
XRNW RSN NW VSS rppd w=1u l=3.8u b=0 m=1
.ends agrix_ea
