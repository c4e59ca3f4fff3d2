noise: OUT's noise and its input-referred density at 50 and 5 mV sense, through the fixture
* One sense point a run, .param mv (mV; 50 here): bench/seeded.py runs the deck at
* 50 and 5 mV, each from an operating point that Newton finds from node sets (pass
* 1, a transient operating point, gives them; its doc says why). I_LOAD holds
* mv / 10 A across the 10 mOhm shunt; the rail source is vcm + the shunt's drop, so
* the shunt's supply side sits at the rail {vcm}. I_LOAD is also the AC input: its
* ac 1 drives the shunt, so an .ac gives OUT's closed-loop response to the sense
* voltage, H(f) = v(out) / vsense, which holds the 25 V/V, the loop's response and
* OUT's pole (ROUT with the 2 pF).
* At the point: the operating point (its figures echoed), .noise at OUT from 10 Hz
* to 100 MHz (20 points a decade) with every device's contribution, and an .ac over
* the same points. ngspice's KLU refuses .noise (option sparse here).
* Writes noise_<mv>mv.raw (the noise1 plot: onoise_spectrum, inoise_spectrum and
* each device's contribution at OUT, in V/rtHz; binary rawfile), ac_<mv>mv.dat
* (frequency, v(out), vsense, complex) and mnsw_copy.dat (below); echoes
* op_vout_<mv>mv_v, op_vsense_<mv>mv_v, op_r1_<mv>mv_ohm (R1 from RSP to A over
* the current into RSP) and onoise_total_<mv>mv_v (ngspice's own integral over
* the sweep). bench/meas/noise.py prints the input-referred density at 1 kHz
* and 100 kHz, OUT's rms noise from 10 Hz to 10 MHz (and to 100 MHz), R1's
* share against 4kTR1 and MNSW's share. The shares come from the contributions
* of this one run, not from a second run without the device: the extracted
* core's units carry Magic's numbers, so the measurement finds R1's units in
* the run's netlist (the resistors between agrix_core's ports RSP and A), and
* it checks that all contributions add up to OUT's density.
* MNSW (ip/agrix_fb.spice) is a fully-on sg13_hv_nmos with no DC current. Its
* copy here, alone and of its size, has its gate at VCC and its source held at
* MP0's gate voltage of the 50 mV operating point (run at that point only); Itst
* drives its drain, so .noise at the drain gives the channel's noise against its
* own impedance Z:
* a channel at rest must show 4kT Re(Z) (mnsw_copy.dat: frequency,
* onoise_spectrum, inoise_spectrum from 100 Hz to 100 kHz).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.option sparse
.param mv=50
.csparam mv={mv}
Vrail RAIL 0 {vcm+0.001*mv}
Iload LOAD 0 {mv/10} ac 1
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
XMSWC SWD SWG SWS 0 sg13_hv_nmos w=20u l=0.5u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
Vswg SWG 0 {vdd}
Vsws SWS 0 1
Itst 0 SWD dc 0 ac 1
.control
set filetype=binary
set wr_singlescale
set wr_vecnames
set lab = $&mv
* the plots op1, noise1 (spectra), noise2 (totals), ac1
op
let vo = v(out)
let vs = v(xfix.rtop) - v(load)
let r1 = (v(rsp) - v(xdut.xtop.a)) / i(l.xfix.ltp)
let vgm = v(xdut.xtop.xfb.gm)
echo "op_vout_{$lab}mv_v = $&vo"
echo "op_vsense_{$lab}mv_v = $&vs"
echo "op_r1_{$lab}mv_ohm = $&r1"
alter vsws dc = $&vgm
noise v(out) iload dec 20 10 100meg 1
setplot noise1
write noise_{$lab}mv.raw
setplot noise2
echo "onoise_total_{$lab}mv_v = $&onoise_total"
ac dec 20 10 100meg
let vsense = v(xfix.rtop) - v(load)
wrdata ac_{$lab}mv.dat v(out) vsense
* MNSW's copy at 50 mV (its source set to MP0's gate voltage above): noise3, noise4
if mv = 50
  noise v(swd) itst dec 10 100 100k
  setplot noise3
  wrdata mnsw_copy.dat onoise_spectrum inoise_spectrum
end
.endc
.end
