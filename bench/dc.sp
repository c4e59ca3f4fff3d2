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
* Each point is a DC operating point continued by a 100 us transient with the
* sources held, and is read at the transient's end. Where Newton from zero fails,
* ngspice falls back to a short transient of its own that can leave the power-up
* sequence unfinished (soft start half charged, OUT near 0 V, doc/failures.md F8);
* the 100 us let it finish, as on the die, while after a good operating point the
* circuit stays where it is. OUT must be still over the last 20 us (within 10 uV),
* or no figure is printed.
.control
save v(out) v(xfix.rtop) v(load)
let vsv = vector(5)
let vov = vector(5)
let k = 0
let dmax = 0
foreach il 0.5 1.0 3.0 4.5 5.0
  alterparam iload = $il
  reset
  tran 0.5u 100u
  let nl = length(time) - 1
  let vsv[k] = v(xfix.rtop)[nl] - v(load)[nl]
  let vov[k] = v(out)[nl]
  let tail = time ge 80e-6
  let drift = vecmax(tail*abs(v(out) - vov[k]))
  if drift > dmax
    let dmax = drift
  end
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
let dmax_uv = 1e6*dmax
echo "dc: OUT moved at most $&dmax_uv uV over the last 20 us of the points"
if dmax < 1e-5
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
else
  echo "dc: OUT is not settled, no figures"
end
.endc
.end
