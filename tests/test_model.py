"""Tests of bench/model.py: the fits of the model bench on signals with known answers,
and its refusal of missing or garbled ngspice output."""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from wrdata import MeasureError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "model.py")
# bench/model.py by its path: the folder model/ (the Verilog-A model, model/budget.py)
# is on the tests' import path too.
_spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)

DT = 5e-9
T1, T2, EDGE, STOP = 5e-6, 20e-6, 100e-9, 35e-6


def ramp_response(t, tau1, tau2):
    """Response of 1 / ((1 + s tau1)(1 + s tau2)) to a unit ramp starting at t = 0."""
    x = np.clip(t, 0.0, None)
    if np.isclose(tau1, tau2):
        tau2 = tau1 * (1 + 1e-9)
    return x - (tau1 + tau2) + (tau1 ** 2 * np.exp(-x / tau1) - tau2 ** 2 * np.exp(-x / tau2)) / (tau1 - tau2)


def edge_response(t, t0, tau1, tau2):
    """Two poles' response to a unit step with a linear EDGE starting at t0 (written
    out, not simulated, so that the fit is checked against an answer of its own)."""
    return (ramp_response(t - t0, tau1, tau2) - ramp_response(t - t0 - EDGE, tau1, tau2)) / EDGE * (t >= t0)


def bench_step(fp, tau_out, gain=25.0, vos=0.0, lo=0.010, hi=0.040):
    """The bench's sense waveform (lo -> hi at T1, back at T2) and OUT through the
    loop's pole fp and OUT's pole tau_out, on the bench's uniform grid."""
    t = (T1 - 1e-6) + DT * np.arange(int(round((STOP - T1 + 1e-6) / DT)) + 1)
    up = np.clip((t - T1) / EDGE, 0, 1) - np.clip((t - T2) / EDGE, 0, 1)
    vsense = lo + (hi - lo) * up
    tau_p = 1 / (2 * np.pi * fp)
    vout = gain * (lo + vos) + gain * (hi - lo) * (edge_response(t, T1, tau_p, tau_out)
                                                   - edge_response(t, T2, tau_p, tau_out))
    return t, vsense, vout


# ------------------------------------------------------------------ the step fit

@pytest.mark.parametrize("fp,tau_out", [(830e3, 286e-9), (250e3, 286e-9), (3e6, 120e-9)])
def test_step_fit_recovers_the_pole(fp, tau_out):
    t, vs, vo = bench_step(fp, tau_out)
    found, rms = model.fit_pole(t, vs, vo, 25.0, 0.0, tau_out)
    assert found == pytest.approx(fp, rel=1e-3)
    assert rms < 1e-5


def test_step_fit_with_noise_and_offset():
    # seeded noise of 1 mV rms on a 750 mV step, an offset of 0.2 mV and gain 24
    t, vs, vo = bench_step(600e3, 286e-9, gain=24.0, vos=0.2e-3)
    vo = vo + np.random.default_rng(7).normal(0, 1e-3, vo.size)
    found, rms = model.fit_pole(t, vs, vo, 24.0, 0.2e-3, 286e-9)
    assert found == pytest.approx(600e3, rel=0.02)
    assert rms == pytest.approx(1e-3, rel=0.05)


def test_step_response_is_the_two_poles():
    # step_response against the written-out answer: fp in Hz (not rad/s), settled start
    t, vs, vo = bench_step(830e3, 286e-9, gain=25.0, vos=-0.1e-3)
    y = model.step_response(t, vs, 25.0, -0.1e-3, 830e3, 286e-9)
    assert np.max(np.abs(y - vo)) < 1e-6
    assert y[0] == pytest.approx(25.0 * (0.010 - 0.1e-3), abs=1e-9)


def test_step_fit_of_one_pole_leaves_a_residual():
    # OUT with the pole fitted but OUT's own pole four times slower than the fit takes:
    # the fit still converges, with a residual that it reports
    t, vs, vo = bench_step(830e3, 4 * 286e-9)
    found, rms = model.fit_pole(t, vs, vo, 25.0, 0.0, 286e-9, rms_max=1.0)
    assert found < 830e3
    assert rms > 1e-3


def test_step_fit_fails_when_out_is_no_step_response():
    # OUT steps the other way: no pole explains it
    t, vs, vo = bench_step(830e3, 286e-9)
    with pytest.raises(MeasureError, match="do not describe|end of"):
        model.fit_pole(t, vs, 2 * vo[0] - vo, 25.0, 0.0, 286e-9)


def test_step_fit_fails_at_the_end_of_its_range():
    t, vs, vo = bench_step(830e3, 286e-9)
    with pytest.raises(MeasureError, match="end of"):
        model.fit_pole(t, vs, vo, 25.0, 0.0, 286e-9, fp_range=(1e7, 1e9))


def test_step_fit_fails_on_a_flat_output():
    t, vs, vo = bench_step(830e3, 286e-9)
    with pytest.raises(MeasureError, match="does not move"):
        model.fit_pole(t, vs, np.full_like(vo, 0.25), 25.0, 0.0, 286e-9)


def test_step_fit_fails_on_nan():
    t, vs, vo = bench_step(830e3, 286e-9)
    vo[100] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        model.fit_pole(t, vs, vo, 25.0, 0.0, 286e-9)


def test_unsettled_start_fails():
    t, _, vo = bench_step(830e3, 286e-9)
    model.settled_before(t, vo, T1)
    with pytest.raises(MeasureError, match="before the first edge"):
        model.settled_before(t, vo + 0.01 * (t - t[0]) / 1e-6, T1)


# ------------------------------------------------------------------- the DC line

@pytest.mark.parametrize("gain,vos", [(25.0, 0.1e-3), (25.0, -0.2e-3), (12.5, 0.1e-3), (24.0, 0.0)])
def test_line_fit_gives_gain_and_offset_back(gain, vos):
    vs = np.array([0.005, 0.010, 0.030, 0.045, 0.050])
    vo = gain * (vs + vos)
    vo[0] += 3e-3                       # the points other than 10 and 45 mV are not used
    g, v = model.line_fit(vs, vo)
    assert g == pytest.approx(gain, rel=1e-9)
    assert v == pytest.approx(vos, abs=1e-12)


def test_line_fit_uses_10_and_45_mv():
    vs = np.array([0.005, 0.010, 0.030, 0.045, 0.050])
    vo = np.array([0.13, 0.25, 0.75, 1.13, 1.26])
    g, v = model.line_fit(vs, vo)
    assert g == pytest.approx((1.13 - 0.25) / 0.035)
    assert v == pytest.approx(0.25 / g - 0.010)


def test_line_fit_fails_on_a_falling_output():
    vs = np.array([0.005, 0.010, 0.030, 0.045, 0.050])
    with pytest.raises(MeasureError, match="does not follow"):
        model.line_fit(vs, 1.3 - 25 * vs)


def test_line_fit_fails_on_equal_sense_points():
    with pytest.raises(MeasureError, match="not distinct"):
        model.line_fit(np.full(5, 0.03), np.full(5, 0.75))


@pytest.mark.parametrize("r,c", [(125e3, 2.29e-12), (112e3, 2.5e-12)])
def test_out_capacitance(r, c):
    w = 2 * np.pi * model.AC_HZ
    z = 1 / (1 / r + 1j * w * c)
    rr, cc = model.out_capacitance(z, model.AC_HZ)
    assert rr == pytest.approx(r, rel=1e-9)
    assert cc == pytest.approx(c, rel=1e-9)


def test_out_capacitance_fails_on_an_inductive_output():
    with pytest.raises(MeasureError, match="no resistor with a capacitor"):
        model.out_capacitance(complex(1e5, 5e4), model.AC_HZ)


# ------------------------------------------------------------ reading ngspice

def dc_log(values):
    """ngspice's print lines for the DC points (numdgt 10), between its own chatter."""
    lines = ["Circuit: model_dc", ""]
    for k in range(len(model.POINTS)):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
        lines += [f"{name} = {values[name][k]:.10e}" for name in values]
    return "\n".join(lines) + "\n"


def dc_values():
    """The eleven DC points: 5 to 50 mV, 70 mV clipped at 1.4287 V, 30 mV locked out at
    VCC 2.4 V, 100 mV at rail 1.6 V clipped; 30 mV shut down, at the break and with VDD
    absent (OUT at 0 V; VCC 1.55, 25.6 and 278 uA beside the bias source's 1 uA)."""
    vs = np.array([0.005, 0.010, 0.030, 0.045, 0.050, 0.070, 0.030, 0.100, 0.030, 0.030, 0.030])
    vout = 25 * vs
    vout[5:] = [1.4287, 1e-8, 1.4287, 2e-8, 1e-9, 2e-8]
    return {"vsense": vs, "vpins": vs - 0.5 * vs / 5e3, "vout": vout, "irsp": vout / 125e3,
            "isup": np.array([27.9e-6] * 8 + [2.55e-6, 26.6e-6, 279e-6]),
            "vcc": np.array([3.29998] * 6 + [2.39998] + [3.29998] * 4),
            "vibias": np.array([0.8867] * 8 + [0.0034, 0.8867, 0.0034]),
            "vrsp": np.array([1.8] * 7 + [1.6] + [1.8] * 3),
            "drift": np.array([0.0, 1e-9, 2e-6, 0.0, 3e-7, 0.0, 0.0, 1e-9, 0.0, 0.0, 1e-12])}


def test_dc_points_are_read():
    values = dc_values()
    got = model.dc_points(dc_log(values))
    for name in values:
        assert got[name] == pytest.approx(values[name], rel=1e-9)


def test_a_point_not_settled_fails():
    values = dc_values()
    values["drift"][3] = 25e-6
    with pytest.raises(MeasureError, match="25 uV .* not settled"):
        model.dc_points(dc_log(values))


def test_a_missing_point_fails():
    text = dc_log(dc_values()).replace("vout = 7.5", "xout = 7.5")
    with pytest.raises(MeasureError, match="10 lines 'vout = ...' found, 11 expected"):
        model.dc_points(text)


def test_a_missing_name_fails():
    values = dc_values()
    del values["irsp"]
    with pytest.raises(MeasureError, match="irsp"):
        model.dc_points(dc_log(values))


def test_a_garbled_log_fails():
    with open(os.path.join(CASES, "model_dc_garbled.log")) as f:
        text = f.read()
    with pytest.raises(MeasureError, match="'vout = ...' is not a number"):
        model.dc_points(text)


def test_spice_values_of_the_fixture():
    assert model.spice_number("2p") == pytest.approx(2e-12)
    assert model.spice_number("100Meg") == pytest.approx(1e8)
    assert model.spice_number("10m") == pytest.approx(0.01)
    with open(model.FIXTURE) as f:
        text = f.read()
    assert model.fixture_element(text, "Cadc") == pytest.approx(2e-12)
    assert model.fixture_element(text, "Rib") == pytest.approx(1e8)
    with pytest.raises(MeasureError, match="0 elements named Cload"):
        model.fixture_element(text, "Cload")


def test_ngspice_error_fails(tmp_path):
    deck = "broken\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet x = v(nosuch)\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice failed on broken.sp"):
        model.run_ngspice(str(tmp_path), "broken", deck)
    assert (tmp_path / "broken.log").is_file()


def test_script_fails_outside_signoff(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_DIR is not set" in r.stderr
    assert r.stdout == ""


def test_script_fails_when_ngspice_fails(tmp_path):
    # a header whose models do not exist (a made-up kit) and no cells: ngspice can't read
    # the deck, and no figure is printed
    osdi_ok = os.path.isfile(model.OSDI) and os.path.getmtime(model.OSDI) >= os.path.getmtime(model.VA)
    header = tmp_path / "header.spice"
    header.write_text(".lib /nokit/models/corners.lib mos_tt\n.temp 27\n.param vdd=3.3\n.param gain=50\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    r = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert ("ngspice failed on model_dc.sp" if osdi_ok else "make model") in r.stderr
    assert r.stdout == ""


def test_script_fails_without_its_header(tmp_path):
    osdi_ok = os.path.isfile(model.OSDI) and os.path.getmtime(model.OSDI) >= os.path.getmtime(model.VA)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    r = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert ("no such file (signoff's header)" if osdi_ok else "make model") in r.stderr
    assert r.stdout == ""


# ------------------------------------------------------- the compiled model itself

def compiled():
    assert os.path.isfile(model.OSDI), "build/model/agrix.osdi is missing: make model"
    assert os.path.getmtime(model.OSDI) >= os.path.getmtime(model.VA), "the model is older than its source: make model"


CARD = (".model magrix agrix gain=25 vos=0 rout=125k ilim=16u iq=20u rbias=800k rpath=15k "
        "vuvlo=2.5 vhead=0.3 ibias_on=0.45u sr=50k vlet=1.0 iq_off=1.5u iq_novdd=280u rbias_off=3.3k")
# The logic's side at gain 25: VDD 1.2 V, EN and SEL25 on it, SEL50 and SEL100 low.
LOGIC = ["Vdd VDD 0 1.2", "Ven EN 0 1.2", "V25 SEL25 0 1.2", "V50 SEL50 0 0", "V100 SEL100 0 0"]
INST = "N1 VCC 0 VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100 magrix"


def test_model_limits(tmp_path):
    """model/agrix.va in ngspice (build/model/agrix.osdi, make model): the sense current
    at 30 mV, none below zero, the current limit at 500 mV with the rail high, OUT
    clipped by the path (rpath) with the rail low."""
    compiled()
    deck = "\n".join([
        "limits of the model",
        "Vcc VCC 0 3.3",
        "Vrsp RSP 0 2.5",
        "Vs RSP RSN 0.03",
        "Ib 0 IBIAS 1u",
        *LOGIC,
        INST,
        CARD,
        ".control",
        f"pre_osdi {model.OSDI}",
        "set numdgt=10",
        "foreach vs 0.03 -0.05 0.5",
        "  alter vs $vs",
        "  op",
        "  let ivcc = -i(vcc)",
        "  print v(out) ivcc v(ibias)",
        "end",
        "alter vrsp 1.6",
        "foreach vs 0.07 0.5",
        "  alter vs $vs",
        "  op",
        "  print v(out)",
        "end",
        "altermod magrix rout=10meg",
        "altermod magrix gain=2000",
        "alter vs 0.03",
        "op",
        "print v(out)",
        ".endc",
        ".end", ""])
    text = model.run_ngspice(str(tmp_path), "limits", deck)
    vout = model.parse_values(text, ("v(out)",), 6)["v(out)"]
    rest = model.parse_values(text, ("ivcc", "v(ibias)"), 3)
    assert vout[0] == pytest.approx(0.75, abs=50e-6)       # 25 x 30 mV
    assert 0 <= vout[1] < 1e-3                              # reversed: no sense current
    assert vout[2] == pytest.approx(16e-6 * 125e3, rel=2e-3)  # the limit, 2 V (headroom 0.5 V)
    clip = 1.6 * 125e3 / (125e3 + 15e3)                     # 1.4286 V: RSP through rpath into rout
    assert vout[3] == pytest.approx(clip, abs=1e-4)         # 70 mV asks 1.75 V
    assert vout[4] == pytest.approx(clip, abs=1e-4)         # 500 mV: the path, below the limit
    assert vout[5] == pytest.approx(1.6 * 10e6 / (10e6 + 15e3), abs=1e-3)  # OUT below RSP
    assert rest["ivcc"] == pytest.approx(np.full(3, 20e-6), rel=1e-6)
    assert rest["v(ibias)"] == pytest.approx(np.full(3, 0.8), rel=1e-6)


def test_model_lockouts(tmp_path):
    """OUT at 30 mV on each side of each lockout (card: vuvlo 2.5 V, vhead 0.3 V,
    ibias_on 0.45 uA), 50 mV or 0.15 uA away from it."""
    compiled()
    cases = [  # VCC, rail, IBIAS source, OUT expected
        (2.45, 1.6, 1e-6, 0.0), (2.55, 1.6, 1e-6, 0.75),        # absolute
        (2.75, 2.5, 1e-6, 0.0), (2.85, 2.5, 1e-6, 0.75),        # headroom
        (3.3, 1.6, 0.3e-6, 0.0), (3.3, 1.6, 0.6e-6, 0.75),      # bias
        (2.4, 2.5, 1e-6, 0.0), (1.5, 1.6, 1e-6, 0.0)]           # VCC below the rail, VCC 1.5 V
    lines = ["lockouts of the model", "Vcc VCC 0 3.3", "Vrsp RSP 0 1.6", "Vs RSP RSN 0.03",
             "Ib 0 IBIAS 1u", *LOGIC, INST, CARD,
             ".control", f"pre_osdi {model.OSDI}", "set numdgt=10"]
    for vcc, rail, ib, _ in cases:
        lines += [f"alter vcc {vcc:g}", f"alter vrsp {rail:g}", f"alter ib {ib:g}", "op", "print v(out)"]
    text = model.run_ngspice(str(tmp_path), "lockouts", "\n".join(lines + [".endc", ".end", ""]))
    vout = model.parse_values(text, ("v(out)",), len(cases))["v(out)"]
    for (vcc, rail, ib, want), got in zip(cases, vout):
        assert got == pytest.approx(want, abs=1e-4), f"VCC {vcc} V, rail {rail} V, IBIAS {ib} A"


def soft_start_run(tmp_path, name, title, sources, logic, sr):
    """OUT of the model (cout 0) at 30 mV, rail 1.6 V, over 45 us with the sources
    given (VCC's and, in logic, VDD, EN and the selects) and the soft start's rate sr:
    (t, out)."""
    compiled()
    deck = "\n".join([
        title,
        *sources,
        "Vrsp RSP 0 1.6",
        "Vs RSP RSN 0.03",
        "Ib 0 IBIAS 1u",
        *logic,
        INST,
        CARD.replace("sr=50k", f"sr={sr:g}") + " cout=0",
        ".control",
        f"pre_osdi {model.OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 10n 45u 0 10n",
        f"wrdata {name}.dat v(out)",
        ".endc",
        ".end", ""])
    model.run_ngspice(str(tmp_path), name, deck)
    d = read_table(os.path.join(str(tmp_path), name + ".dat"), ["time", "v(out)"], min_rows=100)
    return d["time"], d["v(out)"]


def rises_after_and_falls_at_once(t, out, sr):
    """OUT is 0 before 5 us, reaches half its level (0.375 V) 0.6 V / sr after 5 us
    and falls through it within 0.2 us of 40 us."""
    assert np.max(np.abs(out[t < 5e-6])) < 1e-6
    t_rise, _ = model.crossing(t, out, 0.375, 5e-6, 39e-6, True, "OUT")
    assert t_rise - 5e-6 == pytest.approx(0.6 / sr, abs=0.2e-6)  # 12 us, or 6 us at twice sr
    t_fall, _ = model.crossing(t, out, 0.375, 39.9e-6, 45e-6, False, "OUT")
    assert t_fall - 40e-6 < 0.2e-6


@pytest.mark.parametrize("sr", [50e3, 100e3])
def test_model_soft_start(tmp_path, sr):
    """VCC from 2.0 to 3.3 V at 5 us, rail 1.6 V: MP0 is let in once SS, climbing at sr
    from 0 V, reaches 1.6 - 1.0 V: OUT at half its level (cout 0) 0.6 V / sr later;
    VCC back to 2.0 V at 40 us: OUT falls at once."""
    t, out = soft_start_run(tmp_path, "soft", "soft start of the model",
                            ["Vcc VCC 0 PWL(0 2.0 5u 2.0 5.001u 3.3 40u 3.3 40.001u 2.0)"], LOGIC, sr)
    rises_after_and_falls_at_once(t, out, sr)
    assert out[np.searchsorted(t, 39.9e-6)] == pytest.approx(0.75, abs=1e-4)


# --------------------------------------------------- outside the linear range: fits

def test_path_resistance_known_answer():
    # rail 1.6 V, OUT clipped at 1.4287 V by 11.436 uA: 14.98 kOhm (R1 5k + Rd 10k)
    assert model.path_resistance(1.6, 1.4287, 11.436e-6, 2.5) == pytest.approx(0.1713 / 11.436e-6, rel=1e-9)
    # half the current: twice the resistance
    assert model.path_resistance(1.6, 1.4287, 5.718e-6, 2.5) == pytest.approx(2 * 14979.0, rel=1e-3)


def test_path_resistance_fails_unclipped():
    # OUT where the line puts it: no headroom limit to read
    with pytest.raises(MeasureError, match="not clipped"):
        model.path_resistance(2.5, 1.75, 14e-6, 1.751)


@pytest.mark.parametrize("vrsp,vout,irsp", [(1.4, 1.6, 11e-6), (1.6, 1.4287, -11e-6), (1.6, 1.4287, 0.0)])
def test_path_resistance_fails_on_a_garbled_point(vrsp, vout, irsp):
    # OUT above RSP, the current reversed or missing
    with pytest.raises(MeasureError, match="the clipped point"):
        model.path_resistance(vrsp, vout, irsp, 2.5)


def test_power_times():
    t = model.power_times(model.POWER_RUNS[0])
    assert t["slow"] == pytest.approx(7e-6)
    assert t["low"] == pytest.approx(7e-6 + 0.8 / 10e3)       # 2.8 to 2.0 V at 10 mV/us
    assert t["up"] == pytest.approx(t["low"] + 1e-6)
    assert t["bias_end"] - t["bias"] == pytest.approx(27e-6)  # 2 us step and 25 us ramp
    t = model.power_times(model.POWER_RUNS[1])
    assert t["low"] - t["slow"] == pytest.approx(0.38 / 10e3)
    assert t["bias_end"] == t["bias"] == t["stop"]           # no bias ramp at rail 2.5 V


VDD = 3.3
DT_P = 0.05e-6


def pwl(t, points):
    """A PWL source's value at the times t."""
    return np.interp(t, [p[0] for p in points], [p[1] for p in points])


def edge(t, at, width, rising):
    """0 -> 1 (or 1 -> 0) linearly over width, centered at at: half way exactly at at."""
    x = np.clip((t - at) / width + 0.5, 0.0, 1.0)
    return x if rising else 1.0 - x


def power_table(run, v_lock, delay, i_lock=None, level=0.75, vdd=VDD, comes_back=True):
    """One lockout run written out: VCC as the deck drives it; OUT at level, falling as
    VCC passes v_lock on its slow ramp, rising delay after VCC's return passes v_lock,
    falling as the IBIAS pin's current passes i_lock on the bias ramp."""
    ts = model.power_times(run)
    _, rail, v_hi, v_lo, _, bias = run
    t = DT_P * np.arange(int(round(ts["stop"] / DT_P)) + 1)
    vcc = pwl(t, [(0, vdd), (ts["fall"], vdd), (ts["slow"], v_hi), (ts["low"], v_lo), (ts["up"], vdd),
                  (1.0, vdd)])
    # VCC falls through v_lock on the fast drop or the slow ramp, and rises through it
    if v_lock > v_hi:
        t_fall = ts["fall"] + (vdd - v_lock) / (vdd - v_hi) * model.POWER_DROP
    else:
        t_fall = ts["slow"] + (v_hi - v_lock) / model.POWER_RATE
    t_back = ts["low"] + (v_lock - v_lo) / (vdd - v_lo) * model.POWER_UP
    up = edge(t, t_fall, 0.4e-6, False) + (edge(t, t_back + delay, 1e-6, True) if comes_back else 0.0)
    ipin = np.full_like(t, model.IBIAS)
    if bias:
        ipin = pwl(t, [(0, model.IBIAS), (ts["bias"], model.IBIAS), (ts["bias"] + model.BIAS_STEP, model.BIAS_FROM),
                       (ts["bias_end"], model.BIAS_TO), (1.0, model.BIAS_TO)])
        t_bias = ts["bias"] + model.BIAS_STEP + (model.BIAS_FROM - i_lock) / (model.BIAS_FROM - model.BIAS_TO) \
            * model.BIAS_RAMP
        up = up * edge(t, t_bias, 0.4e-6, False)
    return {"time": t, "v(out)": level * up, "v(vcc)": vcc, "v(rsp)": np.full_like(t, rail), "i(vpin)": ipin}


def test_lockout_run_known_answer_at_rail_16():
    run = model.POWER_RUNS[0]
    got = model.lockout_run(power_table(run, 2.483, 8.6e-6, i_lock=0.427e-6), run)
    assert got["level"] == pytest.approx(0.75)
    assert got["vcc"] == pytest.approx(2.483, abs=1e-6)
    assert got["head"] == pytest.approx(2.483 - 1.6, abs=1e-6)
    assert got["delay"] == pytest.approx(8.6e-6, abs=1e-9)
    assert got["rsp"] == pytest.approx(1.6)
    assert got["ibias"] == pytest.approx(0.427e-6, abs=1e-10)


@pytest.mark.parametrize("v_lock,delay", [(2.799, 21.6e-6), (2.844, 24.2e-6)])
def test_lockout_run_known_answer_at_rail_25(v_lock, delay):
    run = model.POWER_RUNS[1]
    got = model.lockout_run(power_table(run, v_lock, delay), run)
    assert got["head"] == pytest.approx(v_lock - 2.5, abs=1e-6)
    assert got["delay"] == pytest.approx(delay, abs=1e-9)
    assert "ibias" not in got


def test_lockout_above_the_slow_ramp_fails():
    # OUT falls during the fast drop (lockout at 2.9 V, the slow ramp starts at 2.8 V)
    run = model.POWER_RUNS[0]
    with pytest.raises(MeasureError, match="fell before VCC's slow ramp"):
        model.lockout_run(power_table(run, 2.9, 8.6e-6, i_lock=0.427e-6), run)


def test_lockout_below_the_slow_ramp_fails():
    # the lockout at 1.9 V, below the ramp's end (2.0 V): OUT never falls on it
    run = model.POWER_RUNS[0]
    with pytest.raises(MeasureError, match="OUT on VCC's ramp: does not fall below"):
        model.lockout_run(power_table(run, 1.9, 8.6e-6, i_lock=0.427e-6), run)


def test_out_that_does_not_come_back_fails():
    run = model.POWER_RUNS[1]
    with pytest.raises(MeasureError, match="OUT after VCC's return: does not rise"):
        model.lockout_run(power_table(run, 2.8, 20e-6, comes_back=False), run)


def test_a_soft_start_longer_than_the_run_fails():
    # OUT half way up 35.5 us after VCC's return, not back within 1 % by the end of
    # the 35 us hold
    run = model.POWER_RUNS[1]
    with pytest.raises(MeasureError, match="did not return"):
        model.lockout_run(power_table(run, 2.8, 35.5e-6), run)


def test_no_bias_lockout_fails():
    # the bias lockout below the ramp's end (0.2 uA): OUT stays up
    run = model.POWER_RUNS[0]
    with pytest.raises(MeasureError, match="on the bias ramp: does not fall"):
        model.lockout_run(power_table(run, 2.483, 8.6e-6, i_lock=0.1e-6), run)


def test_crossing_interpolates_and_refuses():
    t = np.linspace(0, 10e-6, 101)
    y = 3.0 - 0.1e6 * t                     # 3 V falling at 0.1 V/us
    when, _ = model.crossing(t, y, 2.55, 0, 10e-6, False, "ramp")
    assert when == pytest.approx(4.5e-6)
    with pytest.raises(MeasureError, match="already below"):
        model.crossing(t, y, 2.55, 5e-6, 10e-6, False, "ramp")
    with pytest.raises(MeasureError, match="already above"):
        model.crossing(t, y, 2.55, 0, 10e-6, True, "ramp")
    with pytest.raises(MeasureError, match="does not rise above"):
        model.crossing(t, y, 3.5, 0, 10e-6, True, "ramp")
    with pytest.raises(MeasureError, match="does not fall below"):
        model.crossing(t, y, 1.5, 0, 10e-6, False, "ramp")


def test_lockout_table_garbled_fails(tmp_path):
    # a table whose pin current column is missing (cases/model_power16_nopin.dat)
    import shutil
    shutil.copy(os.path.join(CASES, "model_power16_nopin.dat"), tmp_path / "model_power16.dat")
    with pytest.raises(MeasureError, match="i\\(vpin\\)"):
        model.lockout_tables(str(tmp_path), "model_")


def test_lockout_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model.lockout_tables(str(tmp_path), "model_")


@pytest.mark.parametrize("tau", [0.0, 0.29e-6])
def test_soft_start_fit_known_answer(tau):
    sr, vlet = 0.065e6, 1.0                  # 0.065 V/us, MP0 in at SS = V(RSP) - 1 V
    d16, d25 = (1.6 - vlet) / sr + tau, (2.5 - vlet) / sr + tau
    got_sr, got_vlet = model.soft_start_fit(1.6, d16, 2.5, d25, tau)
    assert got_sr == pytest.approx(sr, rel=1e-9)
    assert got_vlet == pytest.approx(vlet, rel=1e-9)


def test_soft_start_fit_in_the_wrong_order_fails():
    d16, d25 = 0.6 / 0.065e6, 1.5 / 0.065e6
    with pytest.raises(MeasureError, match="higher rail must wait longer"):
        model.soft_start_fit(2.5, d25, 1.6, d16, 0.0)
    with pytest.raises(MeasureError, match="higher rail must wait longer"):
        model.soft_start_fit(1.6, d25, 2.5, d16, 0.0)


def test_soft_start_fit_out_of_range_fails():
    # delays that put MP0's release above the rail (vlet < 0)
    with pytest.raises(MeasureError, match="not between 0 V"):
        model.soft_start_fit(1.6, 30e-6, 2.5, 40e-6, 0.0)


def test_worst_gap_in_both_orders():
    a = [{"vcc": 2.480}, {"vcc": 2.800}]
    b = [{"vcc": 2.483}, {"vcc": 2.790}]
    assert model.worst_gap(a, b, "vcc") == pytest.approx(0.010)
    assert model.worst_gap(a[::-1], b[::-1], "vcc") == pytest.approx(0.010)
    with pytest.raises(MeasureError, match="runs of the model"):
        model.worst_gap(a, b[:1], "vcc")


# ------------------------------------------------------------------------ the modes

def test_row_gain_known_answers():
    assert model.row_gain([]) == 25.0                                  # the decks' own
    assert model.row_gain([".param vdd=3.3", ".param gain=50.0"]) == 50.0
    assert model.row_gain([".param vcm=1.6 gain=100"]) == 100.0
    assert model.row_gain([".param again=4"]) == 25.0                  # another name
    # the last line wins, in either order
    assert model.row_gain([".param gain=25", ".param gain=100.0"]) == 100.0
    assert model.row_gain([".param gain=100.0", ".param gain=25"]) == 25.0


@pytest.mark.parametrize("line,why", [(".param gain=fifty", "not a number"),
                                      (".param gain=75", "one of 25, 50 and 100"),
                                      (".param gain=0", "one of 25, 50 and 100")])
def test_row_gain_refuses(line, why):
    with pytest.raises(MeasureError, match=why):
        model.row_gain([".param vdd=3.3", line])


@pytest.mark.parametrize("row,tap", [(25.0, 1.0), (50.0, 2.0), (100.0, 4.0)])
def test_at_gain25_known_answer(row, tap):
    # the transistors at the row's tap: G = 24.99 x tap, the path 15 kOhm less R1's part
    # below the tap, r1 (1 - 1 / tap) with r1 = 125 kOhm / 24.99, the pole 870 kHz / tap
    r1 = 125e3 / 24.99
    g, rpath, fp = model.at_gain25(row, 24.99 * tap, 125e3, 15e3 - r1 * (1 - 1 / tap), 870e3 / tap)
    assert g == pytest.approx(24.99, rel=1e-12)
    assert rpath == pytest.approx(15e3, rel=1e-12)
    assert fp == pytest.approx(870e3, rel=1e-12)


def test_at_gain25_at_gain_100_by_hand():
    # 100 V/V, 11.25 kOhm and 220 kHz at the Ru/4 tap: 25 V/V, R1 (5 kOhm) x 3/4 more
    # path, a pole four times higher
    g, rpath, fp = model.at_gain25(100.0, 100.0, 125e3, 11.25e3, 220e3)
    assert g == pytest.approx(25.0)
    assert rpath == pytest.approx(15e3)
    assert fp == pytest.approx(880e3)


@pytest.mark.parametrize("args,why", [((75.0, 75.0, 125e3, 15e3, 1e6), "one of 25, 50 and 100"),
                                      ((50.0, -50.0, 125e3, 15e3, 1e6), "must be positive"),
                                      ((50.0, 50.0, 125e3, 0.0, 1e6), "must be positive"),
                                      ((50.0, 50.0, 125e3, 15e3, float("nan")), "must be positive")])
def test_at_gain25_refuses(args, why):
    with pytest.raises(MeasureError, match=why):
        model.at_gain25(*args)


def test_off_figures_known_answer():
    # with the fixture's resistor across the bias source taken away (r_ib huge), the
    # IBIAS pin takes the source's 1 uA: VCC's pin 2.55 - 1 uA shut down and 279 - 1 uA
    # with VDD absent; the IBIAS pin at 3.4 mV, rbias_off beside rbias = 99 x 3.4 kOhm
    pts = dc_values()
    iq_off, rbias_off, iq_novdd = model.off_figures(pts, 99 * 3400.0, 1e30)
    assert iq_off == pytest.approx(1.55e-6, rel=1e-9)
    assert rbias_off == pytest.approx(3400.0 * 99 / 98, rel=1e-9)
    assert iq_novdd == pytest.approx(278e-6, rel=1e-9)
    # with the fixture's 100 MOhm: (3.29998 - 0.0034) V / 100 MOhm = 33 nA more into IBIAS
    iq_off, _, _ = model.off_figures(pts, 866e3, 1e8)
    assert iq_off == pytest.approx(2.55e-6 - 1e-6 - (3.29998 - 0.0034) / 1e8, rel=1e-9)


@pytest.mark.parametrize("name,k,value,why", [
    ("vout", model.OFF, 0.5, "0.5 V shut down: not held at 0 V"),
    ("vout", model.NOVDD, -0.01, "with VDD absent: not held at 0 V"),
    ("isup", model.OFF, 0.5e-6, "must be positive"),      # less than the bias source's
    ("isup", model.NOVDD, 0.9e-6, "must be positive"),
    ("vibias", model.OFF, 0.0, "must be positive"),
    ("vibias", model.OFF, 0.9, "must be positive")])       # not shunted: rbias_off below 0
def test_off_figures_refuse(name, k, value, why):
    pts = dc_values()
    pts[name][k] = value
    with pytest.raises(MeasureError, match=why):
        model.off_figures(pts, 866e3, 1e30)


def test_worst_in_both_orders():
    assert model.worst([0.1, -0.3, 0.2], (0, 1, 2)) == pytest.approx(0.3)
    assert model.worst([0.2, -0.3, 0.1], (2, 1, 0)) == pytest.approx(0.3)
    assert model.worst([0.2, 0.3, -0.1], (0, 1, 2)) == pytest.approx(0.3)
    assert model.worst([5.0, -0.3, 0.2], (1, 2)) == pytest.approx(0.3)    # only the points listed
    with pytest.raises(MeasureError, match="no point"):
        model.worst([0.1], ())


def test_dc_deck_powers_each_point_up_from_zero_at_the_rows_gain():
    lines = model.transistor_dc_deck("/h.spice", "/c.spice", [".param vcm=1.6", ".param gain=100.0"]).splitlines()
    resets = [k for k, ln in enumerate(lines) if ln == "reset"]
    assert len(resets) == len(model.POINTS)
    for k in resets:
        assert lines[k + 1] == "optran 1 0 0 0 1u 0"
        assert lines[k + 2] == "tran 10n 150u 0 0.5u uic"
    # the row's gain after the deck's own; the load and the rail's drop scaled by 25 / gain
    assert lines.index(".param gain=25") < lines.index(".param gain=100.0") < lines.index(".control")
    assert "Iload LOAD 0 {iload*25/gain}" in lines
    assert "Vrail RAIL 0 PWL(0 0 1u {rl+0.01*iload*25/gain})" in lines
    assert "Vsup VSUP 0 PWL(0 0 1u {vc})" in lines
    assert model.DUT in lines


def test_ac_circuit_holds_its_sources_for_seeded():
    # bench/seeded.py holds a PWL at its first value in both passes: a ramp from 0 V
    # here would leave VCC and the rail at 0 V at the .ac's operating point
    lines = model.transistor_circuit("ac", "/h.spice", "/c.spice", [".param gain=25"])
    assert "Vsup VSUP 0 {vc}" in lines
    assert "Vrail RAIL 0 {rl+0.01*iload*25/gain}" in lines
    assert not any(ln.startswith(("Vsup", "Vrail")) and "PWL" in ln for ln in lines)


@pytest.mark.parametrize("kind", ["ac", "step", "power"])
def test_seeded_circuits_scale_the_load(kind):
    lines = model.transistor_circuit(kind, "/h.spice", "/c.spice", [".param gain=50.0"])
    iload = [ln for ln in lines if ln.startswith("Iload")]
    assert len(iload) == 1 and "*25/gain}" in iload[0]
    assert "xmode VDD EN SEL25 SEL50 SEL100 modes" in lines
    assert lines[-1] == ".param gain=50.0" and lines.index(".param gain=25") < len(lines) - 1


def test_model_modes(tmp_path):
    """OUT at 10 mV (x 25, 50, 100 per select; rail 2.5 V) and VCC's current in each mode."""
    compiled()
    iq, iq_off, iq_novdd = 20e-6, 1.5e-6, 280e-6
    cases = [  # rail, VDD, EN, SEL25, SEL50, SEL100, sense, OUT, I(VCC)
        (2.5, 1.2, 1.2, 1.2, 0, 0, 0.010, 0.25, iq),
        (2.5, 1.2, 1.2, 0, 1.2, 0, 0.010, 0.50, iq),
        (2.5, 1.2, 1.2, 0, 0, 1.2, 0.010, 1.00, iq),
        (2.5, 1.2, 1.2, 0, 0, 0, 0.010, 0.0, iq),               # the break: no tap
        (2.5, 1.2, 1.2, 0, 1.2, 1.2, 0.010, 1.00, iq),          # two: the higher gain's
        (2.5, 1.2, 0.7, 0.7, 0, 0, 0.010, 0.25, iq),            # 0.1 V above vlogic: high
        (2.5, 1.2, 0.5, 1.2, 0, 0, 0.010, 0.0, iq_off),         # 0.1 V below: shut down
        (2.5, 1.2, 1.2, 0.5, 0, 0, 0.010, 0.0, iq),             # and no tap
        (2.5, 0, 0, 0, 0, 0, 0.010, 0.0, iq_novdd),             # VDD absent
        # rail 1.6 V, 25 mV at gain 100 asks 2.5 V: clipped through rpath less R1's part
        # below the Ru/4 tap, 15 - 5 x 3/4 = 11.25 kOhm
        (1.6, 1.2, 1.2, 0, 0, 1.2, 0.025, 1.6 * 125 / (125 + 11.25), iq)]
    lines = ["modes of the model", "Vcc VCC 0 3.3", "Vrsp RSP 0 2.5", "Vs RSP RSN 0.01", "Ib 0 IBIAS 1u",
             *LOGIC, INST, CARD, ".control", f"pre_osdi {model.OSDI}", "set numdgt=10"]
    for rail, vdd, en, s25, s50, s100, vs, _, _ in cases:
        lines += [f"alter vrsp {rail:g}", f"alter vdd {vdd:g}", f"alter ven {en:g}", f"alter v25 {s25:g}",
                  f"alter v50 {s50:g}", f"alter v100 {s100:g}", f"alter vs {vs:g}", "op",
                  "let ivcc = -i(vcc)", "print v(out) ivcc v(ibias)"]
    text = model.run_ngspice(str(tmp_path), "modes", "\n".join(lines + [".endc", ".end", ""]))
    got = model.parse_values(text, ("v(out)", "ivcc", "v(ibias)"), len(cases))
    for k, case in enumerate(cases):
        assert got["v(out)"][k] == pytest.approx(case[7], abs=1e-4), f"case {case}"
        assert got["ivcc"][k] == pytest.approx(case[8], rel=1e-3), f"case {case}"
    # the IBIAS pin: 1 uA into rbias, shut down into rbias_off beside it
    assert got["v(ibias)"][0] == pytest.approx(1e-6 * 800e3, rel=1e-6)
    assert got["v(ibias)"][6] == pytest.approx(1e-6 / (1 / 800e3 + 1 / 3.3e3), rel=1e-3)


@pytest.mark.parametrize("sr", [50e3, 100e3])
def test_model_wakes_through_the_soft_start(tmp_path, sr):
    """EN high at 5 us, rail 1.6 V: OUT at half its level (cout 0) 0.6 V / sr later, as
    at power-up; EN low at 40 us: OUT falls at once."""
    logic = [*[ln for ln in LOGIC if not ln.startswith("Ven")], "Ven EN 0 PWL(0 0 5u 0 5.01u 1.2 40u 1.2 40.01u 0)"]
    t, out = soft_start_run(tmp_path, "wake", "EN of the model", ["Vcc VCC 0 3.3"], logic, sr)
    rises_after_and_falls_at_once(t, out, sr)


@pytest.mark.parametrize("sel,tap", [("v25", 1.0), ("v50", 2.0), ("v100", 4.0)])
def test_model_pole_falls_with_the_gain(tmp_path, sel, tap):
    """A 2 to 4 mV sense step at 1 us (cout 0, so OUT is the loop's pole alone): OUT
    reaches 63 % of its step 1 / (2 pi fp / T) later, T the tap's ratio; fp 800 kHz."""
    compiled()
    logic = [ln.replace(" 1.2", " 0") if ln.split()[0].lower() in ("v25", "v50", "v100") else ln for ln in LOGIC]
    logic = [(ln.rsplit(" ", 1)[0] + " 1.2") if ln.split()[0].lower() == sel else ln for ln in logic]
    deck = "\n".join([
        "the model's pole at each tap",
        "Vcc VCC 0 3.3",
        "Vrsp RSP 0 2.5",
        "Vs RSP RSN PWL(0 2m 1u 2m 1.001u 4m)",
        "Ib 0 IBIAS 1u",
        *logic,
        INST,
        CARD + " fp=800k cout=0",
        ".control",
        f"pre_osdi {model.OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 2n 6u 0 2n",
        "wrdata pole.dat v(out)",
        ".endc",
        ".end", ""])
    model.run_ngspice(str(tmp_path), "pole", deck)
    d = read_table(os.path.join(str(tmp_path), "pole.dat"), ["time", "v(out)"], min_rows=100)
    g = 25 * tap
    lo, hi = g * 2e-3, g * 4e-3
    assert d["v(out)"][0] == pytest.approx(lo, abs=1e-4)   # the 0 A floor's corner: 20 uV at 2 mV
    assert d["v(out)"][-1] == pytest.approx(hi, rel=1e-3)
    t63, _ = model.crossing(d["time"], d["v(out)"], lo + 0.632 * (hi - lo), 1e-6, 6e-6, True, "OUT")
    assert t63 - 1.0005e-6 == pytest.approx(tap / (2 * np.pi * 800e3), rel=0.02)


def test_ac_point_check_passes_the_dc_point():
    model.ac_point_check(0.7512, 0.7498)


@pytest.mark.parametrize("out_op, out_dc", [(0.0, 0.75), (0.75, 0.0), (0.757, 0.75), (0.75, 0.757)])
def test_ac_point_check_fails_on_another_point(out_op, out_dc):
    with pytest.raises(MeasureError):
        model.ac_point_check(out_op, out_dc)


def test_ac_point_check_fails_on_nan():
    with pytest.raises(MeasureError):
        model.ac_point_check(float("nan"), 0.75)
