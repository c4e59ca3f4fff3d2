ea_offset: the drawn error amplifier's input offset, with the core's pair and the bias
* agrix_ea (its extraction, in signoff/ea.toml) between the schematics of agrix_core
* (the input pair, R3 / R4 and the strings) and agrix_bias, as in the amplifier at
* 30 mV sense: RSN and RSP at the rail {vcm}, B at the rail less 30 mV (R2 carries
* gate current only), IBIAS 1 uA from VCC, ZA high (the soft start done), the
* isolated p-wells' junctions (the kit's isolbox) on XC, XC1 and NW as in
* ip/agrix.spice. The loop is closed by an ideal servo instead of MP0 and R1:
* V(A) - V(B) = 1e-3 x (V(G) - GT), GT = {vcm} - 1 V (G's working point); A above B
* turns G down, so the servo holds G near GT and A - B is the input that the
* amplifier needs there: its offset, systematic and from the drawing (one operating
* point, Newton from zero).
* Prints vos_ea_mv (V(A) - V(B), mV), vos_ea_abs_mv (its magnitude) and g_v.
.include $ROOT/ip/agrix_core.spice
.include $ROOT/ip/agrix_bias.spice
Vcc VCC 0 {vdd}
Ibias VCC IBIAS 1u
Vrsp RSP 0 {vcm}
Vrsn RSN 0 {vcm}
Vb B 0 {vcm-0.03}
Vout OUT 0 0
Vgt GT 0 {vcm-1}
Ea A B G GT 1e-3
xcore RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B TAIL X1 X2 D1 D2 MID OUT 0 agrix_core
xbias VCC 0 IBIAS TAIL NBC VCAS VCP VCC agrix_bias
xea VCC 0 X1 X2 D1 D2 MID G VCAS VCP IBIAS NBC B RSN XC XC XC1 NW agrix_ea
xwj XC NW 0 isolbox w=14u l=12u
xwj1 XC1 NW 0 isolbox w=14u l=12u
.control
op
let vos = 1000*(v(a) - v(b))
let vabs = abs(vos)
let gv = v(g)
echo "vos_ea_mv = $&vos"
echo "vos_ea_abs_mv = $&vabs"
echo "g_v = $&gv"
.endc
.end
