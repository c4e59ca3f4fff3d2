adc_sample: a sampling ADC's 1 pF on OUT, 300 ns a sample, at 1 MHz and 10 kHz, 50 mV sense
* I_LOAD holds 5 A (50 mV across the 10 mOhm shunt, OUT at its top, 1.25 V); the
* rail source is vcm + 10 mOhm x 5 A, so the shunt's supply side sits at the rail
* {vcm}. The fixture's 2 pF stays on OUT: the ADC below is a second, switched load.
* The ADC: Cs (1 pF, ideal) is emptied to VSS by the reset switch MRST, then put
* on OUT by the sample switch MSMP for 300 ns, once a period. Both switches are
* the kit's sg13_hv_nmos, body on VSS, gates driven from 0 V to VCC ({vdd}) by
* pulse sources with 3 ns edges. They hold as switches: their gate at VCC, 3.0 V
* or more, stands at least 1.75 V above OUT (at most 1.25 V) and 3.0 V above
* MRST's source at VSS, well above VT with the body effect; no terminal leaves
* the thick-oxide device's range (at most VCC, 3.6 V, as everywhere in Agrix).
* Each period: MRST's gate rises at 0 ns and falls at 53 ns; MSMP's gate rises
* at 100 ns and starts to fall at 400 ns, 300 ns later; what Cs holds is read
* there, before MSMP's channel charge moves.
* Two transients from the operating point: 20 periods of 1 us (1 MHz), then 4
* periods of 100 us (10 kHz). The time step is capped at 10 ns at 1 MHz and at
* 100 ns at 10 kHz (there a 10 ns cap read -14.62 % against -14.61 % at tt, in an
* own run, and took four times as long).
* Writes adc_1mhz.dat and adc_10khz.dat: time, v(out), v(cs) (the sampling
* capacitor), v(sg) (MSMP's gate), v(rg) (MRST's gate) and vsense (the shunt's
* own voltage, v(xfix.rtop) - v(load)); bench/meas/adc_sample.py prints, for each
* rate, the sample error in % of 25 x Vsense (the worst of the last samples,
* once the average draw has settled, and which sample it is) and OUT's own droop
* just before that sample.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=5 per=1u
Vrail RAIL 0 {vcm+0.01*iload}
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
* The ADC (not part of Agrix). MSMP, W/L 8: 0.88 kOhm at ss, 0 C with its gate at
* 3.0 V and 1.25 V on OUT (own operating point), so Cs meets OUT within a few ns.
* MRST, W/L 2: 1.7 kOhm there, 50 ns is 30 time constants of Cs; the smaller
* channel leaves less of its charge on Cs as it opens.
XMSMP OUT SG CS 0 sg13_hv_nmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMRST CS RG 0 0 sg13_hv_nmos w=1u l=0.5u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cs CS 0 1p
Vsg SG 0 PULSE(0 {vdd} 100n 3n 3n 297n {per})
Vrg RG 0 PULSE(0 {vdd} 0 3n 3n 50n {per})
.control
set wr_singlescale
set wr_vecnames
save v(out) v(cs) v(sg) v(rg) v(xfix.rtop) v(load)
tran 1n 20u 0 10n
let vsense = v(xfix.rtop) - v(load)
wrdata adc_1mhz.dat v(out) v(cs) v(sg) v(rg) vsense
destroy all
alterparam per = 100u
reset
save v(out) v(cs) v(sg) v(rg) v(xfix.rtop) v(load)
tran 1n 400u 0 100n
let vsense = v(xfix.rtop) - v(load)
wrdata adc_10khz.dat v(out) v(cs) v(sg) v(rg) vsense
.endc
.end
