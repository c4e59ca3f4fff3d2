wake: from no load, a 0 to 40 mV and a 0 to 5 mV sense step, through the fixture
* I_LOAD holds 0 A (no current in the shunt), so the loop rests with MP0 off, and
* steps at 100 us with a 100 ns edge to 4 A (40 mV) in the first transient and to
* 0.5 A (5 mV) in the second. The rail source is {vcm}: the shunt's supply side
* sits at the rail before the step and dips by the source's own drop after it.
* Each transient starts from zero ('uic': every node and state at 0 V) and powers
* Agrix up at 0 A for 100 us, so it rests there before the step; no operating
* point is taken. Newton from node sets at that resting state (bench/seeded.py)
* failed in 2 of 6 runs at tt, rail 1.6 V: MP0 off and the EA at its rail leave
* nodes on leakage alone, as shut down (doc/failures.md F19). 'optran 1 0 0 0 1u
* 0' after each reset lets 'uic' skip the operating point. Each step is followed
* for 100 us (the 5 mV step wakes slowly), the last 5 us of which give OUT's final
* value. The time step is capped at 20 ns (5 steps on the edge, 50 a
* microsecond); the first is 1 ns (the print step 10 ns).
* Writes wake40.dat and wake5.dat: time, v(out) and vsense (the shunt's own
* voltage, v(xfix.rtop) - v(load)); bench/meas/wake.py prints wake_us (from the
* start of the 40 mV edge until OUT last leaves +-1 % of its step around its
* final value), wake_overshoot_pct and wake5_t90_us (from the start of the 5 mV
* edge until OUT first reaches 90 % of its step).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param istep=4
Vrail RAIL 0 {vcm}
Iload LOAD 0 PWL(0 0 100u 0 100.1u {istep} 200u {istep})
* VCC rises over 1 us (a step stalled the first time point with the drawn agrix_ea, F25)
Vsup VSUP 0 PWL(0 0 1u {vdd})
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xfix.rtop) v(load)
* each plot is destroyed before the next run, so a run that fails leaves no
* table of the other behind under its name
optran 1 0 0 0 1u 0
tran 10n 200u 0 20n uic
let vsense = v(xfix.rtop) - v(load)
wrdata wake40.dat v(out) vsense
destroy all
alterparam istep = 0.5
reset
optran 1 0 0 0 1u 0
tran 10n 200u 0 20n uic
let vsense = v(xfix.rtop) - v(load)
wrdata wake5.dat v(out) vsense
.endc
.end
