* A small netlist for tests/test_seeded.py: the shape of Agrix's hierarchy with
* made-up devices of the kit "nokit" (rnokit, cnokit, nnokit), whose subcircuits
* this file does not define.
.subckt fixture RAIL LOAD OUT
Rsrc RAIL RTOP 10m
Rsh RTOP LOAD 10m
.ends fixture
.subckt core RSP A OUT VSS
X0 RSP net_33_38_4 VSS rnokit l=38.4u w=2u
X1 net_33_38_4 A VSS rnokit l=38.4u w=2u
X2 OUT VSS VSS rnokit l=38.4u w=2u
.ends core
.subckt ea A G VSS
xcb3 A GZ cnokit w=10u l=10u
xm1 G A VSS VSS nnokit w=1u l=1u
Rz GZ G 1k
.ends ea
.subckt open RSP OUT VSS G
xcore RSP A OUT VSS core
xea A G VSS ea
.ends open
.subckt top RSP OUT VSS
xtop RSP OUT VSS G open
.ends top
