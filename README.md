# Agrix

Agrix is a high-side current-sense amplifier IP in IHP SG13G2 for an accelerator's
power telemetry. It reads 5 to 50 mV across an external shunt on a 1.6 to 2.5 V rail
and hands the on-die ADC a ground-referred 0.125 to 1.25 V at 25 V/V, from a VCC of
3.0 to 3.6 V, 0 to 105 C, into 2 pF, untrimmed. An error amplifier drives a feedback
PMOS (MP0) that pulls I_S = Vsense / R1 through the input resistor R1 until both sense
nodes are equal; I_S flows into ROUT, so the gain is ROUT / R1 = 25 unit resistors over
one. The error amplifier's first stage is an NMOS pair whose drains are joined by a
resistor pair; the midpoint drives the gates of the PMOS loads, which holds both drains
equal and keeps the second stage (MP3, a scaled copy of the loads) at the loads' own
operating point.

## Block diagram

```
 rail -- source -- RSENSE (shunt) -- load            VCC 3.0..3.6 V    IBIAS 1 uA
          |             |                                              |
        trace         trace                                      agrix_bias
         RSP           RSN                          tail, VCAS (rides on TAIL), VCP, NBC
  agrix_core: R1 5k    R2 5k                                           |
          A             B                                              |
          |   MN1(A)  MN2(B)  --TAIL--  tail sink  <--------------------
          |     X1      X2      (MN1c/MN2c cascodes, gates on VCAS)
  agrix_ea|     D1      D2      PMOS loads MP1/MP2, gates on MID
          |     R3 -MID- R4     averaging pair (rhigh), Cb across each
          |     MP3 (gate D2) + MP3c -> G <- MN4c + MN4 (4 uA)
          |     Cc + Rz from G to X2 (indirect Miller)
  agrix_fb|  MNSW (power-good switch) -> GM
         MP0 (gate GM, source and well on A) + replica MPR -> Rs ->+
          |                                                   |
         OUT -----------------------------------------------<-+
          |   current limit (followers, pair, OTA onto VJ, MNJ lifts G)
        ROUT = 25 x 5k --- GND          ADC: 2 pF
          power order: PGOOD (bias and VCC over the lockout), MPOFF, soft start MPSS, MNOUT
```

One block a file in ip/: agrix_core (pair, R1, R2, R3/R4, ROUT units), agrix_ea,
agrix_fb, agrix_bias, and the top level ip/agrix.spice (ports VCC GND RSP RSN OUT
IBIAS), which the benches include.

## Results

All figures are from the schematic (the leaf blocks' transistors with junction areas
and estimated wire loads; nothing is drawn or extracted yet), from `signoff run
signoff/agrix.toml` of 2026-12-22 over the corners tt (VCC 3.3 V, 27 C), slow_cold (ss,
3.0 V, 0 C, res/cap wcs) and fast_hot (ff, 3.6 V, 105 C, res/cap bcs), rails 1.6 and
2.5 V where a row sweeps them. "Worst" is the worst over those runs.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| transfer error, 5 to 50 mV (function_tt, function) | <= 51.25 mV | 2.27 mV | 5.92 mV (fast_hot, 2.5 V) | met |
| gain error, slope 10 to 45 mV, magnitude | <= 1.0 % (stretch 0.5 %) | 0.008 % | 0.011 % (fast_hot, 2.5 V) | met on the schematic; the row asks for the extracted core (not drawn) |
| input offset, 30 fixed-seed samples | <= 2.0 mV | 1.66 mV (worst sample) | 1.66 mV (tt, sample 9) | met |
| DC CMRR, rail 1.6 to 2.5 V | >= 66 dB | 89.4 dB | 85.1 dB (fast_hot) | met |
| ripple rejection, 1 MHz on VCC, 50 mV | >= 20 dB | 29.6 dB | 25.7 dB (fast_hot, 2.5 V) | met on the schematic; extracted core not drawn |
| settling, 10 to 40 mV step, 1 % | <= 5 us | 1.61 us | 1.77 us (fast_hot, 1.6 V) | met on the schematic; extracted core not drawn |
| phase margin, least over 5 to 50 mV | >= 50 deg | 79.4 deg | 78.5 deg (fast_hot, 2.5 V) | met |
| VCC quiescent current, bias included | <= 40 uA (tt) | 17.7 uA | | met |
| model against transistors at 30 mV | <= 2 mV | | | not built (pending) |
| own: current limit, OUT at GND, 500 mV | 13 to 20 uA | 15.9 / 16.3 uA | 14.2 to 19.0 uA | met |
| own: recovery after 500 mV overdrive | <= 10 us | 5.7 us | 6.9 us (fast_hot, 1.6 V) | met |
| own: OUT while unpowered (4 power orders) | <= 0.1 V | 2.9 mV | 3.2 mV | met |
| own: OUT above 25 x Vsense, VCC sagging | <= 51.25 mV | 504 mV | 504 mV (tt, 2.5 V) | missed (pending) |
| own: RSP current with VCC at 0 V | <= 1 uA | 3.5 nA | 10 nA (fast_hot, 2.5 V) | met |
| own: MID / D2 overshoot after a 0.9 V rail step | <= 25 % | 5.8 / 6.9 % | 7.1 % (D2, slow_cold) | met |

Unity gain at 50 mV: 0.85 to 0.91 MHz at tt; EA DC gain 94 to 106 dB; VCC to (G - A) at
1 MHz -52 to -47 dB (same run). Open items, each with its reason and best figure, are
in signoff/pending, which CI prints. The datasheet with its curves is doc/datasheet.md;
the review table is doc/review.md; design failures and their fixes are in
doc/failures.md.

## Use

Set-up is two commands, from the project's root, on a machine with ngspice, the IHP
SG13G2 kit under $PDK_ROOT and `signoff` (the project's sign-off command, installed on
the machine; read `signoff help`):

    make bench      # the main bench (dc: transfer, gain error, offset) at the typical corner
    make test       # what CI runs (.ci/run): the whole sign-off, the pending list, the tests

`make test` needs a python3 with numpy, scipy and pytest on PATH; `.ci/run` makes one in
build/venv and then calls `make test`. `make plots` remakes the datasheet's curves.

`signoff run signoff/agrix.toml` is the sign-off. Its last line is the verdict, and only
a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means every failing item is
on signoff/pending, as it is now.

## Tree

- ip/: the blocks, hand-written SPICE, one a file; ip/agrix.spice is the top level.
- bench/: the ngspice decks (dc, cmrr, ripple, ripple_100k, ripple_10m, settle, loop,
  iq, cmstep, powerup, overdrive, railramp, wake, reverse), their shared fixture
  (bench/fixture.spice) and the Python measurements of the post scripts (bench/meas/).
- signoff/: agrix.toml (kind models), the locked agrix.limits.toml, pending.
- tests/: pytest tests of the measurements, their cases, and the planted faults.
- doc/: datasheet, review table, failures, the second review's cases.
- model/, layout/: the Verilog-A model and the drawn core, not built yet.
