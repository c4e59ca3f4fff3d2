ripple_sweep: a 50 mV ripple on VCC at 50 mV sense, its frequency a parameter, through the fixture
* The scheme of bench/ripple.sp (the 1 MHz row's deck) at any frequency, for the
* datasheet's curve from 100 kHz to 10 MHz (make ripple-sweep, bench/ripple_sweep.py;
* outside CI, no row). I_LOAD holds 5 A (50 mV across the 10 mOhm shunt); the rail
* source is vcm + 10 mOhm x 5 A, so the shunt's supply side sits at the rail {vcm}.
* The supply source Vsup carries {vdd} plus a 50 mV sine at {fr} from t = 0.
* Parameters: fr, the frequency in Hz; p1 and p2, the first and the last period of
* the measured stretch, counted from t = 0 (whole numbers, p1 after the loop has
* settled on the sine's start). The run ends at period p2. The defaults are the
* 1 MHz deck's. The time step is capped at 1 / (200 fr) and at 20 ns (the 100 kHz
* deck's step), so each of bench/ripple.sp, ripple_100k.sp and ripple_10m.sp is this
* deck at its own fr, p1, p2 (10 MHz: 0.5 ns).
* Writes ripple.dat as bench/ripple.sp does; the post script is
* bench/meas/ripple.py with fr, p1 and p2 as its arguments.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=5 ar=50m fr=1meg p1=10 p2=20
.csparam fr_hz={fr}
.csparam last_period={p2}
Vrail RAIL 0 {vcm+0.01*iload}
Iload LOAD 0 {iload}
Vsup VSUP 0 SIN({vdd} {ar} {fr} 0 0 0)
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(vcc) v(out) v(xdut.xtop.xfb.gm) v(xdut.xtop.af)
let tstep = 1/(200*fr_hz)
if tstep > 20n
  let tstep = 20n
end
let tstop = last_period/fr_hz
tran $&tstep $&tstop 0 $&tstep
wrdata ripple.dat v(vcc) v(out) v(xdut.xtop.xfb.gm) v(xdut.xtop.af)
.endc
.end
