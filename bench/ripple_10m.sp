ripple_10m: a 10 MHz, 50 mV ripple on VCC at 50 mV sense, through the fixture
* As bench/ripple.sp at 10 MHz. I_LOAD holds 5 A (50 mV across the 10 mOhm
* shunt); the rail source is vcm + 10 mOhm x 5 A, so the shunt's supply side sits
* at the rail {vcm}. The supply source Vsup carries {vdd} plus a 50 mV, 10 MHz
* sine from t = 0; the fixture's 1 Ohm feeds VCC.
* The transient starts from the operating point (the sine at zero phase there);
* the first 50 periods (5 us, five times the loop's 1 us settling) let the loop
* settle on the sine's start, periods 50 to 70 are measured. The time step is
* capped at 0.5 ns (200 points a period).
* Writes ripple.dat: time, v(vcc) (VCC at the DUT's pin), v(out),
* v(xdut.xtop.xfb.gm) (MP0's gate) and v(xdut.xtop.af) (MP0's source);
* bench/meas/ripple.py (10e6 50 70) prints rejection_db (VCC's tone against all
* that moves at OUT), rejection_fund_db and vcc_to_ga_db.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=5 fr=10meg ar=50m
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
tran 0.5n 7u 0 0.5n
wrdata ripple.dat v(vcc) v(out) v(xdut.xtop.xfb.gm) v(xdut.xtop.af)
.endc
.end
