offset_share: DC operating points at one sense point mv, through the fixture
* The circuit of bench/offset_share.py: Agrix at a steady sense of {mv} mV (30 here),
* the rail source at vcm + the shunt's drop. bench/offset_share.py appends to this
* control block, for each MOS device of the project's blocks (the netlist it is given,
* a schematic), an 'alter' of the kit's mismatch parameters on its PSP instance
* (delvto 1 mV, then factuo 1.01), an 'op' and the parameter set back, OUT printed as
* 'share_out <k> = <volts>' (k the point's index; k = 0 with nothing altered).
* Prints (here) only OUT at the start; the script turns the points into each device's
* offset sensitivity and share (its module doc).
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param mv=30
Vrail RAIL 0 {vcm+0.001*mv*25/gain}
Iload LOAD 0 {mv/10*25/gain}
Vsup VSUP 0 {vdd}
Ibias VCC IBIAS 1u
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
save v(out) v(xfix.rtop) v(load)
op
let o = v(out)
echo "share_out 0 = $&o"
.endc
.end
