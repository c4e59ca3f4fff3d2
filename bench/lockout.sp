lockout: the headroom lockout's release on a slow VCC ramp, and the transfer just above it, at IBIAS 0.7, 1.0 and 1.3 uA
* VCC follows the shunt's load side: an E source puts VSUP at V(LOAD) + V(VH), so
* VCC - A (A sits at the load side, RSN, while the amplifier runs, and at RSP
* while MP0 is off) moves with VH alone, whatever the rail; the corner's own VCC is
* not used. The rail source is {vcm} + the shunt's drop, so the shunt's supply side
* sits at {vcm}. Gain 25 only (the deck's sense points are gain 25's).
* For each IBIAS (0.7, 1.0, 1.3 uA, each run from zero: 'uic', every node at 0 V):
*  ramp: 30 mV sense; VH holds {h0} = 0.2 V for {t0} = 50 us (PGOOD low, the bias
*        and VCAS settle), then rises to 0.6 V by 130 us (5 mV/us). PGOOD's rise
*        (PGOOD = VCC / 2 after 40 us) gives the release level hrel = VCC - A there.
*  func: VH held at hrel + 25 mV from time 0 (VCC - A = hrel + 25 mV wherever the
*        amplifier runs), sense 5, 30 and 50 mV for 120, 40 and 40 us (I_LOAD and
*        the rail stepping together at 120 and 160 us, 100 ns edges).
* 'optran 1 0 0 0 1u 0' lets 'uic' skip the operating point (doc/failures.md F17).
* Time step at most 50 ns; the first 1 ns (print step 10 ns).
* Writes ramp07.dat, ramp10.dat, ramp13.dat (time, v(out), vsense, head = V(VCC) -
* V(A), v(pgood), v(vcc)) and func07.dat, func10.dat, func13.dat (the same);
* bench/meas/lockout.py prints the release levels, their drift and the transfer
* error just above them. The deck itself prints only its own reading of the release
* (meas: trel, the time of PGOOD's rise, and hrel, VCC - A there), which sets the
* hold, and a progress line for each IBIAS.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param ibias=1u
.param i1=3 i2=3 i3=3
.param h0=0.2 h1=0.6 t0=50u t1=130u
Vrail RAIL 0 PWL(0 {vcm+0.01*i1} 120u {vcm+0.01*i1} 120.1u {vcm+0.01*i2} 160u {vcm+0.01*i2} 160.1u {vcm+0.01*i3})
Iload LOAD 0 PWL(0 {i1} 120u {i1} 120.1u {i2} 160u {i2} 160.1u {i3})
Vh VH 0 PWL(0 {h0} {t0} {h0} {t1} {h1})
Esup VSUP VH LOAD 0 1
Ibias VCC IBIAS {ibias}
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
set wr_singlescale
set wr_vecnames
save v(out) v(vcc) v(xdut.xtop.a) v(xdut.xtop.pgood) v(xfix.rtop) v(load)
* IBIAS 0.7u: the ramp, then the transfer at its release + 25 mV
destroy all
alterparam ibias = 0.7u
alterparam i1 = 3
alterparam i2 = 3
alterparam i3 = 3
alterparam h0 = 0.2
alterparam h1 = 0.6
reset
optran 1 0 0 0 1u 0
tran 10n 130u 0 50n uic
let vsense = v(xfix.rtop) - v(load)
let head = v(vcc) - v(xdut.xtop.a)
let pgr = v(xdut.xtop.pgood) / v(vcc)
wrdata ramp07.dat v(out) vsense head v(xdut.xtop.pgood) v(vcc)
meas tran trel when pgr=0.5 rise=1 from=40u
meas tran hrel find head at=trel
let hold = hrel + 0.025
set holdv = $&hold
echo "lockout: IBIAS 0.7u, PGOOD rose at VCC - A = $&hrel V; the transfer at $&hold V"
destroy all
alterparam i1 = 0.5
alterparam i2 = 3
alterparam i3 = 5
alterparam h0 = $holdv
alterparam h1 = $holdv
reset
optran 1 0 0 0 1u 0
tran 10n 200u 0 50n uic
let vsense = v(xfix.rtop) - v(load)
let head = v(vcc) - v(xdut.xtop.a)
wrdata func07.dat v(out) vsense head v(xdut.xtop.pgood) v(vcc)
* IBIAS 1u: the ramp, then the transfer at its release + 25 mV
destroy all
alterparam ibias = 1u
alterparam i1 = 3
alterparam i2 = 3
alterparam i3 = 3
alterparam h0 = 0.2
alterparam h1 = 0.6
reset
optran 1 0 0 0 1u 0
tran 10n 130u 0 50n uic
let vsense = v(xfix.rtop) - v(load)
let head = v(vcc) - v(xdut.xtop.a)
let pgr = v(xdut.xtop.pgood) / v(vcc)
wrdata ramp10.dat v(out) vsense head v(xdut.xtop.pgood) v(vcc)
meas tran trel when pgr=0.5 rise=1 from=40u
meas tran hrel find head at=trel
let hold = hrel + 0.025
set holdv = $&hold
echo "lockout: IBIAS 1u, PGOOD rose at VCC - A = $&hrel V; the transfer at $&hold V"
destroy all
alterparam i1 = 0.5
alterparam i2 = 3
alterparam i3 = 5
alterparam h0 = $holdv
alterparam h1 = $holdv
reset
optran 1 0 0 0 1u 0
tran 10n 200u 0 50n uic
let vsense = v(xfix.rtop) - v(load)
let head = v(vcc) - v(xdut.xtop.a)
wrdata func10.dat v(out) vsense head v(xdut.xtop.pgood) v(vcc)
* IBIAS 1.3u: the ramp, then the transfer at its release + 25 mV
destroy all
alterparam ibias = 1.3u
alterparam i1 = 3
alterparam i2 = 3
alterparam i3 = 3
alterparam h0 = 0.2
alterparam h1 = 0.6
reset
optran 1 0 0 0 1u 0
tran 10n 130u 0 50n uic
let vsense = v(xfix.rtop) - v(load)
let head = v(vcc) - v(xdut.xtop.a)
let pgr = v(xdut.xtop.pgood) / v(vcc)
wrdata ramp13.dat v(out) vsense head v(xdut.xtop.pgood) v(vcc)
meas tran trel when pgr=0.5 rise=1 from=40u
meas tran hrel find head at=trel
let hold = hrel + 0.025
set holdv = $&hold
echo "lockout: IBIAS 1.3u, PGOOD rose at VCC - A = $&hrel V; the transfer at $&hold V"
destroy all
alterparam i1 = 0.5
alterparam i2 = 3
alterparam i3 = 5
alterparam h0 = $holdv
alterparam h1 = $holdv
reset
optran 1 0 0 0 1u 0
tran 10n 200u 0 50n uic
let vsense = v(xfix.rtop) - v(load)
let head = v(vcc) - v(xdut.xtop.a)
wrdata func13.dat v(out) vsense head v(xdut.xtop.pgood) v(vcc)
.endc
.end
