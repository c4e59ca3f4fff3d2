cmrr: input-referred DC error at 30 mV sense, at one rail, through the fixture
* I_LOAD holds 3 A (30 mV across the 10 mOhm shunt). The rail is the deck's own
* parameter rail, {vcm} by default; the rail source is rail + 10 mOhm x 3 A, so
* the shunt's supply side sits at the rail. One rail a run: bench/seeded.py runs
* the deck at the run's rail {vcm}, then at 1.6 and 2.5 V, each from an operating
* point that Newton finds from node sets (pass 1, a transient operating point,
* gives them; its doc says why).
* At the operating point the input-referred error is Vout / 25 - Vsense, Vsense
* being the shunt's own voltage v(xfix.rtop) - v(load). Prints cmrr_point_rail_v
* (the rail) and cmrr_point_err_uv (that error in uV); bench/meas/cmrr.py reads
* the three points and prints cmrr_db = 20 log10(0.9 V / (max error - min error)),
* cmrr_err_uv_span (that span in uV) and the error at each rail in uV
* (cmrr_err_vcm_uv, cmrr_err_1v6_uv, cmrr_err_2v5_uv).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param rail={vcm}
.csparam rail_v={rail}
Vrail RAIL 0 {rail+0.03}
Iload LOAD 0 3
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set numdgt=10
op
let cmrr_point_rail_v = rail_v
let cmrr_point_err_uv = 1e6*(v(out)/25 - (v(xfix.rtop) - v(load)))
print cmrr_point_rail_v cmrr_point_err_uv
.endc
.end
