# Design failures

Each entry: what failed, on which run, its cause and its fix. Figures are from the
schematic (ngspice on the leaf blocks' transistors) unless an entry says otherwise.

## F1. VCC ripple reached OUT at 15 to 19 dB below VCC (row: 20 dB)

- Seen: `signoff sim signoff/agrix.toml ripple` on the first cut, 50 mV sense, 1 MHz on
  VCC: rejection_db 17.3 to 17.9 (tt), 14.8 to 18.8 (slow_cold), 14.8 to 15.5
  (fast_hot); vcc_to_ga_db -36 to -41 dB against the plan's -45 dB.
- Cause: an .ac run at tt (VCC to each node at 1 MHz) showed VCAS at -33 dB: its
  diode is about 140 kOhm, and the gate-drain capacitance of the cascodes MN1c/MN2c
  ties it to D1 and D2, which follow VCC. X2 follows VCAS (-36 dB), and Cc + Rz carry
  X2 into G. Splitting VCC by block showed that the loads' and MP3's contributions
  to G - A are each about -21 dB and cancel to -40 dB; anything that upsets the
  cancellation shows at OUT. Cb (0.29 pF from D2 to MID) was one: it ties D2 to MID,
  which follows VCC less closely than MP3's own gate capacitance makes D2 do.
- Fix: a 3 pF cap_cmim from VCAS to TAIL in agrix_bias (VCAS then rides on TAIL at
  1 MHz as at DC), and Cb reduced to 0.15 pF. With both, from direct ngspice runs of
  the ripple deck: 27.3 to 27.7 dB (tt), 29.3 to 30.3 dB (slow_cold), 23.6 to 24.3 dB
  (fast_hot); phase margin at 50 mV rose by 3 to 6 deg.
- Left open: Cb is now a quarter of MID's gate capacitance, not the half that the
  review of the plan asked for (DR7); see F2.

## F2. The loop's gain margin was about 5 dB; MID and D2 rang after a rail step

- Seen: bench/loop.sp (Tian's double injection) on the first cut: phase margin
  59 to 64 deg at 50 mV (row: 50 deg), but |T| stays flat near -5.5 dB from 3 to
  10 MHz while its phase passes -180 deg near 6 MHz: gain margin 4.2 to 6.9 dB over
  the three corners. bench/cmstep.sp: MID and D2 rang at 5 to 6 MHz with a decay
  ratio of 30 to 43 %.
- Cause, as found by splitting the loop's tables (v(GEA) / v(A - B) and
  v(A - B) / v(GFB) at 50 mV, tt): above about 3 MHz the EA's gain G / (A - B) stops
  falling and sits near 0 dB, with its phase still turning. Cc then ties G to X2,
  and X2 moves with the pair's current over the cascode's 1 / gm (0.8 of A - B at
  5 MHz): a path from A straight to G, of the wrong sign, that the indirect
  compensation leaves at high frequency. Its size is about gm1 / gm(MN2c), near 1
  for two devices in weak inversion at the same current; the loop's plateau is that
  times the follower's gain MP0 / R1, 0.55 at 50 mV: -5.5 dB.
- Attempts (own runs of bench/loop.sp, tt, 50 mV; gain margin against 5.2 dB):
  1. Around the EA: 2 or 4 pF from G to ground 4.8 / 3.8 dB (worse); Rz 30 kOhm
     6.4 dB (phase margin -12 deg); the cascodes three times wider 6.4 dB; MP3 at
     8u/2u 6.6 dB; loads and MP3 at L = 3 um (area and C(D2) a quarter) 5.0 dB;
     2 uA more through each cascode 6.9 dB; 10 pF from A to B 6.7 dB (phase
     margin 58 deg). None reaches 10 dB: D2's pole was not the limit.
  2. The follower: MP0 and MPR get a common source resistor Rd (A to AS). The
     follower's gain at 50 mV falls from 0.55 to about 0.25 while the 5 mV end, set
     by R1, hardly moves: 10.0 dB with 5 kOhm, 13.0 dB with 10 kOhm.
  3. Kept: Rd = 10 kOhm and Cc cut from 4.7 to 1.6 pF, which brings the unity gain
     at 50 mV back to 0.7 to 0.9 MHz (0.4 MHz at 5 mV). The step edges, the
     moving rail and VCC ripple at 10 MHz all gained (F11, doc/review.md R13 to R15).
- After: signoff/agrix.toml's loop_gain_margin row (at least 10 dB), least 12.0 dB
  (slow_cold, rail 2.5 V) over the three corners and both rails, phase margin least
  68.7 deg, extracted core (signoff run of 2026-12-23). MID and D2 overshoot 8 to
  16 % after the rail step (rows at 25 %). A planted fault that bypasses Rd
  (tests/faults/rd_bypassed.patch) is caught by that row.

## F3. The step measurement read a wiggle on a recovery as ringing

- Seen: bench/meas/cmstep.py, first version, printed d2_ring_pct of 70 to 79 % on the
  circuit of F1, and 0 % with a 0.6 pF VCAS capacitor instead of 3 pF.
- Cause: it divided the second local extremum of the same sign by the first. D2
  recovers from -87 mV over about 1 us with a 3 mV wiggle at 10 MHz riding on it;
  the wiggle's next minimum (-65 mV) is still far from the final value, so the
  ratio was large though nothing overshoots. The figure jumped with the wiggle's
  phase.
- Fix: the figure is now the overshoot, the largest extremum of the other sign
  after the first swing over that swing: a wiggle that never crosses the final
  value gives 0, a second-order response gives exp(-pi zeta / sqrt(1 - zeta^2)).
  tests/test_cmstep.py holds both cases.

## F4. OUT rose to 0.96 of the rail when the guard let go at power-up

- Seen: bench/powerup.sp on the first cut (tt, 50 mV): OUT reached 1.74 V in the rail
  first, VCC dip and bias late cases.
- Cause: while PGOOD is low the loop is open and the EA drives G to about 0.5 V; when
  MNSW closed, MP0 turned fully on before the loop took hold.
- Fix: a soft start. MPSS, beside MPOFF, still holds GM at A when PGOOD rises; its
  gate PG2 climbs at about 0.06 V/us (MPCH, W/L 0.5/100, into a 7.6 pF PMOS
  accumulation capacitor) and MNDIS empties it when PGN rises. MNSW closes while GM is
  still at A, then MP0 comes in under the loop's control. Tried and dropped: the
  capacitor to VCC (it dragged PG2 up with VCC's ramp: OUT 1.71 V), an NMOS gate
  capacitor (too small below its threshold: 1.42 V at slow_cold, rail 1.6 V, 100 us
  ramps), a weaker MPCH (the operating point then needed a transient start).
- After: out_max_v 2.4 to 3.2 mV over the three corners and both rails (signoff run).

## F5. PGOOD stayed high on a falling VCC

- Seen: powerup, VCC dip: OUT sat at 1.71 V while VCC fell from 2.0 to 1.1 V.
- Cause: MPPU is weak at low VCC and the IBIAS node discharges slowly, so PGN never
  rose.
- Fix: an undervoltage lockout. MNV, gated by VD (VCC less two PMOS diode drops on a
  0.25 uA sink), sits in PGN's pull-down path: PGOOD falls below 2.43 V at tt (2.66 V
  at ss 0 C, 2.04 V at ff 105 C). MNOUT (gate PGN) empties OUT and holds it at 0 V
  while the bias is missing.
- Left open then: between VCC = rail + 0.5 V and the lockout the EA cannot hold G up,
  so OUT rises above 25 x Vsense for about 2 us on a falling VCC: out_over_mv 167 mV
  (rail 1.6 V) and 504 mV (rail 2.5 V) at tt. Tried: an absolute lockout (no single
  threshold lies above 2.7 V and below 3.0 V at slow_cold), a comparator on VCC - A
  (its operating point failed at slow_cold). Listed in signoff/pending.
- Third attempt: a headroom lockout, a soft-start hold and a resistive load for the
  absolute lockout (ip/agrix_fb.spice; ports VCC GND A G OUT NBL D2 MID). Runs:
  `signoff sim signoff/agrix.toml powerup --corner C --samples 0`, schematic of
  agrix_ea, agrix_fb and agrix_bias, agrix_core extracted (capacitance), rails 1.6
  and 2.5 V; the cause of each miss from direct ngspice runs of one case of the
  deck with the same netlists.
  - Before, out_over_mv (rail 1.6 / 2.5 V), four cases: tt 183 / 148, slow_cold
    183 / 24, fast_hot 59 / 182. Four causes, not one:
    - rail first (case 1; 183 mV, tt and slow_cold, rail 1.6 V): PGOOD rose at VCC
      2.4 V, but the EA's first stage stayed dead for about 10 us after the bias
      came up (VCAS charges 3 pF from 0.25 uA; D2 and MID at VCC), so MP3 was off
      and MN4 pulled G and GM to 0 V just as the soft start let MP0 in;
    - VCC first (case 2; 96 mV tt, 182 mV fast_hot, rail 2.5 V): with the rail
      still below about 1 V the pair is off and G sits at 0 V; MP0 conducts as A
      passes its threshold, before the EA holds G;
    - VCC dip (case 3; 148 mV tt, rail 2.5 V): the EA loses G from VCC - A of
      about 0.26 V down, while the lockout waits for VCC 2.43 V, below the rail;
    - VCC dip at fast_hot, rail 1.6 V (59 mV): the bias source fails with VCC; the
      IBIAS node decays slowly (0.46 V 1 us after the source reached 0 uA), so
      VD's bias-unit load and MNPG kept MNV and PGN's pull-down on until VCC was
      below A.
    The new case 5 (VCC rising in 1 ms after the rail, 10 mV; run on the lockout
    as it was), rail 1.6 / 2.5 V: out_over_mv tt 0.8 / 420, slow_cold 0.6 / 36,
    fast_hot 1.5 / 276 mV, and at rail 2.5 V out_max_v 0.67, 0.29 and 0.53 V
    (PGOOD rose with VCC below the rail or just above it).
  - Fix: (1) a replica of the pair (MNR, gate on A) and its load (MPL) puts TR at
    the pair's TAIL; MPX from VCC onto HH needs VSG = VGS(pair) + H, so PGOOD (MNHG
    in PGN's pull-down) is high only with VCC - A above H: PGOOD falls and rises
    at 0.35 V at tt and slow_cold, 0.38 to 0.39 V at fast_hot, rail 2.5 V (HH at
    0.49 to 0.53 V at rail 1.6 V; VCC ramped at 12 to 18 mV/us, direct runs), and
    the replica's branch starves with A too low for the pair. (2) The soft
    start's charger MPCH is gated by ZAN, off while a copy of the loads on MID
    carries no current. (3) VD's load is 2 MOhm of rhigh
    instead of a bias unit, so the absolute lockout (2.48 V tt, 2.66 V slow_cold,
    2.15 V fast_hot) no longer waits for the IBIAS node to decay.
  - Steps that failed on the way: MPX at W/L 1/100 (0.06 uA): its channel charge
    held HH up while VCC fell, 153 mV (tt, rail 2.5 V, case 3); W/L 0.5/12 at
    0.25 uA: 50.4 mV there; W/L 1/10 at 0.5 uA (kept): 30.6 mV. With the bias-unit
    load on VD the headroom lockout's three gates on the IBIAS node slowed its
    decay further: 142 mV (fast_hot, rail 1.6 V, case 3), out_max_v 1.38 V.
  - After, five cases (rail 1.6 / 2.5 V): out_over_mv tt 1.2 / 29.3, slow_cold
    0.84 / 16.5, fast_hot 2.1 / 40.6 mV (the worst, case 3; limit 51.25 mV);
    out_max_v 2.4 / 2.9, 2.3 / 3.3, 2.6 / 3.2 mV; err_final_mv 0.77 / 0.72,
    0.56 / 0.36, 1.40 / 1.30 mV; irsp_off_ua at most 8.5 nA (case 5 counts OUT
    as unpowered until the bias source is up and while VCC is below the rail plus
    0.3 V; bench/powerup.sp says why). Met at the three corners.
  - Crossings (`signoff sim bench/crossings.toml dc powerup --corner X`, one run
    each, not the whole `make crossings`): out_over_mv ff_hot_vcc3 1.8 / 5.2 mV
    (was 960 mV at rail 2.5 V), fs_cold_vcc3 15.1 mV (was 116), fs_hot_vcc3
    0.5 mV (was 973), sf_cold_vcc3 59.8 mV (was 219): still missed there. At
    sf_cold_vcc3 the excess comes at the end of the soft start in every case, not
    from the lockout: G sits near 2.0 V, where MNSW (gate at VCC 3.0 V, source G)
    is nearly off, so MPSS holds GM at A apart from G, and GM jumps to G when MPSS
    lets go. dc met at the four (function 0.48 to 1.37 mV). Not run: sf_hot_vcc3,
    ff_cold_bcs, ss_hot_wcs, ss_cold_bcs, ff_hot_wcs.
  - Margin at slow_cold, rail 2.5 V, VCC 3.0 V: PGOOD rises at VCC - A of about
    0.35 V; at 5 mV sense with 50 mV of 1 MHz ripple VCC - A dips to 0.455 V.
  - Other benches after (same runs, every row met): dc, ripple, settle, wake,
    reverse, iq, loop, overdrive at tt; dc, ripple, loop at slow_cold and fast_hot.
    Ripple 23.7 / 23.3 dB tt, 22.6 dB fast_hot rail 2.5 V; phase margin 68.0 deg
    and gain margin 12.4 dB at tt, rail 2.5 V; iq 22.4 uA (the lockouts add about
    1.2 uA).
  - Then function_bias_low and function_bias_high (IBIAS 0.7 and 1.3 uA) missed
    at slow_cold, rail 2.5 V: err_mv 1125 mV. The operating point failed at some
    sense points (gmin and source stepping), ngspice fell back to a transient
    operating point, and that left the EA's first stage and the soft start in
    their power-up state and OUT at 0 V (as in F8); the second op started from
    zero again and failed the same way. Not a second DC state: from a node set
    close to that state Newton converged straight to the working point (OUT
    250.6 mV at 10 mV, direct run). rshunt 1e11 and larger gmin only moved the
    failure to other points. Fix, in the benches: bench/dc.sp and the model
    bench's DC points continue each operating point with a 100 us transient with
    the sources held and read its end (the power-up sequence then finishes as it
    does on the die), and print nothing unless OUT is still within 10 uV over the
    last 20 us. slow_cold, IBIAS 0.7 / 1.3 uA, rail 2.5 V: err_mv 0.64 / 0.13 mV,
    the same as the operating points of the circuit before this attempt (0.64327
    / 0.13906 mV). The model bench printed its DC lines split by ngspice's notes
    (stdout and stderr in one file) at tt, rail 1.6 V: it now reads stdout alone.

## F6. The current limit oscillated

- Seen: bench/overdrive.sp, OUT held at GND through 100 Ohm, 500 mV across the shunt:
  I_S swung between -16 and +172 uA at about 1.7 MHz (mean 16.8 uA).
- Cause: the first limit's comparator drove D2, and so MP3 and G, bang-bang; in
  overdrive MN2 is off, X2 floats and Cc no longer slows G. The PMOS comparator pair
  also had no headroom with OUT at GND.
- Fix: matched PMOS followers lift OUT and LS by one VSG before the pair; the pair
  (1:4, weak inversion) feeds a symmetrical OTA output that integrates on VJ (0.8 pF,
  the limit loop's one dominant pole); an NMOS follower MNJ from VCC onto G lifts G.
  Rs lengthened to 600 um. The block no longer uses D2, and its D2 port was removed.
- After: is_lim_ua 14.2 to 19.0 uA over the three corners and both rails, steady
  (signoff run); 21.3 uA at one crossing (ff, 105 C, VCC 3.0 V, rail 2.5 V), listed
  under crossings in signoff/pending.

## F7. MNSW is what keeps the rail out of an unpowered VCC

- Seen: with the rail up and VCC at 0 V, a copy with MNSW replaced by a short drew
  42 to 63 uA into RSP (A through MPOFF to G, then through MP3c and MP3 into VCC).
- Fix: kept MNSW; powerup prints irsp_off_ua: 1.5 to 10 nA over the corners.

## F8. The idle clamp's first forms

- Seen: with no or reversed sense MP0 cannot carry the loop's current and the EA
  drove G to 2.05 to 3.37 V; at -50 mV sense 8.4 uA then flowed from VCC through MP3,
  MP3c, MNSW and the p+ drains of MPOFF and MPSS (GM - A 0.6 V, wells on A) into A
  and out of RSP. Waking from 0 to 40 mV took up to 7.1 us.
- Attempts (own runs of bench/reverse.sp-like and wake decks):
  1. An NMOS follower VK = A - VGS and a PMOS from G to ground with its gate on VK:
     at -50 mV the EA's stage 2 sourced 40 uA into it and G still rose 0.61 V above
     A (tt). At fast_hot it sat too low instead: MP0 leaked and OUT read 66 to
     206 mV at zero sense.
  2. A PMOS follower above G and a PMOS with its gate on A, injecting into X2: right
     at tt, but its source must rise to A + VSG, which VCC 3.0 V and rail 2.5 V do
     not allow: G rose to 2.8 V at slow_cold.
  3. Kept: two NMOS of the same body, MNF (gate A) and MNQ (gate G), both sourced
     on VK, MNQ's current mirrored into D2: G held 0.07 to 0.11 V below A at -5 mV
     and at most 0.05 V above it at -50 mV, every corner and rail.
- Its injection went first into X2: the operating point at tt, rail 2.5 V, 30 mV then
  failed (gmin and source stepping), and ngspice's transient fallback left the soft
  start half charged (PG2 at 1.04 V) and OUT at 0 V. Once the pair has switched to
  MN1, X2 has no path for an injected current; D2 always has one. Into D2, the
  operating points converge.
- Rd as two rppd units in series: the loop bench's operating point at 20 mV, tt,
  rail 1.6 V failed; as one rppd (w = 1 um, l = 38 um) it converged there.
- The crossings run (doc/crossings.md) then found one more: dc at fs, 0 C, VCC 3.0 V,
  rail 2.5 V, mismatch sample 29, 45 mV: the operating point failed and the
  transient fallback left OUT at 0 V (err_mv 1125). The clamp's mirror node QD was
  defined only by leakage while MNQ is off. A 1.2 MOhm rhigh pair from VCC to QD
  holds it at VCC: that run and the earlier failing loop run (two Rd units) then
  converge by Newton. It moves the clamp up by about 40 mV: G - A about -0.03 V at
  -5 mV and at most +0.07 V at -50 mV (own runs of the reverse deck).
- Still one more (dc, ss, 105 C, VCC 3.0 V, res wcs, sample 18, 45 mV): Newton from
  zero failed with the singular-matrix warnings on the long ROUT chain of the
  extracted core. ngspice's rshunt = 1e14 (100 TOhm from each node to ground, about
  30 fA at 3 V; err_mv moves by 5 uV at the output) makes every failing case above
  converge without gmin or source stepping, with or without the QD resistors. It is
  in the [spice] options of signoff/agrix.toml and signoff/core.toml; the QD
  resistors stay, since a node that leakage alone defines is poor design anyway.
- Even so, a run of the crossings' dc bench at ss, 105 C, VCC 3.0 V (30 mismatch
  samples) failed Newton from zero at 45 mV in three samples, and in each only
  there: any small change to the circuit (the clamp, the soft start, the limit, Rd
  as an ideal resistor) made that sample converge, so no one part is to blame. A
  second op right after the first, starting Newton from the fallback's state,
  reaches the DC state (OUT 1.1326 V, as the same point reached from 50 mV). bench/dc.sp
  and bench/cmrr.sp solve each point twice.

## F9. Systematic offset over the budget at fast_hot

- Seen: dc (no mismatch) at fast_hot: vos -0.18 mV at rail 1.6 V and -0.23 mV at
  2.5 V against the plan's 0.2 mV; -0.46 mV, with a gain error of 0.19 %, at the
  crossing ff, 105 C, VCC 3.0 V, rail 2.5 V.
- Cause: the pair's current must equal the sink MN4 (4 units), since MP3, a copy of
  the loads, carries the pair's current. 1 % between them is about 0.08 mV of input
  offset (own run: MN4 1 % wider moved vos by +0.083 mV). The tail units sat at
  TAIL's VDS (0.8 to 1.7 V, with the rail), MN4 at about 0.3 V; and the VCAS diode's
  1 uA, which leaves the pair's share, came from MPVC, which at VCC 3.0 V, rail
  2.5 V, ff 105 C had 0.16 V left and lost current.
- Fix: a cascode MNTC (gate NBC, like MN4c) under TAIL, so the tail units see MN4's
  VDS; the VCAS diode at 0.25 uA (MPVC a quarter of MPB0, MNCD at W/L 1/16) and
  matched by a quarter unit in the tail (same W, 4 x L; a narrow unit at W/4 left
  +0.12 mV).
- After: offset_systematic, at most 0.08 mV (fast_hot, rail 1.6 V) over the three
  corners and both rails; +0.04 mV and a gain error of 0.014 % at ff, 105 C, VCC
  3.0 V, rail 2.5 V (own run).

## F10. A moving rail reached OUT

- Seen: a 0.9 V rail ramp at 30 mV sense moved OUT by 23.5 mV (tt) over 20 us, by
  0.49 V over 1 us and by 1.3 V over a 100 ns edge.
- Cause: the rail moves A, B and G together, but the pair's tail, and with it X1 and
  X2, follows at only about 0.83 of the rate (the pair's body effect). G - X2 must
  then change and Cc, which integrates it, needs an input error of about
  Cc (1 - 0.83) dV/dt / gm1: 0.38 mV at 45 mV/us (own run, probes on A, B and the
  resistor currents: A - B moved by -0.43 mV, G - A by 0.8 mV).
- Attempts (bench/railramp.sp, both ramp directions, 20 us):
  1. Cc 4.7 -> 1.6 pF (with Rd, F2): 11 mV at tt up, 15.3 mV at fast_hot down.
  2. Capacitance at B to balance A's: the error grew by 5.6 mV per pF (own run): the
     wells on A were not the cause.
  3. Kept: Cr + Rr, Cc's twin, from B to X1: B follows the rail as G does, so X1
     receives the current that X2 does and the pair sees a common-mode step. 7.3 mV
     at fast_hot, 5.6 mV at tt (signoff sim of bench/railramp.sp, extracted core,
     2026-12-23); the 1 us ramp 97 to 119 mV, the 100 ns edge 0.40 to 0.46 V. It
     costs about 2 dB of 1 MHz ripple rejection (B is free of the VCC ripple that G
     carries): 23.0 dB worst against 25.2 dB.

## F11. The loads-on-D1 fault is no longer caught

- Seen: `signoff run signoff/agrix.toml --only faults` (2026-12-23): with the PMOS
  loads' gates on D1, no ripple item failed. Own runs with the fault: 1 MHz ripple
  rejection 21.8 dB worst (fast_hot, rail 2.5 V; 23.0 dB without it), 10 MHz and
  100 kHz ripple, CMRR (111 dB), gain margin (11.1 dB) and the rail-step overshoot
  of MID and D2 (2 % and 11 %) all within their rows.
- Cause: with MP0 degenerated by Rd (F2) the loop carries less of G's ripple to A, and
  the slip that made D2 follow VCC less closely now costs 1.2 dB, not the 5 to 7 dB
  it did.
- Status: the fault stays in signoff/agrix.toml as it was; its miss is listed in
  signoff/pending. No row was loosened or aimed elsewhere to catch it. The new output
  stage has its own planted fault (Rd bypassed), which the gain-margin row catches.

## F12. The ADC bench's reset switch left charge on Cs

- Seen: bench/adc_sample.sp with the reset switch MRST at W/L 8 (like the sample
  switch): Cs held -6.9 mV (0.55 % of 1.25 V) as each sample started, the channel
  charge MRST dumps on Cs as its gate falls (tt, own run of the deck).
- Fix: MRST at W/L 2 (1.7 kOhm at ss, 0 C, still 30 time constants of Cs within the
  50 ns reset): -2.9 mV. bench/meas/adc_sample.py fails a sample whose Cs starts more
  than 1 % of 25 x Vsense away from 0 V, so a reset that does not empty Cs is caught.

## F13. The model outside its linear range

- Seen: model/agrix.va against the transistors at tt, rail 1.6 V: the transistors clip
  OUT at 1.429 V from 60 mV sense up (RSP through R1, Rd and MP0 fully on into ROUT);
  the model gave 1.50 V at 60 mV and 2.00 V from 80 mV (its current limit, above the
  rail). At VCC 2.4 V and 1.5 V, 30 mV: the transistors hold OUT at 0 V (the
  lockouts), the model gave 0.751 V.
- Cause: the branch RSP -> OUT had no headroom term, and the model no lockout.
- Fix: I_S is the smooth least of the loop's current and V(RSP, OUT) / rpath; OUT is
  held at 0 V by the absolute, headroom and bias lockouts, and released by a soft start
  (model/agrix.va's equations). bench/model.py fits rpath, the three thresholds and
  the soft start from transistor runs at each corner (doc/datasheet.md, the model).
- Failures on the way (own runs of the model alone in ngspice, and
  `signoff sim signoff/agrix.toml model --corner C --samples 0`):
  1. The soft start first charged at PG x sr and emptied at (1 - PG) / tdis: at VCC
     17 mV above the lockout (PG 0.97) the emptying won and held SS near 0.2 V, and OUT
     read 0 V at DC. SS now follows PG x VCC.
  2. Its climb as sr x tanh(E / 0.1 V): where the tanh saturates the node has no DC
     conductance; ngspice warned of a singular matrix at it and needed gmin stepping.
     Now a first-order lag, E / (tdis K), linear in SS at DC.
  3. That lag written as K x ddt(SS): model_va_step.sp, 35 us, did not finish in six
     minutes (it takes 0.2 s); the time steps collapsed. dSS/dt is now a node of its
     own, which K multiplies.
  4. I_H with a floor at 0 A: from OUT = 0 V Newton's first step overshot above RSP,
     where I_S had no slope in OUT, and every clipped operating point needed gmin
     stepping. Without the floor it converges by Newton.
  5. model/budget.py ran its four copies of the model from one 1 uA bias source: 0.25 uA
     each, below the bias lockout, so OUT read 0 V and the budget failed (the test
     test_model_band_matches_equation caught it). Each copy has its own source now.
  6. The lockout runs with a time step of 0.25 us at most: with the planted 24-unit ROUT
     fault (tt) ngspice stopped on 'timestep too small' as PGOOD fell at rail 2.5 V, so
     the bench printed nothing and the fault was caught only by a missing figure. At
     0.1 us the run goes through and model_gain reads 24.0 V/V.

## F15. Small-signal benches on a transient operating point

- Seen: Newton from zero (gmin and source stepping) failed at some corners, rails and
  sense points, and a small change of the circuit or of a sense point moved the
  failure elsewhere; ngspice's transient fallback after a failed Newton stopped on
  'timestep too small'. A fresh transient operating point (optran 0 0 0 500n 200u 0,
  the [spice] init) reaches the working state, but an .ac on it read wrong: railac at
  tt, rail 1.6 V gave -33.8 / -34.9 / -22.8 dB at 100 kHz / 1 MHz / 10 MHz against
  Newton's -43.3 / -36.4 / -22.6 dB (signoff sim railac, 2026-12-23, commit 0358286).
- Cause: not traced inside ngspice: the node voltages agree with Newton's where both
  converge, the small-signal results do not. Newton started from node sets at those
  voltages converges at once.
- Fix: bench/seeded.py runs loop, railac, noise and cmrr as command benches, two
  passes a point: a transient operating point from zero and its node voltages
  ('print all'), then the deck with a .nodeset on every node of the deck and of the
  project's subcircuits and Newton first (optran 1 1 1); a run that still falls back
  on a transient operating point fails. Each deck holds one operating point (.param),
  the runner lists the points; cmrr's span over the rails is bench/meas/cmrr.py's.
  bench/model.py's .ac (OUT's admittance) takes the same two passes.
- After (signoff sim loop railac noise cmrr, tt, slow_cold and fast_hot, rails 1.6 and
  2.5 V, 2026-12-23, commit 0358286, agrix_core extracted, the other blocks'
  schematics): Newton converged from the node sets in all 72 runs, without gmin
  stepping. At tt, rail 1.6 V: railac -43.29 / -36.39 / -22.60 dB; phase margin
  88.24 deg and gain margin 15.07 dB, and the noise figures, equal to the printed
  digits to the old loop and noise decks run with Newton (which converged there with
  gmin stepping); cmrr 104.97 dB as the old deck's; OUT's impedance at 1 MHz (bench model) 6820.9 - j 28515.7 Ohm as Newton's
  (6815.0 - j 28510.5 Ohm on the transient operating point).

## F14. A rippling rail reached OUT; the repair's first forms

- Seen: a 1 MHz ripple on the rail reached OUT 4 dB below it (tt, 50 mV; R21): Cc
  returned to X2, which follows the rail at about 0.83 (the pair's body effect), and
  the second stage held G to X2, so MP0's VSG moved with the rail.
- Tried (schematic, extracted core, tt, small signal): Cc + Rz from G to A: the EA
  lost its compensation (phase margin 6 deg). The pair and then the cascodes with
  their bodies on their sources: -6.7 and -8.3 dB at 1 MHz. A common-gate buffer
  with its body on the substrate: -13.5 dB at 1 MHz, -19.9 dB at 100 kHz.
- Fix: Cc into a common-gate buffer in an isolated p-well (gate B, body on its
  source), with a twin into D1; Rz 1 kOhm; Cr/Rr removed; Cout 3 pF; MNSW W/L 10.
  tt: rail 100 kHz / 1 MHz / 10 MHz 43 / 36 / 22.6 dB, ground 32 / 22.5 dB.
- Met on the way: the buffers' 4/16 sinks carried about 1 % more than MN4's units
  (systematic offset -0.30 mV at fast_hot): sinks of the unit's geometry, -0.10 mV.
  At W/L 20 the buffers left saturation in a VCC dip at rail 2.5 V before the
  headroom lockout and OUT overshot 162 mV (tt): W/L 2, 43 mV. The isolbox used as
  a stand-in for plain n-well junctions stalled transients (timestep too small): a
  junction diode with the kit's ddnwpsub figures instead. Operating points that
  Newton did not find: optran (200 us) for transients, F15 for small signal.

## F16. The compensation's inner loop rang; well diodes stalled ngspice

- Seen (signoff sim cmstep, extracted core, commit a9c8c7c): after the 0.9 V rail
  step, D2 rang at 59 to 64 % over the corners (limit 25 %), G and OUT with it, at
  about 7 MHz. In the same run of the whole sign-off, 3 of 30 mismatch samples of dc,
  loop at tt rail 1.6 V and the model bench's lockout runs stopped on 'timestep too
  small', each naming a well diode: MP3c's n-well on S3 (the kit's ddnwpsub figures),
  then the isolated p-wells' inner junction (the kit's isolbox and, after it, plain
  diodes).
- Cause, ringing: the indirect compensation's own loop, G - Cc - XC - MNCB - D2 -
  MP3 - G. MNCB at 1 uA and W/L 2 (about 15 uS) puts the pole at XC near Cc's, and
  D2 is a bare capacitance there: two integrators and a pole, lightly damped. Cc's
  return to X2 before the repair went through MN2c (about 60 uS).
- Tried (cmstep deck at slow_cold, D2's overshoot): MNCB W/L 6 / 20: 48 / 42 %;
  Rz 10 / 30 kOhm: 66 / 81 %; 1 pF from D2 to VCC: 46 %; the buffers at 2 uA (MN4 8
  units): 30 %; 20 kOhm + 1 pF from D2 to VCC: 26 %; 20 kOhm + 2 pF: 0.3 %; the same
  on D1 too: 2.8 %, but VCC's 1 MHz ripple reached OUT at 19.3 dB (fast_hot, limit
  20 dB) against 33.6 dB without it; 20 kOhm + 2 pF from D2 to D1: 13 dB; to MID:
  24 dB and 12 % ringing.
- Fix: 20 kOhm (rppd) + 2 pF (cap_cmim) from D2 to VCC, none on D1. cmstep's D2
  overshoot 3.0 / 3.1 / 2.6 % at fast_hot / tt / slow_cold, VCC ripple 33.6 dB at
  fast_hot; phase margin 85 to 87 deg and gain margin 17.8 to 21.8 dB (signoff sim
  cmstep, ripple, loop, 2026-12-23, extracted core, the other blocks' schematics).
- Cause, stalls: a well diode holds the largest part of its node's capacitance
  (S3: about 14 fF on a node of a few fF), and the kit's recombination term (isr,
  nr = 2) on S3, the isolbox's knee (ik 0.1 uA, rs 0.5 MOhm) on XC, each stalled the
  step control. On RSN the isolated p-wells' 0.34 pF rang with the pin's 1 nH at
  some GHz when the transient operating point switched the sources on at once (loop
  at fast_hot, rail 2.5 V, 50 mV): without the 1 nH, or with linear capacitors in the
  diodes' place, it converged.
- Fix: MP3c's well on VCC with its replica MPC2's (the same body effect in both,
  so VCP still holds S3 at a load's VSG: the dc deck's offset at tt, mismatch
  sample 3, moved by 0.05 uV),
  which leaves S3 and N1 with no well; the diodes without isr, nr, ik and rs (their
  reverse leakage reads low in the circuit, bench/wells.sp prints the kit's); the
  isolated p-wells' n-well tied to RSN through 1 kOhm (RNW), which damps the pin's
  1 nH. The model bench's lockout runs at 20 ns steps: PGOOD's fall at rail 2.5 V
  takes OUT to 0 V in 0.1 us, and steps of 0.1 us stalled there.
- Then (signoff run, 21e396a): overdrive at fast_hot, VCC 3.0 V, rail 2.5 V stalled
  on XC 1.1 us into the recovery. G rises 1.5 V from 0 V there and Cc lifts XC 0.28 V
  over its n-well; at 105 C that is beyond fc x vj of the p-well junction, where
  ngspice's capacitance law turns linear. Without the p-well diodes it ran through;
  fc 0.9 stalled on D2; fc 0.3 runs (current_limit_hot_low_supply 19.1 uA, recovery
  5.55 us). dpwell took fc = 0.3.
- Then (signoff run, 6e1a2c6): 2 of 30 mismatch samples of dc (14 and 30) stalled at
  the transient operating point's first step, naming the p-well diode: at t = 0 the
  reverse-biased junction is XC's only tie besides the buffer and sink, both still
  off. The kit's series resistance of the junction (rs 0.5 MOhm um2, 4.2 kOhm for
  the 11.9 x 9.9 um well) lets both samples run, with the same figures to 1 nV of
  offset; so does 1 GOhm from XC to its well (offset moved 1 uV) or no p-well diode.
  dpwell kept rs; the next whole run stalled in 2 other samples (13 and 24), and
  with the junction's capacitance as a linear capacitor beside a diode of its forward
  law, in 1 (14). The p-well's junction sits at MNCB's VGS in every state and never
  conducts (0.28 V forward at most, in the overdrive's recovery at fast_hot, where the
  kit's law gives under 1 pA): it is now its capacitance alone, 103 fF at 0.75 V
  from the kit's dpwdnw law (CPW1, CPW2), and 30 of 30 samples run (offset 1.74 mV
  worst, sample 11; signoff sim dc --corner tt --samples 30).
- And: under the planted loads_on_d1 the ripple row now has no value (OUT not at its
  working point), which the fault check does not count as a catch; the fault is
  caught by function_tt.
- Tried on the way: the transient operating point with its sources ramped over 20 us
  (optran's last figure). The operating point converged, but the sources stayed at
  zero through the transient that followed it (the dc deck read OUT 0 V, a gain
  error of 96 %), and the ramped operating point itself had I_LOAD at zero.

## F17. The modes' switches stalled the transient operating point

- Seen: with the gain's tap switches (agrix_gsel, PMOS, gates from VDD-to-VCC level
  shifters) and the shutdown (agrix_en, which takes the bias source's current away)
  in the top level, `signoff sim signoff/agrix.toml dc --corner tt --at
  gain=25,50,100` (schematic core, then the extracted tapped core) stopped in 11 of
  24 runs with 'Transient op failed, timestep too small', ngspice naming the n-well
  diode DNW2 of agrix_ea; the node voltages at the failure were all NaN. The old top
  level ran 38 of 38 of the same runs.
- What it is not: replacing every rppd, rhigh and rsil by an ideal resistor, the
  well diodes by capacitors, changing gmin (1e-11 to 1e-9), itl4 (50, 200), optran's
  step (100 ns to 2 us) or a 10 us supply ramp left 5 to 24 of 24 stalled; the
  number moved by chance with any small change (a 10 fF wire load removed cleared one
  run). A plain transient from zero (`tran ... uic`, no optran) of a failing deck ran
  through and powered up to the right OUT: the stall is in optran's start from its
  junction guesses, not a state of the circuit.
- What helped: the level shifters without a latch and without the kit's low-voltage
  devices (a PMOS mirror, thick-oxide inverter on VDD), and 1 fF from every node to
  ground (cshunt): 0 of 24 on the dc runs at tt. The whole sign-off with the modes
  in still stalled in 29 runs (19 of 62 of dc; every deck at tt, rail 2.5 V).
- Decision for now: the top level keeps R1's and R2's gain-25 taps wired to the
  pair's gates (ip/agrix.spice); the switches, level shifters, shutdown, their
  benches (bench/shutdown.sp) and the gain rows are kept on branch modes-analog, with
  their first figures (tt, schematic, from those runs): gain 100 transfer error 2.6
  to 5.9 mV (limit 212.5 mV), gain error 0.05 to 0.10 %; shut down, VCC current 1.14
  uA beside the bias source (limit 1 uA: the selected level shifter's mirror draws
  0.5 uA of it), RSP 5 to 8 pA, OUT a few nV; wake 18.8 us at gain 25 and 33.5 us at
  gain 100 (limit 20 us). cshunt (1 fF) stays in [spice]: the tapped core alone
  stalled 1 of 44 runs at tt without it (dc mismatch sample 12), 0 of 44 with it.
- Fix (2026-12-24, commit 03f4046): no deck of the sign-off takes ngspice's transient
  operating point any more. A transient from zero ('uic': every node and every
  state at 0 V) with 'optran 1 0 0 0 1u 0' (Newton's first try kept, which 'uic'
  turns into one load at 0 V, and no transient operating point) runs through:
  - bench/seeded.py runs every transient deck in two passes: pass 1, the deck's
    circuit with its sources held at their time-0 values, 80 us from zero (120 us
    at first; at 80 us pass 1 settled in every run of benches loop and railramp at
    tt, slow_cold and fast_hot, gains 25 and 100, both rails, and the margins read
    the same to their printed digits); pass 2, the deck with a node set at pass
    1's end on every node and Newton first. dc and
    shutdown power up from zero in the deck itself (F19 says why for shutdown).
  - The first time step matters: with a 0.5 us print step (first step 5 ns) the
    first time point failed to converge in 3 of 24 dc runs at tt ('initial
    timepoint: trouble with ... dnw2'), the same 3 with or without a reset before;
    with a 10 ns print step (first step 1 ns) 24 of 24 ran.
  - After: `signoff sim signoff/agrix.toml dc settle ripple --corner tt --at
    gain=25,50,100 --at vcm=1.6,2.5` ran 24 of 24 dc and 12 of 12 settle and ripple
    runs; the whole sign-off of commit c9afba9 gave a value in every run but the
    model's (its decks still took the old operating point) and shutdown's (F19).
    The dc figures equal the old ones where both ran (gain 100, rail 1.6 V, tt:
    err 4.1094 mV both ways).

## F18. The tapped strings' first straps took a quarter of the wiring budget

- Seen: layout/core.py's first drawing of the tapped R1 stacked every track above or
  below the units' heads; the risers of TA2 and TA1 ran 6.5 um of Metal1 under RSP's
  and TA4's tracks before their first via, about 0.5 Ohm each: 1.23 Ohm in the gain-25
  path (24.5 % of its 5 Ohm budget, 0.1 % of 5 kOhm) and 20 % in the gain-50 path.
- Fix: R1's outer net on each side is split in halves over the heads and joined by a
  bridge past the inner net's track, and the inner tracks widened to 8 um: 0.69 Ohm
  (gain 25), 0.38 Ohm (gain 50), 0.12 Ohm (gain 100). Via arrays larger than 3 x 3
  are drawn by the script with rows 0.29 um apart (rule V1.b1), since the kit's
  via_stack PCell's 0.22 um breaks it there.

## F19. Shut down, floating nodes drew current and stalled Newton; the wake took 33 us

- Seen (shutdown bench, gains 25 and 100, tt, slow_cold, fast_hot, rails 1.6 and
  2.5 V, commit c9afba9 and its successors in the lead's tree):
  - iq_off 1.14 uA at tt (limit 1 uA): 0.5 uA of it the selected level shifter's
    mirror, the rest the soft-start hold's inverter (MPZI, MNZI): shut down, ZA has
    neither MNZ (the bias is gone) nor MPZ (MID near VCC) and floated to 1.8 V at
    fast_hot, where the inverter drew 20 uA through it (iq_off 23.3 uA).
  - Newton from node sets at the shut-down state failed at tt and fast_hot (gmin
    and source stepping too): the EA's first stage (TAIL, X1, X2, D1, D2, MID) and
    VCAS hang on leakage alone a few mV above VSS, and their iterations moved by
    2 uV against a 1.9 uV tolerance. rshunt 1e13 in place of 1e14 let tt and
    slow_cold converge, not fast_hot.
  - wake (EN high to OUT within 1 %): 33 us at tt, rail 2.5 V (limit 20 us). From
    EN: bias 0.6 us, PGOOD 1.75 us, the soft-start hold released (ZA) at 7.7 us
    while VCAS charged 3 pF from 0.25 uA, then PG2's ramp from 0 V at 0.06 V/us:
    MPSS lets MP0 in only with PG2 within about 0.8 V of A, so at rail 2.5 V the
    ramp spent some 25 us below that.
- Fix:
  - agrix_ls: RUN gates both NMOS branches (MNG) and MPH holds LH at VCC while
    shut down: no shifter draws from VCC, and every tap is closed, so no node of
    the strings floats (no current flows in them with MP0 off). agrix_pgood: MNZS
    holds ZA at 0 V while shut down (SD from agrix_en). iq_off 0.3 nA at tt, 3 nA
    at fast_hot.
  - bench/shutdown.sp powers up from zero in the deck (uic) with EN low, so no
    operating point is taken in the shut-down state; EN rises at 100 us.
  - Wake: agrix_bias adds 1 uA into VCAS while ZA is low (MPVB through MPZB), and
    the soft start gets a head start from shutdown (F20).
- Tried on the way: the level shifters gated off with every tap open (MN3 holding
  LH at 0 V): A, AF and BF then floated, and Newton failed there as well.

## F20. The soft start's head start, and the gain change's glitch

- Wake, seen: from PG2 at 0 V the soft start's ramp (0.06 V/us) spent 15 to 30 us
  below the level where MPSS starts to let MP0 in (about |VTP| below A): wake 33 us
  at tt, rail 2.5 V (limit 20 us). Four attempts, each on benches shutdown and
  powerup at tt, slow_cold and fast_hot, rails 1.6 and 2.5 V (schematic, agrix_core
  extracted), rows wake (at most 20 us) and power_order_overshoot (at most 51.25
  mV) side by side:
  1. A follower (gate on A) lifting PG2 to A less one NMOS VGS whenever PGOOD is
     high, ramp 0.12 V/us: wake 7.7 to 14.5 us, but at power-up with the rail after
     VCC (powerup case 2) MP0 came in while the rail still rose: 164 mV over 25 x
     Vsense at slow_cold, rail 2.5 V.
  2. No follower, ramp 0.24 V/us: wake 6.6 to 11.7 us, overshoot 425 mV. Two NMOS
     VGS whenever PGOOD is high, 0.12 V/us: wake 9 to 16 us, overshoot 65 mV (PGOOD
     rose with A near 1 V, where MPSS barely holds GM at slow_cold; a four times
     wider MPSS made it 102 mV).
  3. The follower only while shut down (MPEN's gate on RUN), holding PG2 at A less
     one VGS, and MNDIS kept from emptying PG2 for some 4 us after EN rises (MNDE,
     gate RUND, MPRD charging 2 pF): power-up as before (19 mV at most), but at
     rail 1.6 V the head start left MPSS with 0.8 V of VSG and OUT overshot by 34 %
     of full scale on the wake.
  4. As 3 with two VGS (PG2 0 V at rail 1.6 V, about 0.9 V at 2.5 V): ramp 0.06
     V/us, wake 11 to 23.3 us (missed at rail 2.5 V); 0.12 V/us, wake 7.3 to 14.2
     us but 76 mV at power-up; 0.086 V/us (MPCH W/L 0.5/70), kept: wake 8.8 to 17.5
     us with at most 0.04 % of full scale over, power-up at most 19 mV over.
- Gain change, seen (bench gain_change, tt, commit a1b6bc5): OUT sagged below its
  old level by 3.3 to 5.6 % of full scale on every gain increase (limit 1 %). The
  sense and force switches of a tap shared one gate, so through the logic's break
  (two clocks) and the level shifter's rise the force path was open: I_S stopped,
  TA1 and TA2 rose to RSP, and OUT decayed on ROUT (Cout + 2 pF), 625 ns. Within
  1 % the force path may stop for some 15 ns at most, less than one clock.
- Fix: agrix_ls drives the force switches from a second output, NGF, that closes
  as fast as NG but opens through a starved pull-up (MPOS, W/L 0.5/100) some 0.2 us
  later: the new tap's force switches close before the old tap's open, so I_S never
  stops; the sense switches still break before they make. On a gain increase the
  new sense tap reads the drop of all of I_S above it while both force switches
  are closed, so the gain is right at once; on a decrease it reads a drop between
  the two gains until the old switch opens. Half-width dummies on A and B (gates on
  LH, NG's complement) take up the opening sense switch's charge, and MP1 and MP2
  carry 1 uA (LH's rise tens of ns). Glitch 0.04 to 0.13 %, |OUT - final| at
  READY 0.02 % at most, slowest change 5.04 us to 1 % (tt, slow_cold, fast_hot,
  rails 1.6 and 2.5 V).
- Tried on the way: the starved device between VCC and MPOF: its channel's charge
  at VCC jumped onto NGF as MPOF closed (1.8 V at once), which opened the force
  switch at rail 1.6 V (glitch still 3.1 %); a 0.5/100 PMOS as NGF's own pull-up
  loaded LH with its gate (LH's rise 0.4 us). With the dummies alone the glitch
  was 3.4 to 4.5 %.


## F21. Offset yield: the 2.0 mV row met by the draw, not by design (R29, R30, R34)

- Seen (e0e98cd, `signoff sim signoff/agrix.toml dc --corner tt --samples 30`,
  agrix_core extracted): the fixed draw's offset sigma 0.595 mV, mean -0.14 mV,
  samples -1.41 to +0.92 mV, mean -+ 3 sigma -1.93 / +1.64 mV; the review's second
  draw put one sample at 2.117 mV. The plan budgets sigma 0.45 mV. Each device's
  share of the variance from VT mismatch (bench/offset_share.py, tt, 30 mV,
  schematic): the pair 54.9 %, the buffers' sinks MNBS/MNBT 27.1 % (16 um2 each, 0.13
  mV per mV), the loads MP1/MP2 17.8 %, every other device 0.2 %; sigma 0.61 mV.
- Fix: the pair's halves 120u/4u, 8 fingers (960 um2 a side, W/L 60, deeper in
  weak inversion: VGS lower, headroom kept); each buffer sink 4 strings of 4 bias
  units in series (the unit's own W/L and current: the review's single 8u/32u
  device moved the systematic offset to 0.19 mV); MN4 built of what it mirrors, 4
  units (the tail's 4) and two copies of a sink, so its ratio to the loads'
  currents holds at every corner; the loads as they were. layout/core.py draws the
  quad from its finger count. On 9ba07a3 (`make offset-yield SAMPLES=30 JOBS=2`):
  sigma 0.39, 0.38, 0.41 mV at tt, slow_cold, fast_hot, worst sample 0.89 mV,
  mean -+ 3 sigma within -1.23 / +1.26 mV; systematic at most 0.109 mV, 0.170 mV at
  ff, 105 C, VCC 3.0 V. The stretch row (-+1.0 mV) is still missed; the share
  (tt): pair 62 %, loads 33 %, sinks 4 %.
- F21c, the first sizes (commit 5d54682): the pair 1920 um2 a side (16 fingers), the
  loads and MP3's copies 34u/8.5u (289 um2, W/L 4): offset sigma 0.285 to 0.295 mV
  at the three corners (30 samples, worst 0.60 mV), systematic at most 0.184 mV (ff,
  105 C, VCC 3.0 V), but after a 0.9 V rail step D2 rang 30.7 % (tt) and 33.6 %
  (slow_cold) against 25 %, OUT overshot 157 mV (tt and slow_cold, rail 1.6 V) and
  515 mV (tt, rail 2.5 V) in the power orders against 51.25 mV, and the phase
  margin fell from 84 to 64 to 68 deg (gain margin 14.1 to 16.2 dB). With the loads
  back at 24u/6u and the pair kept: 23.8 % and 68 mV at tt. The pair's capacitance on
  TAIL, A and B, four times the first cut's, is taken as the cause (a rail step
  drives its charge through the pair into D1 and D2); not traced further. Fix: the
  pair at 960 um2 a side, the loads as they were: 13.5 % and 5.7 mV at tt.
- F21a, the share bench's first form: a 0 V source in series with every MOS gate.
  Pass 1 (a transient from zero) stalled at 0.5 us (timestep too small at a gate
  source's branch in agrix_pgood); with pass 1 on the plain netlist, Newton from the
  node sets failed on the grown circuit (gmin and source stepping failed, singular
  at GM), node sets on the sources' own nodes too. Fix: 'alter' of the kit's own
  instance parameters delvto (1 mV) and factuo (1.01) on each device's PSP instance,
  one at a time: no new nodes. On e0e98cd both forms agree (sigma 0.610 and 0.612
  mV; pair 55.4 and 54.9 %).
- F21b (R34), cold stalls: on 5d54682 (F21c's sizes), the dc deck at sf, 0 C, VCC 3.0 V (rail 2.5 V,
  `signoff sim bench/crossings.toml dc --corner sf_cold_vcc3 --samples 30 --at
  vcm=2.5 --at vddl=1.2`) stopped in all 30 samples and the nominal run, and at tt,
  VCC 3.0 V, rail 2.5 V: 'Timestep too small; time = 1.25e-11', trouble at VCP, VCC
  or X1. Sample 18 powered up by a 10 us VCC ramp at 0 C settles as any other
  (offset -0.070 mV, OUT still within 0.16 uV): no real state, a numerical one, the
  first time point of a transient from zero with VCC stepped from 0 to 3.0 V through
  1 Ohm in no time ('uic'). Tried: .option itl4=100 and ramptime=10u: the same
  stall at 12.5 ps. A 10 us ramp read all 30 samples there, but on e6696df 6 of 90
  samples and 4 nominal runs at the three corners stalled mid-ramp (VCC 2.1 to 2.7
  V, 7 to 9 us: timestep too small in the n-well diode DNW2 of agrix_ea). Fix: the
  dc deck's VCC source ramps from 0 V over 1 us (the points are read from 100 us
  on): sample 18 at sf_cold_vcc3 and tt's sample 1 (which stalled on the 10 us
  ramp) both read.

## F22. The headroom lockout's threshold grew with the bias current

- Seen (design review R31): at fs and ss, 105 C, VCC 3.0 V, rail 2.5 V with IBIAS
  1.3 uA OUT sat at 0 V (function_bias_high, 1250 mV). bench/lockout.sp on the
  circuit of e0e98cd at fs, 105 C, rail 2.5 V: PGOOD rose at VCC - A = 0.366,
  0.470 and 0.563 V at IBIAS 0.7, 1.0 and 1.3 uA (197 mV of drift). With HH held
  high (MNHG's gate on VCC, a copy), VCC - A ramped down from 0.6 to 0.1 V, 30 mV
  sense: OUT within 4 mV of 25 x Vsense down to 0.1 V at tt and fast_hot, within
  12 mV at fs 105 C, 0.7 uA; the EA is alive far below the release.
- Cause: MPX (W/L 0.1) is in strong inversion on half a bias unit, so its VSG, and
  the release, grow as the root of IBIAS (about 0.17 V from 0.7 to 1.3 uA); MNR, in
  weak inversion like the pair, grows by 20 to 24 mV.
- Fix: MPX's trip current from a long PMOS (MPT, gate SD) mirrored by MNHS, not
  from the bias: MPX's overdrive at the trip is then set by VCC - |VTP| and the
  ratio of two PMOS, whatever the bias; a small bias-unit share (MNHB) returns the
  20 to 24 mV of MNR; MPY sixteen MPLs, not four. Release 0.357 to 0.382 V, drift
  3 to 6 mV at tt, slow_cold and fast_hot (bench lockout, commit 4c4c6a4); 0.350 to
  0.426 V, drift 2 to 13 mV at the crossings fs and ss at 105 C and fs at 0 C
  (commit 6b12513, before MNTS and CNT of F22e).
- F22a: MPT's current alone, MPY as it was (four MPLs), MPX 1/10: the release
  fell with the bias, 0.237, 0.209, 0.189 V at fs 105 C (-48 mV) and 0.218, 0.190
  V at tt: MPY, 1 uA at most at 1 uA, dropped more near the trip current at 0.7 uA,
  and MNR's 20 mV went the same way; and 0.19 V sat too near the EA's own need.
- F22b: MPY x 16 (16/3 um) and MPX L 17 um: 0.413, 0.391, 0.374 V at fs 105 C
  (-39 mV), 0.372, 0.353, 0.339 V at tt (-33 mV): MNR's VGS alone still moved it.
- F22c: MNHB at W/L 0.5/24 and MPX L 13 um: +22 mV at fs 105 C and +26 mV at ss
  105 C (too much share); W/L 0.5/34: +12 mV at fs 105 C, +3 mV at tt.
- F22d: MPX L 13 um put the release at 0.29 to 0.30 V at ss 105 C (res wcs): with
  VCC - A 25 mV above it and 5 mV sense, OUT rang by +-10 mV with a 25 us period
  for some 150 us after the soft start (G sits near A - |VTP| at 5 mV, where MP3c
  runs out of range); at 0.36 V it settled within 70 us. L 15 um: 0.35 V there.
- F22e: MPT's own gate on SD (W/L 0.5/100, 50 um2 of gate) kicked NT 1.9 V below
  VSS as SD fell at power-up, and the model bench's DC deck stopped at its
  no-select point ('Timestep too small' on the well diode DNW2 of agrix_ea) at tt,
  rail 1.6 V and at slow_cold, rail 2.5 V, where the circuit of e0e98cd ran (same
  deck with agrix_pgood swapped; also with e0e98cd's MPX at 1/11 or DWHY resized).
  MPT's gate on VSS behind a W/L 1 switch MPTS (gate SD): that point ran, but the
  30 mV point stopped at 1.3 us on agrix_fb's well diode DWA at tt (rail 1.8 V).
  MPT on VCC, gate VSS, and the branch cut at MNT's source by MNTS (gate RUN):
  those two points ran, but the deck stopped at tt rails 1.6 and 2.5 V and at
  slow_cold rail 1.6 V (DNW2, DWA, DWVD1 at 1.3 to 3.4 us): NT still swung 5.6 V
  below VSS as VCC stepped up, MPT's channel (50 um2) taking its charge partly from
  NT (some 40 fF of gates). Cure: CNT, 0.2 pF on NT; the three stopped decks run
  through (ngspice alone, commit 4c4c6a4's agrix_pgood).
- Not built, from device sweeps of single transistors at their currents (rail 2.5
  V): two PMOS in weak inversion (W/L 10) in MPX's place drift by about one
  weak-inversion VGS, but their thresholds then set the release alone: 0.10 V at
  ff 105 C to 0.47 V at fs 0 C; a copy of the loads' density (W/L 2/3 at 0.5 uA)
  against a copy of MNCB (isolated well) moved 35 to 42 mV with IBIAS.

## F23. The inner loop had no margin figure; D2's ringing at a crossing was a step beyond the rail

- Seen (design review R32): bench/loop.sp breaks G with Cc on the amplifier's side, so
  the compensation's inner loop (G - Cc - Rz - XC - MNCB - D2 - MP3 - G) stayed closed
  in every bench; doc/crossings.md (commit c054500) read cm_step_d2 29.7 % at
  sf_hot_vcc3 (limit 25 %).
- Built: agrix_ea's XC as two ports, XCZ (Rz's end) and XC (MNCB's source), joined by
  agrix as it joins G; bench/inner.sp probes between them by double injection with the
  outer loop closed, bench/meas/inner.py reads the margins through loop.py's
  combination (loop.read_runs). Rows inner_phase_margin (45 deg) and inner_gain_margin
  (10 dB), and both at gains 50 and 100; a planted fault without D2's damping
  (tests/faults/no_d2_damping.patch) reads 34.6 deg at tt, D2 ringing 70 %.
- F23a. loop.py's margins refused the inner loop's T: |T| is 1e-6 at 1 Hz (Cc passes no
  DC; "not above 1"). Fix: band-pass margins (loop.margin and loop.gain_margin with
  bandpass=True), T below 1 at both ends of the sweep and above 1 between.
- F23b. The first band-pass form read the phase against its value at |T|'s peak, which
  had to lie within 90 deg of 0. At sf_hot_vcc3, rail 2.5 V, 5 mV it stopped there
  ("phase -149 deg at |T|'s peak"): Cc is also the outer loop's compensation, and with
  its branch cut the rest of the circuit is unstable at that point, a pair of poles in
  the right half plane across which T's phase rises by 180 deg (136 to 274 deg from
  0.33 to 1.7 MHz) instead of falling. Fix: no assumed turn of the phase. The phase
  margin at each crossing of |T| = 1 is the angle between T and -1 there, the gain
  margin at each -180 deg crossing |20 log |T|| (a crossing with |T| above 1, on -1's
  far side, is the margin of a loop gain cut by that much), the least of each over the
  crossings; the sign is checked at the sweep's bottom, where Cc's lead puts a
  negative-feedback loop near +90 deg (swapped: -90). Stability itself, the count of
  encirclements, is left to the transient benches (cmstep, settle).
- F23c. The crossings did not run on this circuit: every run stopped on "Undefined
  parameter [vddl]", the logic supply that bench/fixture.spice takes since the modes,
  which bench/crossings.toml's corners did not set. Fix: vddl 1.08 V at VCC 3.0 V and
  1.32 V at 3.6 V, as slow_cold and fast_hot pair them.
- F23d. D2's ringing at the crossings. cmstep at the ten crossings and the three
  corners, rails 1.6 and 2.5 V (signoff sim ... cmstep --at vcm=1.6,2.5, commit
  8eea9b4, schematic blocks, agrix_core extracted): at the row's own rail (the step
  1.6 to 2.5 V) D2 rings 9.5 % at most (ff_cold_bcs), MID 9.1 % (ss_hot_wcs); with the
  rail pinned at 2.5 V, as bench/crossings.py pinned it at the fs and sf crossings, D2
  rings 41.6 % at sf_hot_vcc3 and 22.5 % at sf_cold_vcc3, MID 44.0 % at tt, and at
  fast_hot and ff_hot_wcs D2 settles too late for a figure (8.7 us). Cause: from 2.5 V
  the step ends at 3.43 V, beyond the rail's range and above VCC (3.0 V there): B
  stands above D2 by more than a threshold, MNCB turns into a closed switch (XC within
  20 mV of D2 from 52 ns into the 100 ns edge, the rail at 3.0 V), PGOOD falls 0.3 us
  after the edge's start and OUT reaches 0 V at 0.42 us (the headroom lockout; cmstep's
  run.sp at sf_hot_vcc3, rail 2.5 V, with those nodes written). The swing is the
  lockout's transient, not a ring of the inner loop, whose margins at sf_hot_vcc3 are
  92.4 deg and 19.5 dB at rail 1.6 V, 63.7 deg and 18.0 dB at 2.5 V. Fix: where a
  crossing pins the rail, bench/crossings.py runs cmstep apart at its rows' own rail
  (OWN_RAIL). No device changed: cm_step_d2 holds at every corner and crossing.

## F24: the isolated p-well forward at power-up, once it was the kit's junction

Cause: agrix_ea stood an ideal 103 fF capacitor and a hand-written diode for the
junctions of MNCB's isolated p-well. With the kit's isolbox in their place (the
top level, on the new ports XC, XC1 and NW), powerup at fast_hot (rail first, VCC
and the bias at 40 us) lifted XC 0.526 V over its n-well at rail 1.6 V (0.313 V at
2.5 V): at PGOOD's rise agrix_fb's MNSW joins G (about 0.1 V, the EA's output with
the loop open) to MP0's gate, held at A (1.55 V); the 1.45 V step crosses Cc into
XC, whose only other load is the junction and the 1 uA sink. The forward junction
also made that run crawl: more than 16 min of ngspice without a result (the
kit's dpwdnw holds diodes with n = 100 and xti = 2200 for its reverse leakage),
against 84 s before.
Fix: MPXC, a PMOS from XC to VSS with its gate on XC1 (the twin buffer's source,
which no capacitor moves) and its well on NW: it conducts once XC is a VSG over
XC1, about NW - 0.2 V at 105 C, and is off in operation where XC = XC1. Powerup
at fast_hot: at most 0.296 V (rail 1.6 V, bias late) and 0.241 V (rail 2.5 V), in
115 s for both rails (`signoff sim signoff/agrix.toml powerup --corner fast_hot
--samples 0 --at vcm=1.6,2.5`, schematic). The row well_junction_forward (0.4 V)
holds it; offset_systematic, ripple_10m and rail_ripple_10m at fast_hot moved by
less than 0.001 mV and 0.2 dB.

## F25: the first time point of a power-up from zero, with the drawn agrix_ea

Cause: with agrix_ea's extraction in place of its schematic (243 wiring capacitors,
each finger a device of its own), the dc deck's run from zero stopped at its first
time point ('Timestep too small; time = 5e-18') in every run of rail 1.6 V at VCC
3.3 V, tt (12 of 24 dc runs); rail 2.5 V and VCC 3.0 V ran. VCC's source stepped to
3.3 V at t = 0 through its 1 Ohm. Dropping the wiring capacitors let it run; no
single capacitor, nor any half of them, did (a bisection stopped at two halves of
60 that each ran alone): the step itself, not a node of the drawing.
Fix: VCC's source rises over 1 us in the decks that start from zero (dc, shutdown,
wake), as a supply does. The dc run at tt, rail 1.6 V, gives the same figures as the
schematic (err_mv 1.04368, vos_mv -0.03128).

## F26: the kit's isolbox in the transients

Cause: with the isolated p-wells' junctions as the kit's isolbox (ip/agrix.spice, on
agrix_ea's ports), the first whole sign-off run with the drawn agrix_ea (2026-12-24
05:04 UTC, commit 3791a1e) stopped 'timestep too small' in the isolbox's diodes
(dinrevl, dinneredge, dinner of its dpwdnw) about 3 us into the run from zero, as
PGOOD rises and Cc lifts XC: pass 1 of cmrr, loop and cmstep at slow_cold, rail
1.6 V, and dc at tt, rail 2.5 V. The kit's dpwdnw holds reverse-leakage fits with
n = 30 to 100 and xti up to 2200, and forward diodes with a 100 nA high-injection
knee and 500 kOhm of series resistance.
Attempts:
- A diode of the kit's figures without the leakage fits (dinner's and dinneredge's
  forward current, dincaparea's capacitance): 2 of 4 dc runs at tt stopped there.
- The kit's capacitance element alone, dincaparea (its saturation current 1e-25
  A/um2): the CI run of 2026-12-24 05:42 UTC (commit d2c7af6) stopped in it in
  mismatch sample 16 at tt and in pass 1 of cmrr, loop, cmstep and the model's DC
  deck at fast_hot, rail 1.6 V.
Fix, short of the kit's element: the p-well's junction is a capacitor of the kit's
dincaparea capacitance at the 0.75 V reverse where MNCB's VGS holds it (102 fF), as
before, and the n-well's a dnwell diode; MPXC holds the junction below 0.4 V forward
(the row well_junction_forward on powerup's well_fwd_v), where the kit's forward
diodes carry under a pA. bench/wells.sp keeps the kit's whole isolbox for the
leakage (an operating point, which converges). The kit's element in the transients
stays open in signoff/pending (wells_isolbox). The model bench's DC deck also
stopped at its first time point with the extraction (VCC stepped at time 0, as F25);
a 1 us rise there stopped it instead in the n-well's diode (Dnw) at fast_hot, rail
1.6 V, and at tt, gain 100, with agrix_ea's schematic (the CI run of 2026-12-24
06:30 UTC, commit 875c491), so with the schematic that deck steps VCC again.

## F27: the drawn agrix_ea's wiring and the rail's ripple at gain 100

Cause: with agrix_ea's extraction in place of its schematic, rail_ripple_1m at gain
100, fast_hot, rail 1.6 V fell from 21.56 dB (schematic, the sign-off run of acf99c5)
to 19.38 dB (limit 20 dB; `signoff sim signoff/agrix.toml rail_ripple_1m --corner
fast_hot --samples 0 --at gain=100 --at vcm=1.6`). The small-signal rail-to-OUT at
1 MHz on copies of that extraction (railac's deck at 12.5 mV): -18.95 dB with every
wiring capacitor, -21.94 dB with none; dropping each net's capacitors in turn, the
compensation's nets counted: G +1.2 dB, Cc's bottom plate GZ +1.3 dB, XC +1.0 dB,
VSS +2.0 dB. Capacitance from G, GZ and XC (which follow the rail) to the substrate
draws the rail's ripple into the compensation.
Attempts, each a layout/ea.py of the same circuit, the same run:
- 1 μm track pitch, trunks to the block's top, G beside VCP and MID: 19.38 dB
  (G to MID 14 fF, G to VCP 10.6 fF, XC to XC1 13.6 fF).
- 2 μm track and 2.5 μm trunk pitch, trunks only as long as their tracks, the loads'
  n-well round the devices only, G among the rail's nets: 18.95 dB (the couplings gone,
  but the rows' new order lengthened XC's and GZ's tracks).
- A Metal4 comb under Cc on NW (GZ to VSS 22 -> 16 fF): 19.43 dB.
- A Metal1 plate on NW under the compensation's trunks: 19.62 dB; those trunks moved
  next to the rows: 19.86 dB.
Fix (the sixth drawing): Rz and the buffer sinks' cascodes first in their rows, so
that XC's and GZ's tracks are short (XC to VSS 14.5 -> 5.5 fF, GZ 11 -> 7 fF): 20.22 dB
(20.21 dB after the inner loop's XCZ port). G to VSS stays 13.5 fF, of which Cc's
top plate's edge is about 4 fF.

## F28: the rows on agrix_ea's extraction

Cause: with agrix_ea's extraction in every bench of signoff/agrix.toml (the CI run
of 2026-12-24 05:42 UTC, commit d2c7af6, and own runs of powerup on commit dd4fef9),
three rows that hold on its schematic were missed: power_order_overshoot 52.9 mV at
tt, rail 2.5 V (0.39 mV with the schematic; limit 51.25 mV), rail_ripple_1m_g100
19.34 dB at fast_hot, rail 1.6 V (limit 20 dB), wake 25.2 us at fast_hot, gain 100,
rail 2.5 V (limit 20 us). The overshoot: before the soft start lets MP0 in, the EA is
saturated (D2 at 3.03 V, D1 at 1.80 V, G held at A through MPSS and MNSW); when PG2
reaches about 1.7 V (67 us into case 1) OUT rises from 0 to 1.30 V in 2 us and
settles at 1.249 V, while D2 swings back 0.6 V. Dropping the extraction's capacitors
net by net (copies of the run): all of them 0.39 mV, D2's 16.9 mV, D1's 28.2 mV,
XC's and Cc's plate's 26.3 mV, VCC's 41.1 mV; no single pair of nets (D1 to D2
39.9 mV, D2 to VCC 43.8 mV, D2 to VSS 46.9 mV): the drawing's whole wiring load on
the first stage slows its recovery.
Not mended in this issue: the benches of signoff/agrix.toml simulate agrix_ea's
schematic again, the drawing is signed off alone (signoff/ea.toml), and the
extracted rows stand in signoff/pending (ea_extracted). A packed drawing (the rows
side by side, the bias units folded, the first stage's nets short) is the next step.

## F29: runs from zero stopped in a reverse-biased well diode

Cause: with the circuit of commit 937139a, the CI run on it failed in the sign-off's
fault check: the faulted copies of rd_bypassed (loop at slow_cold, rail 2.5 V, 40 mV)
and rz_to_x2 (rail_ripple_1m at tt, rail 2.5 V, gains 25 and 100) stopped in pass 1
of bench/seeded.py ('timestep too small' at 2.80 us and 21.2 us, ngspice naming the
isolated wells' n-well diode Dnw), so they gave no value and caught nothing. The
model bench stopped the same way at fast_hot, rail 1.6 V (agrix_fb's DWA). The stop
is not a state of the circuit: the runs to just before it show every node quiet
(NW at the rail, its diode reverse-biased by 2.45 V), and a maximum step of 0.2 or
0.1 us stopped at the same time point. More Newton iterations a time point (itl4 =
100) did not help, so it is the truncation error's estimate, not convergence, that
drives the step down.
Fix: ngspice's truncation error allowance trtol 3 in place of its default 7 ([spice]
options of signoff/agrix.toml). Each of the four stopped runs then ran (trtol 1 and
2, and method=trap, also did); the faulted copies gave figures that their rows
catch (rail_ripple_1m 7.03 dB, loop_gain_margin 7.03 dB), and the model bench at
fast_hot, rail 1.6 V, model_agreement 0.0089 mV. A pass-1 run at slow_cold took 8.1
s against 7.1 s. With trtol 3 the model bench's DC deck then stopped at its first
time point at slow_cold ('trouble with node vcc': VCC stepped at t = 0, as F25): it
now raises VCC over 1 us as the other decks from zero do.

## F30: the wake waited on PG2's lost head start and on VCAS

Cause: the CI run of commit 875c491 missed wake (22.8 us at fast_hot, gain 100, rail
2.5 V; limit 20 us); slow_cold, rail 2.5 V gave 20.16 us (own run, commit 937139a,
trtol 3). Traced at fast_hot (bench shutdown): the bias comes up 2 us after EN, PGOOD
at 3.5 us; RUND, charged by MPRD (W/L 0.5/100), reached MNDE's threshold (about 0.55
V at 105 C) while PGN was still high, so MNDIS emptied PG2 from 1.09 to 0.69 V; the
soft start's ramp (0.1 V/us) then waited on ZA until 5.5 us and needed 12 us to
reach MPSS's level (1.9 V), and OUT rose after that. At slow_cold there was no dip;
there the ramp and VCAS (charged from 0.25 uA once ZA rose, 1.2 V over Cvc's 3 pF)
held the EA until 15 us.
Attempts (bench shutdown at tt, slow_cold and fast_hot, rails 1.6 and 2.5 V, gains
25 and 100; powerup for the power-up rows):
1. MPRD W/L 0.5/250 (RUND about 2.5 times slower): PG2 keeps its head start; wake
   19.54 us at fast_hot (gain 100, rail 2.5 V), 20.16 us at slow_cold (unchanged):
   kept.
2. VCAS's boost three times stronger (MPVB W/L 12/4): at fast_hot, rail 1.6 V, the
   boost's current through the VCAS diode into TAIL starved the pair, the loads
   never carried ZA's 2 uA, ZA stayed low, and OUT never woke: a latch. Dropped.
3. VCAS held at the rail while shut down (an NMOS switch, gate SD, from RSN): wake
   18.97 us at most, but with VCAS high the shut-down current into RSP rose from
   0.005 to 2.7 to 5.6 uA at tt and slow_cold (row rsp_off, at most 0.1 uA).
   Dropped.
4. The VCAS diode switched off while ZA is low (gate ZA), with the stronger boost:
   rsp_off up to 8 uA, and at fast_hot, gain 25, rail 1.6 V OUT did not settle.
   Dropped.
5. Cvc smaller: 2 pF 19.40 us, 1.5 pF 18.94 us at most, but power_order_overshoot
   at slow_cold, rail 1.6 V went from 0.44 to 71 mV (1.5 pF; limit 51.25 mV); 2.5
   pF: 19.78 us at most and 36.9 mV; the ripple rows within 0.05 dB of 3 pF's at
   fast_hot (ripple 30.64 dB, rail_ripple_1m 20.77 dB at gain 100, rail 1.6 V).
6. 1 with Cvc 2.5 pF (commit 8676dbe): wake 10.4 to 19.78 us in the CI run of
   2026-12-24 11:29 UTC on commit 4fb37ad, but reverse_rsp_current went from 0.014
   and 0.069 uA to 2.19 and 3.22 uA at tt and slow_cold, rail 1.6 V (limit 0.5 uA);
   with 3 pF and MPRD's change alone 0.014 and 0.069 uA again. Dropped.
7. The boost three times stronger (MPVB 3 uA) with a sink of four bias units' worth
   on TAIL while ZA is low, so that the boost's current through the VCAS diode
   cannot starve the pair: 18.13 us at slow_cold, but at power-up (powerup cases 2
   and 4, fast_hot, rail 1.6 V) the 3 uA through the diode lifted VCAS 1.7 V above
   TAIL, the pair's VDS collapsed, and ZA settled half way (1.5 V): the sink and
   ZA's inverter made a loop that held OUT 172 mV high for good. Dropped.
8. A bias kick in agrix_en: a PMOS from VCC into IBIAS while a two-unit detector
   on IBIAS carried less than 0.2 uA (17.85 us at slow_cold). With the bias source
   absent (powerup case 4, bias 35 us late) the kick held IBIAS at 0.7 V on its
   own, a false bias; ZA rose on it and OUT overshot by 69 mV at slow_cold, rail
   1.6 V (limit 51.25 mV). Dropped.
9. The bias rests near 0.6 V while shut down: MNSD hands the source's 1 uA to a
   wide diode (MNCL, the bias units' kind at 800 times their W/L) instead of VSS, so
   IBIAS starts its wake from 0.6 V, not 0 V, and every current of the IP rests at
   about 1/200 of its value. Wake 9.26 to 18.43 us over tt, slow_cold and fast_hot,
   rails 1.6 and 2.5 V, gains 25 and 100 (own runs of bench shutdown, schematic);
   iq_off 0.138 to 0.148 uA (limit 1 uA), rsp_off at most 10.9 nA (limit 0.1 uA);
   powerup, reverse, gain_change and iq met at their corners. W/L 400/0.5 gave
   17.56 us and 0.33 uA; a low-threshold diode (sg13_lv_nmos) did not follow the
   bias units over the corners (19.2 us at slow_cold, 0.52 uA at fast_hot). Kept.
Fix: MPRD W/L 0.5/250 (1), Cvc 3 pF, and the bias's rest at 0.6 V (9): the wake is
18.43 us at most (was 22.8 us in the CI run of commit 875c491).

## F31: the model bench's .ac ran with VCC at 0 V

Cause: F29 gave the model bench's DC deck a VCC that rises over 1 us (a PWL), and
its .ac deck shares those sources. bench/seeded.py holds every PWL at its first
value in both of its passes, so from commit 8676dbe the .ac's operating point had
VCC (and the IBIAS source on it) at 0 V: a dead Agrix, whose OUT admittance is
ROUT and the pin's capacitance, and cout was fitted from that. No row caught it:
the rows compare the model's DC and step with the transistors'. In the same run
the model's own deck (model/agrix.va) stopped at its first time point at fast_hot,
rail 1.6 V, in the shut-down and no-select points ('timestep too small' on the
model's internal node; the CI run on 5416778 gave no value for five model rows).
The rail's step at time 0 did it: trtol 7, method trap and reltol 1e-3 did not
help; the rail rising over 1 us with VCC did.
Fix: only the DC decks take the 1 us ramps, of VCC and the rail; the .ac deck holds
its sources, and bench/seeded.py raises VCC in pass 1 as it does for every seeded
deck. model.py now reads OUT at the .ac's operating point and fails unless it lies
within 5 mV of the DC deck's 30 mV point (tests/test_model.py, a dead Agrix and
both orders). Own run of bench model at tt, slow_cold and fast_hot, rails 1.6 and
2.5 V: every model_* row met.

## F32: offset_sigma over its 0.45 mV on a 30-sample draw

Cause: the CI run of 2026-12-24 17:27 UTC on commit 2bda146 gave sigma 0.442, 0.451
and 0.461 mV over the 30 fixed-seed samples at slow_cold, tt and fast_hot (row
offset_sigma, at most 0.45 mV), where the run on commit 4fb37ad had given 0.38 to 0.41
mV. The change between them (agrix_en's MNCL and MNSD, off while running) is not on
the offset's path; the draw differs. `make offset-yield` on commit b3cfc5b (the same
circuit) gives 0.422, 0.414 and 0.436 mV over 300 samples a corner: the budget holds,
by 3 to 8 %, and 30 samples estimate sigma within about +-13 % (one standard error of
a sigma from 30 samples), so the row passes or fails on its draw.
Attempts, each in own runs of `signoff sim signoff/agrix.toml BENCH --corner C` on
the circuit of commit 260fd17 (agrix_core extracted, the other blocks schematic),
the fixed draw of 30 samples at fast_hot where it was 0.461 mV:
1. The loads MP1/MP2 at 34u/8.5u (289 um2, W/L 4: the same VSG, so the lockout's
   replicas hold), MP3's copies left at 24u/6u: sigma 0.405 mV, but the systematic
   offset went from 0.109 to 0.214 mV at fast_hot, rail 1.6 V, and from 0.170 to
   0.271 mV at VCC 3.0 V, rail 2.5 V (rows offset_systematic and _hot_low_supply,
   0.2 mV): MP3's threshold at L 6 um stands off the loads' at 8.5 um, and the
   first stage's gain of about 30 leaves that at the input. With VCP's replica MPC1
   at the loads' L too: 0.214 mV again. Dropped.
2. MP3's copies at 34u/8.5u as well: sigma 0.404 mV, systematic 0.109 / 0.171 mV,
   cm_step_d2 14.1 %, the loops met (phase margin 70.9 deg, from 80.9 or more; the
   inner loop's 77.5 deg, from 88.1), but power_order_overshoot 66.3 mV at fast_hot,
   rail 2.5 V (limit 51.25 mV). A trace of powerup case 2 (VCC first, the rail
   later): PGOOD rose with A at 0.65 V while the EA, its loop open, held G at 0 V;
   MNSW closing shared GM's charge with G's 1.6 pF, MPSS (VSG = A) could not hold
   GM, and OUT rose 0.46 V in 0.4 us, 58 to 66 mV ahead of the sense; the larger
   MP3 slows the EA's recovery from that.
3. As 2, with MNSW's gate filter slowed (CSWF 0.6 to 3 pF): power-up 0.41 mV, but
   wake_overshoot 3.0 % at slow_cold, gain 100, rail 1.6 V (limit 1 %): G was still
   low when PG2 let MP0 in. 1.8 pF met both at those two corners, 1.35 pF left 27 mV
   at power-up: a window of +-20 % in C, against the resistor's own spread. Dropped.
4. As 2, with G held near A while VCC is up and PGOOD low (agrix_fb's MNPC, gate
   PGN, in series with MNPR, gate RUN): power-up 0.48 mV at fast_hot, wake 16.3 to
   18.3 us, wake_overshoot 0.41 % at most, rsp_off 0.011 uA at most (MNPC alone:
   0.04 uA, MN4's rest current from the rail while shut down); cm_step_d2 19.8 % and
   the inner gain margin 14.5 dB at slow_cold; but rail_ripple_1m_g100 19.26 dB at
   fast_hot, rail 1.6 V (limit 20 dB; 20.8 dB before) and rail_ripple_1m 20.5 dB at
   gain 25 there (23.5 dB before). With the loads as they were and MNPC kept: 20.80
   dB, so the loads' capacitance (MID, and D2 through MP3) slows G's following of
   the rail at 1 MHz.
Fix: MNPC and MNPR kept (with the loads as they were: power_order_overshoot 0.48 mV
at fast_hot and 0.51 mV at slow_cold, from 42.8 mV in the CI run on commit 1ed99f6;
wake 18.43 us and wake_overshoot 0.0045 % at slow_cold as before). The loads stay at
144 um2, and offset_sigma stays in signoff/pending: the loads at twice their area
meet it on this draw but miss rail_ripple_1m_g100, and a larger pair would have to
be drawn again in agrix_core (layout/core.py places its fingers by hand) with its
capacitance on B, the buffers' gate, in the same rail path.

## F33: settling_g100 at the hot crossings with slow passives

Cause: `make crossings` on commit 8be4690 (2026-12-24, from 22:00 UTC; the record
was run again on the circuit of F34) gave settling_g100 5.94 us at ss, 105 C, res and
cap wcs, rail 1.6 V (ss_hot_wcs), 5.74 us at ff_hot_wcs, 5.11 us at fs_hot_vcc3 and
5.08 us at sf_hot_vcc3 (limit 5 us; 4.71 us at slow_cold). The step is 2.5 to 10 mV
at gain 100: R1 is Ru/4, MP0 carries 2 to 8 uA in weak inversion, and its 10 kOhm
source resistor Rd (agrix_fb) leaves the loop a quarter of gain 25's. The tail is one
pole of about 1.0 us (ss_hot_wcs), the loop's, beside OUT's own (ROUT with Cout and
the ADC's 2 pF, about 0.7 us there).
Attempts, each one run of `signoff sim bench/crossings.toml settle --corner
ss_hot_wcs --samples 0 --at gain=100 --at vcm=1.6` on that circuit:
1. Cout 3 to 2 pF: 5.51 us. Cout at 1 pF: 5.16 us; with none at all (the ADC's 2 pF
   alone) 4.88 us, which would give away the 10 MHz rejection that Cout buys (about
   3 dB at fast_hot, where rail_ripple_10m holds 22.4 dB against 20).
2. Rd 10 to 5 kOhm: 5.04 us; to 2.5 kOhm: 4.67 us.
3. Rd as a share of the gain: 2.5 kOhm in agrix_fb, and 2.5 and 7.5 kOhm in the force
   paths of gains 50 and 25 (agrix_gsel), so MP0 sees 2 x R1 at every gain: 4.67 us,
   the loops met at sf_hot_vcc3 (phase margin 53.1 deg at gain 25, 55.9 at 50, 62.5 at
   100), the wake 17.5 us at slow_cold; but rail_ripple_1m_g100 16.5 dB at fast_hot,
   rail 1.6 V (limit 20 dB; 20.8 dB with Rd at 10 kOhm): the degeneration is what
   holds the rail's 1 MHz ripple off OUT at gain 100.
Not mended: the circuit keeps Rd at 10 kOhm and Cout at 3 pF, and settling_g100 at
those four crossings stands in signoff/pending. The way on is a faster error
amplifier at gain 100 (the mode switching a part of Cc out), which changes the drawn
agrix_ea.

## F34: the output switch opened near the headroom lockout's release

Cause: `make crossings` on commit 8be4690 could not read lockout_release, _drift and
_function at sf, 105 C and sf, 0 C (VCC 3.0 V, rail 2.5 V): held 25 mV above the
release (VCC - A 0.33 V, VCC 2.83 V), OUT swung 4 to 12 mV for over 70 us at 5 mV
sense at 105 C (47 uV at 0 C), and bench/meas/lockout.py found it not still. A trace
of the transfer (IBIAS 0.7 uA): D1, D2, MID and XC steady, G and GM apart by up to
30 mV and moving on a 30 us period. At 5 mV G sits near A - |VTP| (2.18 V) with
VCC at 2.83 V: agrix_fb's MNSW (gate on the filtered PGOOD, VCC) had 0.65 V of VGS at
slow NMOS and 105 C, below its threshold with the body at 2.2 V, and the switch
between the EA's output and MP0's gate all but opened inside the loop.
Fix: MPSW, a PMOS beside MNSW (a transmission gate), gate SWP. Three drives of SWP,
each checked with `signoff sim bench/crossings.toml lockout --corner sf_hot_vcc3
--samples 0 --at vcm=2.5` and powerup at slow_cold and fast_hot:
1. SWP to 0 V at PGOOD's rise through a W/L 1 NMOS, to A while PGOOD is low through a
   W/L 1 PMOS: the ringing went, but PGOOD's rise drew current from A through both
   and closed the switch at once; A dipped 0.2 V, the bench read the release in the
   dip (0.51 to 0.54 V).
2. The pull-up at W/L 0.025, the pull-down on the filtered PGOOD, W/L 0.005, on 1 pF:
   release 0.31 V, drift 7.2 mV, transfer 7.7 mV, all read; but MPSW joined G (where
   MNPC holds it, about 2 V) to GM (at A) as the soft start began, Cc lifted XC
   0.39 V over its n-well at slow_cold (0.19 V with the 1 pF: the slow close), and
   with G at A through the hold the wake took 20.05 us at slow_cold, gain 100, rail
   2.5 V (limit 20 us; 18.4 us before).
3. As 2, the pull-down's gate on PG2 above a diode (MNSE): MPSW closes near the end
   of the soft start's ramp, when the loop holds G at GM. Lockout at sf_hot_vcc3:
   release 0.311 V, drift 7.2 mV, transfer error 7.7 mV (was not read); wake 18.39 us
   at slow_cold, gain 100, rail 2.5 V; powerup 0.84 / 0.69 mV over the sense and
   0.19 / 0.12 V of well forward bias at slow_cold / fast_hot; gain_change 0.092 %
   glitch at slow_cold; the loop at fast_hot 82.2 deg and 18.3 dB, as before. But
   in the crossings rerun Newton failed from pass 1's node sets in cmrr, inner and
   cmstep at fs, 0 C, VCC 3.0 V: SWP ends on MNSE's subthreshold current and was
   still creeping (0.45 V) when pass 1 wrote it.
4. As 3, with RSE (1.8 MOhm) beside MNSE, so that SWP settles at VSS, and MNSG (gate
   on the filtered SWG) in series with MNSD: without it the chain drew from A through
   MPSU while shut down, where PG2 sits at its head start (rsp_off 0.058 uA at ff,
   105 C, VCC 3.0 V, against 0.011 uA; limit 0.1 uA). cmrr, inner and cmstep at fs,
   0 C read (108.6 dB, 92.1 deg, 18.6 %); rsp_off 0.011 uA at fast_hot; wake 18.61 /
   18.47 us at slow_cold / fast_hot; powerup 0.84 / 0.69 / 0.77 mV over the sense and
   0.19 / 0.11 / 0.15 V of well forward bias at slow_cold / fast_hot / tt; lockout
   read at tt, sf 0 C and sf 105 C (release 0.367, 0.307, 0.311 V).
Fix: 4.

## F35: the wake from EN at 105 C with VCC at 3.0 V

Cause: the crossings rerun with the shutdown bench (commit 10c24f4) gave wake 25.2,
24.4, 26.2 and 25.1 us at ff, fs, sf and ss, 105 C, VCC 3.0 V, rail 2.5 V, gain 100
(limit 20 us; at the three corners 18.6 us at most); 24.2 us at ff, 105 C, VCC 3.0 V already on commit
8be4690, before MPSW (`signoff sim bench/crossings.toml shutdown --corner
ff_hot_vcc3 --samples 0 --at gain=100 --at vcm=2.5`). A trace of that run: the bias
is up 2 us after EN, PGOOD 2.5 us, ZA lets the ramp go at 4 us; PG2 starts from its
head start, 1.09 V (A less two NMOS thresholds), and MPSS lets MP0 in only at PG2
about 1.87 V (A - 0.63 V), 17 us after EN: the soft start's ramp crosses those 0.78 V
at about 0.06 V/us, MPCH's current at VSG = VCC = 3.0 V and 105 C, against 0.086 V/us
at VCC 3.3 V; OUT then settles in about 7 us. At fast_hot (VCC 3.6 V) 18.5 us.
A faster ramp overshot at power-up (0.12 V/us: 76 mV at slow_cold, F20), so the
head start was moved instead. Attempts, each `signoff sim bench/crossings.toml
shutdown --corner C --samples 0 --at vcm=2.5` at the four crossings and the shutdown
bench at slow_cold and fast_hot:
1. A PMOS diode (MPFD, W/L 4, well on its source) in place of MNFD, so the head start
   is A less an NMOS and a PMOS threshold and follows MPSS's own: 21.6, 21.4, 22.2 and
   21.9 us at ff, fs, sf and ss, 105 C (gain 100), still over.
2. As 1, with the follower MNFL at W/L 2 (was 1/20): 19.2, 18.8, 19.6 and 19.5 us;
   16.2 / 14.4 us at slow_cold / fast_hot; wake_overshoot under 0.015 %.
3. As 2, with MNFX (gate SD) between MPFD and PG2, so that MPFD's drain is never a
   forward junction into its well while PG2 sits at VCC in operation (commit
   14e72d7): `make crossings` met the wake at all ten crossings (19.6 us at most),
   but the CI run of 2026-12-25 01:38 UTC on commit e6a21f2 stopped: the model bench's
   Verilog-A deck at fast_hot, rail 2.5 V failed with 'Timestep too small' at 0.1 ns
   in the model's implicit equation (model_gain, model_agreement_rails and
   model_lockout gave no value), on the fit of that circuit. There was no time left to
   mend the model's deck and run CI again, so commits 85a8331, 14e72d7 and e6a21f2
   were reverted: the circuit is that of commit 10c24f4 again.
Not mended: the rows stand in signoff/pending. The way on is attempt 3 with the
model bench's deck made robust at fast_hot, rail 2.5 V.

## F36: the wake after a shutdown entered while running overshoots

Cause: a wake from a shutdown entered while running (EN high and OUT at its level, EN
low for some microseconds, EN high again), a case that no bench of the project makes,
overshoots: OUT rises past its final value while READY is low, against the row
wake_overshoot's 1 % of full scale. The cause, read from ip/agrix_pgood.spice: in
operation PG2, the soft start's ramp, sits near VCC. When EN falls, SD rises and MNRD
empties RUND at once, so MNDE is off before PGN rises, and MNDIS, in series with
MNDE, never empties PG2; MNFL and MNFD can only lift it. PG2 is still near VCC when EN
rises again, so MPSS is off from the start, the soft start does nothing and MP0
follows G while the error amplifier's first stage is still starting. bench/shutdown.sp
holds EN low from t = 0, so Agrix powers up into its shutdown and PG2 starts from the
head start: the sign-off's rows wake and wake_overshoot measure that wake alone.
READY stays low through the wake and rises only once OUT is valid, so the main
function holds. No simulation of this case was run in the project; the change that
records it runs nothing and alters no circuit: the datasheet (Modes, the modes'
figures, Pins, Known limits), the row's description and signoff/pending state it.
Not mended: signoff/pending, wake_overshoot_after_running. The way on is a bench that
enters the shutdown from running, and PG2 emptied as the shutdown begins, so that the
follower sets the head start as it does after a shutdown held since power-up.

## F37: cascode actives more than 20 um from a substrate tie (LU.b)

Cause: in the drawn error amplifier (layout/ea.py, commit 3c6140b) the cascodes' row
(MN4c, MNBSc, MNBTc, MN2c, MN1c) had its nearest substrate ties in the full-width p+
strips below and above it, across the row's two channels of Metal2 tracks. The
middle 0.9 um of each cascode's active (y 112.6 to 113.5 um) was more than 20 um from
both strips: five places that break the kit's LU.b, "any portion of N+Activ inside
PWell within 20 um of a p+ tie". The kit's KLayout deck, as the sign-off runs it,
passes them, because it flags only an active that lies wholly beyond the distance.
Fix: a p+ tie on VSS in the row between MNBTc and MN2c, as tall as the cascodes'
fingers, its Metal1 straight down to the strip below. Every part of every NMOS
active of the drawing is now within 20 um of a tie (the active less the ties grown
by 20 um is empty, KLayout on build/layout/agrix_ea.gds); `signoff run
signoff/ea.toml` still signs off, with ea_offset unchanged at 0.139 mV.
