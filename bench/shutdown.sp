shutdown: Agrix held shut down by EN low, then woken, at 80 % of full scale, through the fixture
* EN (VDD levels, through 1 kOhm as a standard cell drives it) is low from t = 0
* and rises at 100 us with a 10 ns edge; the select of {gain} stays high throughout.
* No operating point: the run starts from zero ('uic': every node and state at
* 0 V) with the supplies on, so Agrix powers up into its shut-down state, as on a
* die whose EN is still low. Newton from node sets at that state (bench/seeded.py)
* failed at tt and fast_hot: shut down, the EA's first stage (TAIL, X1, X2, D1,
* D2, MID) and VCAS hang on leakage alone, a few mV above VSS, and its iterations
* did not settle there (doc/failures.md F19). 'optran 1 0 0 0 1u 0' lets 'uic' skip
* the operating point. I_LOAD is 4 A x 25 / gain (40,
* 20 or 10 mV at gain 25, 50, 100), so OUT wakes to 1.0 V at every gain; the rail
* source is vcm + the shunt's drop, so the shunt's supply side sits at {vcm}.
* The DUT's VCC pin is fed through Vivcc (0 V): the current of the IP alone, with
* the 1 uA bias source and the fixture's 100 MOhm (both on the supply side of
* Vivcc) beside it.
* Prints, averaged over 80 to 100 us (shut down): iq_off_ua (VCC current beside the
* bias source), rsp_off_ua (current into RSP through its trace), out_off_v (|OUT|);
* writes shutdown.dat (time, v(out), v(en)); bench/meas/shutdown.py prints wake_us
* (from the start of EN's edge until OUT last leaves +-1 % of its step) and
* wake_over_fs_pct (OUT above its final value, in % of the 1.25 V full scale).
* The time step is capped at 20 ns; the first is 1 ns (the print step 10 ns).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=4 ten=100u
Vrail RAIL 0 {vcm+0.01*iload*25/gain}
Iload LOAD 0 {iload*25/gain}
* VCC rises over 1 us (a step stalled the first time point with the drawn agrix_ea, F25)
Vsup VSUP 0 PWL(0 0 1u {vdd})
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
Vivcc VCC VCCD 0
Vddl VDD 0 {vddl}
Ven ENS 0 PWL(0 0 {ten} 0 {ten+10n} {vddl})
Ren ENS EN 1k
V25 S25S 0 {gain == 25 ? vddl : 0}
R25 S25S SEL25 1k
V50 S50S 0 {gain == 50 ? vddl : 0}
R50 S50S SEL50 1k
V100 S100S 0 {gain == 100 ? vddl : 0}
R100 S100S SEL100 1k
xdut VCCD 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(out) v(en) i(vivcc) i(l.xfix.ltp)
optran 1 0 0 0 1u 0
tran 10n 170u 0 20n uic
meas tran ivcc_off avg i(vivcc) from=80u to=100u
meas tran irsp_off avg i(l.xfix.ltp) from=80u to=100u
meas tran out_off_max max v(out) from=80u to=100u
meas tran out_off_min min v(out) from=80u to=100u
let iq_off_ua = 1e6*abs(ivcc_off)
let rsp_off_ua = 1e6*abs(irsp_off)
let out_off_v = max(abs(out_off_max), abs(out_off_min))
echo "iq_off_ua = $&iq_off_ua"
echo "rsp_off_ua = $&rsp_off_ua"
echo "out_off_v = $&out_off_v"
wrdata shutdown.dat v(out) v(en)
.endc
.end
