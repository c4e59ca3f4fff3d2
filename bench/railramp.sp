railramp: the rail ramps 1.6 to 2.5 V and back at 30 mV sense, through the fixture
* I_LOAD holds 3 A (30 mV across the 10 mOhm shunt). The rail source moves the
* shunt's supply side between 1.6 and 2.5 V (the source is that plus its own
* 10 mOhm x 3 A), RSP and RSN with it through the Kelvin traces. One transient
* from the operating point at 1.6 V; after 10 us the rail ramps up and, after a
* 20 us hold, down again, first over 20 us, then over 1 us, then over 100 ns:
*     10 us  up 20 us, hold 20 us, down 20 us, hold 20 us     (10 to 90 us)
*     90 us  up 1 us, hold 20 us, down 1 us, hold 20 us       (90 to 132 us)
*    132 us  up 100 ns, hold 20 us, down 100 ns, hold 20 us   (132 to 172.2 us)
* Each hold is 20 times the loop's 1 us settling; the time step is capped at
* 5 ns (20 steps on a 100 ns edge).
* Writes railramp.dat: time, v(rail), v(out) and vsense (the shunt's own voltage,
* v(xfix.rtop) - v(load)); bench/meas/railramp.py finds the six ramps in v(rail)
* and prints ramp20_dev_mv, ramp1_dev_mv and ramp100n_dev_mv (the largest
* |OUT - 25 x Vsense| from the start of either ramp of that length to the start
* of the next ramp, OUT settled by then) and the same for each direction
* (ramp20_up_dev_mv, ramp20_down_dev_mv, ...).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=3 vlo={1.6+0.01*iload} vhi={2.5+0.01*iload}
Vrail RAIL 0 PWL(0 {vlo} 10u {vlo} 30u {vhi} 50u {vhi} 70u {vlo} 90u {vlo}
+ 91u {vhi} 111u {vhi} 112u {vlo} 132u {vlo}
+ 132.1u {vhi} 152.1u {vhi} 152.2u {vlo} 172.2u {vlo})
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(rail) v(out) v(xfix.rtop) v(load)
tran 5n 172.2u 0 5n
let vsense = v(xfix.rtop) - v(load)
wrdata railramp.dat v(rail) v(out) vsense
.endc
.end
