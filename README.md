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
         RSP           RSN                   tail (cascoded), VCAS (rides on TAIL), VCP, NBC
  agrix_core: R1 5k    R2 5k                                           |
          A             B                                              |
          |   MN1(A)  MN2(B)  --TAIL--  tail sink  <--------------------
          |     X1      X2      (MN1c/MN2c cascodes, gates on VCAS)
  agrix_ea|     D1      D2      PMOS loads MP1/MP2, gates on MID
          |     R3 -MID- R4     averaging pair (rhigh), Cb across each
          |     MP3 (gate D2) + MP3c -> G <- MN4c + MN4 (4 uA)
          |     Cc + Rz from G to X2 (indirect Miller); its twin Cr + Rr from B to X1
  agrix_fb|  MNSW (power-good switch) -> GM;  idle clamp: MNF/MNQ (G just below A) -> D2
          Rd 10k
         MP0 (gate GM, source on AS, well on A) + replica MPR -> Rs ->+
          |                                                   |
         OUT -----------------------------------------------<-+
          |   current limit (followers, pair, OTA onto VJ, MNJ lifts G)
        ROUT = 25 x 5k --- GND          ADC: 2 pF
          power order: PGOOD (bias and VCC over the lockout), MPOFF, soft start MPSS, MNOUT
```

One block a file in ip/: agrix_core (pair, R1, R2, R3/R4, ROUT units), agrix_ea,
agrix_fb, agrix_bias, and the top level ip/agrix.spice (ports VCC GND RSP RSN OUT
IBIAS), which the benches include. agrix_core is drawn by layout/core.py
(doc/core_layout.png).

## Results

From `signoff run signoff/agrix.toml` of 2026-12-23 (CI on a clean clone of commit
8f268a1; the circuit is that of the crossings' commit 1df2b14) over the corners tt (VCC 3.3 V, 27 C), slow_cold (ss,
3.0 V, 0 C, res/cap wcs) and fast_hot (ff, 3.6 V, 105 C, res/cap bcs), rails 1.6 and
2.5 V where a row sweeps them. Every figure is **extracted** in the sense that
agrix_core, which holds the gain's resistors and the input pair, is simulated from its
drawn layout's extraction (capacitance); agrix_ea, agrix_fb and agrix_bias are their
schematics' transistors with estimated wire loads between blocks (not drawn yet).
"Worst" is the worst over those runs; tt is given at rail 1.6 / 2.5 V.

| row | limit | tt | worst (where) | status |
|---|---|---|---|---|
| transfer error, 5 to 50 mV (function_tt, function) | <= 51.25 mV | 0.80 / 0.74 mV | 1.43 mV (fast_hot, 1.6 V) | met |
| gain error, slope 10 to 45 mV, magnitude | <= 1.0 % (stretch 0.5 %) | 0.015 / 0.013 % | 0.022 % (fast_hot, 1.6 V) | met, extracted core |
| input offset, 30 fixed-seed samples (tt) | <= 2.0 mV | 1.17 mV (worst sample) | | met |
| DC CMRR, rail 1.6 to 2.5 V | >= 66 dB | 112.6 dB | 105.2 dB (slow_cold) | met |
| ripple rejection, 1 MHz on VCC, 50 mV | >= 20 dB | 24.0 / 23.6 dB | 23.0 dB (fast_hot, 2.5 V) | met, extracted core |
| settling, 10 to 40 mV step, 1 % | <= 5 us | 1.56 / 1.55 us | 1.68 us (slow_cold, 2.5 V) | met, extracted core |
| phase margin, least over 5 to 50 mV | >= 50 deg | 70.3 / 68.7 deg | 68.7 deg (tt, 2.5 V) | met |
| VCC quiescent current, bias included | <= 40 uA (tt) | 21.2 uA | | met |
| model against transistors at 30 mV | <= 2 mV | | | not built (pending) |
| own: gain margin, least over 5 to 50 mV | >= 10 dB | 12.7 / 12.3 dB | 12.0 dB (slow_cold, 2.5 V) | met |
| own: systematic offset, no mismatch | <= 0.2 mV | 0.032 / 0.030 mV | 0.058 mV (fast_hot, 1.6 V) | met |
| own: at ff, 105 C, VCC 3.0 V, rail 2.5 V: systematic offset; current limit | <= 0.2 mV; 13 to 20 uA | | 0.024 mV; 19.1 uA | met |
| own: offset, 3 sigma of the 30 samples (stretch) | within 1.0 mV | -1.80 to +1.47 mV | | missed (stretch; the pair's own sigma is 0.45 mV) |
| own: settling of the falling edge, 40 to 10 mV | <= 5 us | 1.63 / 1.61 us | 1.73 us (slow_cold, 2.5 V) | met |
| own: waking, 0 to 40 mV, 1 % | <= 5 us | 1.79 / 1.77 us | 1.92 us (slow_cold, 2.5 V) | met |
| own: ripple at 100 kHz / 10 MHz | >= 20 dB | 40.8 / 28.4 dB (1.6 V) | 40.6 / 27.8 dB | met |
| own: rail ramp 0.9 V in 20 us, OUT's deviation | <= 12.5 mV | 5.6 mV | 7.3 mV (fast_hot) | met |
| own: reversed sense -5 / -50 mV: current out of RSP, GM - A, OUT | 0.5 uA, 0.3 V, 10 mV | 0 uA, 0.067 V, 0.002 mV | 0 uA, 0.072 V, 1.06 mV (fast_hot) | met |
| own: current limit, OUT at GND, 500 mV | 13 to 20 uA | 15.8 / 16.2 uA | 14.1 to 18.8 uA | met |
| own: recovery after 500 mV overdrive | <= 10 us | 3.1 / 3.2 us | 3.5 us (fast_hot, 1.6 V) | met |
| own: OUT while unpowered (4 power orders) | <= 0.1 V | 2.3 / 2.9 mV | 60 mV (fast_hot, 1.6 V, VCC dip) | met |
| own: OUT above 25 x Vsense in the power orders | <= 51.25 mV | 183 / 148 mV | 183 mV (tt, 1.6 V) | missed (pending) |
| own: RSP current with VCC at 0 V | <= 1 uA | 1.8 / 2.3 nA | 9 nA (fast_hot, 2.5 V) | met |
| own: MID / D2 overshoot after a 0.9 V rail step | <= 25 % | 9.6 / 15.6 % | 15.6 % (D2, tt) | met |

The drawn core alone (`signoff run signoff/core.toml`): zero DRC errors, LVS match,
197.1 x 72.6 um, ROUT / R1 within 0.0007 % of 25 on the extraction at every corner;
the gain straps, from their drawn size (layout/core.py): 0.61 Ohm in R1's path, 6.0 Ohm
in ROUT's, a wiring gain error of -0.007 % against its 0.1 % budget. The crossings of
process, supply and temperature beyond the three corners are in doc/crossings.md
(`make crossings`, outside CI). Open items, each with its reason and best figure, are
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
- signoff/: agrix.toml (kind models), the locked agrix.limits.toml, core.toml (kind
  analog: the drawn agrix_core's DRC, LVS, extraction and its ROUT/R1 row), pending.
- tests/: pytest tests of the measurements, their cases, and the planted faults.
- layout/: core.py, the script that draws agrix_core (ip/agrix_core.spice).
- bench/crossings.toml and bench/crossings.py: the crossings beyond the three corners
  (`make crossings`, outside CI), written to doc/crossings.md.
- doc/: datasheet, review table, failures, crossings, the second review's cases;
  core_layout.png is generated by layout/core.py, the other PNGs by doc/plots.py.
- model/: the Verilog-A model, not built yet.
