loop: loop gain at G by double injection, at one sense point mv, through the fixture
* agrix_open is Agrix with G split into the EA's output (GEA) and the feedback
* block's input (GFB); the probe joins them again, so the loop stays whole and
* every path around the break (Cc, the current limit, MPOFF, the switch) is kept:
*   Vx: 0 V in series, + on GFB, - on GEA (its current is i(vx));
*   Ix: a current source from ground into GFB.
* One sense point a run, .param mv (mV; 5 here): bench/seeded.py runs the deck at
* 5, 10, 20, 30, 40 and 50 mV, each from an operating point that Newton finds from
* node sets (pass 1, a transient operating point, gives them; its doc says why).
* Two .ac runs with the same operating point, voltage injection (Vx ac 1, Ix ac 0)
* then current injection (Vx ac 0, Ix ac 1), each written to its own table,
* loop_<mv>mv_v.dat and loop_<mv>mv_i.dat.
* bench/meas/loop.py combines them into T(f) and prints pm_deg (least over the
* points), pm_at_<mv>mv_deg, gm_db (least gain margin over the points and their
* -180 deg crossings), gm_at_<mv>mv_db, ugf_hz and ea_gain_db.
* The sweep starts at 10 mHz so that the EA's gain, v(GEA) / v(A - B) at the
* first point, is its DC gain, and ends at 1 GHz, far past the unity gain.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
* I_LOAD is mv / 10 A across the 10 mOhm shunt; the rail source is vcm + the
* shunt's drop, so the shunt's supply side sits at the rail {vcm}.
.param mv=5
.csparam mv={mv}
Vrail RAIL 0 {vcm+0.001*mv*25/gain}
Iload LOAD 0 {mv/10*25/gain}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 GEA GFB XC XC agrix_open
Vx GFB GEA dc 0 ac 1
Ix 0 GFB dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
set lab = $&mv
* The first .ac's plot is destroyed before the second runs, so a second run that
* fails leaves nothing behind for wrdata to write.
ac dec 25 10m 1g
wrdata loop_{$lab}mv_v.dat v(gfb) v(gea) i(vx) v(xdut.a) v(xdut.b)
destroy all
alter vx acmag = 0
alter ix acmag = 1
ac dec 25 10m 1g
wrdata loop_{$lab}mv_i.dat v(gfb) v(gea) i(vx) v(xdut.a) v(xdut.b)
.endc
.end
