# Agrix

Agrix is a high-side current-sense amplifier IP in IHP SG13G2 for an accelerator's
power telemetry. It reads 5 to 50 mV across an external shunt on a 1.6 to 2.5 V rail
and hands the on-die ADC a ground-referred 0.125 to 1.25 V at 25 V/V, from a VCC of
3.0 to 3.6 V, 0 to 105 C, into 2 pF, untrimmed; it also reads 2.5 to 25 mV at 50 V/V
and 1.25 to 12.5 mV at 100 V/V (a rail drawing a tenth of its current), and shuts
down to nA. An error amplifier drives a feedback PMOS (MP0) that pulls I_S =
Vsense / R1 through the input resistor R1 until both sense nodes are equal; I_S flows
into ROUT, so the gain is ROUT / R1 = 25 unit resistors over one, two or four in
parallel: R1 is a string of units tapped at Ru, Ru/2 and Ru/4, each tap with a sense
switch (to the pair's gate, carrying no current) and a force switch (carrying I_S),
so neither switch's resistance enters the gain. The error amplifier's first stage is
an NMOS pair whose drains are joined by a resistor pair; the midpoint drives the gates
of the PMOS loads, which holds both drains equal and keeps the second stage (MP3, a
scaled copy of the loads) at the loads' own operating point. A small logic block,
agrix_ctrl (1.2 V, up to 50 MHz), synchronises EN and GAIN[1:0], switches the taps
break before make, and raises READY once OUT is valid.

## Block diagram

```
 rail -- source -- RSENSE (shunt) -- load            VCC 3.0..3.6 V    IBIAS 1 uA
          |             |                                              |
        trace         trace                                      agrix_bias
         RSP           RSN                   tail (cascoded), VCAS (rides on TAIL, boosted
  agrix_core: R1       R2   strings of units tapped at   while the EA starts), VCP, NBC
   TA4 TA2 TA1 (Ru/4, Ru/2, Ru)    TB4 TB2 TB1                         |
  agrix_gsel: per tap a sense switch (-> A, or B) and a force switch (-> AF)
          A             B                                              |
          |   MN1(A)  MN2(B)  --TAIL--  tail sink  <--------------------
          |     X1      X2      (MN1c/MN2c cascodes, gates on VCAS)
  agrix_ea|     D1      D2      PMOS loads MP1/MP2, gates on MID
          |     R3 -MID- R4     averaging pair (rhigh), Cb across each
          |     MP3 (gate D2) + MP3c -> G <- MN4c + MN4 (6 uA)
          |     Cc + Rz from G to XC, the source of MNCB (common gate, gate B, in an
          |     isolated p-well on RSN) whose drain is D2 (indirect Miller); its twin
          |     MNCB1 into D1; 20 kOhm + 2 pF from D2 to VCC damp the inner loop
  agrix_fb|  MNSW (power-good switch) -> GM;  MPOFF, MPSS (soft start) hold GM at AF
          AF -- Rd 10k
         MP0 (gate GM, source on AS, well on AF) + replica MPR -> Rs ->+
          |                                                   |
         OUT -----------------------------------------------<-+-- Cout 3 pF
          |   agrix_ilim: current limit (followers, pair, OTA onto VJ, MNJ lifts G)
          |   agrix_clamp: idle clamp, MNF/MNQ (G just below A) -> D2
        ROUT = 25 units --- VSS         ADC: 2 pF
          agrix_pgood: PGOOD (bias, VCC over the lockout, VCC - A over the EA's headroom
          by a replica of the pair), soft start's ramp PG2 (held while the EA is dead,
          started ahead after a shutdown), MNOUT

 VDD 1.2 V   CLK  RST_N  EN  GAIN[1:0]
     agrix_ctrl (rtl/): synchronisers, break before make, READY after a settle or wake count
       EN_A --------> agrix_en: RUN / SD (the bias taken to VSS, OUT held at 0 V, every
                      block's VCC branch off); VDD absent reads as shut down
       SEL25, SEL50, SEL100 --> agrix_ls x 3 (VDD -> VCC): NG (sense switches),
                      NGF (force switches: close at once, open 0.2 us late), LH (dummies)
       READY
```

One block a file in ip/: agrix_core (pair, R1, R2 with their taps, R3/R4, ROUT
units), agrix_gsel (the tap switches), agrix_ls (a level shifter), agrix_en (the
shutdown), agrix_ea, agrix_fb (MP0, its replica, Rd, Rs and the power order's
switches), agrix_ilim (the current limit), agrix_clamp (the idle clamp), agrix_pgood
(the lockouts and the soft start), agrix_bias, and the top level ip/agrix.spice
(ports VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100), which the benches
include; agrix_ctrl in rtl/ drives EN and the selects. agrix_core is drawn by
layout/core.py (doc/core_layout.png).

## Results

The table below is generated (doc/results.py, `make results`) from one run of
`signoff run signoff/agrix.toml`, named in its first line; doc/datasheet.md carries the
same table. Corners: tt (VCC 3.3 V, 27 C, rail 1.8 V), slow_cold (ss, 3.0 V, 0 C,
res/cap wcs, rail 2.5 V) and fast_hot (ff, 3.6 V, 105 C, res/cap bcs, rail 1.6 V); rows
that sweep the rail run it at 1.6 and 2.5 V. agrix_core, which holds the gain's
resistors and the input pair, is simulated from its drawn layout's extraction
(capacitance); agrix_ea, agrix_fb, agrix_ilim, agrix_clamp, agrix_pgood and agrix_bias
are their schematics' transistors with estimated wire loads between blocks (not drawn
yet). The status column is the
sign-off's own and reads "on the schematic" for every row of this configuration; the
run's log names what it simulated as schematic: those six blocks.

<!-- results: generated by doc/results.py -->
From `signoff run signoff/agrix.toml`, the run of 2026-12-23 22:38 UTC on the circuit of commit b04ae19 (SIGNOFF PASS): agrix_core extracted from its drawn layout, the other blocks' transistors from their schematics; rows with samples are the 30 fixed-seed mismatch samples at tt. tt gives each rail (1.6 / 2.5 V) where the row sweeps it; least and greatest are over every corner, rail and sample of the row. Status is the sign-off's own.

| row | limit | tt | least | greatest | worst at | status |
|---|---|---|---|---|---|---|
| function_tt: Transfer error, 5 to 50 mV sense, typical corner | at most 51.25 mV | 0.98 mV | 0.98 mV | 0.98 mV | tt | met on the schematic |
| function: Transfer error, 5 to 50 mV sense, every corner and rail | at most 51.25 mV | 1.04 / 0.837 mV | 0.544 mV | 3.03 mV | fast_hot, rail 1.6 V | met on the schematic |
| gain_error: Gain error from the slope between 10 and 45 mV (extracted core) | at most 1 % | 0.0207 / 0.0173 % | 0.00556 % | 0.0352 % | fast_hot, rail 1.6 V | met on the schematic |
| gain_error_stretch: Gain error, stretch (extracted core) | at most 0.5 % | 0.0207 / 0.0173 % | 0.00556 % | 0.0352 % | fast_hot, rail 1.6 V | met on the schematic (stretch) |
| offset: Input offset magnitude, every fixed-seed mismatch sample (schematic) | at most 2 mV |  | 0.021 mV | 1.71 mV | tt sample 25 | met on the schematic |
| cmrr: Input-referred DC common-mode rejection, rail 1.6 to 2.5 V | at least 66 dB | 102 dB | 94.2 dB | 112 dB | fast_hot | met on the schematic |
| ripple: Output ripple below a 1 MHz VCC ripple (extracted core) | at least 20 dB | 34.7 / 35.5 dB | 33.4 dB | 37.7 dB | fast_hot, rail 1.6 V | met on the schematic |
| settling: Settling of a 10 to 40 mV step to 1 % (extracted core) | at most 5 us | 3.3 / 3.3 us | 2.96 us | 3.77 us | slow_cold, rail 1.6 V | met on the schematic |
| phase_margin: Loop phase margin, least over sense 5 to 50 mV | at least 50 deg | 85.3 / 85 deg | 85 deg | 86.7 deg | tt, rail 2.5 V | met on the schematic |
| iq: VCC quiescent current, bias reference included | at most 40 uA | 26.6 uA | 26.6 uA | 26.6 uA | tt | met on the schematic |
| model_agreement: Verilog-A model output at 30 mV against the transistors | at most 2 mV | 0.00349 mV | 0.00349 mV | 0.00909 mV | fast_hot | met on the schematic |
| cm_step_mid: MID after a 0.9 V rail step at 30 mV: overshoot beyond the final value over the first swing (damping 0.4 or more) | at most 25 % | 0 % | 0 % | 0.301 % | slow_cold, rail 1.6 V | met on the schematic |
| cm_step_d2: D2 after a 0.9 V rail step at 30 mV: overshoot beyond the final value over the first swing (damping 0.4 or more) | at most 25 % | 1.74 % | 0.821 % | 3.74 % | fast_hot, rail 1.6 V | met on the schematic |
| model_gain: The model's gain, fitted to the transistors from 10 to 45 mV across RSP, RSN (the ROUT / R1 ratio, 25 units) | at least 24.75, at most 25.25 V/V | 24.997 / 24.998 V/V | 24.994 V/V | 25.001 V/V | fast_hot, rail 1.6 V | met on the schematic |
| model_agreement_rails: Verilog-A model output at 30 mV against the transistors, rail 1.6 and 2.5 V | at most 2 mV | 0.00325 / 0.00353 mV | 0.00217 mV | 0.00982 mV | fast_hot, rail 2.5 V | met on the schematic |
| model_clip: Verilog-A model output against the transistors at 70 mV sense, rail 1.6 V (OUT clipped) | at most 20 mV | 0.000331 mV | 0.000331 mV | 0.0463 mV | fast_hot, rail 1.6 V | met on the schematic |
| model_lockout: Verilog-A model output against the transistors at 30 mV sense with VCC at 2.4 V (the lockouts), rail 1.6 and 2.5 V | at most 10 mV | 1.71e-5 / 2.03e-5 mV | 2.82e-7 mV | 0.326 mV | fast_hot, rail 1.6 V | met on the schematic |
| power_order_out: OUT while not fully powered: rail first, VCC first, a VCC dip, the bias late (50 mV sense), VCC rising in 1 ms (10 mV sense) | at most 0.1 V | 0.00166 / 0.00241 V | 0.00166 V | 0.00268 V | slow_cold, rail 2.5 V | met on the schematic |
| power_order_overshoot: OUT above 25 x Vsense at any time in the five power orders, VCC sagging and rising slowly included | at most 51.25 mV | 0.366 / 15.9 mV | 0.277 mV | 31.8 mV | slow_cold, rail 1.6 V | met on the schematic |
| power_order_rail_current: Current into RSP with the rail up and VCC at 0 V | at most 1 uA | 0.00286 / 0.00294 uA | 0.00271 uA | 0.0093 uA | fast_hot, rail 2.5 V | met on the schematic |
| power_order_final: Transfer error at 50 mV once fully powered, after each power order | at most 51.25 mV | 1.03 / 0.833 mV | 0.54 mV | 3.02 mV | fast_hot, rail 1.6 V | met on the schematic |
| current_limit_low: I_S with OUT held at GND (100 Ohm) and 500 mV across the shunt | at least 13 uA | 15.8 / 16.2 uA | 14.1 uA | 18.9 uA | slow_cold, rail 1.6 V | met on the schematic |
| current_limit_high: I_S with OUT held at GND (100 Ohm) and 500 mV across the shunt | at most 20 uA | 15.8 / 16.2 uA | 14.1 uA | 18.9 uA | fast_hot, rail 2.5 V | met on the schematic |
| overdrive_recovery: Recovery of OUT to 1 % after a 500 mV overdrive, OUT on its load (from saturation at rail 1.6 V) | at most 10 us | 5.66 / 6.63 us | 5.4 us | 6.63 us | tt, rail 2.5 V | met on the schematic |
| overdrive_final: \|OUT - 25 x Vsense\| 40 us after a 500 mV overdrive is released (30 mV sense): the level that recovery is timed against | at most 51.25 mV | 0.94 / 0.755 mV | 0.506 mV | 2.87 mV | fast_hot, rail 1.6 V | met on the schematic |
| function_bias_low: Transfer error, 5 to 50 mV sense, with IBIAS at 0.7 uA | at most 51.25 mV | 1.5 / 1.19 mV | 0.724 mV | 4.42 mV | fast_hot, IBIAS 0.7 uA, rail 1.6 V | met on the schematic |
| function_bias_high: Transfer error, 5 to 50 mV sense, with IBIAS at 1.3 uA | at most 51.25 mV | 0.808 / 0.659 mV | 0.504 mV | 2.34 mV | fast_hot, IBIAS 1.3 uA, rail 1.6 V | met on the schematic |
| loop_gain_margin: Loop gain margin, least over sense 5 to 50 mV and over the -180 deg crossings of T with \|T\| below 1 | at least 10 dB | 19.3 / 18.9 dB | 17.8 dB | 21.8 dB | slow_cold, rail 2.5 V | met on the schematic |
| settle_fall: Settling of a 40 to 10 mV step to 1 % (MP0 turning down) | at most 5 us | 3.34 / 3.34 us | 3.07 us | 3.8 us | slow_cold, rail 1.6 V | met on the schematic |
| ripple_100k: A 100 kHz VCC ripple against everything it moves at OUT, 50 mV sense | at least 20 dB | 46.2 / 49.7 dB | 46.2 dB | 53.2 dB | tt, rail 1.6 V | met on the schematic |
| ripple_10m: A 10 MHz VCC ripple against everything it moves at OUT, 50 mV sense | at least 20 dB | 36.1 / 35.6 dB | 35.6 dB | 36.7 dB | tt, rail 2.5 V | met on the schematic |
| rail_ramp: Largest \|OUT - 25 x Vsense\| while the rail ramps 1.6 to 2.5 V over 20 us, up or down, and until settled (30 mV sense) | at most 12.5 mV | 1.12 mV | 0.927 mV | 3.14 mV | fast_hot | met on the schematic |
| settle_wake: Settling to 1 % after a 0 to 40 mV step, from no load | at most 5 us | 3.72 / 3.7 us | 3.2 us | 4.3 us | slow_cold, rail 1.6 V | met on the schematic |
| reverse_rsp_current: Current out of RSP into the rail with the shunt's current reversed (-5 and -50 mV), after power-up | at most 0.5 uA | 9.34e-5 / 0.00031 uA | 0 uA | 0.0534 uA | slow_cold, rail 1.6 V | met on the schematic |
| reverse_gm_a: MP0's gate above its source, V(GM) - V(A), with the shunt's current reversed (-5 and -50 mV) | at most 0.3 V | 0.0684 / 9.83e-7 V | 9.83e-7 V | 0.0752 V | fast_hot, rail 2.5 V | met on the schematic |
| reverse_out: \|OUT\| with the shunt's current reversed (-5 and -50 mV), after power-up | at most 10 mV | 0.00195 / 0.0023 mV | 2.22e-5 mV | 1.05 mV | fast_hot, rail 2.5 V | met on the schematic |
| offset_systematic: Input offset magnitude with no mismatch (systematic), every corner and rail | at most 0.2 mV | 0.0313 / 0.0249 mV | 0.0175 mV | 0.104 mV | fast_hot, rail 1.6 V | met on the schematic |
| offset_3sigma: Input offset, mean -+ 3 sigma over the 30 fixed-seed mismatch samples (both tails held to 1.0 mV) | at least -1, at most 1 mV |  | -1.95 mV | 1.86 mV | tt, 3sigma of 30 samples | missed on the schematic (stretch) |
| gain_error_mismatch: Gain error from the slope between 10 and 45 mV, mean -+ 3 sigma over the 30 fixed-seed mismatch samples (the resistor ratio's mismatch; the error budget's GE) | at least -1, at most 1 % |  | -0.292 % | 0.231 % | tt, 3sigma of 30 samples | met on the schematic |
| offset_systematic_hot_low_supply: Input offset without mismatch at ff, 105 C, VCC 3.0 V, rail 2.5 V | at most 0.2 mV |  | 0.149 mV | 0.149 mV | fast_hot, rail 2.5 V, VCC 3 V | met on the schematic |
| current_limit_hot_low_supply: I_S with OUT held at GND and 500 mV across the shunt at ff, 105 C, VCC 3.0 V, rail 2.5 V | at least 13, at most 20 uA |  | 19.1 uA | 19.1 uA | fast_hot, rail 2.5 V, VCC 3 V | met on the schematic |
| rail_ripple_100k: A 100 kHz, 50 mV pp ripple on the rail against everything it moves at OUT, the worse of 50 and 5 mV sense | at least 20 dB | 41.8 / 46.2 dB | 35.8 dB | 46.2 dB | fast_hot, rail 1.6 V | met on the schematic |
| rail_ripple_1m: A 1 MHz, 50 mV pp ripple on the rail against everything it moves at OUT, the worse of 50 and 5 mV sense | at least 20 dB | 28.9 / 29.9 dB | 25.3 dB | 31.3 dB | fast_hot, rail 1.6 V | met on the schematic |
| rail_ripple_10m: A 10 MHz, 50 mV pp ripple on the rail against everything it moves at OUT, the worse of 50 and 5 mV sense | at least 20 dB | 23.9 / 24.2 dB | 23.5 dB | 24.9 dB | fast_hot, rail 1.6 V | met on the schematic |
| ground_bounce_1m: A 1 MHz, 50 mV pp bounce of the die's ground against the board's, against everything it moves at OUT (read against the die's ground), the worse of 50 and 5 mV sense | at least 20 dB | 29.7 / 32.1 dB | 26.7 dB | 33.2 dB | fast_hot, rail 1.6 V | met on the schematic |
| ground_bounce_10m: A 10 MHz, 50 mV pp bounce of the die's ground against the board's, against everything it moves at OUT (read against the die's ground), the worse of 50 and 5 mV sense | at least 20 dB | 25 / 25.4 dB | 24.4 dB | 26.2 dB | fast_hot, rail 1.6 V | met on the schematic |
| ctrl_failures: agrix_ctrl's bench: cases with a failed check (reset with no X or Z, break before make, one-hot selects, READY's counts), directed and random | at most 0  | 0  | 0  | 0  | tt | met |
| flow_setup_slack: agrix_ctrl routed, worst setup slack at 50 MHz over the slow and fast Liberty corners, 5 % derate | at least 0 ns | 14.2 ns | 14.2 ns | 14.2 ns | tt | met |
| flow_hold_slack: agrix_ctrl routed, worst hold slack over the slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.0906 ns | 0.0906 ns | 0.0906 ns | tt | met |
| flow_drc: agrix_ctrl routed: the detailed router's design rule violations | at most 0  | 0  | 0  | 0  | tt | met |
| flow_antenna: agrix_ctrl routed: nets that break the antenna rule | at most 0  | 0  | 0  | 0  | tt | met |
<!-- end of results -->

The drawn core alone (`signoff run signoff/core.toml` on commit 1e71d03, SIGNOFF PASS):
zero DRC errors, LVS match, 213.1 x 91.1 um, ROUT / R1 within 0.0007 % of the gain at
each of R1's taps (TA1, TA2, TA4: 25, 50, 100) on the extraction at every corner; the
gain straps, from their drawn size (layout/core.py): 0.12, 0.38 and 0.69 Ohm in R1's
path at gain 100, 50 and 25 (0.010, 0.015 and 0.014 % of the gain), 8.7 Ohm in ROUT's
(0.007 %), wiring gain errors of -0.003, -0.008 and -0.007 % against their 0.1 % budget. The crossings of
process, supply and temperature beyond the three corners are in doc/crossings.md
(`make crossings`, outside CI), of commit c054500, an older circuit (before R1 became a tapped string and cshunt was set); 12
items are open there, listed in signoff/pending. Open items, each with its reason and best figure, are
in signoff/pending, which CI prints. The datasheet with its curves is doc/datasheet.md;
the review table is doc/review.md; design failures and their fixes are in
doc/failures.md.

## Use

Set-up is two commands, from the project's root, on a machine with ngspice, the IHP
SG13G2 kit under $PDK_ROOT and `signoff` (the project's sign-off command, installed on
the machine; read `signoff help`):

    make bench      # the main bench (dc: transfer, gain error, offset) at the typical corner
    make test       # what CI runs (.ci/run): the whole sign-off, the pending list, the tests

`make build` (part of both) draws agrix_core with the kit's PCells: layout/core.py, run
by $PYTHON_EXE (a python with KLayout's module, /opt/eda/bin/python3 by default),
writes build/layout/agrix_core.gds and prints the gain straps' resistance.

`make build` also compiles the Verilog-A model, model/agrix.va, with OpenVAF into
build/model/agrix.osdi (`make model`); the bench "model" (bench/model.py) fits its gain,
offset, pole and output, its clip (the path's headroom), its lockouts and soft start at
each corner and rail and holds it to the transistors.
`make budget` prints the error budget from the model with the figures of the last
sign-off run (CI runs it after the sign-off).

`make test` needs a python3 with numpy, scipy and pytest on PATH; `.ci/run` makes one in
build/venv and then calls `make test`. Outside CI: `make plots` remakes the datasheet's
curves, `make ripple-sweep` the ripple table behind one of them, `make results
RUN="..."` the results table of this README and the datasheet, `make crossings` the
crossings.

The modes' control logic, agrix_ctrl (rtl/, SystemVerilog): `make ctrl` runs its
self-checking bench in Icarus and prints `failures` and `cases`; `make flow` takes it
through the stock OpenROAD flow for ihp-sg13g2 ($FLOW_HOME) and prints the setup and
hold slack (slow and fast corners, 5 % derate), the router's DRC and antenna violations
and the cell count. The sign-off runs both as the benches ctrl and flow.

`signoff run signoff/agrix.toml` is the sign-off. Its last line is the verdict, and only
a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failing item is
on signoff/pending. The run of commit b04ae19 ends SIGNOFF PASS; the parts of the
specification not built yet and a missed stretch row stand in signoff/pending as the
project's own rows (keys with no colon), which CI prints.

## Tree

- ip/: the blocks, hand-written SPICE, one a file; ip/agrix.spice is the top level.
- bench/: the ngspice decks (dc, cmrr, ripple, ripple_100k, ripple_10m, settle, loop,
  iq, cmstep, powerup, overdrive, railramp, wake, reverse, ripple_sweep, railac,
  rail_ripple_100k, rail_ripple_1m, rail_ripple_10m, ground_bounce_1m,
  ground_bounce_10m, shutdown, gain_change), their shared fixture
  (bench/fixture.spice, with the subcircuit modes: VDD, EN and the deck's gain
  select), the Python measurements of the post scripts (bench/meas/), the model's
  command bench (bench/model.py), the ripple sweep's driver (bench/ripple_sweep.py),
  bench/seeded.py, which runs the transient and small-signal decks in two passes (a
  transient from zero, then Newton from node sets at its end; doc/failures.md F15,
  F17), and bench/cosim.py, which compiles agrix_ctrl for Icarus and runs the
  gain_change deck (agrix_ctrl inside ngspice through d_cosim). Every deck takes
  .param gain (25, 50 or 100); the sense points scale with the full scale.
- rtl/: agrix_ctrl.sv, the modes' control logic (EN, GAIN[1:0] to EN_A, SEL25, SEL50,
  SEL100 and READY), and agrix_sync.sv, its two-flip-flop synchroniser. bench/ctrl/
  holds its bench (tb_agrix_ctrl.sv) and the d_cosim wrapper (agrix_ctrl_cosim.sv),
  bench/ctrl.py runs the bench; flow/ holds its OpenROAD flow's configuration
  (config.mk, constraint.sdc) and flow/run.py.
- model/: agrix.va, the Verilog-A model; budget.py, the error budget from it.
- signoff/: agrix.toml (kind models), the locked agrix.limits.toml, core.toml (kind
  analog: the drawn agrix_core's DRC, LVS, extraction and its ROUT/R1 row), pending.
- tests/: pytest tests of the measurements, their cases, and the planted faults.
- layout/: core.py, the script that draws agrix_core (ip/agrix_core.spice).
- bench/crossings.toml and bench/crossings.py: the crossings beyond the three corners
  (`make crossings`, outside CI), written to doc/crossings.md.
- doc/: datasheet, review table, failures, crossings, the ripple sweep's table, the
  second review's cases; core_layout.png is generated by layout/core.py, the other PNGs
  by doc/plots.py, the results tables by doc/results.py.
