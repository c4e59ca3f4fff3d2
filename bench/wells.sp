wells: the well junctions that the schematics add, alone: capacitance and leakage
* Each well element of ip/ biased on its own at the voltage it sits at in
* operation: A (the n-well of MP0, MPR, MPOFF and MPSS) at the rail {vcm}; the
* n-wells of the compensation buffers' isolated p-wells on RSN, also at the rail,
* with their p-wells (XC, XC1) a VGS (0.7 V) below it; the current limit's wells
* (OS, LSS, T) and the power-good's (VD1, HY) at {vdd} - 1 V, as a bound (they sit
* between 0.5 and 2.6 V).
* The n-well junctions carry the kit's full figures (ddnwpsub in diodes.lib),
* the recombination term isr included, which the circuit's own diodes leave out
* (doc/wells.md): the leakage printed here is the kit's, the higher.
* Prints, at the corner's temperature: cw_a_ff (the well on A at the rail, 1 MHz),
* ileak_a_pa (its leakage) and ileak_all_pa (every well together).
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 isr=8.6e-17 nr=2 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)
.model dpwell d (level=1 rs=5e5 is=1.5e-19 jsw=1.113e-19 n=1.02 cj=9.672e-16 mj=0.3436 vj=0.7312 cjsw=4.36e-16 mjsw=0.3234 php=0.7036 xti=1.9 tnom=27)
Va A 0 dc {vcm} ac 1
DWA 0 A dnwell area=349.6 pj=80
Vr R 0 dc {vcm}
DNW2 0 R dnwell area=168 pj=52
DNW1 0 R dnwell area=168 pj=52
Vx X 0 dc {vcm-0.7}
DPW2 X R dpwell area=117.81 pj=40.6
DPW1 X R dpwell area=117.81 pj=40.6
Vo W 0 dc {vdd-1}
DWOS 0 W dnwell area=68.32 pj=34.6
DWLSS 0 W dnwell area=68.32 pj=34.6
DWT 0 W dnwell area=291.8 pj=68.8
DWVD1 0 W dnwell area=34.02 pj=24.6
DWHY 0 W dnwell area=59.22 pj=36.6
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
