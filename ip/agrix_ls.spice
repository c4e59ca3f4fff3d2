* agrix_ls: a level shifter from the logic's VDD (1.08 to 1.32 V) to VCC (3.0 to
* 3.6 V), one for each of the tap selects SEL25, SEL50, SEL100.
* IN high: MN1 pulls about 1 uA through the PMOS diode MP1, which MP2 mirrors into
* LH (high); IN low: the inverter on VDD turns MN2 on, which
* holds LH at 0 V, and MP1 and MP2 carry nothing. No latch: each state has one
* solution, and only the selected tap's shifter draws its 1 uA from VCC.
* The edges are unequal on purpose: LH falls through MN2 in a few ns (the sense
* switches open at once) and rises through MP2's 1 uA in some tens of ns (they
* close slowly), so the logic's break before make (BBM_CLKS = 2 clocks, 40 ns at
* 50 MHz) only grows on its way to the sense switches.
* Shut down (agrix_en's RUN low, also with VDD absent) MNG opens both NMOS branches
* and MPH holds LH at VCC: the shifter draws nothing from VCC, and every tap's
* switches are closed. No current flows in R1 or R2 then (MP0 is off), so the taps,
* A and AF all sit at RSP (B and BF at RSN): no node of the string floats.
* Two outputs to the switches: NG for the tap's sense switches, NGF for its force
* switches. NGF closes its switches as fast as NG but opens them slowly (a starved
* pull-up, some 0.2 us), so on a gain change the new tap's force switches close
* before the old tap's open and I_S never stops; the sense switches keep the logic's
* break before make. With the force path open through the break, I_S stopped, and
* OUT sagged on ROUT (Cout + the ADC's 2 pF, 625 ns) by 3.3 to 5.6 % of full scale
* on a gain increase (gain_change_glitch, limit 1 %; doc/failures.md F20): within
* 1 % the force path may stop for some 15 ns at most, less than one clock.
* While both taps' force switches are closed, the sense tap still reads the drop
* of all of I_S above it on a gain increase (the new tap is the upper one), and a
* drop between the two gains on a decrease, until the old switch opens.
* Ports: VCC VSS VDD IN RUN NG NGF LH
*   IN  the select at VDD levels;  RUN  agrix_en's run signal, VCC or 0 V
*   NG  the sense switches' gate: 0 V while IN is high, or while shut down
*   NGF the force switches' gate: as NG, but its rise (opening) slow
*   LH  NG's complement (agrix_gsel's dummies)
.subckt agrix_ls VCC VSS VDD IN RUN NG NGF LH
* VDD inverter: INB = not IN, thick-oxide devices like the rest of the IP (W/L 2
* and 8: at VDD 1.08 V, ss, 0 C, still some uA into MN2's small gate, tens of ns).
* The kit's low-voltage devices, tried first, put the transient operating point of
* some benches into ngspice's 'timestep too small' (doc/failures.md F17).
XMNI INB IN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPI INB IN VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MN1: W/L 4, about 20 uA at a gate of 1.08 V (ss, 0 C): the diode MP1, not MN1,
* sets the branch's current at every corner.
XMN1 LB IN LG VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNG: W/L 8, the common foot of MN1 and MN2, gate RUN (VCC while running: a few mV
* at 1 uA, and LH falls through it and MN2 in a few ns as before); open while
* shut down.
XMNG LG RUN VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MP1, MP2: W/L 0.5/20, about 1 uA with MP1's drain near 0 V (VSG up to VCC): LH
* (the inverter's and two dummies' gates, about 15 fF) rises within some tens of
* ns, so the sense switches stay open through the logic's break and little more.
XMP1 LB LB VCC VCC sg13_hv_pmos w=0.5u l=20u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 LH LB VCC VCC sg13_hv_pmos w=0.5u l=20u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MN2: W/L 4, holds LH at 0 V against nothing while IN is low.
XMN2 LH INB LG VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MPH: W/L 2, gate RUN: LH at VCC while shut down, against nothing (MNG is open).
XMPH LH RUN VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Output inverter on VCC: NG = not LH, W/L 4 and 2 to drive the switches' gates
* (about 0.1 pF) in a few ns.
XMPO NG LH VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO NG LH VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Force gate inverter: MNOF as MNO closes the force switches within a few ns; the
* pull-up MPOF feeds them through MPOS (W/L 0.5/100, gate on VSS: about 0.5 uA at
* tt), so NGF lifts the two W/L 40 force gates (about 60 fF) past the tap's level
* some 0.2 us after LH falls, several times the break (one or two clocks) plus LH's
* rise. MPOS sits on NGF's side of MPOF: on the other side its channel's charge,
* held at VCC, jumped onto NGF as MPOF closed (1.8 V at once, the force switch open
* at rail 1.6 V). MPOS's gate is on VSS, not on LH, so LH's load is MPOF's and
* MNOF's small gates.
XMPOF NFS LH VCC VCC sg13_hv_pmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPOS NGF VSS NFS VCC sg13_hv_pmos w=0.5u l=100u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNOF NGF LH VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends agrix_ls
