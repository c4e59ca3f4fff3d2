cmstep: a 0.9 V step of the rail at 30 mV sense; ringing of MID and D2
* The rail source steps from {vcm} to {vcm} + 0.9 V (the shunt's supply side,
* plus the 10 mOhm x I_LOAD that the source impedance drops) with a 100 ns edge
* at 2 us, I_LOAD holds 3 A (30 mV). The pair's TAIL, X1 and X2 follow the
* rail; MID and D2 must take the step without ringing: the averaging resistors
* and the load gates form a loop of their own, damped by Cb.
* The run writes cmstep.dat (time, v(rail), v(xdut.xtop.mid), v(xdut.xtop.d2));
* bench/meas/cmstep.py prints mid_ring_pct and d2_ring_pct (the overshoot of
* v - v_final beyond zero over its first swing after the edge), mid_settle_us and
* d2_settle_us (to stay within 1 mV of the final value).
* Fixed maximum time step of 5 ns: 20 steps on the edge and 40 a period of a
* 5 MHz ring; 10 us after the edge, far past the 1 us that MID and D2 take.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=3 tstep=2u tedge=100n
Vrail RAIL 0 PWL(0 {vcm+0.01*iload} {tstep} {vcm+0.01*iload} {tstep+tedge} {vcm+0.9+0.01*iload})
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(rail) v(xdut.xtop.mid) v(xdut.xtop.d2)
tran 5n 12u 0 5n
wrdata cmstep.dat v(rail) v(xdut.xtop.mid) v(xdut.xtop.d2)
.endc
.end
