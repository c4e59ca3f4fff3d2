// agrix: behavioural model of Agrix, the high-side current-sense amplifier
// (gain 25 V/V), for systems that simulate it around the on-die ADC.
// Ports as the top level ip/agrix.spice: VCC GND RSP RSN OUT IBIAS.
//
// The equations (s: Laplace variable):
//   Vsense = V(RSP, RSN)
//   I_T    = gain / rout * (Vsense + vos)   the sense current the loop aims at (through R1)
//   I_L    = I_T held to 0 .. ilim           smooth corners: no sense current below zero,
//                                            the current limit above
//   I_S    = I_L / (1 + s / (2 pi fp))      the loop: one dominant pole
//   RSP sinks I_S and OUT sources it (one branch RSP -> OUT, as MP0 carries it); the
//   branch fades smoothly to zero as OUT nears VCC, so OUT stays between 0 V and VCC.
//   OUT    = I_S into rout || cout to GND   Vout = gain * (Vsense + vos) at DC
//   VCC draws iq to GND; IBIAS is a resistor rbias to GND (the transistors' bias input
//   takes its 1 uA at about 0.89 V); RSN draws no current.
// The 2 pF ADC load at OUT is the bench's, not the model's.
//
// Continuous time only: no cross, timer, transition, idtmod or absdelay (OpenVAF
// compiles them, but wrongly).
//
// The defaults are bench/model.py's fit to the transistors (extracted agrix_core,
// schematics of agrix_ea, agrix_fb, agrix_bias) at tt, rail 1.8 V, from
// `signoff sim signoff/agrix.toml model --corner tt`. ilim is not fitted there: it is
// the current limit that bench/overdrive.sp read at tt in the CI run of 2026-12-23
// (extracted core): 15.8 / 16.2 uA at rails 1.6 / 2.5 V.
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

module agrix(VCC, GND, RSP, RSN, OUT, IBIAS);
    inout VCC, GND, RSP, RSN, OUT, IBIAS;
    electrical VCC, GND, RSP, RSN, OUT, IBIAS;
    electrical xs;      // internal: the loop's state, I_S x rout (volts, OUT's scale)

    parameter real gain  = 24.999   from (0:inf);  // [V/V] Vout / (Vsense + vos) at DC
    parameter real vos   = 31.8e-6;                // [V] input offset, added to Vsense
    parameter real fp    = 831e3    from (0:inf);  // [Hz] the loop's dominant pole (I_S)
    parameter real rout  = 124.93e3 from (0:inf);  // [Ohm] the IP's output resistor ROUT, OUT to GND
    parameter real cout  = 0.288e-12 from [0:inf); // [F] the IP's own capacitance at OUT to GND
    parameter real ilim  = 16e-6    from (0:inf);  // [A] the current limit of I_S
    parameter real iq    = 20.2e-6  from [0:inf);  // [A] quiescent current, VCC to GND
    parameter real rbias = 866e3    from (0:inf);  // [Ohm] the IBIAS input, as a resistor to GND

    real i_t, i_l, head;

    analog begin
        // the sense current aimed at, held to 0 .. ilim (corners 0.1 % of ilim wide:
        // 16 nA, 2 mV at OUT; 8 uV at OUT at 5 mV sense)
        i_t = gain / rout * (V(RSP, RSN) + vos);
        i_l = `SMIN(`SMAX(i_t, 0.0, 1e-3 * ilim), ilim, 1e-3 * ilim);

        // the loop's pole: xs follows rout x I_L through rout and 1 / (2 pi fp rout)
        I(xs) <+ (V(xs) - rout * i_l) / rout;
        I(xs) <+ ddt(V(xs)) / (`M_TWO_PI * fp * rout);

        // RSP -> OUT carries I_S; OUT's headroom to VCC fades it out, to half at
        // 0.1 V below VCC (25 mV wide): OUT stays below VCC
        head = 0.5 * (1.0 + tanh((V(VCC, OUT) - 0.1) / 25e-3));
        I(RSP, OUT) <+ V(xs) / rout * head;

        // the output resistor and the IP's own capacitance
        I(OUT, GND) <+ V(OUT, GND) / rout;
        I(OUT, GND) <+ cout * ddt(V(OUT, GND));

        // supply and bias input: iq once VCC is up (it fades below about 0.1 V)
        I(VCC, GND) <+ iq * tanh(V(VCC, GND) / 0.1);
        I(IBIAS, GND) <+ V(IBIAS, GND) / rbias;
    end
endmodule
