* agrix_bias: IBIAS (1 uA into the pin, from a source fed by VCC) sets every current.
* IBIAS is the diode's gate, one 1 uA NMOS unit (W/L 2/8, L >= 2 um); the top level
* takes the EA's sink bias (NB2) and the feedback block's bias (NBL) from that net.
* TAIL: 4 units and a quarter, through a cascode (gate NBC) so that the units sit at
* the same VDS as the EA's sink MN4; 0.25 uA of it returns through the VCAS diode,
* 4 uA feed the pair, matched to MN4's 4 units.
* VCAS: a diode stack riding on TAIL, so the pair's VDS holds at every rail.
* VCP: VCC minus a load replica minus an MP3c replica, so MP3's VSD = the loads' VSD.
* NBC: cascode bias of MN4c.
* ZA: agrix_pgood's soft-start hold, low while the EA's first stage is dead.
* Ports: VCC VSS IBIAS TAIL NBC VCAS VCP ZA
.subckt agrix_bias VCC VSS IBIAS TAIL NBC VCAS VCP ZA

* IBIAS diode: the unit for every NMOS mirror (W/L 2/8, about 0.9 V VGS at 1 uA).
XMNB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tail sink: 4 units for the pair and a quarter unit (same W, 4 x L) for the VCAS
* diode's 0.25 uA. The pair's current must equal MN4's (the EA's sink, 4 units) or
* MP3, a copy of the loads, drives G off balance: 1 % between them is about 0.08 mV
* of input offset. So the units see MN4's VDS through the cascode MNTC (gate NBC,
* like MN4c), not TAIL's, which moves with the rail; and the VCAS diode's current,
* which leaves the pair's share, is a quarter of what it was and matched by its own
* quarter unit. Before (5 units on TAIL, a 1 uA diode): systematic offset -0.21 mV
* at fast_hot, rail 2.5 V, and -0.46 mV with VCC at 3.0 V there, where MPVC ran out
* of headroom; after: +0.07 and +0.04 mV (schematic, doc/failures.md).
XMNT1 TLS IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNT2 TLS IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNT3 TLS IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNT4 TLS IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNT5 TLS IBIAS VSS VSS sg13_hv_nmos w=2u l=32u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNTC: W/L 8 at 4.25 uA (weak inversion, VGS about that of MN4c): TAIL keeps at
* least 0.3 V across it at slow_cold, rail 1.6 V.
XMNTC TAIL NBC TLS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PMOS reference: 1 uA into a PMOS diode (W/L 4/4).
XMNP0 PB IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB0 PB PB VCC VCC sg13_hv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VCAS: 0.25 uA from VCC (MPVC, a quarter of MPB0) into a narrow diode whose source
* is TAIL. Its VGS at W/L 1/16 exceeds the cascodes' (W/L 20 at 2 uA) by about
* 0.25 V: the pair's VDS. VCAS sits about 1.2 V above TAIL (body effect), so at
* VCC 3.0 V and rail 2.5 V MPVC has 0.15 to 0.2 V: what it loses there is a
* quarter of what a 1 uA source lost.
XMPVC VCAS PB VCC VCC sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNCD VCAS VCAS TAIL VSS sg13_hv_nmos w=0.5u l=8u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* VCAS rides on TAIL at 1 MHz too: the diode alone is about 0.5 MOhm, and the
* cascodes' gate-drain capacitance to D1/D2 (which follow VCC) put VCC ripple on
* it at -33 dB, which X2 carries through Cc to G. 3 pF (cap_cmim) holds it. Less
* is quicker at the wake, but 2.5 pF left a reversed sense drawing 2 to 3 uA out of
* RSP, and 1.5 to 2.5 pF let OUT overshoot at power-up (F30).
XCvc VCAS TAIL cap_cmim w=45u l=45u m=1
* VCAS boost: MPVC's 0.25 uA takes about 14 us to lift Cvc's 3 pF by 1.2 V after the
* bias comes up (at power-up and at each wake from EN), while the EA's first stage
* stays dead and the soft start waits (agrix_pgood's ZA low). MPVB, four MPVCs (1
* uA), adds its current through MPZB while ZA is low: VCAS charges about five times
* faster; ZA high (the loads carry their current) opens MPZB. Shut down, PB sits at
* VCC and MPVB carries nothing.
XMPVB VB PB VCC VCC sg13_hv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPZB VCAS ZA VB VCC sg13_hv_pmos w=1u l=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NBC: 1 uA into a long diode: VGS(MN4c) plus about 0.25 V for MN4.
XMPNC NBC PB VCC VCC sg13_hv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNC0 NBC NBC VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCP: a load replica at a third of its W/L (1 uA, the loads' current density at
* their 3 uA) and an MP3c replica at a sixth (1 uA against 6 uA), well on VCC
* like MP3c's, so both see the same body effect (a load's VSG).
XMPC1 N1 N1 VCC VCC sg13_hv_pmos w=8u l=6u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPC2 VCP VCP N1 VCC sg13_hv_pmos w=1u l=1.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNVP VCP IBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends agrix_bias
