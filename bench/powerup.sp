powerup: OUT and the rail current in five power orders, through the fixture
* Cases 1 to 4 run at 50 mV sense and ramp their supplies in 10 us. The rail source
* and I_LOAD ramp together, so the shunt's supply side reaches the rail {vcm} with
* the sense across the shunt (the rail source is vcm + 10 mOhm x I_LOAD). The IBIAS
* source is fed by VCC: it ramps while VCC is in the upper half of its ramp, or
* later (bias late), and falls in the upper half of a VCC dip. Cases, one
* transient each:
*   1 rail first: rail at 5 us, VCC and bias at 40 us
*   2 VCC first: VCC and bias at 5 us, rail at 40 us
*   3 VCC dip: all at 5 us; VCC falls at 60 us, rests at 0 V for 20 us, returns
*   4 bias late: rail and VCC at 5 us, the bias source at 40 us
*   5 slow VCC: 10 mV sense, rail at 5 us; VCC rises from 0 to {vdd} in 1 ms from
*     20 us, the bias source from 0.25 to 0.5 ms into that ramp; 80 us more for
*     OUT to settle (time step capped at 0.2 us)
* Cases 1 to 4: Agrix is not fully powered from the start until VCC and the bias
* source end their ramps, and in a dip from VCC's fall through 40 % of {vdd}
* until VCC is back up. Case 5: until the bias source ends its ramp, and while
* VCC is below the rail plus 0.3 V. Agrix may work below {vdd}: its VCC range
* starts at 3.0 V, so with {vdd} above that a correct OUT (25 x Vsense) before the
* end of the ramp is no fault, and out_over_mv bounds it from above. Below the
* rail plus 0.3 V Agrix's error amplifier can't hold its loop at every corner (it
* needs VCC - A of about 0.1 to 0.35 V, own DC runs of the schematic); 0.3 V is
* 0.2 V below the least headroom the specification asks (VCC 3.0 V at rail 2.5 V),
* where Agrix must already run.
* Prints out_max_v (largest OUT while not fully powered, over all cases),
* err_final_mv (largest |Vout - 25 x Vsense| at the end of a case), irsp_off_ua
* (largest current into RSP over the last 10 us that VCC rests at 0 V, the rail
* steady by then: cases 1 and 3) and, for
* the record, out_peak_v (largest OUT at any time in any case), and out_over_mv,
* the largest excess of OUT over 25 x Vsense at any time in any case: OUT may
* follow the sense while VCC sags or rises, but never rise above it (toward the
* rail).
* And well_fwd_v, the largest forward bias of any well junction over the five cases:
* the isolated p-wells of MNCB and MNCB1 (XC, XC1) over their n-well NW, NW under
* the substrate, and the n-wells on signal nets (A, OS, LSS, T, VD1, HY) under the
* substrate (doc/wells.md); each case echoes its own worst and which junction. XC is
* agrix's own net (it joins agrix_open's XCZ and XC), XC1 and NW agrix_open's.
.include $ROOT/ip/agrix.spice
.include $ROOT/bench/fixture.spice
.param gain=25
.param isense=5 tr=10u trail=5u tvcc=40u tbias=40u tdip=1 tw=20u trv=10u trb=10u
* trv: VCC's rise time; the bias source starts at tbias + trb/2, is up at tbias + trb
Vrail RAIL 0 PWL(0 0 {trail} 0 {trail+tr} {vcm+0.01*isense})
Iload LOAD 0 PWL(0 0 {trail} 0 {trail+tr} {isense})
Vsup VSUP 0 PWL(0 0 {tvcc} 0 {tvcc+trv} {vdd} {tdip} {vdd} {tdip+tr} 0 {tdip+tr+tw} 0 {tdip+2*tr+tw} {vdd})
Ibias VCC IBIAS PWL(0 0 {tbias+trb/2} 0 {tbias+trb} 1u {tdip} 1u {tdip+tr/2} 0 {tdip+tr+tw+tr/2} 0 {tdip+2*tr+tw} 1u)
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xmode VDD EN SEL25 SEL50 SEL100 modes
xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix
.control
save v(out) v(xfix.rtop) v(load) v(vcc) i(l.xfix.ltp)
save v(xdut.xc) v(xdut.xtop.xc1) v(xdut.xtop.nw) v(xdut.xtop.af)
save v(xdut.xtop.xilim.os) v(xdut.xtop.xilim.lss) v(xdut.xtop.xilim.t)
save v(xdut.xtop.xpgood.vd1) v(xdut.xtop.xpgood.hy)
let well_fwd = -1e9
let out_max = -1
let out_peak = -1
let err_final = -1
let out_over = -1e9
let irsp_off = -1
let ncase = 0
* per case: end of start-up, the dip's window, the window of VCC at 0 V (rail steady),
* and vwin: not fully powered while VCC is below the rail plus vwin (case 5 only)
foreach c 1 2 3 4 5
  if $c = 1
    alterparam isense = 5
    alterparam trv = 10u
    alterparam trb = 10u
    let vwin = -10
    alterparam trail = 5u
    alterparam tvcc = 40u
    alterparam tbias = 40u
    alterparam tdip = 1
    let tstop = 120e-6
    let tfull = 50e-6
    let td0 = 1
    let td1 = 1
    let ti0 = 30e-6
    let ti1 = 40e-6
  end
  if $c = 2
    alterparam isense = 5
    alterparam trv = 10u
    alterparam trb = 10u
    let vwin = -10
    alterparam trail = 40u
    alterparam tvcc = 5u
    alterparam tbias = 5u
    alterparam tdip = 1
    let tstop = 120e-6
    let tfull = 15e-6
    let td0 = 1
    let td1 = 1
    let ti0 = 1
    let ti1 = 1
  end
  if $c = 3
    alterparam isense = 5
    alterparam trv = 10u
    alterparam trb = 10u
    let vwin = -10
    alterparam trail = 5u
    alterparam tvcc = 5u
    alterparam tbias = 5u
    alterparam tdip = 60u
    let tstop = 170e-6
    let tfull = 15e-6
    let td0 = 66e-6
    let td1 = 100e-6
    let ti0 = 80e-6
    let ti1 = 90e-6
  end
  if $c = 4
    alterparam isense = 5
    alterparam trv = 10u
    alterparam trb = 10u
    let vwin = -10
    alterparam trail = 5u
    alterparam tvcc = 5u
    alterparam tbias = 40u
    alterparam tdip = 1
    let tstop = 120e-6
    let tfull = 50e-6
    let td0 = 1
    let td1 = 1
    let ti0 = 1
    let ti1 = 1
  end
  if $c = 5
    alterparam isense = 1
    alterparam trv = 1000u
    alterparam trb = 500u
    let vwin = 0.3
    alterparam trail = 5u
    alterparam tvcc = 20u
    alterparam tbias = 20u
    alterparam tdip = 1
    let tstop = 1100e-6
    let tfull = 520e-6
    let td0 = 1
    let td1 = 1
    let ti0 = 1
    let ti1 = 1
  end
  reset
  if $c = 5
    tran 20n $&tstop 0 200n
  else
    tran 20n $&tstop
  end
  let t = time
  let nw = (t lt tfull) | ((t ge td0) & (t lt td1)) | (v(vcc) lt (v(xfix.rtop) + vwin))
  let om = vecmax(nw*v(out))
  let op = vecmax(v(out))
  let ov = 1000*vecmax(v(out) - 25*(v(xfix.rtop) - v(load)))
  let nl = length(t) - 1
  let ef = 1000*abs(v(out)[nl] - 25*(v(xfix.rtop)[nl] - v(load)[nl]))
  let iw = (t ge ti0) & (t le ti1)
  let io = 1e6*vecmax(iw*abs(i(l.xfix.ltp)))
  let wpc = vecmax(v(xdut.xc) - v(xdut.xtop.nw))
  let wpc1 = vecmax(v(xdut.xtop.xc1) - v(xdut.xtop.nw))
  let wnw = vecmax(-v(xdut.xtop.nw))
  let wsig = vecmax(-v(xdut.xtop.af))
  foreach n xilim.os xilim.lss xilim.t xpgood.vd1 xpgood.hy
    let wn = vecmax(-v(xdut.xtop.$n))
    if wn > wsig
      let wsig = wn
    end
  end
  let wf = wpc
  if wpc1 > wf
    let wf = wpc1
  end
  if wnw > wf
    let wf = wnw
  end
  if wsig > wf
    let wf = wsig
  end
  echo "case $c: wells forward at most: XC over NW $&wpc V, XC1 over NW $&wpc1 V, NW under the substrate $&wnw V, signal n-wells under the substrate $&wsig V"
  if wf > well_fwd
    let well_fwd = wf
  end
  echo "case $c: OUT at most $&om V not fully powered, $&op V at any time, $&ov mV over the sense; final error $&ef mV; RSP current $&io uA with VCC at 0"
  if om > out_max
    let out_max = om
  end
  if ov > out_over
    let out_over = ov
  end
  if op > out_peak
    let out_peak = op
  end
  if ef > err_final
    let err_final = ef
  end
  if io > irsp_off
    let irsp_off = io
  end
  let ncase = ncase + 1
end
if ncase = 5
  echo "out_max_v = $&out_max"
  echo "err_final_mv = $&err_final"
  echo "irsp_off_ua = $&irsp_off"
  echo "out_peak_v = $&out_peak"
  echo "out_over_mv = $&out_over"
  echo "well_fwd_v = $&well_fwd"
end
.endc
.end
