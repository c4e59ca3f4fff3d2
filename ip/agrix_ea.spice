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
* Ports: VCC VSS X1 X2 D1 D2 MID G VCAS VCP NB2 NBC B RSN
*   B    the quiet sense node (R2 from RSN), the buffers' gate
*   RSN  the shunt's load side: the isolated p-wells' n-well, which follows the rail
.subckt agrix_ea VCC VSS X1 X2 D1 D2 MID G VCAS VCP NB2 NBC B RSN
* dnwell: an n-well's junction to the p-substrate, per um2 and um of edge, with the
* figures of the kit's ddnwpsub (diodes.lib; doc/wells.md), less its recombination
* term (isr, nr), on which ngspice's transient operating point stalled (doc/failures.md
* F16): reverse leakage reads low, the capacitance is the kit's. Local to this block.
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)
* dpwell: an isolated p-well's junction to its n-well, per um2 and um of edge, with
* the figures of the kit's dpwdnw (its capacitance, forward law and series
* resistance, 0.5 MOhm um2, 4.2 kOhm here; its reverse-leakage fits and knee left
* out). Without rs, 2 of 30 mismatch samples' operating points stalled on XC (F16),
* which the reverse-biased junction alone ties to nothing at t = 0. fc = 0.3: its
* capacitance is taken linear from 0.3 x vj forward; at the default 0.5, ngspice's
* steps stalled as Cc lifted XC 0.28 V over its n-well in an overdrive's recovery
* (fast_hot, VCC 3.0 V, rail 2.5 V; doc/failures.md F16).
.model dpwell d (level=1 fc=0.3 rs=5e5 is=1.5e-19 jsw=1.113e-19 n=1.02 cj=9.672e-16 mj=0.3436 vj=0.7312 cjsw=4.36e-16 mjsw=0.3234 php=0.7036 xti=1.9 tnom=27)

* Pair cascodes: weak inversion at 2 uA (W/L 20) for a small VGS; VCAS sets the
* pair's VDS at about 0.25 V.
XMN1c D1 VCAS X1 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMN2c D2 VCAS X2 VSS sg13_hv_nmos w=20u l=1u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Loads: 3 uA each (the pair's 2 uA and a buffer's 1 uA), W/L 4 in moderate
* inversion (VSG about 0.85 V, gm about 25 uS, 0.4 x the pair's gm); W L = 144 um2
* gives sigma(VT) 0.37 mV, 0.15 mV input-referred.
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

* Sink: MN4 = 6 mirror units of the bias (1 uA each, L = 8 um), cascode MN4c:
* twice a load's 3 uA, as MP3 carries.
XMN4c G NBC S4 VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMN4a S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4b S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4c2 S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4d S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4e S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4f S4 NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Miller compensation, indirect, into a buffer that follows the rail: Cc = 1.6 pF
* puts the loop's unity gain at 50 mV near 0.9 MHz (tt), with the follower
* degenerated by Rd in agrix_fb. Rz (1 kOhm, short: the phase margin is 80 deg or
* more) keeps G tied to XC up to 10 MHz, where the loop has no gain left.
XCc G GZ cap_cmim w=33u l=33u m=1
XRz GZ XC VSS rppd w=1u l=3.8u b=0 m=1
* MNCB: common gate, gate B, source XC, body XC, drain D2. W/L 2 at 1 uA: a VGS
* high enough that D2 keeps MNCB saturated down to the headroom lockout (W/L 20
* let OUT overshoot 162 mV in a VCC dip at rail 2.5 V, tt; W/L 2: 43 mV). With
* its body on the substrate it followed the rail at only 0.85 (body effect) and the
* rail reached OUT 20 dB below at 100 kHz (doc/failures.md F14): hence the isolated
* p-well. XC sits a VGS below the rail, D2 a load's VSG below VCC.
XMNCB D2 B XC XC sg13_hv_nmos w=2u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Damping of the inner loop G - Cc - XC - MNCB - D2 - MP3 - G: its two poles sit
* near 7 MHz, and D2 and G rang at 60 % after a rail step (cmstep). 20 kOhm + 2 pF
* from D2 to VCC (MP3's source, which D2 follows) make D2 resistive there: 0.3 %.
* No twin on D1: one there put VCC's ripple on OUT 20 dB higher (doc/failures.md F16).
XRdd2 D2 DD2 VSS rppd w=1u l=77u b=0 m=1
XCdd2 DD2 VCC cap_cmim w=36.5u l=36.5u m=1
* MNCB1: its twin into D1, so both loads carry the same 1 uA; no capacitor on XC1.
XMNCB1 D1 B XC1 XC1 sg13_hv_nmos w=2u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The buffers' sinks, one bias unit each (1 uA, the unit's own geometry, as MN4's:
* a 4/16 device of the same W/L carried about 1 % more and cost -0.3 mV of
* systematic offset at fast_hot); their mismatch lands in D1 and D2 like the pair's.
* Cascoded like MN4 and the tail (MNBSc, MNBTc, gate NBC), so all their units sit
* at one VDS: uncascoded at XC (about 1 V) they carried about 1 % more than MN4's
* units and the systematic offset was -0.13 mV at tt, -0.33 mV at fast_hot (F14).
XMNBSc XC NBC XCS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNBS XCS NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNBTc XC1 NBC XCT VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMNBT XCT NB2 VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The isolated p-wells (14 x 12 um each, as the kit's isolbox), their n-well NW on
* RSN: both junctions follow the rail, so no current of their capacitance reaches XC.
* Each is two plain junction diodes: p-well to n-well (dpwell, 11.9 x 9.9 um inside
* the n-well's edge) and n-well to substrate (dnwell, 14 x 12 um). The kit's isolbox
* element stalled ngspice's transients in its inner diode (doc/failures.md F16).
DPW2 XC NW dpwell area=117.81 pj=40.6
DNW2 VSS NW dnwell area=168 pj=52
DPW1 XC1 NW dpwell area=117.81 pj=40.6
DNW1 VSS NW dnwell area=168 pj=52
* RNW: the n-wells' tie to RSN, 1 kOhm (of the order of the well's own resistance to
* its tap). Tied straight to RSN, the wells' 0.34 pF rang with the pin's 1 nH at some
* GHz as a transient operating point switched the sources on, and the run stalled
* (F16); 1 kOhm damps that, and NW still follows RSN to 0.3 ns.
XRNW RSN NW VSS rppd w=1u l=3.8u b=0 m=1
.ends agrix_ea
