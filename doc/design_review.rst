Agrix: cases from the second review of the plan
================================================

Cases found by reading the plan and the specification, each checked here with the
shortest simulation that shows it (or, for a part not built yet, written into that
part's description). Only the cases that held for the plan are entered.

1. Capacitance-only extraction hides the resistance that sets the gain
----------------------------------------------------------------------

The gain is ROUT / R1 with R1 = 5 kOhm, so every 50 Ohm of metal and vias in series
with R1 between RSP and the tap at A costs 1 % of gain; the wiring budget is 0.1 %,
5 Ohm. An extraction of capacitance alone ("c") adds no series resistance, so the
gain_error row and the core's ROUT / R1 ratio row would read the ideal ratio from a
layout that is 1 % low. The drawn core (layout/core.py) answers it by construction,
with the extraction kept at capacitance: MN1's gate taps A at R1's own heads (a Kelvin
tap, so the strap that carries MP0's current is outside the gain), and the straps
that do carry I_S (RSP to R1, OUT through the ROUT units to GND) are wide, with via
arrays where they change layer. layout/core.py prints each strap's resistance from
its drawn size and the kit's sheet and via resistances: 0.61 Ohm in R1's path and
6.0 Ohm in ROUT's, a wiring gain error of -0.007 % against the 0.1 % budget
(doc/review.md).

2. With the rail up and VCC at 0 V, MPOFF drags A into VCC through MP3c
------------------------------------------------------------------------

With VCC at 0 V, MPOFF ties MP0's gate to A, but the EA's output devices MP3c and MP3
(gates near 0 V, wells on VCC) conduct from that node into VCC: a small MPOFF leaves
MP0 on, a large one pulls A down and draws hundreds of uA from RSP into VCC. The first
cut puts an NMOS switch (MNSW, gate on the filtered power-good signal) between the
EA's output and MP0's gate, so that MPOFF holds only MP0's gate. bench/powerup.sp
prints irsp_off_ua, the current into RSP while VCC rests at 0 V, beside out_max_v.

3. A signed gain error passes a gain that is 4 % low
-----------------------------------------------------

The locked gain_error row has only a maximum. A signed figure of -4 % (24 ROUT units)
meets it, and the function row cannot see it either (50 mV at 50 mV sense is inside
51.25 mV). bench/dc.sp prints gain_error_pct as the magnitude of the slope's error
against 25 V/V and the signed value as gain_error_signed_pct; vos_abs_mv likewise. The
model's err_mv (not built yet) is to be a magnitude too: written into its pending row.

4. An overdrive with OUT on its load cannot show the current limit
-------------------------------------------------------------------

R1 + ROUT is 130 kOhm, so with OUT on its load even a 2.5 V rail pushes at most about
19 uA, inside the 13 to 20 uA window, with or without a limiter; at 1.6 V the path
carries less than 13 uA. bench/overdrive.sp therefore also overdrives with OUT held
near ground, at both rail ends, with the rail source raised by the shunt's source drop
so that the shunt's supply side stays at the stated rail; is_lim_ua is that current.
