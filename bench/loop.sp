loop: loop gain at G by double injection, sense 5 to 50 mV, through the fixture
* agrix_open is Agrix with G split into the EA's output (GEA) and the feedback
* block's input (GFB); the probe joins them again, so the loop stays whole and
* every path around the break (Cc, the current limit, MPOFF, the switch) is kept:
*   Vx: 0 V in series, + on GFB, - on GEA (its current is i(vx));
*   Ix: a current source from ground into GFB.
* At each sense point: two .ac runs with the same operating point, voltage
* injection (Vx ac 1, Ix ac 0) then current injection (Vx ac 0, Ix ac 1), each
* written to its own table, loop_<mv>mv_v.dat and loop_<mv>mv_i.dat.
* bench/meas/loop.py combines them into T(f) and prints pm_deg (least over the
* points), pm_at_<mv>mv_deg, gm_db (least gain margin over the points and their
* -180 deg crossings), gm_at_<mv>mv_db, ugf_hz and ea_gain_db.
* The sweep starts at 10 mHz so that the EA's gain, v(GEA) / v(A - B) at the
* first point, is its DC gain, and ends at 1 GHz, far past the unity gain.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param iload=0.5
Vrail RAIL 0 {vcm+0.01*iload}
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xdut VCC 0 RSP RSN OUT IBIAS GEA GFB agrix_open
Vx GFB GEA dc 0 ac 1
Ix 0 GFB dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
* From 5 to 50 mV by altering the two sources, with no reset: each operating
* point starts from the last one. Each .ac's plot is destroyed before the next
* runs, so a run that fails leaves nothing behind for wrdata to write.
let ilprev = 0.5
foreach mv 5 10 20 30 40 50
  let il = $mv/10
  let vr = @vrail[dc] + 0.01*(il - ilprev)
  alter vrail dc = $&vr
  alter iload dc = $&il
  let ilprev = il
  destroy all
  alter vx acmag = 1
  alter ix acmag = 0
  ac dec 25 10m 1g
  wrdata loop_{$mv}mv_v.dat v(gfb) v(gea) i(vx) v(xdut.a) v(xdut.b)
  destroy all
  alter vx acmag = 0
  alter ix acmag = 1
  ac dec 25 10m 1g
  wrdata loop_{$mv}mv_i.dat v(gfb) v(gea) i(vx) v(xdut.a) v(xdut.b)
end
.endc
.end
