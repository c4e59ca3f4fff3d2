dc: transfer at 5, 10, 30, 45 and 50 mV sense, through the fixture
* Vsense is the shunt's own voltage. The rail source is set to vcm + 10 mOhm x I_LOAD,
* so the shunt's supply side sits at the rail {vcm} at every point. The bias source
* is {ibias} (1 uA; the bias-range rows run it at 0.7 and 1.3 uA).
* Prints err_mv (worst |Vout - 25 Vsense|), gain_error_pct (|slope - 25| / 25 from
* 10 to 45 mV, a magnitude) with its sign in gain_error_signed_pct, vos_mv (input
* offset from the same two points) and vos_abs_mv, and vout at each point.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param iload=0.5 ibias=1u
Vrail RAIL 0 {vcm+0.01*iload}
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS {ibias}
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xdut VCC 0 RSP RSN OUT IBIAS agrix
* Each point is solved twice. Where Newton from zero fails, ngspice falls back to a
* short transient that can leave the soft start half charged (OUT near 0 V); the
* second op starts Newton from there and reaches the one DC state, while after a
* good first op it changes nothing (doc/failures.md F8).
.control
let vsv = vector(5)
let vov = vector(5)
let k = 0
foreach il 0.5 1.0 3.0 4.5 5.0
  alterparam iload = $il
  reset
  op
  op
  let vsv[k] = v(xfix.rtop) - v(load)
  let vov[k] = v(out)
  let k = k + 1
end
let errv = abs(vov - 25*vsv)
let err_mv = 1000*vecmax(errv)
let slope = (vov[3] - vov[1]) / (vsv[3] - vsv[1])
let ge_signed = 100*(slope/25 - 1)
let ge_abs = abs(ge_signed)
let vos = 1000*(vov[1]/slope - vsv[1])
let vos_abs = abs(vos)
let v5 = vov[0]
let v10 = vov[1]
let v30 = vov[2]
let v45 = vov[3]
let v50 = vov[4]
echo "err_mv = $&err_mv"
echo "gain_error_pct = $&ge_abs"
echo "gain_error_signed_pct = $&ge_signed"
echo "vos_mv = $&vos"
echo "vos_abs_mv = $&vos_abs"
echo "vout_5mv_v = $&v5"
echo "vout_10mv_v = $&v10"
echo "vout_30mv_v = $&v30"
echo "vout_45mv_v = $&v45"
echo "vout_50mv_v = $&v50"
.endc
.end
