core_ratio: ROUT / R1 of agrix_core alone at one tap of R1, each unit as in the amplifier
* gain (25, 50 or 100) selects R1's tap: TA1 (Ru), TA2 (Ru/2) or TA4 (Ru/4).
* R1 is driven as in use with the I_S of 30 mV sense at gain 25: RSP at the rail
* {vcm}, the selected tap 0.03 x 25 / gain below it, the other two taps left open
* (no element on them), so I_S flows from RSP to the selected tap only.
* ROUT carries the matching output: OUT at 25 x 30 mV = 0.75 V, so every ROUT unit
* has 30 mV across it. R2 (RSN to TB4, TB2, TB1) sits at the rail with its taps
* open; the pair's gates A and B sit at the selected tap's voltage, as in the
* amplifier; the pair gets its 4 uA tail sink and its drains at VCC;
* D1 and D2 (R3, R4) sit at VCC - 0.8 V.
* R_1 = (0.03 x 25 / gain) / I(RSP), R_OUT = 0.75 V / I(OUT): each source feeds one
* resistor path only.
* Prints r1_ohm (R1 at the selected tap), rout_ohm, and ratio_err_pct =
* |(R_OUT / R_1) / gain - 1| x 100 (a magnitude) with its sign in ratio_err_signed_pct.
.param gain=25
.param vs={0.03*25/gain}
.csparam gain_v={gain}
.csparam vs_v={vs}
Vrsp RSP 0 {vcm}
.if (gain == 100)
Vtap TA4 0 {vcm-vs}
.elseif (gain == 50)
Vtap TA2 0 {vcm-vs}
.else
Vtap TA1 0 {vcm-vs}
.endif
Vrsn RSN 0 {vcm}
Va A 0 {vcm-vs}
Vb B 0 {vcm-vs}
Vout OUT 0 0.75
Vx1 X1 0 {vdd}
Vx2 X2 0 {vdd}
Itail TAIL 0 4u
Vd1 D1 0 {vdd-0.8}
Vd2 D2 0 {vdd-0.8}
xdut RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B TAIL X1 X2 D1 D2 MID OUT 0 agrix_core
.control
op
let r1_ohm = vs_v / (-i(vrsp))
let rout_ohm = 0.75 / (-i(vout))
let ratio_signed = 100*((rout_ohm/r1_ohm)/gain_v - 1)
let ratio_abs = abs(ratio_signed)
echo "r1_ohm = $&r1_ohm"
echo "rout_ohm = $&rout_ohm"
echo "ratio_err_signed_pct = $&ratio_signed"
echo "ratio_err_pct = $&ratio_abs"
.endc
.end
