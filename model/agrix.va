// agrix: behavioural model of Agrix, the high-side current-sense amplifier
// (gain 25 V/V), for systems that simulate it around the on-die ADC.
// Ports as the top level ip/agrix.spice: VCC GND RSP RSN OUT IBIAS.
//
// The equations (s: Laplace variable; u(x, w) = (1 + tanh(x / w)) / 2, a smooth step):
//   Vsense = V(RSP, RSN)
//   I_T    = gain / rout * (Vsense + vos)   the sense current the loop aims at (through R1)
//   I_L    = I_T held to 0 .. ilim           smooth corners: no sense current below zero,
//                                            the current limit above
//   I_X    = I_L / (1 + s / (2 pi fp))      the loop: one dominant pole
//   I_H    = V(RSP, OUT) / rpath            the most the path can carry: R1, Rd and MP0
//                                            fully on in series from RSP to OUT (headroom)
//   PG     = u(V(VCC) - vuvlo, wlock)                   absolute lockout
//          * u(V(VCC, RSP) - vhead, wlock)              headroom lockout
//          * u(V(IBIAS) / rbias - ibias_on, wbias)      the bias present
//   E      = PG * V(VCC) - SS
//   SS     : dSS/dt = E / (tdis * K),  K = max(1, E / (sr * tdis))
//            the soft start's ramp (volts): it climbs at sr toward VCC while PG holds and
//            falls in tdis when PG falls; PG * VCC at DC (0 V below the lockouts, VCC in
//            operation)
//   EN     = u(SS - (V(RSP) - vss), wss)   MP0 let in once SS is within vss of RSP
//   I_S    = PG * EN * min(I_X, I_H)        (the min smooth, as the limits of I_L)
//   RSP sinks I_S and OUT sources it (one branch RSP -> OUT, as MP0 carries it).
//   OUT    = I_S into rout || cout to GND   Vout = gain * (Vsense + vos) at DC, in range;
//            RSP * rout / (rout + rpath) once clipped; 0 V below a lockout
//   VCC draws iq to GND; IBIAS is a resistor rbias to GND (the transistors' bias input
//   takes its 1 uA at about 0.89 V); RSN draws no current.
// The 2 pF ADC load at OUT is the bench's, not the model's.
//
// Left out: the current limit's own loop (ilim is a hard ceiling), the wind-up of the
// EA in clipping (OUT leaves the clip at once), the soft start's hold while the EA's
// first stage is still starting (about 10 us with the bias coming up late), and the
// headroom lockout's rise at low rails (vhead is fitted at rail 2.5 V; the absolute
// lockout lies above the headroom one at rail 1.6 V).
//
// Continuous time only: no cross, timer, transition, idtmod or absdelay (OpenVAF
// compiles them, but wrongly).
//
// The defaults are bench/model.py's fit to the transistors (extracted agrix_core,
// schematics of the other blocks) at tt, rail 1.8 V, from
// `signoff sim signoff/agrix.toml model --corner tt --samples 0` (2026-12-23). ilim is
// not fitted there: it is the current limit that bench/overdrive.sp read at tt in the
// CI run of 2026-12-23 (extracted core): 15.8 / 16.2 uA at rails 1.6 / 2.5 V.
// Vsense is the pins' own voltage: the Kelvin traces' drop lies outside the model.
// A deck sets its own parameters with a model card, for example
//   .model magrix agrix gain=25.02 vos=1e-5 fp=7e5
// and an instance N1 VCC 0 RSP RSN OUT IBIAS magrix (ngspice: pre_osdi agrix.osdi).

`include "constants.vams"
`include "disciplines.vams"

// Smooth limits of x at a floor lo and a ceiling hi, with corners of width w: hyperbolas,
// continuous with all their derivatives; away from the corner by d they err by w^2 / (4 d).
`define SMAX(x, lo, w) (0.5 * ((x) + (lo) + sqrt(((x) - (lo)) * ((x) - (lo)) + (w) * (w))))
`define SMIN(x, hi, w) (0.5 * ((x) + (hi) - sqrt(((x) - (hi)) * ((x) - (hi)) + (w) * (w))))
// The smooth step u(x, w): 0 below, 1 above, 1/2 at x = 0.
`define STEP(x, w) (0.5 * (1.0 + tanh((x) / (w))))

module agrix(VCC, GND, RSP, RSN, OUT, IBIAS);
    inout VCC, GND, RSP, RSN, OUT, IBIAS;
    electrical VCC, GND, RSP, RSN, OUT, IBIAS;
    electrical xs;      // internal: the loop's state, I_X x rout (volts, OUT's scale)
    electrical ss;      // internal: the soft start's ramp SS (volts)
    electrical ds;      // internal: dSS/dt (V/us)

    parameter real gain  = 24.999   from (0:inf);  // [V/V] Vout / (Vsense + vos) at DC
    parameter real vos   = 31.8e-6;                // [V] input offset, added to Vsense
    parameter real fp    = 831e3    from (0:inf);  // [Hz] the loop's dominant pole (I_S)
    parameter real rout  = 124.93e3 from (0:inf);  // [Ohm] the IP's output resistor ROUT, OUT to GND
    parameter real cout  = 0.288e-12 from [0:inf); // [F] the IP's own capacitance at OUT to GND
    parameter real ilim  = 16e-6    from (0:inf);  // [A] the current limit of I_S
    parameter real iq    = 20.2e-6  from [0:inf);  // [A] quiescent current, VCC to GND
    parameter real rbias = 866e3    from (0:inf);  // [Ohm] the IBIAS input, as a resistor to GND
    parameter real rpath = 14.977e3 from (0:inf);  // [Ohm] RSP to OUT with MP0 fully on (clipped)
    parameter real vuvlo = 2.4834   from (0:inf);  // [V] VCC below it: OUT held at 0 V
    parameter real vhead = 0.2992;                 // [V] VCC - V(RSP) below it: OUT held at 0 V
    parameter real ibias_on = 0.4267e-6 from (0:inf); // [A] IBIAS current below it: OUT held at 0 V
    parameter real sr    = 68.9e3   from (0:inf);  // [V/s] the soft start's climb
    parameter real vss   = 1.028;                  // [V] MP0 let in at SS = V(RSP) - vss
    parameter real wlock = 10e-3    from (0:inf);  // [V] width of the VCC lockouts' steps
    parameter real wbias = 10e-9    from (0:inf);  // [A] width of the bias lockout's step
    parameter real wss   = 50e-3    from (0:inf);  // [V] width of MP0's release in SS
    parameter real tdis  = 0.1e-6   from (0:inf);  // [s] the soft start empties in about this

    real i_t, i_l, i_h, i_s, pg, e_ss, k_ss, en;

    analog begin
        // the sense current aimed at, held to 0 .. ilim (corners 0.1 % of ilim wide:
        // 16 nA, 2 mV at OUT; 8 uV at OUT at 5 mV sense)
        i_t = gain / rout * (V(RSP, RSN) + vos);
        i_l = `SMIN(`SMAX(i_t, 0.0, 1e-3 * ilim), ilim, 1e-3 * ilim);

        // the loop's pole: xs follows rout x I_L through rout and 1 / (2 pi fp rout)
        I(xs) <+ (V(xs) - rout * i_l) / rout;
        I(xs) <+ ddt(V(xs)) / (`M_TWO_PI * fp * rout);

        // the path's headroom: R1 + Rd + MP0 from RSP to OUT; no floor at 0 A, so I_S
        // keeps its slope in OUT wherever Newton's steps land (doc/failures.md F13)
        i_h = V(RSP, OUT) / rpath;

        // the lockouts: VCC, VCC over the rail, the bias current
        pg = `STEP(V(VCC, GND) - vuvlo, wlock) * `STEP(V(VCC, RSP) - vhead, wlock)
             * `STEP(V(IBIAS, GND) / rbias - ibias_on, wbias);

        // the soft start: SS follows PG x VCC in tdis, its rise slowed to sr by K (a
        // first-order lag whose time constant grows with E). ds holds dSS/dt in V/us,
        // so that K multiplies a node, not ddt() (doc/failures.md F13). At DC ds = 0
        // and SS = PG x VCC, linear in SS: Newton finds it at once
        e_ss = pg * V(VCC, GND) - V(ss, GND);
        k_ss = `SMAX(e_ss / (sr * tdis), 1.0, 0.1);
        I(ds, GND) <+ 1e-6 * (V(ds, GND) - 1e-6 * ddt(V(ss, GND)));
        I(ss, GND) <+ 1e-6 * (k_ss * tdis * 1e6 * V(ds, GND) - e_ss);
        en = `STEP(V(ss, RSP) + vss, wss);

        // RSP -> OUT carries I_S (back through rpath, were OUT forced above RSP: the
        // transistors' loop would turn MP0 off there; no use of the IP does it)
        i_s = pg * en * `SMIN(V(xs) / rout, i_h, 1e-3 * ilim);
        I(RSP, OUT) <+ i_s;

        // the output resistor and the IP's own capacitance
        I(OUT, GND) <+ V(OUT, GND) / rout;
        I(OUT, GND) <+ cout * ddt(V(OUT, GND));

        // supply and bias input: iq once VCC is up (it fades below about 0.1 V)
        I(VCC, GND) <+ iq * tanh(V(VCC, GND) / 0.1);
        I(IBIAS, GND) <+ V(IBIAS, GND) / rbias;
    end
endmodule
