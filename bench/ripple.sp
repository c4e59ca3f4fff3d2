ripple: a 1 MHz, 50 mV ripple on VCC at 50 mV sense, through the fixture
* I_LOAD holds 5 A (50 mV across the 10 mOhm shunt, where MP0's gm and so the
* path from VCC to OUT are largest); the rail source is vcm + 10 mOhm x 5 A, so
* the shunt's supply side sits at the rail {vcm}. The supply source Vsup carries
* {vdd} plus a 50 mV, 1 MHz sine from t = 0; the fixture's 1 Ohm feeds VCC.
* The transient starts from the operating point (the sine is at zero phase
* there); periods 10 to 20 are measured, long after the loop has settled on the
* sine's start. The time step is capped at 5 ns (200 points a period).
* Writes ripple.dat: time, v(vcc) (VCC at the DUT's pin), v(out),
* v(xdut.xtop.xfb.gm) (MP0's gate) and v(xdut.xtop.af) (MP0's source);
* bench/meas/ripple.py prints rejection_db (VCC's tone fitted at 1 MHz against
* all that moves at OUT, every harmonic included), rejection_fund_db (OUT's
* fundamental alone) and vcc_to_ga_db.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=5 fr=1meg ar=50m
Vrail RAIL 0 {vcm+0.01*iload*25/gain}
Iload LOAD 0 {iload*25/gain}
Vsup VSUP 0 SIN({vdd} {ar} {fr} 0 0 0)
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(vcc) v(out) v(xdut.xtop.xfb.gm) v(xdut.xtop.af)
tran 5n 20u 0 5n
wrdata ripple.dat v(vcc) v(out) v(xdut.xtop.xfb.gm) v(xdut.xtop.af)
.endc
.end
