# Agrix datasheet

High-side current-sense amplifier IP, IHP SG13G2, gain 25, 50 or 100 V/V and a
shutdown, ground-referred output for an on-die ADC, with its control logic
(agrix_ctrl).

Where the figures come from: every figure names its run and says whether it is the
model's, the schematic's or the extracted layout's. "The sign-off run" is the run of 2026-12-23, 15:46 UTC, on the circuit of commit dbd60f0 (SIGNOFF PASS):
`signoff run signoff/agrix.toml`, with agrix_core (the input pair and every resistor of
the gain) extracted from its drawn layout (capacitance; the layout keeps series
resistance out of the gain, doc/review.md) and agrix_ea, agrix_fb, agrix_ilim,
agrix_clamp, agrix_pgood and agrix_bias simulated from their schematics' transistors
with estimated wire loads between blocks. The curves
come from `make plots` and `make ripple-sweep` (signoff sim runs of the same netlists,
2026-12-23). The error budget is the model's (`make budget`, from the sign-off run's
figures). The sections on OUT as a source and on noise come from `signoff sim` runs
of the benches adc_sample and noise, which have no rows, named there.

The results table under Characteristics and the error budget are of the run of
2026-12-25, 02:08 UTC, on commit 83c97ec: `make test` on a clean clone with an empty
HOME (1486 s), where signoff/agrix.toml ends SIGNOFF OPEN (its one failing row,
offset_sigma, stands in signoff/pending) and signoff/core.toml and signoff/ea.toml end
SIGNOFF PASS.
The model's per-corner table below is of the sign-off run of 2026-12-24, 01:30 UTC,
on commit acf99c5, an older circuit (before the offset sizes, the tracking lockout,
the inner loop's rows, MPXC, the drawn agrix_ea and the bias's 0.6 V rest while shut
down); the model's defaults are of an own fit on commit 42cd438 (model/agrix.va).
Prose figures that name "the sign-off run" are of dbd60f0, older still; the soft
start's ramp is now about 0.1 V/us.

## What Agrix is

Agrix reads 5 to 50 mV across an external shunt on a 1.6 to 2.5 V rail and drives
0.125 to 1.25 V at 25 V/V into the ADC's 2 pF, from a VCC of 3.0 to 3.6 V, untrimmed.
An error amplifier forces the voltage across the input resistor R1 (5 kOhm) to equal
the sense voltage by pulling I_S = Vsense / R1 through a PMOS into the output resistor
ROUT (25 units of R1's kind): Vout = 25 x Vsense. The gain is a ratio of like
resistors, drawn as one array, so it holds over process and temperature. The block
diagram is in README.md.

## Pins

| pin | direction | range | note |
|---|---|---|---|
| VCC | supply | 3.0 to 3.6 V | the iq rows give its current at each gain (the results table); shut down, 0.14 to 0.15 uA |
| VSS | supply | 0 V | one ground (the die's) |
| VDD | supply | 1.08 to 1.32 V | the logic's supply; absent, Agrix reads EN low and shuts down |
| RSP | input | rail, 1.6 to 2.5 V | the shunt's supply side; sinks I_S = Vsense x gain / ROUT (1 to 10 uA over each gain's range), limited to 13 to 20 uA; sources nothing with the sense reversed; shut down, pA to nA |
| RSN | input | RSP - 0 to 50 mV | the shunt's load side; gate leakage only |
| OUT | output | 0 to 1.25 V | gain x Vsense into up to 2 pF (the ADC); 0 V shut down; overshoots on a wake after running, with READY low |
| IBIAS | input | 0.7 to 1.3 uA into the pin | from a current source fed by VCC (1 uA nominal); the pin sits near 0.9 V; shut down, agrix_en holds it near 0.6 V on a wide diode |
| EN | input | VDD levels | 1 runs, 0 shuts down (agrix_ctrl's EN_A) |
| SEL25, SEL50, SEL100 | input | VDD levels | the tap of the gain 25, 50, 100 V/V, one at a time, all 0 in a break (agrix_ctrl's outputs) |

agrix_ctrl (rtl/agrix_ctrl.sv), beside it on VDD:

| pin | direction | note |
|---|---|---|
| CLK | input | at most 50 MHz; the counts below are in its periods |
| RST_N | input | asynchronous reset, low active; gain 25, EN_A low, READY low |
| EN | input | 1 runs, 0 shuts down; synchronised (two flip-flops) |
| GAIN[1:0] | input | 00: 25, 01: 50, 10: 100 V/V; 11 keeps the last gain; synchronised, taken once held for two clocks |
| EN_A, SEL25, SEL50, SEL100 | output | to Agrix's EN and selects |
| READY | output | high while OUT is valid: low from a gain change or EN's rise until the count runs out |

Route RSP and RSN as a Kelvin pair from the shunt's pads; the benches put 0.5 Ohm and
1 nH in each trace.

## Modes

**Gain.** R1 and R2 are strings of ten rppd units tapped at Ru/4, Ru/2 and Ru
(agrix_core, drawn); ROUT is 25 units, so the taps give 100, 50 and 25 V/V. Each tap of
R1 has a sense switch to A, the pair's gate, which carries no current, and a force
switch to AF, the feedback path (Rd and MP0), which carries I_S: the loop holds the
tap, not AF, at B, so neither switch's resistance enters the gain. R2's taps have
the same switches onto B and onto a dummy node, so A and B see the same source.
The switches are PMOS with their wells on RSP (RSN), the string's highest node; each
tap's pair is driven by a level shifter from VDD to VCC (agrix_ls). Full scale is 50,
25 and 12.5 mV, so OUT spans 0.125 to 1.25 V and I_S 1 to 10 uA at every gain.

**Gain change.** agrix_ctrl drops the old select on the 4th clock after GAIN changes
and raises the new one BBM_CLKS = 2 clocks later; the sense switches follow (break
before make). The force switches close as fast as the sense switches but open some
0.2 us late (agrix_ls's NGF output), so the path of I_S never opens: with it open
through the break OUT sagged by 3.3 to 5.6 % of full scale (doc/failures.md F20).
READY falls with the old select and rises SETTLE_CLKS = 400 clocks (8 us at 50 MHz)
after the new one: the slowest change settles to 1 % in 5.04 us (252 clocks).

**Shutdown.** EN low (or VDD absent: EN then reads low) turns agrix_en's RUN low: the
bias source's current goes into a wide diode (MNCL), IBIAS rests near 0.6 V and every
current of the IP falls to about 1/200 of its value (0.14 to 0.15 uA from VCC);
PGOOD falls, so MP0 is held off and OUT at 0 V; the level shifters draw nothing and
close every tap's switches (no node of the strings floats; no current flows in
them). EN high wakes Agrix through the power-up path: the bias returns, VCAS is
boosted while the error amplifier's first stage starts, PGOOD rises and the soft
start lets MP0 in, from a head start that the shutdown keeps on PG2. After a shutdown
entered while running, PG2 stays near VCC, the soft start does not act and OUT
overshoots its final value while READY is low (failing the row wake_overshoot).
IBIAS starts from its 0.6 V rest, not from 0 V. READY rises WAKE_CLKS = 1500 clocks
(30 us at 50 MHz) after EN_A: the slowest wake from a shutdown held since power-up is
18.43 us (922 clocks; schematic, own runs of bench shutdown at tt, slow_cold and
fast_hot, rails 1.6 and 2.5 V, gains 25 and 100, on the circuit of commit 42cd438:
slow_cold, gain 25, rail 2.5 V).

Timing of READY (agrix_ctrl at 50 MHz; counts of rising edges of CLK):

```
GAIN      00 (25 V/V) X 10 (100 V/V) ..............................................
SEL25     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________________________________
SEL100    __________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
READY     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________________________________________/‾‾‾‾‾‾‾‾
                      |<4 clocks>|<-2->|<------- SETTLE_CLKS = 400 -------->|
OUT       0.25 V ___________________________/‾‾‾ 1.0 V (within 1 % by 5.04 us at worst)

EN        ‾‾‾‾‾‾‾‾‾\____ shut down ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
EN_A      ‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
READY     ‾‾‾‾‾‾‾‾‾‾‾‾\_____________________________________________________/‾‾‾‾‾
                                       |<-------- WAKE_CLKS = 1500 -------->|
OUT       level ‾‾‾‾‾‾\__ 0 V __________________/‾‾‾ level (overshoots first: Shutdown)
```

EN reaches EN_A on the 3rd rising edge after it; a change of GAIN or EN during a count
restarts it.

The figures of the modes, each from a named run (schematic of every block but
agrix_core, which is extracted from its drawing; tt, slow_cold and fast_hot, rails
1.6 and 2.5 V unless said):

- Transfer error, gain error, margins, settling, ripple rejection and VCC current
  at gains 50 and 100: the rows *_g50 and *_g100 of the results table.
- Shut down (bench shutdown, gains 25 and 100; own run of `signoff sim
  signoff/agrix.toml shutdown` on the circuit of commit 42cd438, schematic): VCC
  current beside the bias source 0.138 to 0.148 uA (limit 1 uA; 2 to 9 nA before the
  bias rested at 0.6 V), current into RSP 5.6 to 10.9 nA (limit 0.1 uA), OUT under 10
  uV (limit 0.1 V).
- Wake (EN high to OUT within 1 %, the same runs): 9.26 to 18.43 us (limit 20 us),
  the slowest at slow_cold, gain 25, rail 2.5 V; from a shutdown held since
  power-up, OUT over its final value at most 0.005 % of full scale (doc/failures.md
  F30); after a shutdown entered while running, OUT overshoots far beyond 1 % of full
  scale (failing; doc/failures.md F36).
- Gain change (bench gain_change: agrix_ctrl in Icarus through d_cosim, the level
  shifters and switches on transistors; 25 -> 100 and 100 -> 25 V/V at 10 mV, 25 ->
  50 and 50 -> 25 V/V at 20 mV; `signoff sim signoff/agrix.toml gain_change`, commit
  6f80110): OUT beyond both its levels 0.04 to 0.13 % of full scale (limit 1 %);
  |OUT - final| when READY rises at most 0.02 % of the reading (limit 1 %); 1 %
  settling after the new select 5.04 us at most; on the wake in the same deck, OUT
  within 1 % 6.6 to 9.7 us after EN rises.
- agrix_ctrl: its bench (bench/ctrl.py) 0 failures in 4436 cases; its flow (flow/,
  the stock OpenROAD flow for ihp-sg13g2, slow and fast corners with a 5 % derate):
  the rows ctrl_failures and flow_* of the results table.
- The falling step at gain 100 (80 to 20 % of full scale; no row, the settling rows
  take the rising one) settles in 5.35 us at tt (bench settle, `signoff sim`, commit
  03f4046).

## Operating range

VCC 3.0 to 3.6 V; 0 to 105 C; rail 1.6 to 2.5 V; sense 5 to 50 mV (specified), 0 to
500 mV without harm; reversed sense down to -50 mV without harm; IBIAS 0.7 to 1.3 uA;
OUT load 2 pF. Corners of the sign-off: tt (VCC 3.3 V, 27 C, rail 1.8 V), slow_cold (ss,
VCC 3.0 V, 0 C, resistors and capacitors wcs, rail 2.5 V), fast_hot (ff, VCC 3.6 V,
105 C, bcs, rail 1.6 V); rows that depend on the rail run at 1.6 and 2.5 V at every
corner. Crossings beyond these three (ss and ff at 105 and 0 C, fs and sf, VCC 3.0 V):
doc/crossings.md.

## Characteristics

Least, typical (tt) and greatest of each row over the corners, rails and samples,
from the sign-off run; the status is the sign-off's. The same table stands in
README.md.

<!-- results: generated by doc/results.py -->
From `signoff run signoff/agrix.toml`, CI run of 2026-12-25 02:08 UTC, commit 83c97ec: agrix_core extracted from its drawn layout, the other blocks' transistors from their schematics; rows with samples are the 30 fixed-seed mismatch samples at tt, or at the corners the row names. tt gives each rail (1.6 / 2.5 V) where the row sweeps it; least and greatest are over every corner, rail and sample of the row. Status is the sign-off's own.

| row | limit | tt | least | greatest | worst at | status |
|---|---|---|---|---|---|---|
| function_tt: Transfer error, 5 to 50 mV sense, typical corner | at most 51.25 mV | 1.05 mV | 1.05 mV | 1.05 mV | tt | met on the schematic |
| function: Transfer error, 5 to 50 mV sense, every corner and rail | at most 51.25 mV | 1.12 / 0.882 mV | 0.608 mV | 3.18 mV | fast_hot, rail 1.6 V | met on the schematic |
| gain_error: Gain error from the slope between 10 and 45 mV (extracted core) | at most 1 % | 0.0214 / 0.0176 % | 0.00117 % | 0.0363 % | fast_hot, rail 1.6 V | met on the schematic |
| gain_error_stretch: Gain error, stretch (extracted core) | at most 0.5 % | 0.0214 / 0.0176 % | 0.00117 % | 0.0363 % | fast_hot, rail 1.6 V | met on the schematic (stretch) |
| offset: Input offset magnitude, every fixed-seed mismatch sample (schematic) | at most 2 mV |  | 0.00347 mV | 0.851 mV | tt sample 28 | met on the schematic |
| cmrr: Input-referred DC common-mode rejection, rail 1.6 to 2.5 V | at least 66 dB | 100 dB | 92.9 dB | 118 dB | fast_hot | met on the schematic |
| ripple: Output ripple below a 1 MHz VCC ripple (extracted core) | at least 20 dB | 32.9 / 34.7 dB | 32.4 dB | 36.3 dB | fast_hot, rail 1.6 V | met on the schematic |
| settling: Settling of a 10 to 40 mV step to 1 % (extracted core) | at most 5 us | 3.28 / 3.27 us | 2.93 us | 3.75 us | slow_cold, rail 1.6 V | met on the schematic |
| phase_margin: Loop phase margin, least over sense 5 to 50 mV | at least 50 deg | 80.8 / 80.6 deg | 80.6 deg | 82.7 deg | tt, rail 2.5 V | met on the schematic |
| iq: VCC quiescent current, bias reference included | at most 40 uA | 29.7 uA | 29.7 uA | 29.7 uA | tt | met on the schematic |
| model_agreement: Verilog-A model output at 30 mV against the transistors | at most 2 mV | 0.00346 mV | 0.00346 mV | 0.00894 mV | fast_hot | met on the schematic |
| cm_step_mid: MID after a 0.9 V rail step at 30 mV: overshoot beyond the final value over the first swing (damping 0.4 or more) | at most 25 % | 0 % | 0 % | 0.63 % | slow_cold, rail 1.6 V | met on the schematic |
| cm_step_d2: D2 after a 0.9 V rail step at 30 mV: overshoot beyond the final value over the first swing (damping 0.4 or more) | at most 25 % | 16.6 % | 14.1 % | 16.6 % | slow_cold, rail 1.6 V | met on the schematic |
| model_gain: The model's gain, fitted to the transistors from 10 to 45 mV across RSP, RSN (the ROUT / R1 ratio, 25 units) | at least 24.75, at most 25.25 V/V | 24.997 / 24.998 V/V | 24.994 V/V | 25.002 V/V | fast_hot, rail 1.6 V | met on the schematic |
| model_agreement_rails: Verilog-A model output at 30 mV against the transistors, rail 1.6 and 2.5 V | at most 2 mV | 0.00315 / 0.00352 mV | 0.00206 mV | 0.00976 mV | fast_hot, rail 2.5 V | met on the schematic |
| model_clip: Verilog-A model output against the transistors at 70 mV sense, rail 1.6 V (OUT clipped) | at most 20 mV | 8.72e-5 mV | 8.72e-5 mV | 0.0363 mV | fast_hot, rail 1.6 V | met on the schematic |
| model_lockout: Verilog-A model output against the transistors at 30 mV sense with VCC at 2.4 V (the lockouts), rail 1.6 and 2.5 V | at most 10 mV | 1.7e-5 / 2.03e-5 mV | 2.81e-7 mV | 0.346 mV | fast_hot, rail 1.6 V | met on the schematic |
| model_gain_g50: The model's gain at gain 50, fitted to the transistors from 5 to 22.5 mV across RSP, RSN (ROUT / R1's part down to the Ru/2 tap, 50 units), each corner at its own rail | at least 49.5, at most 50.5 V/V | 49.991 V/V | 49.976 V/V | 50.003 V/V | fast_hot, gain=50 | met on the schematic |
| model_gain_g100: The model's gain at gain 100, fitted to the transistors from 2.5 to 11.25 mV across RSP, RSN (ROUT / R1's part down to the Ru/4 tap, 100 units), each corner at its own rail | at least 99, at most 101 V/V | 99.965 V/V | 99.909 V/V | 100 V/V | fast_hot, gain=100 | met on the schematic |
| power_order_out: OUT while not fully powered: rail first, VCC first, a VCC dip, the bias late (50 mV sense), VCC rising in 1 ms (10 mV sense) | at most 0.1 V | 0.00386 / 0.00657 V | 0.00319 V | 0.00761 V | slow_cold, rail 2.5 V | met on the schematic |
| power_order_overshoot: OUT above 25 x Vsense at any time in the five power orders, VCC sagging and rising slowly included | at most 51.25 mV | 0.772 / 0.772 mV | 0.688 mV | 0.844 mV | slow_cold, rail 1.6 V | met on the schematic |
| power_order_rail_current: Current into RSP with the rail up and VCC at 0 V | at most 1 uA | 0.00545 / 0.0047 uA | 0.00421 uA | 0.0119 uA | fast_hot, rail 1.6 V | met on the schematic |
| power_order_final: Transfer error at 50 mV once fully powered, after each power order | at most 51.25 mV | 1.12 / 0.881 mV | 0.607 mV | 3.18 mV | fast_hot, rail 1.6 V | met on the schematic |
| well_junction_forward: Largest forward bias of any well junction at any time in the five power orders | at most 0.4 V | 0.146 / 0.146 V | 0.082 V | 0.187 V | slow_cold, rail 1.6 V | met on the schematic |
| current_limit_low: I_S with OUT held at VSS (100 Ohm) and 500 mV across the shunt | at least 13 uA | 15.8 / 16.2 uA | 14.1 uA | 18.8 uA | slow_cold, rail 1.6 V | met on the schematic |
| current_limit_high: I_S with OUT held at VSS (100 Ohm) and 500 mV across the shunt | at most 20 uA | 15.8 / 16.2 uA | 14.1 uA | 18.8 uA | fast_hot, rail 2.5 V | met on the schematic |
| overdrive_recovery: Recovery of OUT to 1 % after a 500 mV overdrive, OUT on its load (from saturation at rail 1.6 V) | at most 10 us | 5.38 / 5.48 us | 5.02 us | 6 us | slow_cold, rail 2.5 V | met on the schematic |
| overdrive_final: \|OUT - 25 x Vsense\| 40 us after a 500 mV overdrive is released (30 mV sense): the level that recovery is timed against | at most 51.25 mV | 1.02 / 0.799 mV | 0.592 mV | 3.01 mV | fast_hot, rail 1.6 V | met on the schematic |
| function_bias_low: Transfer error, 5 to 50 mV sense, with IBIAS at 0.7 uA | at most 51.25 mV | 1.67 / 1.31 mV | 0.798 mV | 4.81 mV | fast_hot, IBIAS 0.7 uA, rail 1.6 V | met on the schematic |
| function_bias_high: Transfer error, 5 to 50 mV sense, with IBIAS at 1.3 uA | at most 51.25 mV | 0.848 / 0.671 mV | 0.54 mV | 2.36 mV | fast_hot, IBIAS 1.3 uA, rail 1.6 V | met on the schematic |
| function_bias_high_hot_low_supply: Transfer error, 5 to 50 mV sense, with IBIAS at 1.3 uA at ff, 105 C, VCC 3.0 V, rail 2.5 V | at most 51.25 mV |  | 4.04 mV | 4.04 mV | fast_hot, IBIAS 1.3 uA, rail 2.5 V, VCC 3 V | met on the schematic |
| lockout_release: Headroom lockout's release, VCC - A at PGOOD's rise on a slow VCC ramp, greatest of IBIAS 0.7, 1.0 and 1.3 uA, rail 2.5 V | at most 0.45 V | 0.367 V | 0.356 V | 0.377 V | fast_hot, rail 2.5 V | met on the schematic |
| lockout_drift: Headroom lockout's release, greatest less least over IBIAS 0.7, 1.0 and 1.3 uA, rail 2.5 V | at most 30 mV | 3.73 mV | 3.13 mV | 4.88 mV | fast_hot, rail 2.5 V | met on the schematic |
| lockout_function: Transfer error at 5, 30 and 50 mV sense with VCC - A held 25 mV above the headroom lockout's release, IBIAS 0.7, 1.0 and 1.3 uA, rail 2.5 V | at most 51.25 mV | 2.57 mV | 1.63 mV | 7.83 mV | fast_hot, rail 2.5 V | met on the schematic |
| loop_gain_margin: Loop gain margin, least over sense 5 to 50 mV and over the -180 deg crossings of T with \|T\| below 1 | at least 10 dB | 16.6 / 16.4 dB | 15.4 dB | 18.4 dB | slow_cold, rail 2.5 V | met on the schematic |
| inner_phase_margin: Inner loop (Cc, MNCB, D2, MP3) phase margin, broken between Rz and XC, least over sense 5 to 50 mV and both crossings of \|T\| = 1 | at least 45 deg | 91.9 / 92.8 deg | 87.3 deg | 96 deg | fast_hot, rail 1.6 V | met on the schematic |
| inner_gain_margin: Inner loop (Cc, MNCB, D2, MP3) gain margin, broken between Rz and XC, least over sense 5 to 50 mV and the -180 deg crossings of T with \|T\| below 1 | at least 10 dB | 18.7 / 18.4 dB | 17.9 dB | 20.5 dB | slow_cold, rail 2.5 V | met on the schematic |
| inner_phase_margin_g50: Inner loop (Cc, MNCB, D2, MP3) phase margin at gain 50, broken between Rz and XC, least over 10 to 100 % of full scale | at least 45 deg | 92 / 92.2 deg | 87.6 deg | 96.2 deg | fast_hot, gain=50, rail 1.6 V | met on the schematic |
| inner_phase_margin_g100: Inner loop (Cc, MNCB, D2, MP3) phase margin at gain 100, broken between Rz and XC, least over 10 to 100 % of full scale | at least 45 deg | 90.9 / 90.9 deg | 86.9 deg | 94.8 deg | fast_hot, gain=100, rail 1.6 V | met on the schematic |
| inner_gain_margin_g50: Inner loop (Cc, MNCB, D2, MP3) gain margin at gain 50, broken between Rz and XC, least over 10 to 100 % of full scale | at least 10 dB | 19.3 / 19.2 dB | 18.5 dB | 21.1 dB | slow_cold, gain=50, rail 1.6 V | met on the schematic |
| inner_gain_margin_g100: Inner loop (Cc, MNCB, D2, MP3) gain margin at gain 100, broken between Rz and XC, least over 10 to 100 % of full scale | at least 10 dB | 19.7 / 19.7 dB | 19 dB | 21.5 dB | slow_cold, gain=100, rail 1.6 V | met on the schematic |
| settle_fall: Settling of a 40 to 10 mV step to 1 % (MP0 turning down) | at most 5 us | 3.31 / 3.3 us | 3.01 us | 3.77 us | slow_cold, rail 1.6 V | met on the schematic |
| ripple_100k: A 100 kHz VCC ripple against everything it moves at OUT, 50 mV sense | at least 20 dB | 41.5 / 45.4 dB | 41.5 dB | 46.3 dB | tt, rail 1.6 V | met on the schematic |
| ripple_10m: A 10 MHz VCC ripple against everything it moves at OUT, 50 mV sense | at least 20 dB | 36.6 / 36.1 dB | 36.1 dB | 37.3 dB | tt, rail 2.5 V | met on the schematic |
| rail_ramp: Largest \|OUT - 25 x Vsense\| while the rail ramps 1.6 to 2.5 V over 20 us, up or down, and until settled (30 mV sense) | at most 12.5 mV | 1.37 mV | 1.02 mV | 3.14 mV | fast_hot | met on the schematic |
| settle_wake: Settling to 1 % after a 0 to 40 mV step, from no load | at most 5 us | 3.66 / 3.64 us | 3.15 us | 4.23 us | slow_cold, rail 1.6 V | met on the schematic |
| reverse_rsp_current: Current out of RSP into the rail with the shunt's current reversed (-5 and -50 mV), after power-up | at most 0.5 uA | 0.0178 / 0.000726 uA | 0 uA | 0.08 uA | slow_cold, rail 1.6 V | met on the schematic |
| reverse_gm_a: MP0's gate above its source, V(GM) - V(A), with the shunt's current reversed (-5 and -50 mV) | at most 0.3 V | 0.0473 / 1.74e-6 V | 3.02e-9 V | 0.0829 V | fast_hot, rail 2.5 V | met on the schematic |
| reverse_out: \|OUT\| with the shunt's current reversed (-5 and -50 mV), after power-up | at most 10 mV | 0.00186 / 0.0022 mV | 4.58e-5 mV | 1.01 mV | fast_hot, rail 2.5 V | met on the schematic |
| offset_systematic: Input offset magnitude with no mismatch (systematic), every corner and rail | at most 0.2 mV | 0.0343 / 0.0266 mV | 0.0196 mV | 0.109 mV | fast_hot, rail 1.6 V | met on the schematic |
| offset_3sigma: Input offset, mean -+ 3 sigma over the 30 fixed-seed mismatch samples (both tails held to 1.0 mV) | at least -1, at most 1 mV |  | -1.36 mV | 1.37 mV | tt, 3sigma of 30 samples | missed on the schematic (stretch) |
| offset_corners: Input offset magnitude, every one of the 30 fixed-seed mismatch samples at slow_cold and fast_hot (the locked row offset holds tt) | at most 2 mV |  | 0.00932 mV | 0.933 mV | fast_hot sample 28 | met on the schematic |
| offset_3sigma_corners: Input offset, mean -+ 3 sigma over the 30 fixed-seed mismatch samples, every corner: the 2.0 mV of the row offset held by design, not by one draw | at least -2, at most 2 mV |  | -1.48 mV | 1.37 mV | fast_hot, 3sigma of 30 samples | met on the schematic |
| offset_sigma: Input offset, sigma over the 30 fixed-seed mismatch samples, every corner: the plan's mismatch budget beside 0.2 mV of systematic offset | at most 0.45 mV |  | 0.445 mV | 0.469 mV | fast_hot, sigma of 30 samples | missed on the schematic |
| gain_error_mismatch: Gain error from the slope between 10 and 45 mV, mean -+ 3 sigma over the 30 fixed-seed mismatch samples (the resistor ratio's mismatch; the error budget's GE) | at least -1, at most 1 % |  | -0.235 % | 0.178 % | tt, 3sigma of 30 samples | met on the schematic |
| offset_systematic_hot_low_supply: Input offset without mismatch at ff, 105 C, VCC 3.0 V, rail 2.5 V | at most 0.2 mV |  | 0.17 mV | 0.17 mV | fast_hot, rail 2.5 V, VCC 3 V | met on the schematic |
| current_limit_hot_low_supply: I_S with OUT held at VSS and 500 mV across the shunt at ff, 105 C, VCC 3.0 V, rail 2.5 V | at least 13, at most 20 uA |  | 19.1 uA | 19.1 uA | fast_hot, rail 2.5 V, VCC 3 V | met on the schematic |
| rail_ripple_100k: A 100 kHz, 50 mV pp ripple on the rail against everything it moves at OUT, the worse of 50 and 5 mV sense | at least 20 dB | 43.9 / 49.8 dB | 38.4 dB | 49.8 dB | fast_hot, rail 1.6 V | met on the schematic |
| rail_ripple_1m: A 1 MHz, 50 mV pp ripple on the rail against everything it moves at OUT, the worse of 50 and 5 mV sense | at least 20 dB | 26.8 / 28.2 dB | 23.4 dB | 29.7 dB | fast_hot, rail 1.6 V | met on the schematic |
| rail_ripple_10m: A 10 MHz, 50 mV pp ripple on the rail against everything it moves at OUT, the worse of 50 and 5 mV sense | at least 20 dB | 22.5 / 22.9 dB | 22.3 dB | 23.6 dB | fast_hot, rail 1.6 V | met on the schematic |
| ground_bounce_1m: A 1 MHz, 50 mV pp bounce of the die's ground against the board's, against everything it moves at OUT (read against the die's ground), the worse of 50 and 5 mV sense | at least 20 dB | 28.4 / 31.6 dB | 24.8 dB | 33 dB | fast_hot, rail 1.6 V | met on the schematic |
| ground_bounce_10m: A 10 MHz, 50 mV pp bounce of the die's ground against the board's, against everything it moves at OUT (read against the die's ground), the worse of 50 and 5 mV sense | at least 20 dB | 23.7 / 24.2 dB | 23.3 dB | 25 dB | fast_hot, rail 1.6 V | met on the schematic |
| ctrl_failures: agrix_ctrl's bench: cases with a failed check (reset with no X or Z, break before make, one-hot selects, READY's counts), directed and random | at most 0  | 0  | 0  | 0  | tt | met |
| flow_setup_slack: agrix_ctrl routed, worst setup slack at 50 MHz over the slow and fast Liberty corners, 5 % derate | at least 0 ns | 14.2 ns | 14.2 ns | 14.2 ns | tt | met |
| flow_hold_slack: agrix_ctrl routed, worst hold slack over the slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.0906 ns | 0.0906 ns | 0.0906 ns | tt | met |
| flow_drc: agrix_ctrl routed: the detailed router's design rule violations | at most 0  | 0  | 0  | 0  | tt | met |
| flow_antenna: agrix_ctrl routed: nets that break the antenna rule | at most 0  | 0  | 0  | 0  | tt | met |
| function_g50: Transfer error over 10 to 100 % of full scale (2.5 to 25 mV) at gain 50, every corner and rail | at most 112.5 mV | 2.22 / 1.75 mV | 1.34 mV | 6.31 mV | fast_hot, gain=50, rail 1.6 V | met on the schematic |
| function_g100: Transfer error over 10 to 100 % of full scale (1.25 to 12.5 mV) at gain 100, every corner and rail | at most 212.5 mV | 4.42 / 3.48 mV | 2.76 mV | 12.6 mV | fast_hot, gain=100, rail 1.6 V | met on the schematic |
| gain_error_g50: Gain error at gain 50 from the slope between 20 and 90 % of full scale (extracted core) | at most 1 % | 0.0409 / 0.0338 % | 0.0115 % | 0.0691 % | fast_hot, gain=50, rail 1.6 V | met on the schematic |
| gain_error_g100: Gain error at gain 100 from the slope between 20 and 90 % of full scale (extracted core) | at most 1 % | 0.0799 / 0.0664 % | 0.037 % | 0.135 % | fast_hot, gain=100, rail 1.6 V | met on the schematic |
| phase_margin_g50: Loop phase margin at gain 50, least over 10 to 100 % of full scale | at least 50 deg | 86.7 / 86.7 deg | 86.7 deg | 87.6 deg | tt, gain=50, rail 1.6 V | met on the schematic |
| phase_margin_g100: Loop phase margin at gain 100, least over 10 to 100 % of full scale | at least 50 deg | 88.9 / 88.9 deg | 88.9 deg | 89.3 deg | tt, gain=100, rail 1.6 V | met on the schematic |
| loop_gain_margin_g50: Loop gain margin at gain 50, least over 10 to 100 % of full scale and the -180 deg crossings with \|T\| below 1 | at least 10 dB | 22.4 / 22.3 dB | 21.2 dB | 24.5 dB | slow_cold, gain=50, rail 2.5 V | met on the schematic |
| loop_gain_margin_g100: Loop gain margin at gain 100, least over 10 to 100 % of full scale and the -180 deg crossings with \|T\| below 1 | at least 10 dB | 28.5 / 28.6 dB | 27.4 dB | 30.9 dB | slow_cold, gain=100, rail 2.5 V | met on the schematic |
| settling_g50: Settling to 1 % of a step from 20 to 80 % of full scale (5 to 20 mV) at gain 50 (extracted core) | at most 5 us | 3.54 / 3.52 us | 3.32 us | 3.99 us | slow_cold, gain=50, rail 1.6 V | met on the schematic |
| settling_g100: Settling to 1 % of a step from 20 to 80 % of full scale (2.5 to 10 mV) at gain 100 (extracted core) | at most 5 us | 4.35 / 4.27 us | 4.27 us | 4.71 us | slow_cold, gain=100, rail 1.6 V | met on the schematic |
| ripple_g50: Output ripple below a 1 MHz VCC ripple at gain 50, full scale (25 mV) | at least 20 dB | 31.9 / 33 dB | 31.2 dB | 33.7 dB | fast_hot, gain=50, rail 1.6 V | met on the schematic |
| ripple_g100: Output ripple below a 1 MHz VCC ripple at gain 100, full scale (12.5 mV) | at least 20 dB | 31.6 / 32.2 dB | 30.6 dB | 33.1 dB | fast_hot, gain=100, rail 2.5 V | met on the schematic |
| rail_ripple_1m_g100: A 1 MHz, 50 mV pp ripple on the rail against everything it moves at OUT at gain 100, the worse of full scale and a tenth of it | at least 20 dB | 22.9 / 24.2 dB | 20.4 dB | 25.4 dB | fast_hot, gain=100, rail 1.6 V | met on the schematic |
| iq_g50: VCC quiescent current at gain 50, bias reference included | at most 40 uA | 29.7 uA | 29.7 uA | 29.7 uA | tt, gain=50 | met on the schematic |
| iq_g100: VCC quiescent current at gain 100, bias reference included | at most 40 uA | 29.7 uA | 29.7 uA | 29.7 uA | tt, gain=100 | met on the schematic |
| iq_off: VCC current beside the bias source, shut down (EN low) | at most 1 uA | 0.142 / 0.145 / 0.142 / 0.145 uA | 0.138 uA | 0.149 uA | slow_cold, gain=100, rail 2.5 V | met on the schematic |
| rsp_off: Current into RSP, shut down (EN low) | at most 0.1 uA | 0.00573 / 0.00597 / 0.00564 / 0.00594 uA | 0.00564 uA | 0.011 uA | fast_hot, gain=25, rail 2.5 V | met on the schematic |
| out_off: \|OUT\|, shut down (EN low) | at most 0.1 V | 1.15e-8 / 1.62e-8 / 1.15e-8 / 1.62e-8 V | 2.38e-10 V | 9.88e-6 V | fast_hot, gain=25, rail 2.5 V | met on the schematic |
| wake: EN high to OUT within 1 % of its step, 80 % of full scale | at most 20 us | 9.32 / 16.3 / 11.1 / 17.2 us | 9.32 us | 18.6 us | slow_cold, gain=25, rail 2.5 V | met on the schematic |
| wake_overshoot: OUT above its final value after EN rises, from a shutdown held since power-up, in % of the 1.25 V full scale | at most 1 % | 0.00264 / 0.00265 / 0.00264 / 0.00716 % | 0.00144 % | 0.00953 % | fast_hot, gain=100, rail 1.6 V | met on the schematic |
| gain_change_ready: \|OUT - final\| when READY rises after a gain change, in % of the final reading, worst of the four changes | at most 1 % | 0.00456 / 0.00391 % | 0.00391 % | 0.0194 % | slow_cold, rail 2.5 V | met on the schematic |
| gain_change_glitch: OUT beyond both its old and its new level during a gain change, in % of the 1.25 V full scale, worst of the four changes | at most 1 % | 0.0391 / 0.0844 % | 0.0379 % | 0.0924 % | slow_cold, rail 2.5 V | met on the schematic |
<!-- end of results -->

## Error budget

What the ADC reads: Vout = (G +- GE) x Vsense +- G x Vos, from the Verilog-A model
(model/agrix.va with build/model/agrix.osdi) run in ngspice over the sense points at
the four combinations of the ends of G and Vos; `make budget` (model/budget.py) prints
it at each gain, 25, 50 and 100 V/V, from a sign-off run's figures
(build/signoff/agrix/spec/values.csv). At gain N, G's ends come from that gain's row
(model_gain, model_gain_g50, model_gain_g100), the sense points are 5, 10, 30 and 50 mV
times 25 / N (OUT 0.125 to 1.25 V at each gain), the reading is compared with
N x Vsense, and the model runs with that gain's select high (SEL25, SEL50 or SEL100).
Vos is input-referred: the same ends at every gain. GE is the spread of the mismatch
samples, which are taken at gain 25 only; gains 50 and 100 take the same spread, an
assumption and not a measurement (R1's part down to their taps has fewer units, so
their spread may be wider). Where G (Vsense + Vos) falls below zero, OUT rests at 0 V,
in the model and in the equation beside it.

The figures below are the model's, from the run of 2026-12-25 02:08 UTC on commit
83c97ec (`make test` on a clean clone; `make budget` on its table). Its inputs, each
a row of that run:

- G least at gain 25 24.994 V/V (model_gain, fast_hot vcm=1.6)
- G most at gain 25 25.002 V/V (model_gain, slow_cold vcm=2.5)
- G least at gain 50 49.976 V/V (model_gain_g50, fast_hot gain=50)
- G most at gain 50 50.003 V/V (model_gain_g50, slow_cold gain=50)
- G least at gain 100 99.909 V/V (model_gain_g100, fast_hot gain=100)
- G most at gain 100 100 V/V (model_gain_g100, slow_cold gain=100)
- gain error over the samples -0.2352 to +0.1782 % (gain_error_mismatch, tt, 3sigma of 30 samples): -+0.2067 % about the mean
- |Vos| systematic at most 0.1093 mV (offset_systematic, fast_hot vcm=1.6)
- Vos over the samples -1.357 to +1.371 mV (offset_3sigma, tt, 3sigma of 30 samples)

So Vos -1.466 to +1.480 mV at every gain (the worst systematic offset on top of the
samples' 3-sigma band, which already holds the typical one: the band counts it twice
and is the wider for it), and G's ends widened by the samples' gain spread, -+0.21 %.
The band of OUT and the total error in % of reading at each gain:

**Gain 25**: G 24.9419 to 25.0537 V/V (model_gain -+0.2067 %).

| sense (mV) | 25 x Vsense (V) | OUT least (V) | OUT most (V) | total error (% of reading) |
|---|---|---|---|---|
| 5 | 0.1250 | 0.0882 | 0.1624 | 29.88 |
| 10 | 0.2500 | 0.2129 | 0.2876 | 15.05 |
| 30 | 0.7500 | 0.7117 | 0.7887 | 5.16 |
| 50 | 1.2500 | 1.2105 | 1.2898 | 3.18 |

The model and G (Vsense + Vos) agree within 0.0107 mV.

**Gain 50**: G 49.8731 to 50.1068 V/V (model_gain_g50 -+0.2067 %).

| sense (mV) | 50 x Vsense (V) | OUT least (V) | OUT most (V) | total error (% of reading) |
|---|---|---|---|---|
| 2.5 | 0.1250 | 0.0516 | 0.1994 | 59.54 |
| 5 | 0.2500 | 0.1763 | 0.3247 | 29.88 |
| 15 | 0.7500 | 0.6750 | 0.8258 | 10.10 |
| 25 | 1.2500 | 1.1737 | 1.3268 | 6.15 |

The model and G (Vsense + Vos) agree within 0.0188 mV.

**Gain 100**: G 99.7023 to 100.2063 V/V (model_gain_g100 -+0.2067 %).

| sense (mV) | 100 x Vsense (V) | OUT least (V) | OUT most (V) | total error (% of reading) |
|---|---|---|---|---|
| 1.25 | 0.1250 | 0.0000 | 0.2736 | 118.86 |
| 2.5 | 0.2500 | 0.1031 | 0.3988 | 59.53 |
| 7.5 | 0.7500 | 0.6016 | 0.8999 | 19.98 |
| 12.5 | 1.2500 | 1.1001 | 1.4009 | 12.07 |

The model and G (Vsense + Vos) agree within 0.0455 mV.

The offset dominates: about 1.5 mV at the input is 30 % of a 5 mV reading and 3.0 % of
50 mV at gain 25; the gain's own share is 0.21 % (mismatch) plus 0.02 % (corners).
The specification's limit at full scale's tenth, 1 % of 1.25 V plus the gain times
2 mV (51.25, 112.5 and 212.5 mV at gains 25, 50 and 100), holds the band's ends at
every gain: at gain 25 its ends lie 36.8 mV below and 37.4 mV above 125 mV. The band is
the samples' 3-sigma spread, wider than the 30 samples themselves, each of which is
within 2 mV (the offset row, met). A system that calibrates the offset once (at zero or a
known sense) is left with the gain terms.

With the gain, the offset's share of a reading grows at the same OUT: full scale
shrinks to 25 and 12.5 mV at gains 50 and 100, so the same input offset is 2 and 4
times the fraction of each reading that it is at gain 25, while the gain terms stay a
fraction of the reading. At gain 100 the lowest point, 1.25 mV, is smaller than the
offset band's low end: G (Vsense + Vos) is below zero there, and the band's low end is
OUT at 0 V.

## The model

model/agrix.va (OpenVAF, continuous time only) stands in for the top level: the same
ports (VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100). agrix_ctrl's EN and
GAIN[1:0] reach it as EN and the one-hot selects, each read against VSS through a
smooth threshold at vlogic (0.6 V). Its equations, as its header gives them (u(x, w) =
(1 + tanh(x / w)) / 2; the min and the limits are hyperbolas 16 nA wide):

    wN  = u(V(SELN) - vlogic, wlogic),  run = u(V(EN) - vlogic, wlogic)
    T   = the selected tap's ratio: 1, 2, 4 at SEL25, SEL50, SEL100; 0 with no select
    G   = gain x T;  I_L = G / rout x (Vsense + vos), held to 0 .. ilim
    I_X = I_L / (1 + s T / (2 pi fp))                  the loop's pole, fp / T
    I_H = V(RSP, OUT) / (rpath - r1 + r1 / T)          the path's headroom at the tap
    PG  = run x u(V(VCC) - vuvlo, 10 mV) x u(V(VCC, RSP) - vhead, 10 mV)
          x u(V(IBIAS) / rbias - ibias_on, 10 nA)      EN and the three lockouts
    E = PG x V(VCC) - SS,  dSS/dt = E / (tdis K),  K = max(1, E / (sr tdis))
    EN_SS = u(SS - V(RSP) + vlet, 50 mV)               the soft start lets MP0 in
    I_S = PG x EN_SS x min(I_X, I_H), from RSP into OUT; rout || cout from OUT to VSS

So Vout = G (Vsense + vos) at DC in range; V(RSP) rout / (rout + the path) once it runs
out of headroom (OUT clipped); 0 V while shut down, with no tap selected, with VCC
below vuvlo, VCC - V(RSP) below vhead or the IBIAS current below ibias_on. When they
let go, SS climbs from 0 V at sr and OUT rises once SS is within vlet of V(RSP). VCC
draws iq running and iq_off shut down; IBIAS is a resistor rbias to VSS (shut down, rbias_off
beside it, about 1.1 MOhm: the pin rests near 0.6 V); RSN, EN and the selects draw nothing. Its parameters are set on a
model card, for example `.model magrix agrix gain=24.998 vos=-30u fp=876k
rout=124.9k cout=3.32p`, with an instance `N1 VCC 0 VDD RSP RSN OUT IBIAS EN SEL25
SEL50 SEL100 magrix` after `pre_osdi agrix.osdi`. Left out: the current limit's own
loop (ilim is a hard ceiling, not fitted), the error amplifier's wind-up in the clip
and at the break between two taps, the soft start's hold while the error amplifier's
first stage starts, the head start that a shutdown gives the soft start (the model
wakes from EN as from a power-up: slower than the transistors), and the headroom
lockout's rise at low rails (vhead is read at rail 2.5 V).

The bench "model" (bench/model.py) fits them to the transistors at each corner and
rail at gain 25: gain and vos from DC points at 10 and 45 mV (the pins' own voltage),
rout from the current into RSP, cout from OUT's admittance at 1 MHz, fp from a
least-squares fit to a 10 -> 40 -> 10 mV step, iq and iq_off from VCC's current
running and shut down; then it simulates the model with them against the
transistors. At gains 50 and 100 it fits the gain alone (rows model_gain_g50 and
model_gain_g100). From the sign-off run of 2026-12-24 01:30 UTC on commit acf99c5
(agrix_core extracted, the other blocks' schematics):

| corner, rail | gain (V/V) | vos (mV) | fp (kHz) | rout (kOhm) | cout (pF) | error at 30 mV (uV) | step rms (mV) |
|---|---|---|---|---|---|---|---|
| tt, 1.6 V | 24.9973 | -0.031 | 866 | 124.93 | 3.319 | 3.1 | 2.01 |
| tt, 2.5 V | 24.9982 | -0.025 | 899 | 124.93 | 3.314 | 3.5 | 2.01 |
| slow_cold, 1.6 V | 24.9981 | -0.017 | 872 | 136.77 | 3.610 | 2.0 | 1.83 |
| slow_cold, 2.5 V | 25.0009 | -0.019 | 904 | 136.77 | 3.607 | 5.2 | 1.84 |
| fast_hot, 1.6 V | 24.9938 | -0.104 | 688 | 114.21 | 3.040 | 8.8 | 2.94 |
| fast_hot, 2.5 V | 24.9955 | -0.088 | 716 | 114.21 | 3.035 | 9.8 | 2.91 |

The same run's gain at each corner's own rail: 49.991, 50.001 and 49.977 V/V at gain
50 (tt, slow_cold, fast_hot), 99.966, 99.996 and 99.910 V/V at gain 100. The error at
30 mV (row model_agreement, at most 2 mV; model_agreement_rails at both rails) is at
most 9.8 uV. The step rms is the model's step response against the transistors' over
the whole step run; cout is the IP's own capacitance at OUT (Cout, 3 pF, and the
switches' and MP0's junctions), beside the ADC's 2 pF. ilim is not fitted (16 uA, the
current limit at tt). A planted slip, 24 ROUT units instead of 25
(tests/faults/rout_24_units.patch, in the drawing and the schematic), turns the gain
to 24.0 and is caught by the row gain_error.

Outside the linear range the same bench reads rpath = V(RSP, OUT) / I_RSP at 100 mV,
rail 1.6 V (clipped at every corner), and runs the transistors through the lockouts at
30 mV (model_power.sp): VCC from its supply down at 10 mV/us to 2.0 V at rail 1.6 V and
to 2.6 V at rail 2.5 V, then back in 1 us; at rail 1.6 V then the IBIAS source down from
0.7 uA at 0.02 uA/us. vuvlo is VCC where OUT falls through half its level at rail 1.6 V
(the absolute lockout lies above the headroom one there), vhead is VCC - V(RSP) where
it falls at rail 2.5 V, ibias_on is the IBIAS pin's current where it falls on the bias
ramp, and the delays from VCC's return to OUT's half level at both rails give sr and
vlet (delay = (V(RSP) - vlet) / sr + rout (cout + 2 pF)). The model then runs the same
points and waveforms. From the same run; the model's errors are |model OUT -
transistors' OUT| at the rows' points:

| corner | rpath (kOhm) | vuvlo (V) | vhead (V) | ibias_on (uA) | delay at 1.6 / 2.5 V (us) | sr (V/us) | vlet (V) | 70 mV, rail 1.6 V: OUT, model's error | VCC 2.4 V, 30 mV, rail 1.6 / 2.5 V: OUT, model's error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15.62 | 2.481 | 0.304 | 0.423 | 6.22 / 15.44 | 0.0976 | 1.058 | 1.4222 V, 0.2 uV | 0 / 0 V, 0.02 / 0.02 uV |
| slow_cold | 17.10 | 2.665 | 0.300 | 0.344 | 6.62 / 17.09 | 0.0860 | 1.097 | 1.4222 V, 0.4 uV | 0 / 0 V, below 1 nV |
| fast_hot | 14.35 | 2.161 | 0.349 | 0.435 | 7.58 / 17.12 | 0.0944 | 0.939 | 1.4214 V, 44 uV | 0.7468 / 0 V, 327 / 13 uV |

Rows model_clip (at most 20 mV) and model_lockout (at most 10 mV, both rails) hold
these. At fast_hot VCC 2.4 V lies above the absolute lockout (2.16 V), so OUT is up in
both the transistors and the model. The model's own run of the lockout waveforms falls
within 5.0 to 6.7 mV of the transistors' VCC (its tanh step and output pole lag the
ramp), within 9.5 to 11.8 nA of their bias current, and rises within 0.22 us of their
delays. The defaults of model/agrix.va are the tt fit at rail 1.8 V (gain 25).

## Power order

PGOOD enables the output only with the bias present, VCC above an absolute lockout
(2.48 V at tt, 2.66 V at ss 0 C, 2.15 V at ff 105 C) and VCC - A above the error
amplifier's headroom (a replica of the input pair: about 0.35 V at tt and slow_cold,
0.38 V at fast_hot, rail 2.5 V). Without PGOOD, MP0 is held off, OUT is pulled to GND
and the rail sees gate leakage only. When PGOOD rises a soft start lets MP0 in over 15
to 30 us, and waits while the error amplifier's first stage is still dead after the
bias comes up. The switch between the error amplifier's output and MP0's gate is a
transmission gate: its PMOS half (MPSW) closes slowly near the end of the soft start,
and keeps the switch closed with VCC only a few hundred mV above the rail, where the
NMOS half alone lost its gate drive (doc/failures.md F34). Bench powerup (the CI run
of 2026-12-25 02:08 UTC on commit 83c97ec, agrix_core extracted), five orders: rail
first, VCC first, a VCC dip to 0 V, the bias late (50 mV sense, 10 us ramps) and VCC
rising over 1 ms after the rail (10 mV):

- OUT while not fully powered: at most 7.6 mV (row power_order_out, 0.1 V).
- OUT above 25 x Vsense at any time: at most 0.84 mV (slow_cold, rail 1.6 V; row
  power_order_overshoot, 51.25 mV); 0.77 mV at tt. Before MNPC held G near A while
  PGOOD is low (doc/failures.md F32), 42.8 mV at fast_hot, rail 2.5 V.
- Current into RSP with VCC at 0 V: at most 11.9 nA (fast_hot).
- Transfer error once powered: at most 3.2 mV (fast_hot, rail 1.6 V).
- Forward bias of any well junction: at most 0.19 V (slow_cold; row
  well_junction_forward, 0.4 V).

Over the ten crossings of doc/crossings.md the overshoot reaches 33.8 mV (sf, 0 C,
VCC 3.0 V, rail 2.5 V).

## Current limit and overdrive

With OUT shorted to GND and 500 mV across the shunt, I_S is held at 14.1 to 18.8 uA
over the corners and rails (rows current_limit_low and _high, 13 to 20 uA), 19.1 uA at
ff, 105 C, VCC 3.0 V, rail 2.5 V. The limit returns its replica current to OUT and draws
nothing else from the rail. After a 500 mV overdrive on the normal load (from
saturation at rail 1.6 V) OUT is back within 1 % in at most 3.46 us (row
overdrive_recovery, 10 us), and 40 us after the release it is within 1.28 mV of
25 x Vsense (row overdrive_final, 51.25 mV). Reversed sense (-5 and -50 mV): no current
out of RSP (at most 5e-12 A), MP0's gate at most 72 mV above its source, OUT at most
1.06 mV (fast_hot). All from the sign-off run, extracted core.

## OUT as a source: a sampling ADC on OUT

OUT is the top of ROUT. The amplifier drives I_S = Vsense / R1 into ROUT through
MP0, a current source, so OUT's source impedance is ROUT itself: 125 kOhm (25 units
of R1's kind; 124.9 kOhm at tt, 136.8 kOhm at slow_cold, 114.2 kOhm at fast_hot, the
model's rout). In parallel stand Agrix's own 3.30 pF at tt (the model's cout: Cout's
3 pF, MP0's drain, ROUT's extracted capacitance, the current limit, the wire; `signoff
sim ... model --corner tt`, commit 21e396a) and the ADC's 2 pF: 5.30 pF in all, a time
constant of 0.66 us (a pole at 0.24 MHz). Whatever charge a load takes from OUT comes
back only through ROUT.

OUT's filter. ROUT with Agrix's own Cout (3 pF, with the rest of OUT's own
capacitance 3.3 pF at tt) and the ADC's 2 pF is a first-order low-pass at OUT:
1 / (2 pi x 125 kOhm x 5.3 pF), about 0.24 MHz (0.22 MHz at slow_cold's 136.8 kOhm,
0.26 MHz at fast_hot's 114.2 kOhm). It holds what a rippling rail, VCC or ground
leaves at OUT near 10 MHz about 3 dB lower and narrows OUT's noise; it costs
settling, since OUT's own pole takes ln(100) x 0.66 us = 3.0 us to 1 % alone (the
settling rows read 3.3 to 3.8 us, limit 5 us; 1.7 us before Cout), and it is what a
sampling ADC's charge must come back through (below).

A sampling ADC that empties its capacitor Cs and puts it on OUT for a track time
t takes charge in two ways:

- Each sample: OUT and Cs first share OUT's charge, both at V x 5.30 / (5.30 + Cs)
  (16 % low for 1 pF), and then recover together with ROUT x (5.30 pF + Cs): 0.79 us
  for 1 pF at tt. A 300 ns track leaves the sample about 11 % low at any rate (the
  bench below: 10.8 to 10.9 % at 10 kHz). For 0.1 % the track must last ROUT (5.30 pF
  + Cs) ln(Cs / (5.30 pF + Cs) / 0.001), 4.0 us at tt for 1 pF (from the formula; the
  own runs that confirmed it, 2.4 us at tt and 2.6 us at slow_cold, were of the
  circuit before Cout, commit 9146498).
- On average: f x Cs x V, against I_S = V / ROUT. Where OUT cannot recover between
  samples, its level falls by f x Cs x ROUT of itself, so for 0.1 % an ADC may
  draw f x Cs x ROUT below 0.001: 1 pF sampled at 8 kHz at most.

Bench adc_sample (bench/adc_sample.sp, bench/meas/adc_sample.py; `signoff sim
signoff/agrix.toml adc_sample --corner C --samples 0`, runs of 2026-12-23 of commit
21e396a, agrix_core extracted from its layout, the other blocks' schematics): 50 mV
sense, OUT with the fixture's 2 pF, a 1 pF Cs reset to 0 V and put on OUT for
300 ns by two sg13_hv_nmos switches whose gates swing 0 to VCC with 3 ns edges;
what Cs holds at the end of the 300 ns against 25 x Vsense, the worst of the last
10 of 20 samples at 1 MHz and of the last 3 of 4 at 10 kHz, and OUT's level just
before that sample:

| corner (rail) | 1 MHz: Cs holds | worst at sample | OUT before it | 10 kHz: Cs holds | worst at sample | OUT before it |
|---|---|---|---|---|---|---|
| tt (1.8 V) | -13.58 % | 13 | -4.81 % | -10.88 % | 2 | -0.08 % |
| slow_cold (2.5 V) | -14.41 % | 19 | -5.82 % | -10.91 % | 2 | -0.04 % |
| fast_hot (1.6 V) | -12.91 % | 11 | -4.05 % | -10.83 % | 4 | -0.24 % |

The judged samples agree within 0.05 % of each other (the bench's measurement fails
otherwise). At 10 kHz OUT has recovered before each sample; the 300 ns track alone
costs the 11 %. At 1 MHz OUT has not recovered (-4.1 to -5.8 %): Cout holds more
charge against each sample, but takes longer to refill, so the sample reads 12.9 to
14.4 % low (15.1 to 16.3 % before Cout).

What to do:

- A track time of 4.4 us or more for 1 pF (the formula above at slow_cold's ROUT),
  with OUT left to recover between samples: Cs then holds OUT within 0.1 %.
- A hold capacitor Chold on OUT: each sample takes Cs / (Chold + Cs) of it, and the
  mean draw f x Cs x ROUT stays; OUT's bandwidth falls to 1 / (2 pi ROUT Chold).
  Own runs of the bench's deck on the circuit before Cout (commit 9146498; Cout's
  3 pF is small beside these), 300 ns track, after OUT's level has settled: 1 nF
  at 8 kHz reads -0.11 % (tt) and -0.14 % (slow_cold), the two terms adding; 2 nF
  at 4 kHz reads -0.03 % and -0.06 % (OUT's own error included), with OUT's
  bandwidth at 0.64 kHz.
- A buffer between OUT and the ADC (an op-amp follower, or the ADC's own input
  buffer), which draws no charge from OUT.

## Noise

Bench noise (bench/noise.sp, bench/meas/noise.py; `signoff sim signoff/agrix.toml
noise --corner C --samples 0`, the runs of `make plots` of 2026-12-25 on commit
10c24f4, the same figures to their digits as on commit 1692c3d; agrix_core extracted from its layout, the other blocks' schematics): .noise
at OUT from 10 Hz to 100 MHz with every device's own noise (the MOS models' thermal
and 1/f noise, the poly resistors' thermal and 1/f noise), at 50 and 5 mV sense,
each corner at its own rail. Input-referred means OUT's density divided by the gain,
here the whole closed-loop response |H(f)| = |Vout / Vsense| from an .ac of the same
operating point: 25 V/V at low frequency, times the loop's response and OUT's pole
(|H| at 100 kHz: 23.0 V/V at 50 mV and 22.5 V/V at 5 mV, tt). OUT's rms is its
density integrated from 10 Hz to 10 MHz (and, for comparison, to 100 MHz). R1's own
share at 100 kHz is 9.10 nV/rtHz at tt, against 9.10 nV/rtHz of 4kT R1.

| corner | sense | 1 kHz (nV/rtHz) | 100 kHz (nV/rtHz) | OUT rms, 10 Hz to 10 MHz | OUT rms, to 100 MHz |
|---|---|---|---|---|---|
| tt | 50 mV | 52.9 | 31.8 | 0.471 mV | 0.472 mV |
| tt | 5 mV | 52.8 | 31.7 | 0.407 mV | 0.407 mV |
| slow_cold | 50 mV | 50.0 | 29.1 | 0.406 mV | 0.407 mV |
| slow_cold | 5 mV | 49.9 | 29.0 | 0.361 mV | 0.361 mV |
| fast_hot | 50 mV | 62.3 | 39.3 | 0.598 mV | 0.598 mV |
| fast_hot | 5 mV | 62.2 | 39.2 | 0.486 mV | 0.486 mV |

The pair's larger area (960 um2 a side, the offset sizes) lowered the 1/f density at
1 kHz from 70.2 to 52.9 nV/rtHz at tt against the runs of 2026-12-23 (commit
21e396a).
The input-referred density hardly depends on the sense; OUT's rms does, since the
loop is slower at 5 mV and OUT's noise bandwidth narrower. Against the circuit
before the compensation buffers (commit 9146498: 57.3 and 30.5 nV/rtHz at tt) the
density rose by about a fifth: the buffers' sinks (one bias unit each) put their
current noise into D1 and D2 as the pair's tail does, and Cout (3 pF) narrowed OUT's
bandwidth, which lowered OUT's rms. Who made it in that older circuit (own reading
of its tt run's contributions at 50 mV, input-referred): at 100 kHz the input pair
22.1 nV/rtHz, the PMOS loads MP1 and MP2 15.7, R1 and R2 9.1 each, R4 4.9, ROUT 1.8;
at 1 kHz the input pair's 1/f noise, 48 nV/rtHz of the 57.3; the present circuit's
contributions were not read one by one.

The poly resistors make their noise: R1's share is read from the same run's
contributions (its ten rppd units, which the extracted core numbers anew, found
in the run's netlist as agrix_core's string RSP - TA4 - TA2 - TA1, the gain-25 tap)
and set against sqrt(4kT R1), with R1 the operating point's (V(RSP) - V(A)) / I_S:

| corner | R1 | sqrt(4kT R1) | R1's share at 100 kHz, 50 / 5 mV | at 1 kHz, 50 / 5 mV |
|---|---|---|---|---|
| tt, 27 C | 4997 Ohm | 9.10 nV/rtHz | 9.10 / 9.10 | 9.16 / 9.10 |
| slow_cold, 0 C | 5471 Ohm | 9.08 nV/rtHz | 9.08 / 9.08 | 9.14 / 9.08 |
| fast_hot, 105 C | 4569 Ohm | 9.77 nV/rtHz | 9.77 / 9.77 | 9.82 / 9.77 |

At 1 kHz R1 adds its own 1/f noise at 10 uA (50 mV), hardly any at 1 uA.

The power-good switch MNSW (agrix_fb) is a fully-on sg13_hv_nmos with no DC
current, the kind of device that some kits give negative thermal noise. Here every
contribution of every device is finite and not negative and they add up to OUT's
density within 1 % at every frequency (the bench fails otherwise); MNSW's own share
is 0.04 to 0.07 nV/rtHz at 100 kHz (those runs; MPSW, its PMOS twin, beside it). Its copy alone, gate at VCC and source at MP0's
gate voltage, shows 1.009 x 4kT Re(Z) at tt (1.012 at slow_cold, 1.010 at fast_hot;
Z 116, 491 and 122 Ohm): a channel at rest making its thermal noise.

The input-referred density, three corners, 50 mV (solid) and 5 mV (dashed), drawn
by doc/plots.py from the three runs above (`make plots`), with each curve's figures at 1 and 100 kHz in its legend:

![noise](noise.png)

## Known limits

- Input offset: every one of the 30 fixed-seed mismatch samples at each corner within
  2 mV (rows offset and offset_corners; README.md's table has the sign-off run's
  figures), and every one of 300 a corner (doc/offset_yield.md, `make offset-yield` on
  commit b3cfc5b, agrix_core extracted, the other blocks schematic; its '+ uncommitted
  changes' is doc/ripple_sweep.md, a record written just before; older than MNPC and
  MPSW in agrix_fb, which carry no current in operation, and not run again): sigma 0.422,
  0.414 and 0.436 mV at tt, slow_cold and fast_hot (the 0.45 mV budget), worst sample
  -1.23 mV. The stretch goal, mean -+ 3 sigma within 1.0 mV, is missed: -1.29 / +1.24
  mV at tt and -1.41 / +1.20 mV at fast_hot over those 300 samples (signoff/pending).
  A draw of 30 samples scatters sigma by about 0.06 mV: the 30 fixed-seed samples of
  `make plots` at tt gave 0.455 mV (commit 10c24f4), and those of the row offset_sigma 0.445 to 0.469
  mV over the three corners in the CI run on commit 83c97ec (0.442 to 0.461 mV on
  commit 2bda146, 0.38 to 0.41 mV on commit 4fb37ad): the row is missed
  (signoff/pending). The pair (960 um2 a side) and the loads carry
  62 and 33 % of the variance (bench offset_share); a pair twice that met it but rang
  D2 after a rail step and overshot at power-up (doc/failures.md F21c).
- Beyond the three corners: doc/crossings.md (`make crossings` on commit 10c24f4,
  this circuit; agrix_core extracted, the other blocks schematic) runs dc, cmrr, loop,
  inner, settle, ripple, rail_ripple_1m, cmstep, overdrive, powerup, wake, shutdown
  and lockout at ten crossings (ss, ff, fs and sf at 0 and 105 C, VCC 3.0 V, and
  passives bcs or wcs). Least margins there: the loop 76.6 deg (ff_cold_bcs, rail
  2.5 V) and 15.4 dB (slow_cold), at gains 50 and 100 84.7 / 87.9 deg and 21.2 / 27.4
  dB; the inner loop 85.4 deg (ff_cold_bcs, rail 1.6 V) and 17.9 dB (slow_cold);
  D2 after a rail step 23.1 % (ff_cold_bcs; row 25 %); settling 3.96 us at gain 25,
  4.45 us at gain 50 and from no load 4.35 us (all ss_hot_wcs); OUT over the sense at
  power-up 33.8 mV (sf_cold_vcc3; row 51.25 mV); well forward bias 0.19 V; the
  headroom lockout releases at 0.425 V at most (fs_hot_vcc3) with 12.8 mV of drift,
  and the transfer just above it is within 7.8 mV. Open there (signoff/pending):
  settling_g100 5.11 to 5.94 us at the four hot crossings with fs, sf or wcs passives
  (ss_hot_wcs the slowest; doc/failures.md F33), the wake from EN 24.4 to 26.2 us at
  105 C with VCC 3.0 V (F35), and the lockout rows at ss_cold_bcs, where the absolute
  lockout (VCC 2.85 to 2.89 V) governs at rail 2.5 V and the bench's hold falls below
  it at 50 mV.
- VCC ripple: the rows hold 20 dB at 100 kHz, 1 MHz and 10 MHz (33.4 dB worst at
  1 MHz in the sign-off run). Between them, doc/ripple_sweep.md (`make ripple-sweep`,
  2026-12-24, commit 10c24f4, this circuit; schematic but for the extracted agrix_core) gives 29.9 dB
  at 2 MHz (fast_hot, rail 2.5 V) as the least.
- A moving rail (0.9 V at 30 mV sense): OUT within 3.2 mV of 25 x Vsense for a 20 us
  ramp (row rail_ramp, the sign-off run); on the circuit of commit 6eb539f, before the
  compensation buffer, 98 to 120 mV away for a 1 us ramp and 0.40 to 0.46 V for a
  100 ns edge (bench railramp's other ramps, not run again since).
- Waking from zero sense: 0 to 40 mV settles to 1 % in at most 4.29 us (row
  settle_wake, the sign-off run; 1.91 us before Cout and the compensation buffer); 0 to
  5 mV reached 90 % in 2.8 to 3.3 us on commit 6eb539f. At zero sense OUT rests at up to about 3 mV at
  fast_hot (MP0's leakage below the idle clamp; own run of the schematic core); the
  function is specified from 5 mV.
- OUT is a 125 kOhm source: a sampling ADC's 1 pF on OUT for 300 ns holds 10.8 to
  14.4 % less than 25 x Vsense (bench adc_sample); the ADC needs a track of 4.4 us,
  a hold capacitor or a buffer (OUT as a source, above).
- Not characterised: mismatch of the current limit and of the power-order
  thresholds; the blocks other than agrix_core and agrix_ea are not drawn, and the
  wires between blocks are estimates.
- agrix_ea as drawn (layout/ea.py) is 334 x 245 um: rows of devices with routing
  channels, not packed. The sign-off's benches simulate its schematic: on its
  extraction three rows were missed (doc/failures.md F27, F28; signoff/pending,
  ea_extracted): rail_ripple_1m_g100 19.34 dB at fast_hot, rail 1.6 V (the wiring of
  G, XC and Cc's plate to the substrate draws the rail's ripple into the
  compensation), wake 25.2 us at fast_hot, gain 100, rail 2.5 V, and
  power_order_overshoot 52.9 mV at tt, rail 2.5 V (the wiring on D1 and D2 slows the
  first stage's recovery from saturation as the soft start lets MP0 in). Run again
  with the extraction on the circuit of commit 8be4690 (after the wake's fix and
  MNPC; before MPSW): power_order_overshoot 52.4 mV at tt, rail 2.5 V,
  rail_ripple_1m_g100 19.32 dB at fast_hot, rail 1.6 V, and the wake met (18.35 us at
  fast_hot, gain 100, rail 2.5 V); own runs, not the sign-off's. Magic's
  extraction also counts each gate's area over its well or the substrate with the
  field oxide's capacitance (87 aF/um2), on top of the model's own gate capacitance:
  about 6 fF a load finger, 25 fF on each of MID and D2.
- The wake from a shutdown entered while running fails the row wake_overshoot: OUT
  overshoots its final value while READY is low. PG2 is not emptied: when EN falls,
  MNRD clears RUND before PGN rises, so MNDIS never empties PG2, which stays near VCC,
  and the soft start does not act. Bench shutdown enters its shutdown only at
  power-up, so the sign-off does not measure this case (signoff/pending,
  wake_overshoot_after_running; doc/failures.md F36).
- The isolated p-wells' junction is simulated as a capacitor (102 fF, the kit's
  dpwdnw capacitance at 0.75 V reverse), not as the kit's diodes, which stopped
  ngspice's transients (doc/failures.md F26); MPXC holds it below 0.4 V forward
  (row well_junction_forward).

## Curves

Drawn by doc/plots.py from `make plots` (signoff sim of the dc, loop, settle, railac
and noise benches at tt, slow_cold and fast_hot, and of dc with 30 mismatch samples
at tt) and `make ripple-sweep` (doc/ripple_sweep.md), 2026-12-24 and 25, on commit
10c24f4, this circuit
(agrix_core extracted, the other blocks schematic); each caption names its bench,
netlists, date and the commit its runs ran on. The offset histogram of
doc/offset_yield.md (below) holds 300 samples a corner of commit b3cfc5b.

Transfer error Vout - 25 x Vsense against the sense, three corners, both rails:

![transfer error](transfer.png)

Loop gain and phase at G (Tian's double injection, loop whole), three corners, both
rails, each at its sense point of least phase margin:

![loop gain](loop.png)

The step, 10 -> 40 -> 10 mV (100 ns edges), three corners, rail 1.6 V:

![step](settle.png)

VCC ripple rejection from 100 kHz to 10 MHz, 50 mV sense:

![ripple](ripple_sweep.png)

The rail's small signal to OUT from 10 kHz to 10 MHz, 50 mV sense, three corners
(each at its own rail; bench/railac.sp, from `make plots`). The rail ripple rows ask
20 dB, -20 dB here, at 100 kHz, 1 MHz and 10 MHz:

![rail to OUT](rail_to_out.png)

The input-referred noise density from 10 Hz to 10 MHz, three corners, 50 and 5 mV
sense: under Noise, above.

The input offset of the 30 fixed-seed mismatch samples of `make plots` (tt), with the
2 mV limit:

![offset](offset.png)

The input offset of 300 fixed-seed samples at each corner (doc/offset_yield.md, commit
b3cfc5b):

![offset yield](offset_yield.png)

The drawn core (layout/core.py, which also writes this picture; 248 x 91 um with the
960 um2 pair, DRC clean, LVS match, `signoff run signoff/core.toml`):

![core](core_layout.png)

The drawn error amplifier (layout/ea.py, which reads every size from ip/agrix_ea.spice
and writes this picture; 334 x 245 um, DRC clean, LVS match, `signoff run
signoff/ea.toml` on commit 564bfad, whose row ea_offset holds the drawn amplifier's
offset with the core's pair and an ideal servo within 0.2 mV, 0.139 mV at most over the
three corners and both rails, and catches a planted slip, one of MNBT's four strings
left open; the whole amplifier's rows simulate its schematic, Known limits). From the
bottom: four rows of bias units, the buffer sinks' 4 x 4 units in common centroid over
two rows with MN4's units, a dummy at each end; the cascodes, with a p+ tie on VSS among
them (every part of an NMOS active lies within 20 um of a substrate tie, LU.b, read with
KLayout outside the sign-off); MNCB and MNCB1 each in the kit's isolated p-well (nBuLay
under an n-well ring on NW, a p+ tap on the buffer's source inside) and MPXC; Rz, RNW
and Rdd2; the loads in one n-well, MP3a MP1 MP2 | MP2 MP1 MP3b with MP1 and MP2 split in
halves about the centre, dummies at the ends. Left: the MIM capacitors (Cc on top, over
a Metal4 shield on NW), the Metal3 trunks, the compensation's nets nearest the rows over
a Metal1 plate on NW. Between rows, p+ substrate ties on VSS part the rail's devices
from the loads' n-well.

![ea](ea_layout.png)
