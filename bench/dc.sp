dc: transfer at 10, 20, 60, 90 and 100 % of full scale, through the fixture
* Full scale is 50 mV at {gain} = 25 (the points 5, 10, 30, 45 and 50 mV), 25 mV at
* 50 and 12.5 mV at 100: I_LOAD is the gain-25 point's current times 25 / gain, so
* OUT sits at the same 0.125 to 1.25 V at every gain.
* Vsense is the shunt's own voltage. The rail source is set to vcm + 10 mOhm x I_LOAD,
* so the shunt's supply side sits at the rail {vcm} at every point. The bias source
* is {ibias} (1 uA; the bias-range rows run it at 0.7 and 1.3 uA).
* Prints err_mv (worst |Vout - gain x Vsense|), gain_error_pct (|slope / gain - 1|
* between 20 and 90 % of full scale, a magnitude) with its sign in
* gain_error_signed_pct, vos_mv (input offset from the same two points) and
* vos_abs_mv, and vout at each point (named by the gain-25 point's mV).
* One run: a power-up from zero ('uic': every node and state at 0 V at its start)
* with the first point's load, then the points one after another, I_LOAD and the
* rail source stepping together (100 ns edges) at 120, 160, 200 and 240 us. Each
* point is read as OUT's and Vsense's mean over the last 20 us of its segment
* (100-120, 140-160, ... 260-280 us), where OUT must be still within 10 uV, or no
* figure is printed. 'optran 1 0 0 0 1u 0' lets 'uic' skip the operating point:
* ngspice's transient operating point starts from junction guesses and stalls on
* the modes' switches (doc/failures.md F17), while a transient from zero runs
* through. Its first step is 1 ns (the print step 10 ns sets it): from 5 ns (a
* 0.5 us print step) the first time point failed to converge in 3 of 24 runs at tt.
* VCC rises from 0 V over the first 1 us (Vsup's ramp), the rail and the bias already
* up: with VCC stepped to 3.0 V at time 0 the first time point stalled (timestep too
* small at 12.5 ps) in every sample at sf, 0 C, VCC 3.0 V and at tt, VCC 3.0 V; over
* 10 us, 6 of 90 samples stalled mid-ramp in the n-well diode DNW2 (doc/failures.md
* F21b); the points are read from 100 us on.
* With the drawn agrix_ea's extraction the same step stopped the first time point at
* every run of rail 1.6 V, VCC 3.3 V at tt (doc/failures.md F25).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param ibias=1u
* the points' I_LOAD at gain 25 (A), each scaled by 25 / gain
.param i1=0.5 i2=1.0 i3=3.0 i4=4.5 i5=5.0
Vrail RAIL 0 PWL(0 {vcm+0.01*i1*25/gain} 120u {vcm+0.01*i1*25/gain} 120.1u {vcm+0.01*i2*25/gain}
+ 160u {vcm+0.01*i2*25/gain} 160.1u {vcm+0.01*i3*25/gain} 200u {vcm+0.01*i3*25/gain} 200.1u {vcm+0.01*i4*25/gain}
+ 240u {vcm+0.01*i4*25/gain} 240.1u {vcm+0.01*i5*25/gain})
Iload LOAD 0 PWL(0 {i1*25/gain} 120u {i1*25/gain} 120.1u {i2*25/gain} 160u {i2*25/gain} 160.1u {i3*25/gain}
+ 200u {i3*25/gain} 200.1u {i4*25/gain} 240u {i4*25/gain} 240.1u {i5*25/gain})
Vsup VSUP 0 PWL(0 0 1u {vdd})
Ibias VCC IBIAS {ibias}
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.csparam gain={gain}
.control
save v(out) v(xfix.rtop) v(load)
optran 1 0 0 0 1u 0
tran 10n 280u 0 0.5u uic
let vsense = v(xfix.rtop) - v(load)
let vsv = vector(5)
let vov = vector(5)
let dmax = 0
foreach j 0 1 2 3 4
  let te = 120e-6 + 40e-6*$j
  let w = (time ge te - 20e-6) * (time le te)
  let vov[$j] = mean(w*v(out))/mean(w)
  let vsv[$j] = mean(w*vsense)/mean(w)
  let hi = vecmax(w*v(out) - (1 - w)*10)
  let lo = -vecmax(-w*v(out) - (1 - w)*10)
  if hi - lo > dmax
    let dmax = hi - lo
  end
end
let errv = abs(vov - gain*vsv)
let err_mv = 1000*vecmax(errv)
let slope = (vov[3] - vov[1]) / (vsv[3] - vsv[1])
let ge_signed = 100*(slope/gain - 1)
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
