cmrr: input-referred DC common-mode rejection at 30 mV sense, rail 1.6 to 2.5 V
* I_LOAD holds 3 A (30 mV across the 10 mOhm shunt). The rail is the deck's own
* parameter rail, {vcm} by default; the rail source is rail + 10 mOhm x 3 A, so
* the shunt's supply side sits at the rail. Operating points at rail {vcm}, 1.6
* and 2.5 V (alterparam and reset). At each, the input-referred error is
* Vout / 25 - Vsense, Vsense being the shunt's own voltage v(xfix.rtop) - v(load).
* Prints cmrr_db = 20 log10(0.9 V / (max error - min error)) over the three
* points, cmrr_err_uv_span (that span in uV) and the error at each rail in uV
* (cmrr_err_vcm_uv, cmrr_err_1v6_uv, cmrr_err_2v5_uv).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param iload=3 rail={vcm}
Vrail RAIL 0 {rail+0.01*iload}
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xdut VCC 0 RSP RSN OUT IBIAS agrix
* Each point is solved twice, as in bench/dc.sp (doc/failures.md F8).
.control
let errv = vector(3)
op
op
let errv[0] = v(out)/25 - (v(xfix.rtop) - v(load))
alterparam rail = 1.6
reset
op
op
let errv[1] = v(out)/25 - (v(xfix.rtop) - v(load))
alterparam rail = 2.5
reset
op
op
let errv[2] = v(out)/25 - (v(xfix.rtop) - v(load))
let span = vecmax(errv) - vecmin(errv)
let cmrr_db = 20*log10(0.9/span)
let span_uv = 1e6*span
let e0 = 1e6*errv[0]
let e1 = 1e6*errv[1]
let e2 = 1e6*errv[2]
echo "cmrr_db = $&cmrr_db"
echo "cmrr_err_uv_span = $&span_uv"
echo "cmrr_err_vcm_uv = $&e0"
echo "cmrr_err_1v6_uv = $&e1"
echo "cmrr_err_2v5_uv = $&e2"
.endc
.end
