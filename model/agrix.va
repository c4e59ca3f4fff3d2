// agrix: behavioural model of Agrix, the high-side current-sense amplifier with gains
// of 25, 50 and 100 V/V and a shutdown, for systems that simulate it around the on-die
// ADC. It stands in for the top level ip/agrix.spice: the same ports,
//   VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100.
// The modes: agrix_ctrl's EN and GAIN[1:0] reach the analog part as EN and the one-hot
// selects SEL25, SEL50, SEL100 (VDD levels, 1.2 V). The model takes GAIN and EN in that
// form, each pin read against VSS through a smooth threshold at vlogic (continuous
// time), as the transistors' gates read them (agrix_en's MNE, agrix_ls's MN1).
//
// The equations (s: Laplace variable; u(x, w) = (1 + tanh(x / w)) / 2, a smooth step):
//   w25, w50, w100 = u(V(SELn, VSS) - vlogic, wlogic)   the selects
//   run    = u(V(EN, VSS) - vlogic, wlogic)               EN: 1 runs, 0 shuts down
//   wdd    = u(V(VDD, VSS) - vlogic, wlogic)              VDD present
//   T      = w100 tap100 + (1 - w100) (w50 tap50 + (1 - w50) w25)
//            the selected tap's ratio, R1 over the tap's part of it: 1, 2, 4 at SEL25,
//            SEL50, SEL100; 0 with no select (the break between two taps); of two
//            selects (agrix_ctrl drives one at a time) the higher gain's
//   C      = 1 - (1 - w25) (1 - w50) (1 - w100)            a tap closed onto the path
//   Vsense = V(RSP, RSN)
//   G      = gain T                 the selected gain: gain is ROUT / R1 (25 units),
//                                   so G = 25 x the tap's ratio
//   I_T    = G / rout * (Vsense + vos)   the sense current the loop aims at (through the tap)
//   I_L    = I_T held to 0 .. ilim           smooth corners: no sense current below zero,
//                                            the current limit above
//   I_X    = I_L / (1 + s T / (2 pi fp))    the loop: one dominant pole, at fp / T (the
//                                            loop's gain-bandwidth, fp x gain, holds at
//                                            every tap)
//   R_P    = rpath - r1 + r1 / T,  r1 = rout / gain
//            the path from RSP to OUT fully on: R1's part down to the selected tap,
//            the tap's switch, Rd and MP0 (rpath: the path at SEL25, all of R1 in it)
//   I_H    = V(RSP, OUT) / R_P = T V(RSP, OUT) / ((rpath - r1) T + r1)
//            the most the path can carry (headroom); 0 at the break
//   PG     = run                                        EN
//          * u(V(VCC) - vuvlo, wlock)                   absolute lockout
//          * u(V(VCC, RSP) - vhead, wlock)              headroom lockout
//          * u(V(IBIAS) / rbias - ibias_on, wbias)      the bias present
//   E      = PG * V(VCC) - SS
//   SS     : dSS/dt = E / (tdis * K),  K = max(1, E / (sr * tdis))
//            the soft start's ramp (volts): it climbs at sr toward VCC while PG holds and
//            falls in tdis when PG falls; PG * VCC at DC (0 V below the lockouts or shut
//            down, VCC in operation): EN high wakes Agrix through it, as at power-up
//   EN_SS  = u(SS - (V(RSP) - vlet), wss)   MP0 let in once SS is within vlet of RSP
//   I_S    = PG * EN_SS * C * min(I_X, I_H)   (the min smooth, as the limits of I_L)
//   RSP sinks I_S and OUT sources it (one branch RSP -> OUT, as MP0 carries it).
//   OUT    = I_S into rout || cout to VSS   Vout = G (Vsense + vos) at DC, in range;
//            RSP * rout / (rout + R_P) once clipped; 0 V below a lockout, shut down or
//            at the break (no tap: I_S 0)
//   I(VCC) = (wdd (run iq + (1 - run) iq_off) + (1 - wdd) iq_novdd) * tanh(V(VCC) / 0.1 V)
//            iq running, iq_off shut down, iq_novdd with VDD absent (EN then reads low
//            and Agrix is shut down, level shifters asleep: the same nA as iq_off)
//   I(IBIAS) = V(IBIAS) / rbias + (1 - run) V(IBIAS) / rbias_off
//            the transistors' bias input takes its 1 uA at about 0.89 V; shut down,
//            agrix_en's MNSD takes the bias source's current to VSS at a few mV
//   VDD, EN, SELn: rlogic each to VSS (the transistors' gates draw nothing; rlogic keeps
//   a pin left open at 0 V); RSN draws no current.
// The 2 pF ADC load at OUT is the bench's, not the model's. VDD absent: EN and the
// selects come from logic on VDD, so they are low too, and Agrix is shut down by EN.
//
// Left out: the current limit's own loop (ilim is a hard ceiling), the wind-up of the
// EA in clipping (OUT leaves the clip at once) and at the break (with no tap the pair's
// gate floats: the transistors' OUT reached half its level 1.8 us after the tap closed
// at tt, the model's about 0.4 us), the level shifters' delays (tens of ns), VCC's
// current at the break (the transistors' depends on how the break came: 1.2 uA below
// running after a select fell, 18 uA below when powered up with none, at tt), the
// soft start's growth with the gain (its delay at rail 1.6 V, tt: 8.6, 9.3 and 10.6 us
// at gains 25, 50 and 100; vlet is the gain-25 fit), the soft start's hold while the
// EA's first stage is still starting (about 10 us with the bias coming up late), and
// the headroom lockout's rise at low rails (vhead is fitted at rail 2.5 V; the
// absolute lockout lies above the headroom one at rail 1.6 V).
//
// Continuous time only: no cross, timer, transition, idtmod or absdelay (OpenVAF
// compiles them, but wrongly).
//
// The defaults are bench/model.py's fit to the transistors (extracted agrix_core,
// schematics of the other blocks) at tt, rail 1.8 V, gain 25, in an own run of
// `signoff sim signoff/agrix.toml model --corner tt --at vcm=1.8 --at gain=25` on
// the circuit of commit 42cd438 (vos, fp, cout, iq, iq_off, iq_novdd, rbias_off,
// ibias_on, sr, vlet; gain, rout, rbias, rpath, vuvlo and vhead read the same to
// their digits), and `... --at gain=25,50,100` (2026-12-23) for the
// rest. That 2026-12-23 run fitted the pole at 874, 441 and 220 kHz at gains 25, 50
// and 100 (fp / T, within 1 %). tap50 and tap100 are the drawn core's ratios
// (signoff/core.toml's core_ratio: within 0.0007 % of 2 and 4). vlogic is where the
// transistors switched in a run at tt, gain 25, rail 1.8 V, VDD 1.2 V (EN and SEL25
// each ramped from 1.2 V to 0 V and back over 100 us): EN at 0.59 and 0.61 V, SEL25
// at 0.61 and 0.62 V, falling and rising. ilim is not fitted there: it is the current
// limit that bench/overdrive.sp read at tt in the CI run of 2026-12-23 (extracted
// core): 15.8 / 16.2 uA at rails 1.6 / 2.5 V.
// Vsense is the pins' own voltage: the Kelvin traces' drop lies outside the model.
// A deck sets its own parameters with a model card, for example
//   .model magrix agrix gain=25.02 vos=1e-5 fp=7e5
// and an instance
//   N1 VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 magrix
// (ngspice: pre_osdi agrix.osdi).

`include "constants.vams"
`include "disciplines.vams"

// Smooth limits of x at a floor lo and a ceiling hi, with corners of width w: hyperbolas,
// continuous with all their derivatives; away from the corner by d they err by w^2 / (4 d).
`define SMAX(x, lo, w) (0.5 * ((x) + (lo) + sqrt(((x) - (lo)) * ((x) - (lo)) + (w) * (w))))
`define SMIN(x, hi, w) (0.5 * ((x) + (hi) - sqrt(((x) - (hi)) * ((x) - (hi)) + (w) * (w))))
// The smooth step u(x, w): 0 below, 1 above, 1/2 at x = 0.
`define STEP(x, w) (0.5 * (1.0 + tanh((x) / (w))))

module agrix(VCC, VSS, VDD, RSP, RSN, OUT, IBIAS, EN, SEL25, SEL50, SEL100);
    inout VCC, VSS, VDD, RSP, RSN, OUT, IBIAS, EN, SEL25, SEL50, SEL100;
    electrical VCC, VSS, VDD, RSP, RSN, OUT, IBIAS, EN, SEL25, SEL50, SEL100;
    electrical xs;      // internal: the loop's state, I_X x rout (volts, OUT's scale)
    electrical ss;      // internal: the soft start's ramp SS (volts)
    electrical ds;      // internal: dSS/dt (V/us)

    parameter real gain  = 24.998   from (0:inf);  // [V/V] ROUT / R1: Vout / (Vsense + vos) at DC at SEL25
    parameter real tap50 = 2.0      from (0:inf);  // R1 over its part down to the gain-50 tap (Ru / (Ru/2))
    parameter real tap100 = 4.0     from (0:inf);  // R1 over its part down to the gain-100 tap (Ru / (Ru/4))
    parameter real vos   = -32.2e-6;               // [V] input offset, added to Vsense
    parameter real fp    = 966e3    from (0:inf);  // [Hz] the loop's dominant pole (I_S), SEL25
    parameter real rout  = 124.93e3 from (0:inf);  // [Ohm] the IP's output resistor ROUT, OUT to VSS
    parameter real cout  = 3.313e-12 from [0:inf); // [F] the IP's own capacitance at OUT to VSS
    parameter real ilim  = 16e-6    from (0:inf);  // [A] the current limit of I_S
    parameter real iq    = 28.68e-6 from [0:inf);  // [A] quiescent current, VCC to VSS, running
    parameter real iq_off = 141.0e-9 from [0:inf); // [A] VCC to VSS, shut down (EN low)
    parameter real iq_novdd = 141.0e-9 from [0:inf); // [A] VCC to VSS, VDD absent (EN low with it)
    parameter real rbias = 865.8e3  from (0:inf);  // [Ohm] the IBIAS input, as a resistor to VSS
    parameter real rbias_off = 1095.4e3 from (0:inf); // [Ohm] the IBIAS input shut down, beside rbias
    parameter real rpath = 15.620e3 from (0:inf);  // [Ohm] RSP to OUT with MP0 fully on (clipped), SEL25
    parameter real vuvlo = 2.4813   from (0:inf);  // [V] VCC below it: OUT held at 0 V
    parameter real vhead = 0.3051;                 // [V] VCC - V(RSP) below it: OUT held at 0 V
    parameter real ibias_on = 0.4086e-6 from (0:inf); // [A] IBIAS current below it: OUT held at 0 V
    parameter real sr    = 98.6e3   from (0:inf);  // [V/s] the soft start's climb
    parameter real vlet  = 1.049;                  // [V] MP0 let in at SS = V(RSP) - vlet
    parameter real vlogic = 0.6     from (0:inf);  // [V] threshold of EN, the selects and VDD
    parameter real wlogic = 20e-3   from (0:inf);  // [V] width of the logic pins' steps
    parameter real rlogic = 1e12    from (0:inf);  // [Ohm] each logic pin (VDD, EN, SELn) to VSS
    parameter real wlock = 10e-3    from (0:inf);  // [V] width of the VCC lockouts' steps
    parameter real wbias = 10e-9    from (0:inf);  // [A] width of the bias lockout's step
    parameter real wss   = 50e-3    from (0:inf);  // [V] width of MP0's release in SS
    parameter real tdis  = 0.1e-6   from (0:inf);  // [s] the soft start empties in about this

    real w25, w50, w100, run, wdd, tap, conn, r1;
    real i_t, i_l, i_h, i_s, pg, e_ss, k_ss, en_ss;

    analog begin
        // the logic's pins: the selects, EN and VDD, each a smooth step at vlogic
        w25  = `STEP(V(SEL25, VSS) - vlogic, wlogic);
        w50  = `STEP(V(SEL50, VSS) - vlogic, wlogic);
        w100 = `STEP(V(SEL100, VSS) - vlogic, wlogic);
        run  = `STEP(V(EN, VSS) - vlogic, wlogic);
        wdd  = `STEP(V(VDD, VSS) - vlogic, wlogic);

        // the selected tap's ratio T (0 at the break, the higher gain's of two) and
        // C, a tap closed onto the path
        tap  = w100 * tap100 + (1.0 - w100) * (w50 * tap50 + (1.0 - w50) * w25);
        conn = 1.0 - (1.0 - w25) * (1.0 - w50) * (1.0 - w100);

        // the sense current aimed at, G / rout x (Vsense + vos) with G = gain x T, held
        // to 0 .. ilim (corners 0.1 % of ilim wide: 16 nA, 2 mV at OUT; 8 uV at OUT at
        // 5 mV sense, gain 25)
        i_t = gain * tap / rout * (V(RSP, RSN) + vos);
        i_l = `SMIN(`SMAX(i_t, 0.0, 1e-3 * ilim), ilim, 1e-3 * ilim);

        // the loop's pole at fp / T: xs follows rout x I_L through rout and
        // T / (2 pi fp rout) (at the break, T = 0, xs is I_L x rout at once: 0 V)
        I(xs) <+ (V(xs) - rout * i_l) / rout;
        I(xs) <+ ddt(V(xs)) * tap / (`M_TWO_PI * fp * rout);

        // the path's headroom: R1 down to the tap, its switch, Rd and MP0 from RSP to
        // OUT, rpath - r1 + r1 / T, written so that it is open (0 A) at T = 0; no floor
        // at 0 A, so I_S keeps its slope in OUT wherever Newton's steps land
        // (doc/failures.md F13)
        r1 = rout / gain;
        i_h = tap * V(RSP, OUT) / ((rpath - r1) * tap + r1);

        // EN and the lockouts: VCC, VCC over the rail, the bias current
        pg = run * `STEP(V(VCC, VSS) - vuvlo, wlock) * `STEP(V(VCC, RSP) - vhead, wlock)
             * `STEP(V(IBIAS, VSS) / rbias - ibias_on, wbias);

        // the soft start: SS follows PG x VCC in tdis, its rise slowed to sr by K (a
        // first-order lag whose time constant grows with E). ds holds dSS/dt in V/us,
        // so that K multiplies a node, not ddt() (doc/failures.md F13). At DC ds = 0
        // and SS = PG x VCC, linear in SS: Newton finds it at once
        e_ss = pg * V(VCC, VSS) - V(ss, VSS);
        k_ss = `SMAX(e_ss / (sr * tdis), 1.0, 0.1);
        I(ds, VSS) <+ 1e-6 * (V(ds, VSS) - 1e-6 * ddt(V(ss, VSS)));
        I(ss, VSS) <+ 1e-6 * (k_ss * tdis * 1e6 * V(ds, VSS) - e_ss);
        en_ss = `STEP(V(ss, RSP) + vlet, wss);

        // RSP -> OUT carries I_S (back through the path, were OUT forced above RSP: the
        // transistors' loop would turn MP0 off there; no use of the IP does it)
        i_s = pg * en_ss * conn * `SMIN(V(xs) / rout, i_h, 1e-3 * ilim);
        I(RSP, OUT) <+ i_s;

        // the output resistor and the IP's own capacitance
        I(OUT, VSS) <+ V(OUT, VSS) / rout;
        I(OUT, VSS) <+ cout * ddt(V(OUT, VSS));

        // supply: iq running, iq_off shut down, iq_novdd with VDD absent, once VCC is
        // up (it fades below about 0.1 V); the bias input, shunted while shut down
        I(VCC, VSS) <+ (wdd * (run * iq + (1.0 - run) * iq_off) + (1.0 - wdd) * iq_novdd)
                       * tanh(V(VCC, VSS) / 0.1);
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias + (1.0 - run) * V(IBIAS, VSS) / rbias_off;

        // the logic's pins draw nothing but rlogic
        I(VDD, VSS) <+ V(VDD, VSS) / rlogic;
        I(EN, VSS) <+ V(EN, VSS) / rlogic;
        I(SEL25, VSS) <+ V(SEL25, VSS) / rlogic;
        I(SEL50, VSS) <+ V(SEL50, VSS) / rlogic;
        I(SEL100, VSS) <+ V(SEL100, VSS) / rlogic;
    end
endmodule
