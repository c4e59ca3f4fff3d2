seeded deck: a test deck for tests/test_seeded.py
.include $ROOT/seeded_netlist.spice
.param mv=5
Vrail RAIL 0 {1.6+0.001*mv}
xfix RAIL LOAD OUT fixture
xdut LOAD OUT 0 top
xmswc SWD SWG 0 0 nnokit w=20u l=0.5u
.control
op
.endc
.end
