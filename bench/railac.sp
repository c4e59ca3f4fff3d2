railac: rail source to OUT, small signal, 10 kHz to 10 MHz at 50 mV sense, through the fixture
* I_LOAD holds 5 A (50 mV across the 10 mOhm shunt, where MP0's gm is largest);
* the rail source Vrail is vcm + 10 mOhm x 5 A, so the shunt's supply side sits at
* the rail {vcm}. Vrail alone carries the AC source (1 V): the shunt, the Kelvin
* traces, RSP and RSN ride on it; VCC, I_LOAD and IBIAS carry none. OUT is read
* against ground (node 0, where the ADC's 2 pF returns and the DUT's VSS sits).
* bench/seeded.py runs the deck from an operating point that Newton finds from node
* sets (pass 1, a transient operating point, gives them; its doc says why); .ac
* starts from it, and OUT's DC value and the shunt's voltage there are written
* beside the transfer.
* .ac: 10 points a decade, 10 kHz to 10 MHz.
* Writes railac.dat: frequency, v(out) and v(rail) (complex: real, imaginary),
* out_dc and vsense_dc (the operating point, repeated on every row);
* bench/meas/railac.py prints rail_to_out_100k_db, rail_to_out_1m_db and
* rail_to_out_10m_db (20 log10 |v(out) / v(rail)|) and out_dc_v.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param iload=5
Vrail RAIL 0 DC {vcm+0.01*iload} AC 1
Iload LOAD 0 {iload}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
op
let vs = v(xfix.rtop) - v(load)
set outdc = "$&v(out)"
set vsdc = "$&vs"
ac dec 10 10k 10meg
let out_dc = 0*real(frequency) + $outdc
let vsense_dc = 0*real(frequency) + $vsdc
wrdata railac.dat v(out) v(rail) out_dc vsense_dc
.endc
.end
