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
  agrix_fb|  MNSW (power-good switch) -> GM;  MPOFF, MPSS (soft start) hold GM at AF;
          |  MNPC + MNPR hold G near AF while VCC is up and PGOOD low
          AF -- Rd 10k
         MP0 (gate GM, source on AS, well on AF) + replica MPR -> Rs ->+
          |                                                   |
         OUT -----------------------------------------------<-+-- Cout 3 pF
          |   agrix_ilim: current limit (followers, pair, OTA onto VJ, MNJ lifts G)
          |   agrix_clamp: idle clamp, MNF/MNQ (G just below A) -> D2
        ROUT = 25 units --- VSS         ADC: 2 pF
          agrix_pgood: PGOOD (bias, VCC over the lockout, VCC - A over the EA's headroom
          by a replica of the pair), soft start's ramp PG2 (held while the EA is dead,
          started ahead after a shutdown from power-up), MNOUT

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
layout/core.py (doc/core_layout.png), agrix_ea by layout/ea.py (doc/ea_layout.png).

## Results

The table below is generated (doc/results.py, `make results`) from one run of
`signoff run signoff/agrix.toml`, named in its first line; doc/datasheet.md carries the
same table. It is of commit 83c97ec, this circuit, run by `make test` on a clean clone
(signoff/agrix.toml SIGNOFF OPEN: offset_sigma, missed on that draw, stands in
signoff/pending). Corners: tt (VCC 3.3 V, 27 C, rail 1.8 V), slow_cold (ss, 3.0 V, 0 C,
res/cap wcs, rail 2.5 V) and fast_hot (ff, 3.6 V, 105 C, res/cap bcs, rail 1.6 V); rows
that sweep the rail run it at 1.6 and 2.5 V. agrix_core, which holds the gain's
resistors and the input pair, is simulated from its drawn layout's extraction
(capacitance); agrix_gsel, agrix_ls, agrix_en, agrix_ea, agrix_fb, agrix_ilim,
agrix_clamp, agrix_pgood and agrix_bias are their schematics' transistors with
estimated wire loads between blocks. agrix_ea is drawn (layout/ea.py) and signed off
alone (signoff/ea.toml), but three rows missed on its extraction and the benches
here simulate its schematic (signoff/pending, ea_extracted). The status column is
the sign-off's own and reads "on the schematic" for every row of this configuration;
the run's log names what it simulated as schematic: those nine blocks.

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

The drawn core alone (`signoff run signoff/core.toml` on the offset branch's commit
e6696df, SIGNOFF PASS; its DRC and LVS again on 3791a1e): zero DRC errors, LVS match,
248.1 x 91.1 um with the 960 um2 pair, ROUT / R1 within 0.0007 % of the gain at each
of R1's taps (TA1, TA2, TA4: 25, 50, 100) on the extraction at every corner; the gain
straps, from their drawn size (layout/core.py): 0.12, 0.38 and 0.69 Ohm in R1's path
at gain 100, 50 and 25 (0.010, 0.015 and 0.014 % of the gain), 8.7 Ohm in ROUT's
(0.007 %), wiring gain errors of -0.003, -0.008 and -0.007 % against their 0.1 %
budget. The drawn error amplifier alone (`signoff run signoff/ea.toml` on commit
564bfad, SIGNOFF PASS): zero DRC errors, LVS match, 334 x 245 um, every part of an
NMOS active within 20 um of a substrate tie (LU.b; the drawing read with KLayout,
outside the sign-off), the row ea_offset
(the extracted EA's offset with the core's pair and an ideal servo) 0.139 mV at most
against 0.2 mV, a planted slip caught; the whole
amplifier's rows simulate its schematic (signoff/pending, ea_extracted). The crossings of
process, supply and temperature beyond the three corners are in doc/crossings.md
(`make crossings`, outside CI), of commit 10c24f4, the circuit on main (ip/ has changed
since in comments only); settling_g100 and the wake missed at the hot crossings and the
lockout rows not read at ss_cold_bcs are listed in signoff/pending. Open items, each
with its reason and best figure, are in signoff/pending, which CI prints. The datasheet with its curves is doc/datasheet.md;
the review table is doc/review.md; design failures and their fixes are in
doc/failures.md.

## Use

Set-up is two commands, from the project's root, on a machine with ngspice, the IHP
SG13G2 kit under $PDK_ROOT and `signoff` (the project's sign-off command, installed on
the machine; read `signoff help`):

    make bench      # the main bench (dc: transfer, gain error, offset) at the typical corner
    make test       # what CI runs (.ci/run): the whole sign-off, the pending list, the tests

`make build` (part of both) draws agrix_core and agrix_ea with the kit's PCells:
layout/core.py and layout/ea.py, run by $PYTHON_EXE (a python with KLayout's module,
/opt/eda/bin/python3 by default), write build/layout/agrix_core.gds and agrix_ea.gds;
core.py prints the gain straps' resistance.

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
on signoff/pending. The run of commit 83c97ec ends SIGNOFF OPEN, offset_sigma (0.469 mV
against 0.45 mV on its 30-sample draw; 0.414 to 0.436 mV over 300 samples a corner)
being its one open row; a missed stretch row, the rows missed at the crossings
(doc/crossings.md: settling_g100 and the wake at the hot crossings, the lockout at
ss_cold_bcs), the wake's overshoot after a shutdown entered while running, the drawn
agrix_ea's extraction, the wells' kit diodes and CI's time stand in signoff/pending as
the project's own rows (keys with no colon), which CI prints.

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
