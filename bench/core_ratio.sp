core_ratio: ROUT / R1 of agrix_core alone, each unit at 30 mV as in the amplifier
* R1 is driven as in use at 30 mV sense: RSP at the rail {vcm}, A 30 mV below it.
* ROUT carries the matching output: OUT at 25 x 30 mV = 0.75 V, so every ROUT unit
* also has 30 mV across it. R2 (RSN to B) sits at the rail; the pair gets its 4 uA
* tail sink and its drains at VCC; D1 and D2 (R3, R4) sit at VCC - 0.8 V.
* R_1 = 30 mV / I(RSP), R_OUT = 0.75 V / I(OUT): each source feeds one resistor only.
* Prints r1_ohm, rout_ohm, and ratio_err_pct = |(R_OUT / R_1) / 25 - 1| x 100 (a
* magnitude) with its sign in ratio_err_signed_pct.
Vrsp RSP 0 {vcm}
Va A 0 {vcm-0.03}
Vrsn RSN 0 {vcm}
Vout OUT 0 0.75
Vx1 X1 0 {vdd}
Vx2 X2 0 {vdd}
Itail TAIL 0 4u
Vd1 D1 0 {vdd-0.8}
Vd2 D2 0 {vdd-0.8}
xdut RSP RSN A B TAIL X1 X2 D1 D2 MID OUT 0 agrix_core
.control
op
let r1_ohm = 0.03 / (-i(vrsp))
let rout_ohm = 0.75 / (-i(vout))
let ratio_signed = 100*((rout_ohm/r1_ohm)/25 - 1)
let ratio_abs = abs(ratio_signed)
echo "r1_ohm = $&r1_ohm"
echo "rout_ohm = $&rout_ohm"
echo "ratio_err_signed_pct = $&ratio_signed"
echo "ratio_err_pct = $&ratio_abs"
.endc
.end
