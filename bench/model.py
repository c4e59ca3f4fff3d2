"""The model bench: model/agrix.va fitted to Agrix's transistors at one corner and one
gain, and checked against them.

A command bench (signoff/agrix.toml, bench "model"): signoff runs it once for each
corner and condition, from the project's root, with $SIGNOFF_HEADER (models,
temperature, vdd, vcm, vddl and the row's gain), $SIGNOFF_NETLIST (the cells,
agrix_core extracted) and $SIGNOFF_DIR (this run's folder, where every deck, table and
log goes). Each run fits its own parameters; nothing is kept between runs.

The gain: every deck holds '.param gain=25' and then, after its own lines, the
header's '.param' lines (the row's parameters: the last line wins, as in
bench/seeded.py), so a row's gain (25, 50 or 100) selects its tap through the modes'
sources and scales every sense point by 25 / gain (as bench/dc.sp: full scale 50, 25,
12.5 mV, OUT over the same 0.125 to 1.25 V). The points below are named by their
gain-25 values. The fit is the selected gain's; the model card takes gain, rpath and
fp at the gain-25 tap from it (at_gain25: G = gain x T, R_P = rpath - r1 + r1 / T and
a pole at fp / T in the model, T = 1, 2, 4 the tap's ratio).

At gains 50 and 100 the bench fits the gain alone (what the rows model_gain_g50 and
model_gain_g100 judge): the DC points of the linear range (LOADS), no .ac, step or
lockout run and no run of the model, whose other parameters are the gain-25 fit's
(the tap's ratio scales gain, rpath and fp). It prints gain_vv and vos_mv there. A whole
fit at each gain took some 130 s a run (a quarter of the sign-off's simulation time).

How each transistor run starts: the DC points each power up from zero in the deck
('optran 1 0 0 0 1u 0' after each reset, 'tran 10n 150u 0 0.5u uic', the sources
held, VCC and the rail rising over its first 1 us); the .ac, the step and each lockout run take bench/seeded.py's two passes (a
80 us power-up from zero with the sources held, then Newton from node sets
at its end). ngspice's own transient operating point (the [spice] init's optran)
stalls with the modes' switches in (doc/failures.md F17).

1. Transistors, DC (model_dc.sp): the fixture (bench/fixture.spice) around ip/agrix.spice
   as in bench/dc.sp, at 5, 10, 30, 45 and 50 mV sense. From the 10 and 45 mV points,
   as dc.sp defines them:
     gain = (Vout45 - Vout10) / (Vsense45 - Vsense10),  vos = Vout10 / gain - Vsense10,
   with Vsense the pins' own V(RSP, RSN), which the model reads (dc.sp takes the
   shunt's: the Kelvin traces' 0.5 Ohm x I_S between them, 0.01 % of the gain, would
   count twice in the model), and rout = (Vout45 - Vout10) / (I_RSP45 - I_RSP10) (the
   current into RSP is I_S).
   At 30 mV: iq, the VCC pin's current (the supply's less what the IBIAS source and
   the fixture's resistor across it take), and rbias = V(IBIAS) / the IBIAS pin's
   current. Then an .ac run at 30 mV with 1 A (AC) into OUT (model_ac.sp): the
   admittance at OUT is 1 / rout + j w C (MP0's drain feeds OUT as a current
   source), and C less the fixture's ADC load is cout.
   Three more points outside the linear range: 70 mV at the run's rail (OUT clipped
   at rail 1.6 V: row model_clip), 30 mV with VCC at 2.4 V (row model_lockout), and
   100 mV at rail 1.6 V, where OUT is clipped at every corner and gain:
     rpath = V(RSP, OUT) / I_RSP   (R1 down to the tap, its switch, Rd and MP0 fully
                                    on, RSP to OUT).
   And three in the modes, at 30 mV: EN low (shut down), no select (the break between
   two taps) and VDD absent (EN and the selects with it, as the logic on VDD drives
   them). Shut down: iq_off, the VCC pin's current, and rbias_off, the IBIAS input
   beside rbias (agrix_en's MNSD shunts it); VDD absent: iq_novdd, the VCC pin's
   current. OUT must be within 1 mV of 0 V at both.
2. Transistors, a step (model_step.sp): the sense steps 10 -> 40 mV and back (100 ns
   edges, as bench/settle.sp), OUT and V(RSP, RSN) written to model_step.dat. The
   model's response to the same sense waveform, gain (Vsense + vos) through the loop's
   pole fp and then OUT's own pole rout (cout + C_ADC), is fitted to OUT by least
   squares in fp alone.
3. Transistors, the lockouts (model_power16.sp, model_power25.sp), 30 mV sense:
   rail 1.6 V: VCC falls from vdd to 2.8 V in 2 us, then at 10 mV/us to 2.0 V; back to
   vdd in 1 us; then the IBIAS source falls from 1 to 0.7 uA in 2 us and on at
   0.02 uA/us to 0.2 uA. rail 2.5 V: VCC from vdd to 2.98 V in 2 us, at 10 mV/us to
   2.6 V, back to vdd in 1 us. Read there (OUT's level: its mean over the last us
   before VCC falls; a fall or rise is OUT crossing half that level):
     vuvlo    = VCC where OUT falls, rail 1.6 V (there the absolute lockout lies above
                the headroom one: 2.48 against about 2.1 V at tt)
     vhead    = VCC - V(RSP) where OUT falls, rail 2.5 V (the headroom lockout)
     ibias_on = the IBIAS pin's current where OUT falls on the bias ramp
     d16, d25 = from VCC's rise through the level where OUT fell, to OUT's rise: the
                soft start's delay at each rail. The model lets MP0 in when its ramp
                SS, climbing at sr from 0 V, reaches V(RSP) - vlet, and OUT follows
                through its own pole tau = rout (cout + C_ADC), so
                  d = (V(RSP) - vlet) / sr + tau  at both rails gives sr and vlet.
4. The model (model_va.sp, model_va_step.sp, model_va_power.sp): build/model/agrix.osdi
   (make model) with these parameters in the same fixture and on the same sources
   (its own operating points: Newton's, or the [spice] init's transient one).

Prints:
    err_mv              |Vout(model) - Vout(transistors)| at 30 mV, in mV
    err_max_mv          the same, worst over the five points
    clip_err_mv         the same at 70 mV (the run's rail)
    lockout_err_mv      the same at 30 mV with VCC at 2.4 V
    off_err_mv          the same, worst over EN low, the break and VDD absent (30 mV)
    iq_err_ua           |VCC's current (model) - (transistors)|, worst over 30 mV
                        running, shut down and with VDD absent, uA
    clip_out_v          the transistors' OUT at 70 mV, V (1.75 V unclipped)
    lockout_out_v       the transistors' OUT at 30 mV, VCC 2.4 V, V
    gain_vv             gain at the row's tap, V/V (10 to 45 mV x 25 / gain)
    vos_mv              input offset, mV (from the same two points)
    pole_hz             the loop's pole at the row's tap, Hz (the model's fp is T x it)
    rout_kohm           ROUT as seen from I_S, kOhm
    cout_pf             the IP's own capacitance at OUT, pF
    iq_ua               the VCC pin's current at 30 mV, uA
    iq_off_ua           the same, shut down (EN low), uA
    iq_novdd_ua         the same, VDD absent, uA
    rbias_kohm          the IBIAS input as a resistor, kOhm
    rbias_off_kohm      the IBIAS input shut down, beside rbias, kOhm
    rpath_kohm          RSP to OUT, clipped, at the row's tap, kOhm
    vuvlo_v             the absolute lockout, V
    vhead_v             the headroom lockout (VCC - V(RSP)), V
    ibias_on_ua         the bias lockout, uA
    soft16_us, soft25_us  the soft start's delay at rail 1.6 and 2.5 V, us
    sr_v_per_us         the soft start's climb, V/us
    vlet_v              MP0 let in at SS = V(RSP) - vlet, V
    step_rms_mv         rms of the fit's residual over the step run, mV
    model_step_rms_mv   rms of Vout(model) - Vout(transistors) over the step run, mV
                        (the model simulated by ngspice, not the fit's own formula)
    model_lock_err_mv   the model's own lockout runs against the transistors':
                        the VCC where OUT falls, worst of the two rails, mV
    model_bias_err_na   the same for the bias current where OUT falls, nA
    model_soft_err_us   the same for the soft start's delay, worst of the two, us

Fails (a message, non-zero exit) when ngspice fails, Newton does not converge from the
node sets, a figure is missing or garbled, the row's gain is not 25, 50 or 100, the
model is not compiled or older than its source, the fit does not converge, OUT is not
held at 0 V shut down or with VDD absent, or a lockout or soft start is not found
where the runs look for it.
"""

import os
import re
import sys

import numpy as np
from scipy import optimize, signal

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
if HERE not in sys.path:
    sys.path.append(HERE)
from seeded import row_params, run_ngspice, two_pass  # noqa: E402  (the runner, the two passes)
from wrdata import MeasureError, emit, read_table, waveform  # noqa: E402

VA = os.path.join(ROOT, "model", "agrix.va")
OSDI = os.path.join(ROOT, "build", "model", "agrix.osdi")
FIXTURE = os.path.join(ROOT, "bench", "fixture.spice")
TOP = os.path.join(ROOT, "ip", "agrix.spice")

SHUNT = 0.01                          # Ohm, the fixture's shunt: I_LOAD 1 A is 10 mV
# The sense points are named by their gain-25 values; the decks scale every I_LOAD by
# 25 / gain (as bench/dc.sp), so OUT sits at the same levels at every gain.
LOADS = (0.5, 1.0, 3.0, 4.5, 5.0)     # A: 5, 10, 30, 45, 50 mV sense (gain 25)
LO, MID, HI = 1, 2, 3                 # the 10, 30 and 45 mV points
# The DC points: (I_LOAD in A, rail in V, VCC in V, mode); None is the run's own vcm or
# vdd. Modes: "run" (VDD, EN and the row's select high), "off" (EN low), "break" (no
# select: the break between two taps), "novdd" (VDD absent, and EN and the selects
# with it).
POINTS = tuple((il, None, None, "run") for il in LOADS) + (
    (7.0, None, None, "run"),         # CLIP: 70 mV at the run's rail
    (3.0, None, 2.4, "run"),          # LOCK: 30 mV, VCC 2.4 V
    (10.0, 1.6, None, "run"),         # PATH: 100 mV at rail 1.6 V, clipped at every corner
    (3.0, None, None, "off"),         # OFF: 30 mV, shut down
    (3.0, None, None, "break"),       # BREAK: 30 mV, no tap selected
    (3.0, None, None, "novdd"))       # NOVDD: 30 mV, VDD absent
CLIP, LOCK, PATH, OFF, BREAK, NOVDD = 5, 6, 7, 8, 9, 10
# The deck's parameters of each mode: VDD present, EN high, the row's select high.
MODES = {"run": (1, 1, 1), "off": (1, 0, 1), "break": (1, 1, 0), "novdd": (0, 0, 0)}
GAINS = {25.0: 1.0, 50.0: 2.0, 100.0: 4.0}   # the gains and R1's tap ratios (model: tap50, tap100)
CLIP_MIN = 0.05                       # V: OUT at PATH must lie this far below gain (Vsense + vos)
IBIAS = 1e-6                          # A, the deck's IBIAS source (VCC to IBIAS)
AC_HZ = 1e6                           # OUT's admittance is read here
STEP = dict(lo=1.0, hi=4.0, t1=5e-6, t2=20e-6, edge=100e-9, stop=35e-6, dt=5e-9)
ILIM = 16e-6                          # A, the model's current limit (not fitted here:
                                      # bench/overdrive.sp measures the transistors')
FIT_FROM = 1e-6                       # the fit starts this long before the first edge
# The lockout runs (model_power16.sp, model_power25.sp), 30 mV sense: (table, rail,
# VCC's slow ramp from and to, the hold after VCC's return, whether the IBIAS ramp
# follows).
POWER_LOAD = 3.0
POWER_RUNS = (("power16", 1.6, 2.8, 2.0, 25e-6, True),
              ("power25", 2.5, 2.98, 2.6, 35e-6, False))
POWER_HOLD, POWER_DROP, POWER_RATE, POWER_UP = 5e-6, 2e-6, 10e3, 1e-6   # s, s, V/s, s
BIAS_FROM, BIAS_TO, BIAS_STEP, BIAS_RAMP = 0.7e-6, 0.2e-6, 2e-6, 25e-6  # A, A, s, s
FP_RANGE = (1e3, 1e9)                 # Hz, where the fit looks for the pole
STEP_RMS_MAX = 0.05                   # the fit fails above 5 % of the step, rms


# ----------------------------------------------------------------- measurements

def spice_number(text):
    """A SPICE value with an optional scale suffix (2p, 100Meg, 10m) as a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip(), re.I)
    if not m:
        raise MeasureError(f"{text!r} is not a SPICE value")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, None: 1.0}[m[2].lower() if m[2] else None]
    return float(m[1]) * scale


def fixture_element(text, name):
    """The value of one two-terminal element of the fixture subcircuit, by its name."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise MeasureError(f"the fixture has {len(found)} elements named {name}, one is needed")
    return spice_number(found[0])


def parse_values(text, names, count):
    """{name: array} from the lines 'name = number' that a deck printed, count of each name."""
    found = {}
    for name in names:
        words = re.findall(rf"(?m)^{re.escape(name)} = (.*?)\s*$", text)
        if len(words) != count:
            raise MeasureError(f"{len(words)} lines '{name} = ...' found, {count} expected")
        try:
            found[name] = np.array([float(w) for w in words])
        except ValueError:
            raise MeasureError(f"a line '{name} = ...' is not a number: {words}") from None
        if not np.all(np.isfinite(found[name])):
            raise MeasureError(f"a line '{name} = ...' holds a value that is not finite")
    return found


def line_fit(vsense, vout, lo=LO, hi=HI):
    """gain and vos from two points, as bench/dc.sp: slope and input offset."""
    dv = vsense[hi] - vsense[lo]
    if not dv > 0:
        raise MeasureError("the two sense points are not distinct and rising")
    gain = (vout[hi] - vout[lo]) / dv
    if not (np.isfinite(gain) and gain > 0):
        raise MeasureError(f"the slope Vout / Vsense is {gain:g}: OUT does not follow the sense voltage")
    return gain, vout[lo] / gain - vsense[lo]


AC_POINT_TOL_V = 5e-3


def ac_point_check(out_op, out_dc, tol=AC_POINT_TOL_V):
    """The .ac's operating point is the DC deck's 30 mV point: OUT within tol of it.
    A source held at 0 V (a dead Agrix, OUT at 0 V) or another point fails."""
    if not (np.isfinite(out_op) and abs(out_op - out_dc) <= tol):
        raise MeasureError(f"OUT at the .ac's operating point is {out_op:.4g} V, the DC deck's "
                           f"{out_dc:.4g} V at that point (at most {1e3 * tol:g} mV apart)")


def out_capacitance(z, freq):
    """OUT's resistance and capacitance from its impedance z at freq: Y = 1 / R + j w C."""
    if not (np.isfinite(z) and abs(z) > 0):
        raise MeasureError(f"the impedance at OUT is {z}")
    y = 1.0 / z
    r, c = 1.0 / y.real, y.imag / (2 * np.pi * freq)
    if not (r > 0 and c > 0):
        raise MeasureError(f"OUT's admittance {y:.4g} S is no resistor with a capacitor")
    return r, c


def uniform(t, y, dt, start, stop):
    """y on a uniform grid of step dt from start to stop (linear interpolation)."""
    if start < t[0] or stop > t[-1] * (1 + 1e-9):
        raise MeasureError(f"the run spans {t[0]:g} to {t[-1]:g} s, {start:g} to {stop:g} s needed")
    grid = start + dt * np.arange(int(round((stop - start) / dt)) + 1)
    return grid, np.interp(grid, t, y)


def step_response(t, vsense, gain, vos, fp, tau_out):
    """The model's OUT for the sense waveform vsense(t) on a uniform grid t: the ideal
    output gain (Vsense + vos) through the loop's pole fp (Hz) and then OUT's own pole
    (time constant tau_out, s); both start settled at the first sample."""
    wp = 2 * np.pi * fp
    a = [[-wp, 0.0], [1.0 / tau_out, -1.0 / tau_out]]
    sys_ = signal.StateSpace(a, [[wp], [0.0]], [[0.0, 1.0]], [[0.0]])
    u = gain * (np.asarray(vsense) + vos)
    _, y, _ = signal.lsim(sys_, u, t - t[0], X0=[u[0], u[0]], interp=True)
    return y


def fit_pole(t, vsense, vout, gain, vos, tau_out, fp_range=FP_RANGE, rms_max=STEP_RMS_MAX):
    """Least-squares fit of the loop's pole fp (Hz) to vout(t), on a uniform grid t.
    A scan over fp_range (4 points a decade) picks the start, then least_squares in
    log(fp). Returns (fp, rms residual in V). Fails when the fit does not converge,
    ends at an end of fp_range, or leaves more than rms_max of the step unexplained."""
    t, vsense, vout = (np.asarray(x, dtype=float) for x in (t, vsense, vout))
    if t.ndim != 1 or t.size < 10 or vsense.shape != t.shape or vout.shape != t.shape:
        raise MeasureError("the step: time, sense and output must be equal 1-D arrays of 10 or more points")
    if not np.all(np.isfinite(vout)) or not np.all(np.isfinite(vsense)):
        raise MeasureError("the step holds a value that is not finite")
    swing = np.ptp(vout)
    if not swing > 0:
        raise MeasureError("the step: OUT does not move")

    def residual(x):
        return step_response(t, vsense, gain, vos, np.exp(x[0]), tau_out) - vout

    lo, hi = np.log(fp_range[0]), np.log(fp_range[1])
    scan = np.linspace(lo, hi, int(round(4 * (hi - lo) / np.log(10))) + 1)
    cost = [np.sum(residual([x]) ** 2) for x in scan]
    k = int(np.argmin(cost))
    if k in (0, len(scan) - 1):
        raise MeasureError(f"the step fit: the best pole lies at the end of {fp_range[0]:g} to {fp_range[1]:g} Hz")
    res = optimize.least_squares(residual, [scan[k]], bounds=([scan[k - 1]], [scan[k + 1]]),
                                 x_scale=[1.0], xtol=1e-10, ftol=1e-12)
    if not res.success or res.status <= 0:
        raise MeasureError(f"the step fit did not converge: {res.message}")
    if np.isclose(res.x[0], scan[k - 1]) or np.isclose(res.x[0], scan[k + 1]):
        raise MeasureError("the step fit did not converge: it ends on a bound of its bracket")
    rms = float(np.sqrt(np.mean(res.fun ** 2)))
    if rms > rms_max * swing:
        raise MeasureError(f"the step fit leaves {rms * 1e3:.3g} mV rms of a {swing * 1e3:.3g} mV step: "
                           "the model's two poles do not describe OUT")
    return float(np.exp(res.x[0])), rms


def settled_before(t, y, t_edge, span=1e-6, tol=1e-3):
    """OUT must be flat (within tol, V) over span before the first edge."""
    pre = (t >= t_edge - span) & (t <= t_edge)
    if np.count_nonzero(pre) < 2:
        raise MeasureError("the step: no samples before the first edge")
    if np.ptp(y[pre]) > tol:
        raise MeasureError(f"the step: OUT moves by {np.ptp(y[pre]) * 1e3:.3g} mV before the first edge "
                           "(the operating point was not settled)")


def path_resistance(vrsp, vout, irsp, linear_out, clip_min=CLIP_MIN):
    """rpath = V(RSP, OUT) / I_RSP at a clipped point. linear_out is what OUT would be
    unclipped, gain (Vsense + vos); OUT must lie clip_min (V) or more below it."""
    if not linear_out - vout >= clip_min:
        raise MeasureError(f"OUT is {vout:.4g} V against {linear_out:.4g} V unclipped: not clipped, "
                           "rpath can't be read there")
    if not (irsp > 0 and vrsp > vout):
        raise MeasureError(f"the clipped point: I_RSP {irsp:g} A, V(RSP) {vrsp:g} V, OUT {vout:g} V")
    return (vrsp - vout) / irsp


def power_times(run):
    """The event times (s) of one lockout run of POWER_RUNS: VCC falls (fall), its slow
    ramp begins (slow) and ends (low), VCC is back (up), the IBIAS ramp begins (bias) and
    ends (bias_end), the run ends (stop)."""
    _, _, v_hi, v_lo, hold, bias = run
    t = {"fall": POWER_HOLD}
    t["slow"] = t["fall"] + POWER_DROP
    t["low"] = t["slow"] + (v_hi - v_lo) / POWER_RATE
    t["up"] = t["low"] + POWER_UP
    t["bias"] = t["up"] + hold
    t["bias_end"] = t["bias"] + (BIAS_STEP + BIAS_RAMP if bias else 0.0)
    t["stop"] = t["bias_end"] + (5e-6 if bias else 0.0)
    return t


def out_level(t, out, t_end, span=1e-6):
    """OUT's level: its mean over span before t_end; fails if it is not positive."""
    sel = (t >= t_end - span) & (t <= t_end)
    if np.count_nonzero(sel) < 2:
        raise MeasureError(f"no samples of OUT before {t_end * 1e6:.3g} us")
    level = float(np.mean(out[sel]))
    if not level > 0:
        raise MeasureError(f"OUT's level before {t_end * 1e6:.3g} us is {level:g} V: the output is not up")
    return level


def crossing(t, y, level, t_from, t_to, rising, label):
    """The first time in [t_from, t_to] at which y crosses level (rising or falling),
    linear between samples, and its sample index after the crossing. y must start on
    the other side of level at t_from."""
    t, y = waveform(t, y, label)
    k0 = int(np.searchsorted(t, t_from))
    k1 = int(np.searchsorted(t, t_to, side="right"))
    if k1 - k0 < 2:
        raise MeasureError(f"{label}: no samples from {t_from * 1e6:.4g} to {t_to * 1e6:.4g} us")
    seg = y[k0:k1] > level if rising else y[k0:k1] < level
    if seg[0]:
        raise MeasureError(f"{label}: already {'above' if rising else 'below'} {level:.4g} "
                           f"at {t_from * 1e6:.4g} us")
    if not np.any(seg):
        raise MeasureError(f"{label}: does not {'rise above' if rising else 'fall below'} {level:.4g} "
                           f"from {t_from * 1e6:.4g} to {t_to * 1e6:.4g} us")
    k = k0 + int(np.argmax(seg))
    f = (level - y[k - 1]) / (y[k] - y[k - 1])
    return t[k - 1] + f * (t[k] - t[k - 1]), k


def at_time(t, y, when):
    """y at the time when (linear between samples)."""
    return float(np.interp(when, t, y))


def lockout_run(d, run):
    """From one lockout run (a table with time, v(out), v(vcc), v(rsp), i(vpin)):
    the VCC and V(RSP) where OUT falls on VCC's slow ramp, the soft start's delay from
    VCC's return through that VCC to OUT's rise, and (with the bias ramp) the IBIAS
    pin's current where OUT falls. Returns a dict; fails where OUT does not fall within
    the slow ramp, does not come back, or does not fall on the bias ramp."""
    ts = power_times(run)
    t, out, vcc = d["time"], d["v(out)"], d["v(vcc)"]
    level = out_level(t, out, ts["fall"])
    if at_time(t, out, ts["slow"]) < 0.9 * level:
        raise MeasureError(f"{run[0]}: OUT fell before VCC's slow ramp began (at {run[2]:g} V)")
    t_fall, _ = crossing(t, out, level / 2, ts["slow"], ts["low"], False, f"{run[0]}: OUT on VCC's ramp")
    v_fall = at_time(t, vcc, t_fall)
    got = {"level": level, "vcc": v_fall, "head": v_fall - at_time(t, d["v(rsp)"], t_fall)}
    t_vcc, _ = crossing(t, vcc, v_fall, ts["low"], ts["up"] + 1e-7, True, f"{run[0]}: VCC's return")
    t_rise, _ = crossing(t, out, level / 2, t_vcc, ts["bias"], True, f"{run[0]}: OUT after VCC's return")
    if abs(at_time(t, out, ts["bias"]) - level) > 0.01 * level:
        raise MeasureError(f"{run[0]}: OUT did not return to within 1 % of {level:.4g} V by "
                           f"{ts['bias'] * 1e6:.4g} us")
    got["delay"] = t_rise - t_vcc
    got["rsp"] = at_time(t, d["v(rsp)"], t_rise)
    if run[5]:
        t_b, _ = crossing(t, out, level / 2, ts["bias"], ts["bias_end"], False, f"{run[0]}: OUT on the bias ramp")
        got["ibias"] = at_time(t, d["i(vpin)"], t_b)
    return got


def worst_gap(model_runs, transistor_runs, key):
    """The largest |model - transistors| of one figure (key) over the lockout runs."""
    if not model_runs or len(model_runs) != len(transistor_runs):
        raise MeasureError(f"{len(model_runs)} runs of the model against {len(transistor_runs)} of the transistors")
    return max(abs(m[key] - x[key]) for m, x in zip(model_runs, transistor_runs))


def soft_start_fit(rsp_a, d_a, rsp_b, d_b, tau):
    """sr (V/s) and vlet (V) from the soft start's delays d_a, d_b (s) at V(RSP) rsp_a <
    rsp_b: d = (V(RSP) - vlet) / sr + tau. Fails unless the higher rail waits longer and
    MP0 is let in with SS between 0 V and V(RSP)."""
    if not (rsp_b > rsp_a and d_b > d_a):
        raise MeasureError(f"the soft start: {d_a * 1e6:.3g} us at {rsp_a:.3g} V and {d_b * 1e6:.3g} us at "
                           f"{rsp_b:.3g} V (the higher rail must wait longer)")
    sr = (rsp_b - rsp_a) / (d_b - d_a)
    vlet = rsp_a - sr * (d_a - tau)
    if not 0 < vlet < rsp_a:
        raise MeasureError(f"the soft start lets MP0 in {vlet:.3g} V below V(RSP): not between 0 V and "
                           f"{rsp_a:.3g} V")
    return sr, vlet


def at_gain25(gain_row, gain, rout, rpath, fp):
    """The model's gain, rpath and fp (R1's gain-25 tap: ROUT / R1, the whole of R1 in
    the path, the loop's pole) from the fit at the row's gain gain_row, where the model
    reads G = gain x T, R_P = rpath - r1 + r1 / T and a pole at fp / T (T the tap's
    ratio of GAINS, r1 = rout / gain): gain = G / T, rpath = R_P + r1 (1 - 1 / T),
    fp = T x the pole fitted."""
    if gain_row not in GAINS:
        raise MeasureError(f"the row's gain is {gain_row:g}: one of 25, 50 and 100 is needed")
    if not (gain > 0 and rout > 0 and rpath > 0 and fp > 0):
        raise MeasureError(f"gain {gain:g}, rout {rout:g} Ohm, rpath {rpath:g} Ohm and fp {fp:g} Hz must be "
                           "positive")
    tap = GAINS[gain_row]
    g25 = gain / tap
    return g25, rpath + rout / g25 * (1.0 - 1.0 / tap), fp * tap


def pin_currents(pts, k, r_ib):
    """The VCC pin's and the IBIAS pin's current at DC point k: the supply's current
    less what the IBIAS source and the fixture's r_ib across it take, and the IBIAS
    source's current with r_ib's."""
    i_pin = IBIAS + (pts["vcc"][k] - pts["vibias"][k]) / r_ib
    return pts["isup"][k] - i_pin, i_pin


def off_figures(pts, rbias, r_ib):
    """iq_off (the VCC pin's current shut down), rbias_off (the IBIAS input shut down,
    beside rbias) and iq_novdd (the VCC pin's current with VDD absent) from the DC
    points OFF and NOVDD. Fails unless each is positive and OUT is within 1 mV of 0 V
    at both."""
    for k, what in ((OFF, "shut down"), (NOVDD, "with VDD absent")):
        if not abs(pts["vout"][k]) < 1e-3:
            raise MeasureError(f"OUT is {pts['vout'][k]:.4g} V {what}: not held at 0 V")
    iq_off, i_pin = pin_currents(pts, OFF, r_ib)
    v = pts["vibias"][OFF]
    g = i_pin / v - 1.0 / rbias if v > 0 else -1.0
    iq_novdd, _ = pin_currents(pts, NOVDD, r_ib)
    if not (iq_off > 0 and g > 0 and iq_novdd > 0):
        raise MeasureError(f"shut down: VCC's current {iq_off:g} A, IBIAS at {v:g} V; VDD absent: VCC's "
                           f"current {iq_novdd:g} A (each must be positive)")
    return iq_off, 1.0 / g, iq_novdd


def worst(values, points):
    """The largest |value| over the DC points listed."""
    if not points:
        raise MeasureError("no point to take the worst of")
    return float(max(abs(values[k]) for k in points))


# ----------------------------------------------------------------------- decks

ROW = "* the row's parameters, after the deck's own (the last line wins)"
DUT = "xdut VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 agrix"
MODEL = "N1 VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 magrix"


def row_gain(params):
    """The decks' gain: the last 'gain=VALUE' of the '.param' lines params (the row's
    parameters, which follow the decks' own '.param gain=25'), 25 where none sets it.
    Fails on a value that is not a number or not one of GAINS."""
    gain = 25.0
    for ln in params:
        for word in re.findall(r"(?i)(?:^\.param|\s)gain\s*=\s*(\S+)", ln.strip()):
            try:
                gain = float(word)
            except ValueError:
                raise MeasureError(f"the row's gain {word!r} is not a number") from None
    if gain not in GAINS:
        raise MeasureError(f"the row's gain is {gain:g}: one of 25, 50 and 100 is needed")
    return gain


def deck_sources(kind="dc", run=POWER_RUNS[0]):
    """The fixture, its sources and the sense load, for one kind of deck: "dc" (the
    parameters iload, rl and vc: I_LOAD, the rail and VCC; vdon, enon and selon: VDD,
    EN and the row's select, 1 high, 0 low), "ac" (the same at the 30 mV point),
    "step" (the sense step at the run's rail), "power" (one lockout run of POWER_RUNS:
    parameters rl, VCC's PWL corners vhi, vlo, tl, tu and the IBIAS ramp's start tb;
    the IBIAS pin's current through Vpin). Every I_LOAD is its gain-25 value times
    25 / gain, gain the deck's parameter (25 here; the row's parameters, appended after
    the deck's own lines, set it)."""
    s = STEP
    ibias, pin = f"Ibias VCC IBIAS {IBIAS:g}", "IBIAS"
    modes = ["xmode VDD EN SEL25 SEL50 SEL100 modes"]
    if kind == "step":
        lo, hi = f"{{{s['lo']:g}*25/gain}}", f"{{{s['hi']:g}*25/gain}}"
        iload = (f"Iload LOAD 0 PWL(0 {lo} {s['t1']:g} {lo} {s['t1'] + s['edge']:g} {hi} "
                 f"{s['t2']:g} {hi} {s['t2'] + s['edge']:g} {lo} {s['stop']:g} {lo})")
        rail = [f"Vrail RAIL 0 {{vcm+{SHUNT}*{s['lo']:g}*25/gain}}", "Vsup VSUP 0 {vdd}"]
    elif kind in ("dc", "ac"):
        iload = "Iload LOAD 0 {iload*25/gain}"
        rail = [f".param iload={LOADS[MID] if kind == 'ac' else LOADS[0]} rl={{vcm}} vc={{vdd}}"]
        if kind == "dc":
            rail += ["* VCC and the rail rise over 1 us: a VCC step stalled the transistors' first",
                     "* time point at slow_cold, a rail step the model's at fast_hot, rail 1.6 V (F29)",
                     f"Vrail RAIL 0 PWL(0 0 1u {{rl+{SHUNT}*iload*25/gain}})",
                     "Vsup VSUP 0 PWL(0 0 1u {vc})"]
        else:
            # held values: bench/seeded.py holds a PWL at its first value (0 V) in both
            # passes, and raises Vsup's one value over 1 us in pass 1 itself
            rail += [f"Vrail RAIL 0 {{rl+{SHUNT}*iload*25/gain}}", "Vsup VSUP 0 {vc}"]
        if kind == "dc":
            modes = [
                "* the control logic's side as the fixture's subckt modes (VDD through 1 Ohm, EN",
                "* and the selects through 1 kOhm), with VDD, EN and the select of {gain} set",
                "* at each point: vdon, enon, selon (1 high, 0 low)",
                ".param vdon=1 enon=1 selon=1",
                "Vddl VDDS 0 {vddl*vdon}",
                "Rddl VDDS VDD 1",
                "Ven ENS 0 {vddl*vdon*enon}",
                "Ren ENS EN 1k",
                *[f"V{g} S{g}S 0 {{gain == {g} ? vddl*vdon*selon : 0}}\nR{g} S{g}S SEL{g} 1k"
                  for g in (25, 50, 100)]]
    elif kind == "power":
        t = power_times(run)
        iload = f"Iload LOAD 0 {{{POWER_LOAD:g}*25/gain}}"
        rail = [f".param rl={run[1]:g} vhi={run[2]:g} vlo={run[3]:g} "
                f"tl={t['low']:g} tu={t['up']:g} tb={t['bias'] if run[5] else 1.0:g}",
                f"Vrail RAIL 0 {{rl+{SHUNT}*{POWER_LOAD:g}*25/gain}}",
                f"Vsup VSUP 0 PWL(0 {{vdd}} {POWER_HOLD:g} {{vdd}} {POWER_HOLD + POWER_DROP:g} {{vhi}} "
                "{tl} {vlo} {tu} {vdd})",
                "Vpin IBF IBIAS 0"]
        ibias = (f"Ibias VCC IBF PWL(0 {IBIAS:g} {{tb}} {IBIAS:g} {{tb+{BIAS_STEP:g}}} {BIAS_FROM:g} "
                 f"{{tb+{BIAS_STEP + BIAS_RAMP:g}}} {BIAS_TO:g})")
        pin = "IBF"
    else:
        raise ValueError(f"no deck of kind {kind!r}")
    return "\n".join([
        f".include {FIXTURE}",
        ".param gain=25",
        *rail,
        iload,
        ibias,
        f"xfix RAIL LOAD VSUP VCC RSP RSN OUT {pin} fixture",
        *modes])


def dc_control(points=POINTS):
    """The DC points (POINTS, or the first of them), each powered up from zero and
    printed: the lines of the control block."""
    lines = [
        "set numdgt=10",
        "save v(xfix.rtop) v(load) v(rsp) v(rsn) v(out) i(l.xfix.ltp) i(vsup) v(vcc) v(ibias)"]
    for il, rail, vcc, mode in points:
        vdon, enon, selon = MODES[mode]
        lines += [
            f"alterparam iload = {il:g}",
            "alterparam rl = " + ("{vcm}" if rail is None else f"{rail:g}"),
            "alterparam vc = " + ("{vdd}" if vcc is None else f"{vcc:g}"),
            f"alterparam vdon = {vdon}",
            f"alterparam enon = {enon}",
            f"alterparam selon = {selon}",
            "reset",
            "optran 1 0 0 0 1u 0",
            "tran 10n 150u 0 0.5u uic",
            "let nl = length(time) - 1",
            "let vsense = v(xfix.rtop)[nl] - v(load)[nl]",
            "let vpins = v(rsp)[nl] - v(rsn)[nl]",
            "let vout = v(out)[nl]",
            "let irsp = i(l.xfix.ltp)[nl]",
            "let isup = -i(vsup)[nl]",
            "let vcc = v(vcc)[nl]",
            "let vibias = v(ibias)[nl]",
            "let vrsp = v(rsp)[nl]",
            "let tail = time ge 130e-6",
            "let drift = vecmax(tail*abs(v(out) - vout))",
            "print vsense vpins vout irsp isup vcc vibias vrsp drift"]
    return lines


DC_NOTE = [
    "* Each point a power-up from zero, 150 us with every node and state",
    "* at 0 V at its start ('uic') and the sources held, read at its end; 'optran 1 0 0",
    "* 0 1u 0' after each reset (which reloads [spice] init's optran) lets 'uic' skip",
    "* the operating point, whose transient start stalls on the modes' switches",
    "* (doc/failures.md F17). drift is how far OUT moved over the last 20 us",
    "* (bench/model.py fails the run above 10 uV). The points (at gain 25; times 25 /",
    "* gain at the others): 5, 10, 30, 45 and 50 mV; 70 mV; 30 mV with VCC at 2.4 V;",
    "* 100 mV at rail 1.6 V; 30 mV shut down (EN low), with no select (the break",
    "* between two taps) and with VDD absent (EN and the selects with it)."]


def ac_control():
    """OUT's admittance at 30 mV: the impedance v(out) / 1 A at AC_HZ, printed, and
    OUT at the operating point (out_op), which ac_point_check compares with the DC
    deck's at the same point."""
    return [
        "op",
        "let out_op = v(out)",
        "print out_op",
        f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
        "let zout_re = real(v(out))",
        "let zout_im = imag(v(out))",
        "print zout_re zout_im"]


def step_control(prefix):
    s = STEP
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(rsp) v(rsn)",
        f"tran {s['dt']:g} {s['stop']:g} 0 {s['dt']:g}",
        "let vpins = v(rsp) - v(rsn)",
        f"wrdata {prefix}step.dat v(out) vpins"]


STEP_NOTE = ["* The time step is capped at 5 ns, as in bench/settle.sp."]


def power_control(prefix, runs):
    """The lockout runs, each written to PREFIX + its table's name; a run after the
    first sets its parameters and resets."""
    lines = [
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(vcc) v(rsp) i(vpin)"]
    for k, run in enumerate(runs):
        t = power_times(run)
        if k:
            lines += [
                f"alterparam rl = {run[1]:g}",
                f"alterparam vhi = {run[2]:g}",
                f"alterparam vlo = {run[3]:g}",
                f"alterparam tl = {t['low']:g}",
                f"alterparam tu = {t['up']:g}",
                # a run without the bias ramp starts it after its end
                f"alterparam tb = {t['bias'] if run[5] else 1.0:g}",
                "reset"]
        lines += [
            f"tran 20n {t['stop']:g}",
            f"wrdata {prefix}{run[0]}.dat v(out) v(vcc) v(rsp) i(vpin)"]
    return lines


POWER_NOTE = [
    "* A time step of 20 ns at most: PGOOD's fall takes OUT to 0 V in about 0.1 us;",
    "* steps of 0.1 us lost the run there (doc/failures.md F13, F16)."]


def about(kind, run=POWER_RUNS[0]):
    s = STEP
    return {
        "dc": ("at 5, 10, 30, 45, 50 and 70 mV sense, 30 mV with VCC at 2.4 V, 100 mV at rail 1.6 V, "
               "30 mV shut down, with no select and with VDD absent (x 25 / gain)"),
        "ac": f"OUT's admittance at {AC_HZ:g} Hz, 30 mV sense (x 25 / gain)",
        "step": (f"sense {1e3 * SHUNT * s['lo']:g} -> {1e3 * SHUNT * s['hi']:g} mV (x 25 / gain) at "
                 f"{s['t1'] * 1e6:g} us and back at {s['t2'] * 1e6:g} us"),
        "power": (f"30 mV sense (x 25 / gain), VCC ramped down through the lockouts at rail {run[1]:g} V "
                  "and back" + (", then the IBIAS source ramped down" if run[5] else "")),
        "power_both": ("30 mV sense (x 25 / gain), VCC ramped down through the lockouts at rail 1.6 and "
                       "2.5 V and back, then the IBIAS source ramped down (rail 1.6 V)"),
    }[kind]


def transistor_circuit(kind, header, netlist, params, run=POWER_RUNS[0], extra=()):
    """A transistor deck's lines between its title and its control: Agrix's transistors
    in the fixture, then params, the row's '.param' lines."""
    note = {"dc": DC_NOTE, "ac": [], "step": STEP_NOTE, "power": POWER_NOTE}[kind]
    return [
        "* Written by bench/model.py; prints or writes what it reads.",
        *note,
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        *deck_sources(kind, run).splitlines(),
        DUT,
        *extra,
        ROW,
        *params]


def transistor_dc_deck(header, netlist, params, points=POINTS):
    """model_dc: Agrix's transistors at the DC points, each powered up from zero in the
    deck."""
    return "\n".join([f"model_dc: Agrix's transistors, {about('dc')}",
                      *transistor_circuit("dc", header, netlist, params),
                      ".control", *dc_control(points), ".endc", ".end", ""])


def ac_circuit(header, netlist, params):
    """model_ac's circuit (the lines before its control): Agrix's transistors in the
    fixture at 30 mV, Itest injecting 1 A, AC only, into OUT."""
    return transistor_circuit("ac", header, netlist, params, extra=["Itest 0 OUT dc 0 ac 1"])


CARD = ("gain", "tap50", "tap100", "vos", "fp", "rout", "cout", "ilim", "iq", "iq_off", "iq_novdd",
        "rbias", "rbias_off", "rpath", "vuvlo", "vhead", "ibias_on", "sr", "vlet")


def model_card(p):
    return ".model magrix agrix " + " ".join(f"{k}={p[k]:.10g}" for k in CARD)


def model_deck(kind, header, card, params):
    """model_va (DC), model_va_step or model_va_power (both lockout runs): the model,
    fitted here, on the sources of the transistors' decks of the same kind, params (the
    row's '.param' lines) after the deck's own."""
    # pre_osdi loads the compiled model before the circuit is read.
    load = [f"pre_osdi {OSDI}"]
    control, note = {"dc": (dc_control, DC_NOTE),
                     "step": (lambda: step_control("model_va_"), STEP_NOTE),
                     "power": (lambda: power_control("model_va_", POWER_RUNS), POWER_NOTE)}[kind]
    name = "model_va" if kind == "dc" else f"model_va_{kind}"
    return "\n".join([
        f"{name}: model/agrix.va, fitted here, {about('power_both' if kind == 'power' else kind)}",
        "* Written by bench/model.py: the fixture and sources of the transistors' deck.",
        *note,
        f".include {header}",
        deck_sources(kind),
        MODEL,
        card,
        ROW,
        *params,
        ".control",
        *load,
        *control(),
        ".endc",
        ".end", ""])


# --------------------------------------------------------------------- running

DRIFT_MAX = 10e-6                     # V: OUT must be still over a DC point's last 20 us


DC_NAMES = ("vsense", "vpins", "vout", "irsp", "isup", "vcc", "vibias", "vrsp", "drift")


def dc_points(text, count=len(POINTS)):
    """{name: array over the DC points (POINTS, or the first count of them)} from the
    lines that the decks print; fails when OUT was still moving at a point's end."""
    pts = parse_values(text, DC_NAMES, count)
    if np.max(pts["drift"]) > DRIFT_MAX:
        raise MeasureError(f"OUT still moved {1e6 * np.max(pts['drift']):.3g} uV over a DC point's last "
                           f"20 us (at most {1e6 * DRIFT_MAX:g} uV): not settled")
    return pts


def needs_env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: the bench runs under signoff (signoff sim ... model)")
    return value


def lockout_tables(folder, prefix):
    """The lockout runs' tables, PREFIX + name.dat, each read by lockout_run."""
    got = []
    for run in POWER_RUNS:
        d = read_table(os.path.join(folder, f"{prefix}{run[0]}.dat"),
                       ["time", "v(out)", "v(vcc)", "v(rsp)", "i(vpin)"], min_rows=100)
        got.append(lockout_run(d, run))
    return got


def main():
    folder = needs_env("SIGNOFF_DIR")
    header, netlist = needs_env("SIGNOFF_HEADER"), needs_env("SIGNOFF_NETLIST")
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI} is missing: make model")
    if os.path.getmtime(OSDI) < os.path.getmtime(VA):
        raise MeasureError(f"{OSDI} is older than {VA}: make model")
    with open(FIXTURE) as f:
        fixture = f.read()
    c_adc, r_ib = fixture_element(fixture, "Cadc"), fixture_element(fixture, "Rib")
    params = row_params(header)
    gain_row = row_gain(params)
    netlists = [netlist, TOP, FIXTURE]

    if gain_row != 25.0:
        # gains 50 and 100: the gain alone, from the linear range's points
        lin = POINTS[:len(LOADS)]
        tr = dc_points(run_ngspice(folder, "model_dc", transistor_dc_deck(header, netlist, params, lin)),
                       len(lin))
        gain, vos = line_fit(tr["vpins"], tr["vout"])
        emit("gain_vv", gain)
        emit("vos_mv", 1e3 * vos)
        return

    # 1. transistors, DC (each point powered up from zero) and OUT's admittance (from
    # Newton's operating point, seeded by a power-up from zero: bench/seeded.py)
    tr = dc_points(run_ngspice(folder, "model_dc", transistor_dc_deck(header, netlist, params)))
    text, _ = two_pass(folder, "model_ac", f"model_ac: Agrix's transistors, {about('ac')}",
                       ac_circuit(header, netlist, params), ac_control(), netlists)
    z = parse_values(text, ("zout_re", "zout_im"), 1)
    ac_point_check(parse_values(text, ("out_op",), 1)["out_op"][0], tr["vout"][MID])
    gain, vos = line_fit(tr["vpins"], tr["vout"])
    rout = (tr["vout"][HI] - tr["vout"][LO]) / (tr["irsp"][HI] - tr["irsp"][LO])
    if not (np.isfinite(rout) and rout > 0):
        raise MeasureError(f"ROUT from the sense current is {rout:g} Ohm")
    _, c_out = out_capacitance(complex(z["zout_re"][0], z["zout_im"][0]), AC_HZ)
    iq, i_pin = pin_currents(tr, MID, r_ib)
    rbias = tr["vibias"][MID] / i_pin
    if not (iq > 0 and rbias > 0):
        raise MeasureError(f"iq {iq:g} A and rbias {rbias:g} Ohm must be positive")
    cout = c_out - c_adc
    if not cout > 0:
        raise MeasureError(f"OUT's capacitance {c_out:g} F is not above the ADC's {c_adc:g} F")
    rpath = path_resistance(tr["vrsp"][PATH], tr["vout"][PATH], tr["irsp"][PATH],
                            gain * (tr["vpins"][PATH] + vos))
    iq_off, rbias_off, iq_novdd = off_figures(tr, rbias, r_ib)
    tau_out = rout * (cout + c_adc)

    # 2. transistors, the step (from Newton's operating point, seeded); the loop's pole
    two_pass(folder, "model_step", f"model_step: Agrix's transistors, {about('step')}",
             transistor_circuit("step", header, netlist, params), step_control("model_"), netlists)
    d = read_table(os.path.join(folder, "model_step.dat"), ["time", "v(out)", "vpins"], min_rows=100)
    settled_before(d["time"], d["v(out)"], STEP["t1"])
    t, vout = uniform(d["time"], d["v(out)"], STEP["dt"], STEP["t1"] - FIT_FROM, STEP["stop"])
    _, vpins = uniform(d["time"], d["vpins"], STEP["dt"], STEP["t1"] - FIT_FROM, STEP["stop"])
    fp, rms = fit_pole(t, vpins, vout, gain, vos, tau_out)

    # 3. transistors, the lockouts and the soft start: one deck a run, each from
    # Newton's operating point, seeded
    for run in POWER_RUNS:
        two_pass(folder, f"model_{run[0]}", f"model_{run[0]}: Agrix's transistors, {about('power', run)}",
                 transistor_circuit("power", header, netlist, params, run), power_control("model_", [run]),
                 netlists)
    lo16, lo25 = lockout_tables(folder, "model_")
    sr, vlet = soft_start_fit(lo16["rsp"], lo16["delay"], lo25["rsp"], lo25["delay"], tau_out)

    # 4. the model with these parameters, in the same fixture; its gain, rpath and fp
    # are the gain-25 tap's, from the fit at the row's tap
    g25, rpath25, fp25 = at_gain25(gain_row, gain, rout, rpath, fp)
    card = model_card(dict(gain=g25, tap50=GAINS[50.0], tap100=GAINS[100.0], vos=vos, fp=fp25, rout=rout,
                           cout=cout, ilim=ILIM, iq=iq, iq_off=iq_off, iq_novdd=iq_novdd, rbias=rbias,
                           rbias_off=rbias_off, rpath=rpath25, vuvlo=lo16["vcc"], vhead=lo25["head"],
                           ibias_on=lo16["ibias"], sr=sr, vlet=vlet))
    mo = dc_points(run_ngspice(folder, "model_va", model_deck("dc", header, card, params)))
    err = mo["vout"] - tr["vout"]
    run_ngspice(folder, "model_va_step", model_deck("step", header, card, params))
    m = read_table(os.path.join(folder, "model_va_step.dat"), ["time", "v(out)"], min_rows=100)
    _, vout_model = uniform(m["time"], m["v(out)"], STEP["dt"], STEP["t1"] - FIT_FROM, STEP["stop"])
    run_ngspice(folder, "model_va_power", model_deck("power", header, card, params))
    mo16, mo25 = lockout_tables(folder, "model_va_")

    emit("err_mv", 1e3 * abs(err[MID]))
    emit("err_max_mv", 1e3 * worst(err, range(len(LOADS))))
    emit("clip_err_mv", 1e3 * abs(err[CLIP]))
    emit("lockout_err_mv", 1e3 * abs(err[LOCK]))
    emit("off_err_mv", 1e3 * worst(err, (OFF, BREAK, NOVDD)))
    emit("iq_err_ua", 1e6 * worst(mo["isup"] - tr["isup"], (MID, OFF, NOVDD)))
    emit("clip_out_v", tr["vout"][CLIP])
    emit("lockout_out_v", tr["vout"][LOCK])
    emit("gain_vv", gain)
    emit("vos_mv", 1e3 * vos)
    emit("pole_hz", fp)
    emit("rout_kohm", 1e-3 * rout)
    emit("cout_pf", 1e12 * cout)
    emit("iq_ua", 1e6 * iq)
    emit("iq_off_ua", 1e6 * iq_off)
    emit("iq_novdd_ua", 1e6 * iq_novdd)
    emit("rbias_kohm", 1e-3 * rbias)
    emit("rbias_off_kohm", 1e-3 * rbias_off)
    emit("rpath_kohm", 1e-3 * rpath)
    emit("vuvlo_v", lo16["vcc"])
    emit("vhead_v", lo25["head"])
    emit("ibias_on_ua", 1e6 * lo16["ibias"])
    emit("soft16_us", 1e6 * lo16["delay"])
    emit("soft25_us", 1e6 * lo25["delay"])
    emit("sr_v_per_us", 1e-6 * sr)
    emit("vlet_v", vlet)
    emit("step_rms_mv", 1e3 * rms)
    emit("model_step_rms_mv", 1e3 * float(np.sqrt(np.mean((vout_model - vout) ** 2))))
    emit("model_lock_err_mv", 1e3 * worst_gap([mo16, mo25], [lo16, lo25], "vcc"))
    emit("model_bias_err_na", 1e9 * worst_gap([mo16], [lo16], "ibias"))
    emit("model_soft_err_us", 1e6 * worst_gap([mo16, mo25], [lo16, lo25], "delay"))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        sys.exit(f"model: {exc}")
