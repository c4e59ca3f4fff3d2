overdrive: current limit and recovery after a 500 mV sense overdrive, through the fixture
* I_LOAD steps (100 ns edges) from 3 A (30 mV) to 50 A (500 mV across the 10 mOhm
* shunt) and back; the rail source follows as vcm + 10 mOhm x I_LOAD, so the shunt's
* supply side stays at the rail {vcm}. I_S is the current into RSP (through R1).
* Run 1, OUT held near VSS through 100 Ohm: overdrive from 5 us on; is_lim_ua is the
*   mean I_S over 30 to 40 us, is_lim_pp_ua its peak-to-peak there (a steady limit).
* Run 2, OUT on its normal load (fixture's 2 pF and ROUT): overdrive from 5 to 25 us,
*   release edge starting at 25 us; recover_us is the time from the start of the
*   release edge until OUT stays within 1 % of its final value (OUT at 65 us), and
*   is_max_ua is the peak I_S of the run. vout_final_v is OUT at 65 us and
*   final_err_mv its distance from 25 x Vsense there (a magnitude): recovery is
*   timed against OUT's own final value, so this holds that value to the gain.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param il0=3 il1=50 ton=5u toff=1 ted=100n rsh=100
Vrail RAIL 0 PWL(0 {vcm+0.01*il0} {ton} {vcm+0.01*il0} {ton+ted} {vcm+0.01*il1} {toff} {vcm+0.01*il1} {toff+ted} {vcm+0.01*il0})
Iload LOAD 0 PWL(0 {il0} {ton} {il0} {ton+ted} {il1} {toff} {il1} {toff+ted} {il0})
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
Rshort OUT 0 {rsh}
.control
save v(out) i(l.xfix.ltp) v(xfix.rtop) v(load)
* run 1: OUT to VSS through 100 Ohm, overdrive held
alterparam rsh = 100
alterparam toff = 1
reset
tran 10n 40u
meas tran is_lim_mean avg i(l.xfix.ltp) from=30u to=40u
meas tran is_lim_hi max i(l.xfix.ltp) from=30u to=40u
meas tran is_lim_lo min i(l.xfix.ltp) from=30u to=40u
let is_lim_ua = 1e6*is_lim_mean
let is_lim_pp_ua = 1e6*(is_lim_hi - is_lim_lo)
echo "is_lim_ua = $&is_lim_ua"
echo "is_lim_pp_ua = $&is_lim_pp_ua"
* run 2: normal load, overdrive released at 25 us
alterparam rsh = 1e12
alterparam toff = 25u
reset
tran 10n 65u
let t = time
let nl = length(t) - 1
let vfin = v(out)[nl]
let final_err_mv = 1000*abs(vfin - 25*(v(xfix.rtop)[nl] - v(load)[nl]))
let bad = abs(v(out) - vfin) gt 0.01*abs(vfin)
let tlast = vecmax(bad*t)
let recover_us = 1e6*(tlast - 25e-6)
let is_max_ua = 1e6*vecmax(i(l.xfix.ltp))
echo "recover_us = $&recover_us"
echo "is_max_ua = $&is_max_ua"
echo "vout_final_v = $&vfin"
echo "final_err_mv = $&final_err_mv"
.endc
.end
