# Agrix review table

The design review's findings DR1 to DR10 and the repairs R11 to R28 found in the
reviews, each with the bench or run that shows it in this project, its figure at
the typical corner and its status. Figures: `signoff sim signoff/agrix.toml BENCH
--corner C` runs of 2026-12-23 at tt, slow_cold and fast_hot, with agrix_core
extracted from its drawn layout (capacitance) and the other blocks' transistors
(schematic, estimated wire loads between blocks); tt at rail 1.6 / 2.5 V unless a cell
says otherwise. "Own run" marks a direct ngspice run of a bench deck on a copy of the
circuit. The failures and attempts behind them are in doc/failures.md. The rows' cells give
the figures of the circuit they were measured on: DR1, DR7, R21, R22 and R26 to R28
those of the sign-off run of 2026-12-23 15:46 UTC (commit dbd60f0, SIGNOFF PASS),
the other rows those of earlier circuits of the same day (DR6 and R18 to R20 of the
run of 05:12 UTC, commit 6eb539f; the rest before the headroom lockout). Since then
the compensation buffer (R21), Cout, the inner loop's damping (DR7) and the well
junctions (R27) went in: the results table in README.md holds every row's figure in
the run of dbd60f0 (among others: phase margin 85.2 deg least, VCC ripple 33.4 dB,
settling 3.76 us and iq 26.6 uA).

| id | finding | shown by | figure at tt | status |
|---|---|---|---|---|
| DR1 | Cc to D2 carries VCC ripple into MP0's gate | bench/ripple.sp: rejection_db (the whole disturbance at OUT, harmonics included) at 50 mV, every corner, both rails | 34.9 / 35.7 dB | met (row 20 dB): 33.4 dB worst (fast_hot, 1.6 V), the sign-off run of 2026-12-23 15:46 UTC, commit dbd60f0. Cc + Rz now go from G to XC, the source of the common-gate buffer MNCB (R21); vcc_to_ga_db is printed but is no proxy for OUT (with Rd, R11) |
| DR2 | CMRR is set by the EA's gain | bench/cmrr.sp (cmrr_db), bench/loop.sp (ea_gain_db) | CMRR 112.6 dB | met (row 66 dB: 105.2 dB worst, slow_cold) |
| DR3 | systematic offset from MP3's VSD | bench/dc.sp without mismatch: offset_systematic (R12); offset row over 30 samples | vos +0.032 / +0.030 mV; worst sample 1.17 mV | met: at most 0.058 mV (fast_hot, 1.6 V) against 0.2 mV, after the tail was matched to MN4 (F9) |
| DR4 | the second pole from MP3's gate | bench/loop.sp: pm_deg, gm_db, ugf_hz over 5 to 50 mV | phase margin 70.3 / 68.7 deg, gain margin 12.7 / 12.3 dB | met; see R11 |
| DR5 | the current limit at a low rail, and its bias | bench/overdrive.sp: is_lim_ua with OUT at GND, recover_us on the normal load | 15.8 / 16.2 uA; recovery 3.1 / 3.2 us | met at the three corners (14.1 to 18.8 uA, rows 13 to 20 uA) and at ff, 105 C, VCC 3.0 V, rail 2.5 V (19.1 uA, once 21.3 uA; now the row current_limit_hot_low_supply) |
| DR6 | nothing held MP0 off without VCC or the bias | bench/powerup.sp: out_max_v, irsp_off_ua, out_over_mv, err_final_mv, five power orders (R18) | OUT 2.4 / 2.9 mV unpowered; RSP 1.8 / 2.3 nA at VCC 0 V; OUT 1.2 / 29.3 mV above 25 x Vsense | met: OUT unpowered at most 7.6 mV (row 0.1 V), overshoot at most 0.84 mV (slow_cold, rail 1.6 V; row 51.25 mV) in the CI run on commit 32df7f1, after the third attempt of F5 (R18) and MNPC (F32; 40.6 mV before) |
| DR7 | the MID loop rings | bench/cmstep.sp: overshoot of MID and D2 after a 0.9 V rail step (rail 1.6 V) | MID 0 %, D2 0.9 % | met (own rows, 25 %): D2 3.1 % worst (fast_hot), the sign-off run of 2026-12-23 15:46 UTC, commit dbd60f0. With the compensation buffer D2 rang at 59 to 64 % (the inner loop G - Cc - XC - MNCB - D2 - MP3, doc/failures.md F16) until 20 kOhm + 2 pF from D2 to VCC damped it |
| DR8 | an ideal break at G reads the margin high | bench/loop.sp: Tian's double injection between the EA's output and the feedback block's input, loop whole (agrix_open) | as DR4 | done |
| DR9 | the corners miss the fastest and slowest loop and the least headroom | doc/crossings.md (`make crossings`, commit 1df2b14): dc, cmrr, loop, settle, ripple, overdrive and powerup at ten crossings, 30 mismatch samples each | phase margin at the fastest loop (ff, 0 C, res/cap bcs) 65.3 deg (row 60 deg) | every row met at every crossing but power_order_overshoot (pending, up to 973 mV) and the stretch offset_3sigma. The crossing ff, 105 C, VCC 3.0 V, rail 2.5 V, once missed (offset -0.46 mV, limit 21.3 uA), is now two rows at fast_hot with vdd 3.0 V |
| DR10 | stage-1 gain and the pair's headroom | bench/dc.sp and bench/loop.sp at slow_cold; crossings fs, sf | slow_cold: err 0.57 / 0.37 mV, phase margin 71.6 / 70.1 deg; the cascodes keep 0.37 V of VDS and the pair 0.27 V at rail 2.5 V (own operating point) | met at slow_cold; fs and sf in doc/crossings.md |
| R11 | the gain margin was 4 to 6.5 dB: the EA's gain stops falling above 3 MHz (Cc ties G to X2, which moves with the pair) | bench/loop.sp: gm_db, the least margin over the sense points and phase crossings; row loop_gain_margin (10 dB) | 12.7 / 12.3 dB | met: least 12.0 dB (slow_cold, 2.5 V); phase margin least 68.7 deg. Rd (10 kOhm) degenerates MP0, Cc 4.7 -> 1.6 pF (F2). Planted fault tests/faults/rd_bypassed.patch caught by the row |
| R12 | systematic offset at every corner; the offset samples' spread | offset_systematic (0.2 mV) at every corner and rail; offset_3sigma, a stretch row (statistic 3sigma, 1.0 mV) | +0.032 / +0.030 mV; 3sigma band -1.80 to +1.47 mV | offset_systematic met (0.058 mV worst, fast_hot, 1.6 V; 0.024 mV at ff, 105 C, VCC 3.0 V, rail 2.5 V, now a row). offset_3sigma missed (stretch, gates nothing): the pair alone gives sigma 0.45 mV (7 mV um / sqrt(240 um2) a half, two halves a side), so 3 sigma is 1.35 mV before the loads; only a larger pair, a change of the drawn core, would reach it |
| R13 | the falling edge was not measured | bench/settle.sp steps 10 -> 40 -> 10 mV; settle_fall_us; row settle_fall (5 us) | 1.63 / 1.61 us (rise 1.56 / 1.55 us) | met: 1.73 us worst (slow_cold, 2.5 V) |
| R14 | a moving rail reaches OUT | bench/railramp.sp: the rail 1.6 -> 2.5 -> 1.6 V at 30 mV, ramps of 20 us, 1 us and 100 ns; row rail_ramp (20 us ramp, 12.5 mV) | 5.6 mV; 1 us: 97 mV; 100 ns: 0.41 V | met: 7.3 mV worst (fast_hot). Cc smaller, and Cc's twin Cr from B to X1 (F10). The 1 us and 100 ns figures are the datasheet's |
| R15 | VCC ripple above and below 1 MHz | bench/ripple_100k.sp, bench/ripple_10m.sp; rows ripple_100k, ripple_10m (20 dB); ripple.py counts every harmonic | 100 kHz 40.8 / 41.7 dB; 10 MHz 28.4 / 27.8 dB | met: 100 kHz 40.6 dB, 10 MHz 27.8 dB worst. At slow_cold, rail 2.5 V the 100 kHz harmonics now cost 1.3 dB (46.4 against 47.7 dB for the fundamental alone); MPVC keeps 0.21 V there |
| R16 | waking from no load took up to 7.1 us | bench/wake.sp: 0 -> 40 mV to 1 % (wake_us), 0 -> 5 mV to 90 % (wake5_t90_us); row settle_wake (5 us) | 1.79 / 1.77 us; 0 -> 5 mV 2.8 us | met: 1.92 us worst (slow_cold, 2.5 V). The idle clamp holds G 0.09 to 0.38 V below A at zero sense (F8) |
| R17 | reversed sense drove current out of RSP through forward-biased junctions | bench/reverse.sp at -5 and -50 mV: irsp_out_ua, gma_v, out_mv; rows reverse_rsp_current (0.5 uA), reverse_gm_a (0.3 V), reverse_out (10 mV) | 0 uA; GM - A 0.067 V; OUT 0.002 mV | met: GM - A at most 0.072 V, OUT at most 1.1 mV (fast_hot), no current out of RSP. The same idle clamp (F8) |
| R18 | a slowly rising VCC overshot (the lockout was absolute, the EA needs VCC - A) | bench/powerup.sp case 5: rail first, 10 mV, VCC 0 to vdd in 1 ms, the bias 0.25 to 0.5 ms into it; row power_order_overshoot over all five cases | case 5 before: 420 mV over at rail 2.5 V (tt); all cases after: 1.2 / 29.3 mV | met at the three corners: 0.84 mV worst in the CI run on commit 32df7f1 (40.6 mV at fast_hot, 2.5 V, the VCC dip, before MNPC, F32). Third recorded attempt of F5: a headroom lockout from a replica of the pair (PGOOD at VCC - A of about 0.35 V), a soft-start hold while the EA's first stage is dead, a resistor for the absolute lockout's load. Four crossings rerun once (F5): sf, 0 C, VCC 3.0 V still 59.8 mV over (outside CI; the datasheet's known limits) |
| R19 | the bias tolerance was not stated, and the dc bench lost its operating point at 0.5 and 2 uA | rows function_bias_low and function_bias_high: bench/dc.sp at IBIAS 0.7 and 1.3 uA, every corner and rail; the datasheet states 0.7 to 1.3 uA | 1.02 / 0.95 mV at 0.7 uA, 0.67 / 0.62 mV at 1.3 uA | met: 1.90 mV worst (fast_hot, 0.7 uA, 1.6 V). With the headroom lockout the operating point failed at slow_cold, 2.5 V (err 1125 mV): dc and the model bench now settle each point by a 100 us transient and print nothing unless OUT is still (F5) |
| R20 | overdrive timed recovery against its own final value, which no row held | overdrive.final_err_mv, \|OUT - 25 x Vsense\| 40 us after the release; row overdrive_final (51.25 mV) | 0.70 / 0.65 mV | met: 1.28 mV worst (fast_hot, 1.6 V) |
| R21 | the rail itself carries the logic's ripple (the shunt sits in the accelerator's rail), and it reaches OUT | bench/rail_ripple_100k.sp, rail_ripple_1m.sp, rail_ripple_10m.sp: a 25 mV sine on the rail source at 50 and 5 mV sense, rejection_db the worse point (bench/meas/ripple.py --source rail: the whole disturbance at OUT, as for VCC, OUT checked at its working point); rows rail_ripple_100k, rail_ripple_1m, rail_ripple_10m (20 dB), every corner, both rails; bench/railac.sp: the rail's small signal to OUT, 10 kHz to 10 MHz (doc/rail_to_out.png) | 100 kHz 42.0 / 46.5 dB, 1 MHz 29.1 / 30.2 dB, 10 MHz 24.1 / 24.4 dB | met: 35.8, 25.5 and 23.7 dB worst (fast_hot, 1.6 V), the sign-off run of 2026-12-23 15:46 UTC, commit dbd60f0. Before the repair (commit 2c2bb18): 2.50 dB at 1 MHz, 15.01 dB at 10 MHz. Repair: Cc returns into a common-gate buffer in an isolated p-well that follows the rail (doc/failures.md F14, F16) |
| R22 | the die's ground bounces against the board's, and OUT is read on the die's ground | bench/ground_bounce_1m.sp, ground_bounce_10m.sp: node 0 is the die's ground (the DUT's GND, the ADC's 2 pF), the rail source, I_LOAD and VCC's source sit on the board's ground, a 25 mV sine between the two; OUT against the die's ground, 50 and 5 mV sense (ripple.py --source ground); rows ground_bounce_1m, ground_bounce_10m (20 dB), every corner, both rails | 1 MHz 29.9 / 32.3 dB, 10 MHz 25.3 / 25.7 dB | met: 26.8 and 24.7 dB worst (fast_hot, 1.6 V), the sign-off run of 2026-12-23 15:46 UTC, commit dbd60f0. Before the repair (commit 2c2bb18): 2.84 and 16.29 dB |
| R23 | OUT is a 125 kOhm source: what a sampling ADC's draw does to it was not stated | bench adc_sample (bench/adc_sample.sp, bench/meas/adc_sample.py; no row, the datasheet's): a 1 pF reset to 0 V and put on OUT for 300 ns by two sg13_hv_nmos switches, at 1 MHz and 10 kHz, 50 mV; `signoff sim ... adc_sample --corner C` of 2026-12-23, commit 9146498, extracted core | 1 MHz: -15.06 % (sample 16 of 20); 10 kHz: -14.61 % (sample 3 of 4) | characterised at the three corners: -13.77 to -16.26 % at 1 MHz, -13.37 to -15.66 % at 10 kHz (slow_cold the worst). doc/datasheet.md states OUT's source (ROUT 125 kOhm, 2.29 pF with the ADC's 2 pF), the draw an ADC may make for 0.1 % (f x Cs x ROUT below 0.001: 1 pF at 8 kHz), the track time (2.6 us for 1 pF) and the remedies, a hold capacitor or a buffer (own runs of the deck: 2 nF at 4 kHz -0.06 % at slow_cold) |
| R24 | noise was not characterised | bench noise (bench/noise.sp, bench/meas/noise.py; no row): .noise at OUT, 10 Hz to 100 MHz, 50 and 5 mV, referred to the input by the closed-loop response \|Vout / Vsense\| of an .ac; R1's share from the run's own contributions; MNSW's share and its copy's noise against 4kT Re(Z); `signoff sim ... noise --corner C` of 2026-12-23, commit 9146498, extracted core | 57.3 nV/rtHz at 1 kHz, 30.5 nV/rtHz at 100 kHz, OUT 0.633 mV rms (10 Hz to 10 MHz) at 50 mV; R1 9.08 nV/rtHz against sqrt(4kT R1) 9.10 | characterised at the three corners: 55.4 to 65.4 nV/rtHz at 1 kHz, 28.3 to 37.2 at 100 kHz, OUT 0.45 to 0.74 mV rms (fast_hot the most); R1's share within 0.3 % of sqrt(4kT R1) at each corner; MNSW's contributions finite and positive (0.03 to 0.2 nV/rtHz), its copy 1.009 to 1.012 x 4kT Re(Z); curve doc/noise.png |
| R25 | the model was right only in its linear range: at rail 1.6 V it gave 1.50 V at 60 mV and 2.00 V from 80 mV where the transistors clip at 1.429 V, and 0.751 V at VCC 2.4 V, 30 mV, where the lockouts hold OUT at 0 V | bench model (bench/model.py): clip_err_mv, \|model - transistors\| at 70 mV, rail 1.6 V; lockout_err_mv at 30 mV, VCC 2.4 V, rails 1.6 and 2.5 V; rows model_clip (20 mV) and model_lockout (10 mV). The model now clips through rpath, holds OUT at 0 V below its absolute, headroom and bias lockouts and releases it through a soft start, each fitted to the transistors at every corner (doc/datasheet.md, the model; doc/failures.md F13) | OUT 1.4287 V, model within 0.07 uV; at VCC 2.4 V OUT 0 V, model within 0.02 uV (rails 1.6 / 2.5 V) | met at the three corners (`signoff sim signoff/agrix.toml model --corner C --samples 0`, 2026-12-23, commit 2c2bb18): clip at most 30 uV (fast_hot), lockout at most 154 uV (fast_hot, rail 1.6 V, where VCC 2.4 V is above the 2.16 V lockout and OUT is 0.751 V); model_agreement and model_agreement_rails at most 9.2 uV, model_gain 24.997 to 25.002 V/V; the 24-unit ROUT fault still reads 24.0 V/V |
| R26 | the crossings record was stale (commit 1df2b14) | `make crossings` (bench/crossings.py, bench/crossings.toml), outside CI: dc, cmrr, loop, settle, ripple, rail_ripple_1m, cmstep, overdrive and powerup at the ten crossings | 10 crossings in 16.9 min; at least 23 rows met at each | open, listed in signoff/pending (crossings): function_bias_high misses at fs_hot_vcc3 and ss_hot_wcs (OUT left at 0 V, IBIAS 1.3 uA, rail 2.5 V, VCC 3.0 V, 105 C), cm_step_d2 29.7 % at sf_hot_vcc3, 2 to 5 of 30 mismatch samples stalled at three cold corners. Record of commit c054500 (circuit of dbd60f0) |
| R27 | the wells on signal nets (MP0's and MPR's n-well on A, and others) were in no simulation | a junction element per well in the schematics: n-wells as diodes with the kit's ddnwpsub figures, the isolated p-wells' junctions as their capacitance (doc/wells.md); bench/wells.sp prints the well on A and every well's leakage with the kit's full figures | A's well 37.7 fF at the rail; 1.8 pA from A, 18 pA all wells | done: at 105 C (fast_hot) 36.9 fF, 32 pA from A (0.003 % of I_S at 5 mV), 146 pA all (`signoff sim ... wells --corner C`, commit dbd60f0). The kit's process specification gives no well figure; the diode library is the source |
| R28 | a planted patch claimed a catch that no longer happened | tests/faults/loads_on_d1.patch: with the compensation buffers the loop does not come up under it (OUT 1.4 uV); the ripple bench read that still OUT as 75 to 84 dB | the ripple measurement now fails a run whose OUT is not at 25 x the sense (tests/test_ripple.py), and the fault's catch is function_tt; its header says so | caught: 4 of 4 faults pass in the sign-off run of 2026-12-23 15:46 UTC, commit dbd60f0; no longer listed in signoff/pending |
| R29 | offset yield: the 2.0 mV row passed on its draw (sigma 0.68 to 0.70 mV against a 0.45 mV plan) | rows offset (30 samples, tt), offset_corners (30 samples at slow_cold and fast_hot, every one within 2.0 mV), offset_3sigma_corners (mean -+ 3 sigma within -+2.0 mV, every corner), offset_sigma (0.45 mV, every corner); bench offset_share (outside CI): each device's share of the offset variance, the kit's per-device VT and current-factor mismatch moved one device at a time; `make offset-yield` (bench/offset_yield.py): 300 samples a corner, doc/offset_yield.md | sigma 0.422 / 0.414 / 0.436 mV at tt / slow_cold / fast_hot, worst -1.23 mV, none beyond 2 mV (300 samples a corner, `make offset-yield` on commit b3cfc5b, doc/offset_yield.md) | partly met. The pair 960 um2 a side (was 480), the buffer sinks 4 x 4 bias units each (was one), MN4 of the same units (F21). offset_share at tt: pair 54.9 -> 62.3 %, sinks 27.1 -> 4.0 %, loads 17.8 -> 33.3 %, sigma 0.612 -> 0.406 mV (threshold mismatch alone); slow_cold 0.399, fast_hot 0.417 mV. In the CI run on commit 32df7f1 (2026-12-25 00:11 UTC) every offset sample at the three corners is within 2 mV and mean -+ 3 sigma within 2 mV, but offset_sigma reads 0.445 to 0.469 mV on the 30 fixed-seed samples (0.469 mV at fast_hot) against 0.414 to 0.436 mV over 300 samples a corner (doc/offset_yield.md, commit b3cfc5b): it stands in signoff/pending with F32's four attempts, and the stretch offset_3sigma (-1.36 / +1.37 mV at tt) with it |
| R30 | a missed stretch row was absent from the pending list | signoff/pending carries every missed figure, stretch rows too | offset_3sigma -1.10 / +1.26 mV (30 samples, tt, commit 9ba07a3) | done: offset_3sigma stands in signoff/pending with its best figure; the 1920 um2 pair met it (-0.85 / +0.88 mV) but rang D2 31 to 34 % and overshot 157 to 515 mV at power-up (F21c) |
| R31 | the headroom lockout's threshold grew with the bias current: OUT at 0 V at fs and ss, 105 C, VCC 3.0 V, rail 2.5 V, IBIAS 1.3 uA | bench/lockout.sp (VCC - A swept at 5 mV/us at IBIAS 0.7, 1.0, 1.3 uA; the transfer held 25 mV above the release); rows lockout_release (0.45 V), lockout_drift (30 mV), lockout_function (51.25 mV), function_bias_high_hot_low_supply (fast_hot, IBIAS 1.3 uA, VCC 3.0 V, rail 2.5 V) | release 0.366 / 0.365 / 0.368 V, drift 3.3 mV, error 2.3 mV (commit 4c4c6a4, schematic) | met. The trip current from the supply (MPT, a long PMOS, as MPX is), a small bias-unit trim (MNHB), MPX 1u/15u (F22); at the crossings fs_hot_vcc3 and ss_hot_wcs function_bias_high 3.06 and 2.65 mV (was 1250 mV), release 0.426 V at most (fs, 105 C, 1.3 uA). In the crossings rerun on commit 8be4690 the transfer just above the release was not still at sf, 105 C and 0 C (OUT swung 12 mV at 5 mV sense): agrix_fb's MNSW lost its gate drive with VCC near A + 0.33 V; MPSW, its PMOS twin closed near the end of the soft start, mends it (F34): on commit 10c24f4 (doc/crossings.md) the lockout rows hold at nine crossings (release 0.425 V at most, drift 12.8 mV, transfer 7.8 mV); at ss_cold_bcs the absolute lockout governs at rail 2.5 V and the rows are not measured (signoff/pending, crossings_lockout_ss_cold_bcs) |
| R32 | the inner loop (G, Cc, Rz, XC, MNCB, D2, MP3) had no margin figure; D2 rang 29.7 % at sf_hot_vcc3 | bench/inner.sp: double injection between Rz and XC (agrix_ea's ports XCZ and XC, which the top level joins), the outer loop closed, six sense points; rows inner_phase_margin (45 deg), inner_gain_margin (10 dB), both at gains 50 and 100; planted fault tests/faults/no_d2_damping.patch | 94.5 / 94.8 deg, 18.0 / 17.9 dB (schematic EA, commit b84ee60) | met. Over the ten crossings (doc/crossings.md, commit 10c24f4, schematic EA) least 85.4 deg (ff_cold_bcs, rail 1.6 V) and 17.9 dB (slow_cold), and D2 after a rail step 23.1 % (ff_cold_bcs); the outer loop 76.6 deg and 15.4 dB; on commit 8be4690, before MPSW, 61.7 deg and 54.5 deg at sf_hot_vcc3; in the CI run of 875c491 the inner rows were met at the three corners. The 29.7 % was a step beyond the rail (the crossing pinned the rail at 2.5 V, the step ended at 3.43 V, above VCC): at the row's own rail D2 rings 9.5 % at most over the crossings (F23d) |
| R33 | MNCB's isolated p-well was an ideal 103 fF and a hand-written diode, and it forward-biased 0.337 V at power-up | the junctions on agrix_ea's ports XC, XC1, NW (ip/agrix.spice); powerup prints well_fwd_v over its five power orders; row well_junction_forward (0.4 V) | 0.165 V at tt (commit dd4fef9, extracted EA) | partly met. The kit's isolbox showed XC 0.526 V over NW at fast_hot (F24): MPXC (a PMOS from XC to VSS, gate XC1) now holds XC at PGOOD's rise (0.296 V at most at fast_hot, commit 9d1329e), and agrix_fb's MNPC holds G near A while PGOOD is low, so the step is gone: 0.120 V at fast_hot (powerup, commit e07e227, F32); the row holds it. The kit's diodes are not in the transients: the whole isolbox, its forward diodes alone and its capacitance element alone each stopped ngspice in some of the sign-off's runs (F26), so the p-well's junction is a capacitor of the kit's dincaparea capacitance at 0.75 V reverse (102 fF) and the n-well's a diode of ddnwpsub's figures; bench/wells.sp reads the isolbox's leakage; open in signoff/pending (wells_isolbox) |
| R34 | mismatch samples stalled at cold ('timestep too small') | the offset rows at slow_cold and fast_hot (90 samples, none may give no value); sample 18 at sf_cold_vcc3 powered up by a VCC ramp at 0 C | every sample reads (commit 9ba07a3) | numerical, not a state of the circuit: the dc deck stepped VCC to 3.0 V through 1 Ohm at time zero, and the first time point failed; sample 18 ramped settles normally (-0.070 mV). The decks that start from zero (dc, shutdown, wake, the model's DC deck, seeded.py's pass 1) now raise VCC over 1 us (F21b, F25). The other 29 samples at the cold crossings are not rerun (signoff/pending, crossings) |
| R35 | margins the repair gave away (settling, wake, Iq, a sampling ADC's error) were not stated where they stood | the crossings record (`make crossings`) with settle and wake at every crossing (bench/crossings.py now runs them); the datasheet's "OUT's filter" | settling 3.31 us, wake 8.8 us (tt) | the datasheet states OUT's filter (Cout 3 pF with ROUT: a pole near 0.24 MHz with the ADC's 2 pF) and its cost in settling and in a sampling ADC's error; doc/crossings.md (commit 10c24f4) shows settle (rows settling, settle_fall, settling_g50, settling_g100), settle_wake and the wake from EN (the shutdown bench) at every crossing: settling_g100 is missed at four hot crossings (5.11 to 5.94 us, F33) and the wake at four crossings at 105 C, VCC 3.0 V (24.4 to 26.2 us, F35), both in signoff/pending |
| R36 | records older than the circuit | each record names its commit; `make plots` reads the seeded benches' run folders (doc/plots.py: a command bench's header.spice) | doc/offset_yield.md, doc/ripple_sweep.md and the curves (doc/*.png but the layouts) regenerated on 2026-12-24 (commits b3cfc5b, f321a76, 1692c3d; the same circuit), each naming its commit | partly: the curves and doc/ripple_sweep.md are of this circuit (commit 10c24f4, after MPSW) and name their commits; doc/offset_yield.md is of commit b3cfc5b, before MNPC and MPSW (no current in operation), and says so in the datasheet (make plots draws whatever the rows say, a run with no value still stops it; noise.py reads R1 through the taps); model/agrix.va's defaults from an own fit at tt, rail 1.8 V on commit 42cd438; one name for the ground port, VSS, in README, model, subcircuits, decks and rows; doc/crossings.md is of commit 10c24f4 |
| R37 | a wake after a shutdown entered while running overshoots: PG2 stays near VCC, so the soft start does not act | none: bench shutdown enters its shutdown only at power-up | not run | open (signoff/pending, wake_overshoot_after_running; F36) |
| R38 | five parts of the cascodes' actives lay more than 20 um from a substrate tie (LU.b), which the sign-off's DRC passes | a p+ tie on VSS amid the cascodes' row (layout/ea.py); `signoff run signoff/ea.toml` | no part of an NMOS active beyond 20 um of a tie; ea_offset 0.139 mV | done (F37) |

R21 and R22: the figures before the repair are `signoff sim signoff/agrix.toml BENCH
--corner C --samples 0` runs of 2026-12-23 on the circuit of commit 2c2bb18; after it,
the sign-off run of commit dbd60f0 (agrix_core extracted, the other blocks schematic).

R11 and R14 to R17 were designed as one output stage: Rd in MP0's source, the idle
clamp (MNF, MNQ, MPQ1/MPQ2 into D2) in agrix_fb, and Cc with its twin Cr in agrix_ea.

## The drawn core and its straps

agrix_core is drawn by layout/core.py with the kit's PCells (doc/core_layout.png, made
by that script) and signed off alone by `signoff run signoff/core.toml` (commit 1e71d03,
SIGNOFF PASS): zero DRC errors, LVS match, and the row core_ratio, ROUT / R1 against
the gain at each of R1's taps TA1, TA2, TA4 (25, 50, 100) on the extraction (0.0004 to
0.0007 % over the three corners and taps; a planted slip,
tests/faults/out_skips_unit.patch, gives 8.0 % at every tap and is caught). The
extraction carries capacitance only, so the layout keeps series resistance out of the
gain: R1's nets run on wide Metal2 tracks straight over the units' heads, each unit
reaches them through its own Via1 field, and the pair's gates A and B are pins of their
own, joined to the selected tap outside the core. layout/core.py prints the straps'
resistance from the drawn size and the kit's sheet and via resistances
(sg13g2_typ.itf: Metal1 0.110 Ohm/sq, Metal2 0.088 Ohm/sq, Via1 9 Ohm):

| path | straps | resistance | share of the gain |
|---|---|---|---|
| R1 at gain 100 (TA4) | RSP, TA4 | 0.124 Ohm | 0.010 % of 1.25 kOhm |
| R1 at gain 50 (TA2) | RSP, TA4 link, TA2 | 0.380 Ohm | 0.015 % of 2.5 kOhm |
| R1 at gain 25 (TA1) | RSP, TA4 link, TA2 link, TA1 | 0.694 Ohm | 0.014 % of 5 kOhm |
| ROUT | OUT 0.482, 24 links 7.754, GND 0.419 | 8.655 Ohm | 0.007 % of 125 kOhm |

Wiring gain errors of -0.003, -0.008 and -0.007 % at gain 100, 50 and 25, against the
0.1 % that the budget gives wiring.
