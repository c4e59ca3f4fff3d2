iq: VCC quiescent current at 30 mV sense, from a transient, through the fixture
* I_LOAD holds 3 A (30 mV across the 10 mOhm shunt); the rail source is
* vcm + 10 mOhm x 3 A, so the shunt's supply side sits at the rail {vcm}.
* The current is taken from a 20 us transient that starts from the operating
* point, averaged over its last 5 us, so an operating point that did not
* converge (and became a transient one) still ends in the real idle state.
* It is the current out of the supply source Vsup: the amplifier, the 1 uA IBIAS
* source (fed from VCC) and the 100 MOhm across it. I_S comes from the rail.
* Prints ivcc_ua (positive, in uA); the measure also prints isup_avg (in A, as
* ngspice signs it: negative out of the source).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=3
Vrail RAIL 0 {vcm+0.01*iload*25/gain}
Iload LOAD 0 {iload*25/gain}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
save i(vsup)
tran 20n 20u 0 20n
meas tran isup_avg avg i(vsup) from=15u to=20u
let ivcc_ua = -1e6*isup_avg
echo "ivcc_ua = $&ivcc_ua"
.endc
.end
