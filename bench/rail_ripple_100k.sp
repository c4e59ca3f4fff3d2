rail_ripple_100k: a 100 kHz, 50 mV pp ripple on the rail at 50 and 5 mV sense, through the fixture
* The rail source Vrail carries vcm + 10 mOhm x I_LOAD (so the shunt's supply
* side sits at the rail {vcm}) plus a 25 mV, 100 kHz sine from t = 0: the shunt,
* the Kelvin traces, RSP and RSN all ride on it. VCC is steady.
* Two transients, each from its own operating point (the sine at zero phase
* there): I_LOAD 5 A (50 mV sense), then 0.5 A (5 mV).
* Periods 2 to 5 are measured (20 to 50 us): the loop has settled on the
* sine's start by then (periods 1 to 2 read within 0.01 dB of them at the
* three corners and both rails). The time step is capped at 50 ns (200
* points a period).
* Writes rail_50mv.dat and rail_5mv.dat: time, v(rail) (the rail source's node)
* and v(out) (against ground, where the DUT's VSS and the ADC's 2 pF sit);
* bench/meas/ripple.py (--source rail 100e3 2 5) prints rejection_db, the worse
* of the two sense points (the rail's tone against all that moves at OUT, every
* harmonic included), and each point's rejection_<mv>mv_db and
* rejection_fund_<mv>mv_db.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=5 fr=100k ar=25m
Vrail RAIL 0 SIN({vcm+0.01*iload} {ar} {fr} 0 0 0)
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(rail) v(out)
foreach mv 50 5
  destroy all
  let il = $mv/10
  alterparam iload = $&il
  reset
  tran 50n 50u 0 50n
  wrdata rail_{$mv}mv.dat v(rail) v(out)
end
.endc
.end
