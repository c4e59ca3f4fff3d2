wells: the n-well junctions that the schematics add, alone: capacitance and leakage
* Each well element of ip/ (the junction diode dnwell, with the figures of the
* kit's n-well-to-substrate junction ddnwpsub in diodes.lib) biased on its own
* at the voltage it sits at in operation: A (the wells of MP0, MPR, MPOFF and
* MPSS) at the rail {vcm}, the current limit's wells (OS, LSS, T), MP3c's (S3), MPC2's (N1) and the power-good's (VD1, HY) at
* {vdd} - 1 V, as a bound (they sit between 0.5 and 2.6 V).
* Prints, at the corner's temperature: cw_a_ff (the well on A at the rail, 1 MHz),
* ileak_a_pa (its leakage) and ileak_all_pa (every well together, the A well at
* the rail and the others at vdd - 1 V).
.model dnwell d (level=1 is=4.05e-18 jsw=1.73e-17 isr=8.6e-17 nr=2 n=1.01 cj=7.01e-17 mj=0.387 vj=0.336 cjsw=4.71e-16 mjsw=0.284 php=0.637 xti=2.11 tnom=27)
Va A 0 dc {vcm} ac 1
DWA 0 A dnwell area=349.6 pj=80
Vo W 0 dc {vdd-1}
DWOS 0 W dnwell area=68.32 pj=34.6
DWLSS 0 W dnwell area=68.32 pj=34.6
DWT 0 W dnwell area=291.8 pj=68.8
DWS3 0 W dnwell area=36.72 pj=24.6
DWN1 0 W dnwell area=21.42 pj=18.6
DWVD1 0 W dnwell area=34.02 pj=24.6
DWHY 0 W dnwell area=59.22 pj=36.6
.control
op
let ia = -i(va)
let iall = -i(va) - i(vo)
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
