* agrix_ls: a level shifter from the logic's VDD (1.08 to 1.32 V) to VCC (3.0 to
* 3.6 V), one for each of the tap selects SEL25, SEL50, SEL100.
* An inverter on VDD (low-voltage devices) makes IN's complement; two thick-oxide
* NMOS pull one side of a cross-coupled PMOS pair low, which latches the other side
* at VCC; an inverter on VCC buffers it. No static current in either state, and the
* two edges are alike (a few ns), so the logic's break before make (one clock, 20 ns
* at 50 MHz) reaches the switches whole.
* With VDD absent IN and its complement both sit at 0 V and the latch holds what it
* had: the taps may then be in any state, and agrix_en holds Agrix shut down.
* Ports: VCC VSS VDD IN NG
*   IN  the select at VDD levels;  NG  the switches' gate, 0 V while IN is high
.subckt agrix_ls VCC VSS VDD IN NG
* VDD inverter: INB = not IN (W/L 1/0.13 and 2/0.13: a few ns into the pull-down's gate).
XMNI INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPI INB IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Pull-downs: W/L 4, about 20 uA at a gate of 1.08 V (ss, 0 C), many times what the
* latch's PMOS give, so the latch flips at the lowest VDD and slowest corner.
XMN1 LB IN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 LH INB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Latch: W/L 1/4, weak (a few uA at VSG 3.6 V, ff) so the pull-downs win.
XMP1 LB LH VCC VCC sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 LH LB VCC VCC sg13_hv_pmos w=1u l=4u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Output inverter on VCC: NG = not LH (LH high while IN is high), W/L 4 and 2 to
* drive the switches' gates (about 0.1 pF) in a few ns.
XMPO NG LH VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNO NG LH VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends agrix_ls
