reverse: the shunt's current reversed, -5 and -50 mV sense, from power-up, through the fixture
* I_LOAD draws current out of the shunt's load side backwards: -0.5 A (-5 mV)
* in the first transient, -5 A (-50 mV) in the second, so RSN sits above RSP.
* The rail source is vcm + 10 mOhm x I_LOAD, so the shunt's supply side reaches
* the rail {vcm}. Power-up as on the board: the rail source, I_LOAD, VCC and the
* IBIAS source (fed by VCC) ramp together from 5 to 15 us; then 185 us of rest
* (the soft start ends within 30 us of the bias), of which the last 20 us are
* judged. The time step is capped at 20 ns. A transient, not an operating point:
* with the loop driven the wrong way the operating point may fail, and would
* then silently become a transient one.
* Writes reverse_5mv.dat and reverse_50mv.dat: time, v(out), gma (v(GM) - v(A)
* inside agrix_fb: MP0's gate over its source) and irsp (the current of the RSP
* trace's inductor, from the shunt into the RSP pin: negative when current flows
* out of the pin into the rail); bench/meas/reverse.py prints irsp_out_ua,
* gma_v and out_mv, the worst of the two sense points each.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param isense=-0.5 tr=10u ton=5u
Vrail RAIL 0 PWL(0 0 {ton} 0 {ton+tr} {vcm+0.01*isense})
Iload LOAD 0 PWL(0 0 {ton} 0 {ton+tr} {isense})
Vsup VSUP 0 PWL(0 0 {ton} 0 {ton+tr} {vdd})
Ibias VCC IBIAS PWL(0 0 {ton+tr/2} 0 {ton+tr} 1u)
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xtop.xfb.gm) v(xdut.xtop.af) i(l.xfix.ltp)
foreach mv 5 50
  destroy all
  let il = -$mv/10
  alterparam isense = $&il
  reset
  tran 20n 200u 0 20n
  let gma = v(xdut.xtop.xfb.gm) - v(xdut.xtop.af)
  let irsp = i(l.xfix.ltp)
  wrdata reverse_{$mv}mv.dat v(out) gma irsp
end
.endc
.end
