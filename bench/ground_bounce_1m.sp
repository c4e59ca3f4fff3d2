ground_bounce_1m: the die's ground bounces 50 mV pp at 1 MHz against the board's, 50 and 5 mV sense, through the fixture
* Node 0 is the die's ground: the DUT's VSS pin and the ADC's 2 pF (the
* fixture's Cadc, OUT to 0) sit on it, and OUT is read against it. BOARD is the
* board's ground: the rail source, I_LOAD and the VCC source return to it; the
* IBIAS source runs from VCC to IBIAS, as in every deck. Vbounce holds the die's
* ground 25 mV x sin(2 pi 1 MHz t) above the board's. Only the differences
* count, so this is the die's ground moving under a still board, with the
* fixture unchanged: its one element to ground is the ADC's load.
* The rail source is vcm + 10 mOhm x I_LOAD, so the shunt's supply side sits at
* the rail {vcm} above the board's ground.
* Two transients, each from its own operating point (the sine at zero phase
* there): I_LOAD 5 A (50 mV sense), then 0.5 A (5 mV).
* Periods 5 to 10 are measured (5 to 10 us): the loop has settled on the
* sine's start by then (periods 3 to 5 read within 0.01 dB of them at the
* three corners and both rails). The time step is capped at 5 ns (200
* points a period).
* Writes ground_50mv.dat and ground_5mv.dat: time, dgnd (the die's ground
* against the board's, -v(board)) and v(out) (OUT against the die's ground);
* bench/meas/ripple.py (--source ground 1e6 5 10) prints rejection_db, the
* worse of the two sense points (the bounce's tone against all that moves at
* OUT, every harmonic included), and each point's rejection_<mv>mv_db and
* rejection_fund_<mv>mv_db.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=5 fr=1meg ab=25m
Vrail RAIL BOARD {vcm+0.01*iload}
Iload LOAD BOARD {iload}
Vsup VSUP BOARD {vdd}
Ibias VCC IBIAS 1u
Vbounce 0 BOARD SIN(0 {ab} {fr} 0 0 0)
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(board) v(out)
foreach mv 50 5
  destroy all
  let il = $mv/10
  alterparam iload = $&il
  reset
  tran 5n 10u 0 5n
  let dgnd = -v(board)
  wrdata ground_{$mv}mv.dat dgnd v(out)
end
.endc
.end
