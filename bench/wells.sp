wells: the n-well junctions that the schematics add, alone: capacitance and leakage
* Each well element of ip/ (an isolbox with its p-well tied to its n-well, which
* leaves the kit's n-well-to-substrate junction, ddnwpsub in diodes.lib) biased
* on its own at the voltage it sits at in operation: A (the wells of MP0, MPR,
* MPOFF and MPSS) at the rail {vcm}, B's twin the same, the current limit's wells
* (OS, LSS, T), MP3c's (S3), MPC2's (N1) and the power-good's (VD1, HY) at
* {vdd} - 1 V, as a bound (they sit between 0.5 and 2.6 V).
* Prints, at the corner's temperature: cw_a_ff (the well on A at the rail, 1 MHz),
* ileak_a_pa (its leakage) and ileak_all_pa (every well together, the A and B
* wells at the rail and the others at vdd - 1 V).
Va A 0 dc {vcm} ac 1
XWA A A 0 isolbox l=12.9u w=27.1u
Vb B 0 dc {vcm}
XWB B B 0 isolbox l=12.9u w=27.1u
Vo W 0 dc {vdd-1}
XWOS W W 0 isolbox l=6.1u w=11.2u
XWLSS W W 0 isolbox l=6.1u w=11.2u
XWT W W 0 isolbox l=15.2u w=19.2u
XWS3 W W 0 isolbox l=5.1u w=7.2u
XWN1 W W 0 isolbox l=4.2u w=5.1u
XWVD1 W W 0 isolbox l=4.2u w=8.1u
XWHY W W 0 isolbox l=4.2u w=14.1u
.control
op
let ia = -i(va)
let iall = -i(va) - i(vb) - i(vo)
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
