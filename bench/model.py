"""The model bench: model/agrix.va fitted to Agrix's transistors at one corner, and
checked against them.

A command bench (signoff/agrix.toml, bench "model"): signoff runs it once for each
corner and condition, from the project's root, with $SIGNOFF_HEADER (models,
temperature, vdd, vcm), $SIGNOFF_NETLIST (the cells, agrix_core extracted) and
$SIGNOFF_DIR (this run's folder, where every deck, table and log goes). Each run fits
its own parameters; nothing is kept between runs.

1. Transistors, DC (model_dc.sp): the fixture (bench/fixture.spice) around ip/agrix.spice
   as in bench/dc.sp, at 5, 10, 30, 45 and 50 mV sense, each point solved twice (dc.sp
   says why). From the 10 and 45 mV points, as dc.sp defines them:
     gain = (Vout45 - Vout10) / (Vsense45 - Vsense10),  vos = Vout10 / gain - Vsense10,
   with Vsense the pins' own V(RSP, RSN), which the model reads (dc.sp takes the
   shunt's: the Kelvin traces' 0.5 Ohm x I_S between them, 0.01 % of the gain, would
   count twice in the model), and rout = (Vout45 - Vout10) / (I_RSP45 - I_RSP10) (the
   current into RSP is I_S).
   At 30 mV: iq, the VCC pin's current (the supply's less what the IBIAS source and
   the fixture's resistor across it take), and rbias = V(IBIAS) / the IBIAS pin's
   current. Then an .ac run at 30 mV with 1 A (AC) into OUT: the admittance at OUT is
   1 / rout + j w C (MP0's drain feeds OUT as a current source), and C less the
   fixture's ADC load is cout.
2. Transistors, a step (model_step.sp): the sense steps 10 -> 40 mV and back (100 ns
   edges, as bench/settle.sp), OUT and V(RSP, RSN) written to model_step.dat. The
   model's response to the same sense waveform, gain (Vsense + vos) through the loop's pole fp and then
   OUT's own pole rout (cout + C_ADC), is fitted to OUT by least squares in fp alone.
3. The model (model_va.sp): build/model/agrix.osdi (make model) with these parameters
   in the same fixture: the same five DC points and the same step.

Prints:
    err_mv              |Vout(model) - Vout(transistors)| at 30 mV, in mV
    err_max_mv          the same, worst over the five points
    gain_vv             gain, V/V (10 to 45 mV)
    vos_mv              input offset, mV (from the same two points)
    pole_hz             the loop's pole fp, Hz
    rout_kohm           ROUT as seen from I_S, kOhm
    cout_pf             the IP's own capacitance at OUT, pF
    iq_ua               the VCC pin's current at 30 mV, uA
    rbias_kohm          the IBIAS input as a resistor, kOhm
    step_rms_mv         rms of the fit's residual over the step run, mV
    model_step_rms_mv   rms of Vout(model) - Vout(transistors) over the step run, mV
                        (the model simulated by ngspice, not the fit's own formula)

Fails (a message, non-zero exit) when ngspice fails, a figure is missing or garbled,
the model is not compiled or older than its source, or the fit does not converge.
"""

import os
import re
import subprocess
import sys

import numpy as np
from scipy import optimize, signal

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
from wrdata import MeasureError, emit, read_table  # noqa: E402

VA = os.path.join(ROOT, "model", "agrix.va")
OSDI = os.path.join(ROOT, "build", "model", "agrix.osdi")
FIXTURE = os.path.join(ROOT, "bench", "fixture.spice")
TOP = os.path.join(ROOT, "ip", "agrix.spice")

SHUNT = 0.01                          # Ohm, the fixture's shunt: I_LOAD 1 A is 10 mV
LOADS = (0.5, 1.0, 3.0, 4.5, 5.0)     # A: 5, 10, 30, 45, 50 mV sense
LO, MID, HI = 1, 2, 3                 # the 10, 30 and 45 mV points
IBIAS = 1e-6                          # A, the deck's IBIAS source (VCC to IBIAS)
AC_HZ = 1e6                           # OUT's admittance is read here
STEP = dict(lo=1.0, hi=4.0, t1=5e-6, t2=20e-6, edge=100e-9, stop=35e-6, dt=5e-9)
ILIM = 16e-6                          # A, the model's current limit (not fitted here:
                                      # bench/overdrive.sp measures the transistors')
FIT_FROM = 1e-6                       # the fit starts this long before the first edge
FP_RANGE = (1e3, 1e9)                 # Hz, where the fit looks for the pole
STEP_RMS_MAX = 0.05                   # the fit fails above 5 % of the step, rms
NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|Unable to open|^Undefined parameter|interrupted due to error", re.M)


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


# ----------------------------------------------------------------------- decks

def deck_sources(step=False):
    """The fixture, its sources and the sense load: DC (parameter iload) or the step."""
    s = STEP
    if step:
        iload = (f"Iload LOAD 0 PWL(0 {s['lo']} {s['t1']:g} {s['lo']} {s['t1'] + s['edge']:g} {s['hi']} "
                 f"{s['t2']:g} {s['hi']} {s['t2'] + s['edge']:g} {s['lo']} {s['stop']:g} {s['lo']})")
        rail = f"Vrail RAIL 0 {{vcm+{SHUNT}*{s['lo']}}}"
    else:
        iload, rail = "Iload LOAD 0 {iload}", f"Vrail RAIL 0 {{vcm+{SHUNT}*iload}}\n.param iload={LOADS[0]}"
    return "\n".join([
        f".include {FIXTURE}",
        rail,
        iload,
        "Vsup VSUP 0 {vdd}",
        f"Ibias VCC IBIAS {IBIAS:g}",
        "xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture"])


def dc_control(ac=False, first=()):
    """The five DC points, each settled and printed; then the .ac run at 30 mV.
    first: control lines that come before."""
    lines = [
        "* Each point as bench/dc.sp: an operating point continued by a 100 us transient",
        "* with the sources held, read at its end; drift is how far OUT moved over the",
        "* last 20 us (bench/model.py fails the run above 10 uV).",
        ".control",
        *first,
        "set numdgt=10",
        "save v(xfix.rtop) v(load) v(rsp) v(rsn) v(out) i(l.xfix.ltp) i(vsup) v(vcc) v(ibias)",
        f"foreach il {' '.join(f'{x:g}' for x in LOADS)}",
        "  alterparam iload = $il",
        "  reset",
        "  tran 0.5u 100u",
        "  let nl = length(time) - 1",
        "  let vsense = v(xfix.rtop)[nl] - v(load)[nl]",
        "  let vpins = v(rsp)[nl] - v(rsn)[nl]",
        "  let vout = v(out)[nl]",
        "  let irsp = i(l.xfix.ltp)[nl]",
        "  let isup = -i(vsup)[nl]",
        "  let vcc = v(vcc)[nl]",
        "  let vibias = v(ibias)[nl]",
        "  let tail = time ge 80e-6",
        "  let drift = vecmax(tail*abs(v(out) - vout))",
        "  print vsense vpins vout irsp isup vcc vibias drift",
        "end"]
    if ac:
        lines += [
            f"alterparam iload = {LOADS[MID]:g}",
            "reset",
            "op",
            "op",
            'echo "ac run begins"',
            f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
            'echo "ac run ends"',
            "let zout_re = real(v(out))",
            "let zout_im = imag(v(out))",
            "print zout_re zout_im"]
    return lines + [".endc"]


def transistor_dc_deck(header, netlist):
    return "\n".join([
        "model_dc: Agrix's transistors at 5, 10, 30, 45 and 50 mV sense, and OUT's admittance",
        "* Written by bench/model.py. As bench/dc.sp; Itest injects 1 A (AC only) into OUT.",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        deck_sources(),
        "xdut VCC 0 RSP RSN OUT IBIAS agrix",
        "Itest 0 OUT dc 0 ac 1",
        *dc_control(ac=True),
        ".end", ""])


def step_control(table, first=()):
    s = STEP
    return [
        "* The time step is capped at 5 ns, as in bench/settle.sp.",
        ".control",
        *first,
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(rsp) v(rsn)",
        f"tran {s['dt']:g} {s['stop']:g} 0 {s['dt']:g}",
        "let vpins = v(rsp) - v(rsn)",
        f"wrdata {table} v(out) vpins",
        ".endc"]


def transistor_step_deck(header, netlist):
    s = STEP
    return "\n".join([
        f"model_step: Agrix's transistors, sense {1e3 * SHUNT * s['lo']:g} -> {1e3 * SHUNT * s['hi']:g} mV "
        f"at {s['t1'] * 1e6:g} us and back at {s['t2'] * 1e6:g} us",
        "* Written by bench/model.py. As bench/settle.sp, shorter; writes model_step.dat.",
        f".include {header}",
        f".include {netlist}",
        f".include {TOP}",
        deck_sources(step=True),
        "xdut VCC 0 RSP RSN OUT IBIAS agrix",
        *step_control("model_step.dat"),
        ".end", ""])


def model_card(p):
    return (".model magrix agrix " + " ".join(f"{k}={p[k]:.10g}" for k in
            ("gain", "vos", "fp", "rout", "cout", "ilim", "iq", "rbias")))


def model_deck(header, card, step):
    what = "the step of model_step.sp" if step else "the five DC points of model_dc.sp"
    lines = [
        f"model_va{'_step' if step else ''}: model/agrix.va, fitted here, on {what}",
        "* Written by bench/model.py: the fixture and sources of the transistors' deck.",
        f".include {header}",
        deck_sources(step=step),
        "N1 VCC 0 RSP RSN OUT IBIAS magrix",
        card]
    # pre_osdi loads the compiled model before the circuit is read.
    load = [f"pre_osdi {OSDI}"]
    control = step_control("model_va_step.dat", load) if step else dc_control(first=load)
    return "\n".join(lines + control + [".end", ""])


# --------------------------------------------------------------------- running

def run_ngspice(folder, name, text, timeout=None):
    """Write the deck name.sp in folder, run it (log in name.log) and return its output.
    timeout: seconds, or None to wait (a command bench runs under signoff's own limit)."""
    deck, log = os.path.join(folder, name + ".sp"), os.path.join(folder, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    err = os.path.join(folder, name + ".err")
    # stdout and stderr apart: ngspice's notes (stderr) would otherwise split printed lines
    with open(log, "w") as f, open(err, "w") as g:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=g, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise MeasureError(f"ngspice did not run {name}.sp: {exc}") from None
    with open(log) as f:
        out = f.read()
    with open(err) as g:
        notes = g.read()
    bad = [m.group(0).strip() for m in NGSPICE_ERROR.finditer(out + "\n" + notes)]
    if done.returncode != 0 or bad:
        why = bad[0] if bad else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp: {why}; see {log}")
    return out


DRIFT_MAX = 10e-6                     # V: OUT must be still over a DC point's last 20 us


def dc_points(text):
    """{name: array over the five points} from the lines that the decks print; fails
    when OUT was still moving at a point's end."""
    pts = parse_values(text, ("vsense", "vpins", "vout", "irsp", "isup", "vcc", "vibias", "drift"), len(LOADS))
    if np.max(pts["drift"]) > DRIFT_MAX:
        raise MeasureError(f"OUT still moved {1e6 * np.max(pts['drift']):.3g} uV over a DC point's last "
                           f"20 us (at most {1e6 * DRIFT_MAX:g} uV): not settled")
    return pts


def needs_env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: the bench runs under signoff (signoff sim ... model)")
    return value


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

    # 1. transistors, DC and OUT's admittance
    text = run_ngspice(folder, "model_dc", transistor_dc_deck(header, netlist))
    if "Transient op" in text.split("ac run begins")[-1].split("ac run ends")[0]:
        raise MeasureError("the .ac run's operating point fell back on a transient")
    tr = dc_points(text)
    z = parse_values(text, ("zout_re", "zout_im"), 1)
    gain, vos = line_fit(tr["vpins"], tr["vout"])
    rout = (tr["vout"][HI] - tr["vout"][LO]) / (tr["irsp"][HI] - tr["irsp"][LO])
    if not (np.isfinite(rout) and rout > 0):
        raise MeasureError(f"ROUT from the sense current is {rout:g} Ohm")
    _, c_out = out_capacitance(complex(z["zout_re"][0], z["zout_im"][0]), AC_HZ)
    i_pin = IBIAS + (tr["vcc"][MID] - tr["vibias"][MID]) / r_ib
    iq = tr["isup"][MID] - i_pin
    rbias = tr["vibias"][MID] / i_pin
    if not (iq > 0 and rbias > 0):
        raise MeasureError(f"iq {iq:g} A and rbias {rbias:g} Ohm must be positive")
    cout = c_out - c_adc
    if not cout > 0:
        raise MeasureError(f"OUT's capacitance {c_out:g} F is not above the ADC's {c_adc:g} F")

    # 2. transistors, the step; the loop's pole fitted
    run_ngspice(folder, "model_step", transistor_step_deck(header, netlist))
    d = read_table(os.path.join(folder, "model_step.dat"), ["time", "v(out)", "vpins"], min_rows=100)
    settled_before(d["time"], d["v(out)"], STEP["t1"])
    t, vout = uniform(d["time"], d["v(out)"], STEP["dt"], STEP["t1"] - FIT_FROM, STEP["stop"])
    _, vpins = uniform(d["time"], d["vpins"], STEP["dt"], STEP["t1"] - FIT_FROM, STEP["stop"])
    fp, rms = fit_pole(t, vpins, vout, gain, vos, rout * (cout + c_adc))

    # 3. the model with these parameters, in the same fixture
    card = model_card(dict(gain=gain, vos=vos, fp=fp, rout=rout, cout=cout, ilim=ILIM, iq=iq, rbias=rbias))
    mo = dc_points(run_ngspice(folder, "model_va", model_deck(header, card, step=False)))
    err = np.abs(mo["vout"] - tr["vout"])
    run_ngspice(folder, "model_va_step", model_deck(header, card, step=True))
    m = read_table(os.path.join(folder, "model_va_step.dat"), ["time", "v(out)"], min_rows=100)
    _, vout_model = uniform(m["time"], m["v(out)"], STEP["dt"], STEP["t1"] - FIT_FROM, STEP["stop"])

    emit("err_mv", 1e3 * err[MID])
    emit("err_max_mv", 1e3 * err.max())
    emit("gain_vv", gain)
    emit("vos_mv", 1e3 * vos)
    emit("pole_hz", fp)
    emit("rout_kohm", 1e-3 * rout)
    emit("cout_pf", 1e12 * cout)
    emit("iq_ua", 1e6 * iq)
    emit("rbias_kohm", 1e-3 * rbias)
    emit("step_rms_mv", 1e3 * rms)
    emit("model_step_rms_mv", 1e3 * float(np.sqrt(np.mean((vout_model - vout) ** 2))))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        sys.exit(f"model: {exc}")
