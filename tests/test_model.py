"""Tests of bench/model.py: the fits of the model bench on signals with known answers,
and its refusal of missing or garbled ngspice output."""

import importlib.util
import os
import subprocess
import sys

import numpy as np
import pytest

from wrdata import MeasureError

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
    """ngspice's print lines for the five points (numdgt 10), between its own chatter."""
    lines = ["Circuit: model_dc", ""]
    for k in range(5):
        lines += ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 1"]
        lines += [f"{name} = {values[name][k]:.10e}" for name in values]
    return "\n".join(lines) + "\n"


def five_points():
    vs = np.array([0.005, 0.010, 0.030, 0.045, 0.050])
    return {"vsense": vs, "vpins": vs - 0.5 * vs / 5e3, "vout": 25 * vs, "irsp": vs / 5e3,
            "isup": np.full(5, 21.2e-6), "vcc": np.full(5, 3.29998), "vibias": np.full(5, 0.8867),
            "drift": np.array([0.0, 1e-9, 2e-6, 0.0, 3e-7])}


def test_dc_points_are_read():
    values = five_points()
    got = model.dc_points(dc_log(values))
    for name in values:
        assert got[name] == pytest.approx(values[name], rel=1e-9)


def test_a_point_not_settled_fails():
    values = five_points()
    values["drift"][3] = 25e-6
    with pytest.raises(MeasureError, match="25 uV .* not settled"):
        model.dc_points(dc_log(values))


def test_a_missing_point_fails():
    text = dc_log(five_points()).replace("vout = 7.5", "xout = 7.5")
    with pytest.raises(MeasureError, match="4 lines 'vout = ...' found, 5 expected"):
        model.dc_points(text)


def test_a_missing_name_fails():
    values = five_points()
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
    # a header that does not exist: ngspice can't read the deck, and no figure is printed
    osdi_ok = os.path.isfile(model.OSDI) and os.path.getmtime(model.OSDI) >= os.path.getmtime(model.VA)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "nokit.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    r = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0
    assert ("ngspice failed on model_dc.sp" if osdi_ok else "make model") in r.stderr
    assert r.stdout == ""


# ------------------------------------------------------- the compiled model itself

def test_model_limits(tmp_path):
    """model/agrix.va in ngspice (build/model/agrix.osdi, make model): the sense current
    at 30 mV, none below zero, the current limit at 500 mV, OUT below VCC with no load."""
    assert os.path.isfile(model.OSDI), "build/model/agrix.osdi is missing: make model"
    assert os.path.getmtime(model.OSDI) >= os.path.getmtime(model.VA), "the model is older than its source: make model"
    deck = "\n".join([
        "limits of the model",
        "Vcc VCC 0 3.3",
        "Vrsp RSP 0 1.8",
        "Vs RSP RSN 0.03",
        "Ib 0 IBIAS 1u",
        "N1 VCC 0 RSP RSN OUT IBIAS magrix",
        ".model magrix agrix gain=25 vos=0 rout=125k ilim=16u iq=20u rbias=800k",
        ".control",
        f"pre_osdi {model.OSDI}",
        "set numdgt=10",
        "foreach vs 0.03 -0.05 0.5",
        "  alter vs $vs",
        "  op",
        "  let ivcc = -i(vcc)",
        "  print v(out) ivcc v(ibias)",
        "end",
        "altermod magrix rout=10meg gain=2000",
        "op",
        "print v(out)",
        ".endc",
        ".end", ""])
    text = model.run_ngspice(str(tmp_path), "limits", deck)
    vout = model.parse_values(text, ("v(out)",), 4)["v(out)"]
    rest = model.parse_values(text, ("ivcc", "v(ibias)"), 3)
    assert vout[0] == pytest.approx(0.75, abs=50e-6)       # 25 x 30 mV
    assert 0 <= vout[1] < 1e-3                              # reversed: no sense current
    assert vout[2] == pytest.approx(16e-6 * 125e3, rel=2e-3)  # the limit, 2 V
    assert 3.0 < vout[3] < 3.3                               # 16 uA x 10 MOhm asked, below VCC
    assert rest["ivcc"] == pytest.approx(np.full(3, 20e-6), rel=1e-6)
    assert rest["v(ibias)"] == pytest.approx(np.full(3, 0.8), rel=1e-6)
