inner: the compensation's inner loop by double injection, at one sense point mv
* The inner loop of agrix_ea: G - Cc - Rz - XC - MNCB - D2 - MP3 (MP3c) - G, the
* second stage held by its own Miller capacitor through the common-gate buffer.
* bench/loop.sp breaks G and leaves this loop closed in every bench; this deck
* breaks it between Rz and XC (agrix_ea's ports XCZ and XC, split as agrix_open
* splits G), where it cuts that loop alone:
*   - Cc + Rz is a branch of the inner loop only: it joins G to XC and nothing else,
*     so every path through the cut runs G - Cc - XC - MNCB - D2 and back to G.
*   - the outer loop (A - pair - D2 - MP3 - G - MP0 - I_S - A) passes neither Cc
*     nor XC, and stays closed, as does the MID loop (R3/R4, Cb, the loads).
*   - a cut at G or at D2 would cut the outer loop too (as loop.sp's at G does).
*   - XC keeps every device on it (MNCB, its sink MNBSc/MNBS, the p-well's CPW2), and
*     Rz's low end is a quiet node to probe: the double injection takes the loading
*     of both sides into account, wherever in the branch the cut sits.
* The probe joins XCZ and XC again, so the circuit is whole:
*   Vx: 0 V in series, + on XC, - on XCZ (its current is i(vx));
*   Ix: a current source from ground into XC.
* One sense point a run, .param mv (mV; 5 here): bench/seeded.py runs the deck at
* the sense points of bench/loop.sp (5, 10, 20, 30, 40 and 50 mV: the least phase
* margin falls at 5 mV at most corners, at 10 or 20 mV at ff, 105 C, VCC 3.0 V, rail
* 2.5 V, so no point is left out), each from an operating point that Newton finds
* from node sets (pass 1, a transient operating point, gives them). Two .ac runs with the same operating point, voltage injection
* (Vx ac 1, Ix ac 0) then current injection (Vx ac 0, Ix ac 1), each written to its
* own table, inner_<mv>mv_v.dat and inner_<mv>mv_i.dat: frequency, v(xc), v(xcz),
* i(vx).
* bench/meas/inner.py combines them into T(f) with bench/meas/loop.py's combination
* and prints pm_deg (least over the points), pm_at_<mv>mv_deg, gm_db (least gain
* margin), gm_at_<mv>mv_db, ugf_hz (the highest unity-gain frequency) and peak_db
* (the highest peak of |T| over the points).
* Cc passes no DC: T vanishes at DC, rises with Cc through 1 at 0.3 to 0.7 MHz,
* and falls through 1 again at 2 to 3.5 MHz and past -180 deg near 15 to 20 MHz
* (tt, slow_cold, fast_hot); the sweep runs 1 Hz to 10 GHz, far on both sides.
* Cc is the outer loop's compensation too: with its branch cut, the rest of the
* circuit may ring on its own (a peak of |T| of 13 to 29 dB near 1 MHz), and at
* sf, 105 C, VCC 3.0 V, rail 2.5 V it is unstable at 5 mV; bench/meas/inner.py
* reads the margins without assuming which (its doc).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
* I_LOAD is mv / 10 A across the 10 mOhm shunt at gain 25 (the sense points times
* 25 / gain at the other gains, as bench/loop.sp).
.param mv=5
.csparam mv={mv}
Vrail RAIL 0 {vcm+0.001*mv*25/gain}
Iload LOAD 0 {mv/10*25/gain}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 G G XCZ XC agrix_open
Vx XC XCZ dc 0 ac 1
Ix 0 XC dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set lab = $&mv
* The first .ac's plot is destroyed before the second runs, so a second run that
* fails leaves nothing behind for wrdata to write.
ac dec 25 1 10g
wrdata inner_{$lab}mv_v.dat v(xc) v(xcz) i(vx)
destroy all
alter vx acmag = 0
alter ix acmag = 1
ac dec 25 1 10g
wrdata inner_{$lab}mv_i.dat v(xc) v(xcz) i(vx)
.endc
.end
