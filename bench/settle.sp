settle: a 10 to 40 mV sense step and back, through I_LOAD, through the fixture
* I_LOAD holds 1 A (10 mV across the 10 mOhm shunt), steps to 4 A (40 mV) at
* 10 us and back to 1 A at 40 us, each with a 100 ns edge: MP0 turns up, then
* down. The rail source is set to vcm + 10 mOhm x 1 A, so the shunt's supply side
* sits at the rail {vcm} at 10 mV and dips by the source's own drop (30 mV x
* 10 mOhm / 10 mOhm) at 40 mV, as on the board.
* The transient starts from the operating point; 10 us of flat run before the
* first edge show that it is settled. Each edge is followed for 30 us, the last
* 5 us of which give OUT's final value. The time step is capped at 10 ns (100
* points a microsecond), so the result does not hang on ngspice's own step choice:
* a 5 ns cap gave the same settling times within 1 ns (tt, gains 25 and 100, rail
* 1.6 V) at twice the run time.
* Writes settle.dat: time, v(out) and vsense (the shunt's own voltage,
* v(xfix.rtop) - v(load)); bench/meas/settle.py finds the two edges in vsense and
* prints settle_us and settle_fall_us (from the start of each load edge until
* OUT last leaves +-1 % of the step around its final value), overshoot_pct and
* overshoot_fall_pct.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload0=1 iload1=4
Vrail RAIL 0 {vcm+0.01*iload0*25/gain}
Iload LOAD 0 PWL(0 {iload0*25/gain} 10u {iload0*25/gain} 10.1u {iload1*25/gain} 40u {iload1*25/gain} 40.1u {iload0*25/gain} 70u {iload0*25/gain})
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xfix.rtop) v(load)
tran 5n 70u 0 10n
let vsense = v(xfix.rtop) - v(load)
wrdata settle.dat v(out) vsense
.endc
.end
