wells: the well junctions that the schematics add, alone: capacitance and leakage
* Each well element of ip/ biased on its own at the voltage it sits at in
* operation: A (the n-well of MP0, MPR, MPOFF and MPSS) at the rail {vcm}; the
* n-wells of the compensation buffers' isolated p-wells on RSN, also at the rail,
* with their p-wells (XC, XC1) a VGS (0.7 V) below it; the current limit's wells
* (OS, LSS, T) and the power-good's (VD1, HY) at {vdd} - 1 V, as a bound (they sit
* between 0.5 and 2.6 V).
* The n-well junctions carry the kit's full figures (ddnwpsub in diodes.lib),
* the recombination term isr included, which the circuit's own diodes leave out
* (doc/wells.md): the leakage printed here is the kit's, the higher. The isolated
* p-wells are the kit's isolbox, as in ip/agrix.spice.
* Prints, at the corner's temperature: cw_a_ff (the well on A at the rail, 1 MHz),
* ileak_a_pa (its leakage) and ileak_all_pa (every well together).
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 isr=8.6e-17 nr=2 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)
Va A 0 dc {vcm} ac 1
DWA 0 A dnwell area=349.6 pj=80
Vr R 0 dc {vcm}
Vx X 0 dc {vcm-0.7}
Xwj X R 0 isolbox w=14u l=12u
Xwj1 X R 0 isolbox w=14u l=12u
Vo W 0 dc {vdd-1}
DWOS 0 W dnwell area=68.32 pj=34.6
DWLSS 0 W dnwell area=68.32 pj=34.6
DWT 0 W dnwell area=291.8 pj=68.8
DWVD1 0 W dnwell area=34.02 pj=24.6
DWHY 0 W dnwell area=80.22 pj=46.6
.control
op
let ia = -i(va)
let iall = -i(va) - i(vr) - i(vo)
let ileak_a_pa = 1e12*ia
let ileak_all_pa = 1e12*iall
echo "ileak_a_pa = $&ileak_a_pa"
echo "ileak_all_pa = $&ileak_all_pa"
ac lin 1 1meg 1meg
let cw = -imag(i(va))/(2*pi*1e6)
let cw_a_ff = 1e15*cw
echo "cw_a_ff = $&cw_a_ff"
.endc
.end
