gain_change: agrix_ctrl (Icarus, d_cosim) driving Agrix on transistors: a wake and four gain changes
* agrix_ctrl runs in Icarus inside ngspice (XSPICE d_cosim, simulation "ivlng") on the
* image agrix_ctrl_cosim.vvp, which bench/cosim.py compiles into the run's folder from
* rtl/ and bench/ctrl/agrix_ctrl_cosim.sv (one input vector {CLK, RST_N, EN, GAIN[1:0]},
* one output vector {EN_A, SEL25, SEL50, SEL100, READY}; the product's counts).
* Its inputs come from this deck at VDD ({vddl}) levels: CLK, 50 MHz, from a digital
* oscillator (d_osc; rising edges at k x 20 ns), which sets no analog break
* points (a PULSE source's corners, 4 each period, held the analog step near 1 ns);
* RST_N (low until 2 us), EN and GAIN[1:0] from PWL sources at the times below
* through adc_bridge (threshold vddl / 2, 1 ns), so each reaches the logic 1.5 ns
* after a rising clock edge, never in the 10 ns before one (bench/cosim.py). Its
* outputs leave through dac_bridge at 0 V and vddl with edges of 5 ns: EN_A, SEL25,
* SEL50 and SEL100 drive Agrix's EN and select pins through 1 kOhm (a standard cell's
* output resistance), READY is the node READY.
*
* Operating point: none. The deck powers Agrix up from zero ('optran 1 0 0 0 1u 0',
* then 'tran' with a 10 ns print step and 'uic': every node and state at 0 V), as
* bench/dc.sp does, and not through bench/seeded.py's two passes: ngspice's
* transient operating point stalls with the switches in
* (doc/failures.md F17); the logic in d_cosim starts again from its own time 0 in
* each pass, so pass 1's node voltages could not seed it; and this bench runs no
* small-signal analysis that needs Newton's point (F15). VCC, the rail, I_LOAD and
* the bias source rise from 0 over the first 1 us (VDD is up from the start, RST_N
* low until 2 us), so the state at time 0, every node at 0 V, is the circuit's own:
* with them up at time 0 (a step), the power-up from zero stopped at 30 or 100 ps
* ('timestep too small' in agrix_pgood and agrix_ea) at tt, rail 1.6 V, with EN low
* as the logic's reset holds it, with and without the logic in the deck.
*
* Sequence (I_LOAD 1 A, 10 mV across the 10 mOhm shunt, unless said):
*   0       power-up from zero, the supplies rising in 1 us; EN high, so EN_A rises
*           3 clocks after reset's release; GAIN 00 (gain 25, OUT 0.25 V)
*   t1      GAIN 10: 25 -> 100 at 10 mV (OUT 0.25 -> 1.0 V)
*   t2      GAIN 00: 100 -> 25 at 10 mV (1.0 -> 0.25 V)
*   tsense  I_LOAD 1 -> 2 A in 100 ns: 10 -> 20 mV at gain 25 (0.25 -> 0.5 V)
*   t3      GAIN 01: 25 -> 50 at 20 mV (0.5 -> 1.0 V)
*   t4      GAIN 00: 50 -> 25 at 20 mV (1.0 -> 0.5 V)
*   toff    EN low: shut down; 5 us later GAIN 10 (the logic moves to the gain-100
*           tap while shut down) and I_LOAD 2 -> 1 A
*   twake   EN high: the wake at gain 100, 10 mV (OUT 0 -> 1.0 V), until tstop
* The rail source is vcm + 10 mOhm x 1 A, so the shunt's supply side sits at {vcm}
* at 10 mV and 10 mV lower at 20 mV, as on the board.
*
* Writes gain_change.dat: time, v(out), vsense (the shunt's own voltage,
* v(xfix.rtop) - v(load)), v(en), v(sel25), v(sel50), v(sel100), v(ready);
* bench/meas/gain_change.py finds the changes and the wake in them and prints
* gain_change_ready and gain_change_glitch for each change and their worst, the
* settling after each change and after the wake, and the wake's READY figures.
* The time step is capped at 10 ns (the clock's half period), so ngspice never
* solves a time point more than 10 ns behind the logic (bench/cosim.py).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param iload0=1 iload1=2
* tpu: OUT settles within 20 uV by 70 us after the power-up from zero (tt, rail 1.6 V)
.param tpu=80u ts=25u toffl=40u tw=60u
.param t1={tpu} t2={t1+ts} tsense={t2+ts} t3={tsense+ts} t4={t3+ts} toff={t4+ts}
.param tsd={toff+5u} twake={toff+toffl} tstop={twake+tw}
* the logic
Vclkc CLKC 0 0
aclk CLKC dclk clock50
.model clock50 d_osc(cntl_array=[0 1] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180
+ rise_delay=0.1n fall_delay=0.1n)
Vrst RSTN 0 PWL(0 0 2u 0 {2u+1n} {vddl})
Ven ENIN 0 PWL(0 {vddl} {toff} {vddl} {toff+1n} 0 {twake} 0 {twake+1n} {vddl})
Vg1 G1 0 PWL(0 0 {t1} 0 {t1+1n} {vddl} {t2} {vddl} {t2+1n} 0 {tsd} 0 {tsd+1n} {vddl})
Vg0 G0 0 PWL(0 0 {t3} 0 {t3+1n} {vddl} {t4} {vddl} {t4+1n} 0)
aadc [RSTN ENIN G1 G0] [drstn den dg1 dg0] logic_in
.model logic_in adc_bridge(in_low={vddl/2} in_high={vddl/2})
actrl [dclk drstn den dg1 dg0] [dena ds25 ds50 ds100 drdy] agrix_ctrl
.model agrix_ctrl d_cosim simulation="ivlng" sim_args=["agrix_ctrl_cosim.vvp"]
adac [dena ds25 ds50 ds100 drdy] [ENA S25S S50S S100S READY] logic_out
* edges of 5 ns: with 1 ns, the step where the old tap opens at 50 -> 25 stopped
* ('timestep too small' on agrix_ea's DNW2) at tt, rail 2.5 V
.model logic_out dac_bridge(out_low=0 out_high={vddl} out_undef=0 t_rise=5n t_fall=5n)
Ren ENA EN 1k
R25 S25S SEL25 1k
R50 S50S SEL50 1k
R100 S100S SEL100 1k
* the analog side
Vrail RAIL 0 PWL(0 0 1u {vcm+0.01*iload0})
Iload LOAD 0 PWL(0 0 1u {iload0} {tsense} {iload0} {tsense+100n} {iload1} {tsd} {iload1} {tsd+100n} {iload0})
Vsup VSUP 0 PWL(0 0 1u {vdd})
Ibias VCC IBIAS PWL(0 0 1u 1u)
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
Vddl VDDS 0 {vddl}
Rddl VDDS VDD 1
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.csparam tstop={tstop}
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xfix.rtop) v(load) v(en) v(sel25) v(sel50) v(sel100) v(ready)
optran 1 0 0 0 1u 0
tran 10n $&tstop 0 10n uic
let vsense = v(xfix.rtop) - v(load)
wrdata gain_change.dat v(out) vsense v(en) v(sel25) v(sel50) v(sel100) v(ready)
.endc
.end
