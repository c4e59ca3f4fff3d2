"""Tests of bench/meas/gain_change.py on tables with known answers."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import gain_change
from wrdata import MeasureError
from tables import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "gain_change.py")

VL = 1.2          # the logic's high level
EDGE = 1e-9       # logic edges
BBM = 40e-9       # the new select rises this long after the old one falls
SETTLE = 8e-6     # READY this long after the new select rises
WAKE = 12e-6      # READY this long after EN rises (before OUT is within 1 %)
T_A, T_B = 10e-6, 35e-6    # change A (25 -> 100) and change B (100 -> 25), at 10 mV
T_OFF, T_SD, T_WAKE = 60e-6, 65e-6, 70e-6
STOP = 110e-6


def grid(stop=STOP):
    """Time points 10 ns apart, with every logic edge's corners among them."""
    t = np.arange(0.0, stop + 1e-12, 10e-9)
    corners = []
    for t0 in (T_A, T_A + BBM, T_A + BBM + SETTLE, T_B, T_B + BBM, T_B + BBM + SETTLE,
               T_OFF, T_SD, T_SD + BBM, T_WAKE, T_WAKE + WAKE, 1e-6):
        corners += [t0, t0 + EDGE]
    # on a 1 ps grid, so that no two points merge when the table is written
    return np.unique(np.round(np.concatenate([t, corners]) * 1e12)) * 1e-12


def level(t, steps, start=0.0):
    """A logic signal: start, then each (time, value) of steps, with 1 ns edges."""
    y = np.full_like(t, start * VL)
    value = start
    for t0, v in steps:
        y = y + (v - value) * VL * np.clip((t - t0) / EDGE, 0.0, 1.0)
        value = v
    return y


def first_order(t, t0, y0, y1, tau):
    return np.where(t < t0, y0, y1 + (y0 - y1) * np.exp(-np.clip(t - t0, 0.0, None) / tau))


def triangle(t, centre, height, half_width):
    return height * np.clip(1.0 - np.abs(t - centre) / half_width, 0.0, None)


def table(tau_a=2e-6, tau_b=1e-6, tau_w=3e-6, spike_a=-0.02, spike_b=0.01, ready_b=True, wake=True,
          final_b=0.25):
    """Columns of a run: power-up at gain 25 (EN from 1 us), change A 25 -> 100 at
    T_A, change B 100 -> 25 at T_B, both at 10 mV; EN low at T_OFF, the gain-100 tap
    selected while shut down, the wake at T_WAKE. Each change's OUT is first order
    from the new tap's closing, with a triangular spike of 15 ns half width in the
    break, 20 ns after the old tap opens (spike_a from 0.25 V at A, spike_b from
    1.0 V at B, in V; negative is down)."""
    t = grid()
    ca, cb = T_A + BBM, T_B + BBM
    en = level(t, [(1e-6, 1), (T_OFF, 0)] + ([(T_WAKE, 1)] if wake else []))
    s25 = level(t, [(T_A, 0), (cb, 1), (T_SD, 0)], start=1)
    s100 = level(t, [(ca, 1), (T_B, 0), (T_SD + BBM, 1)])
    s50 = np.zeros_like(t)
    ready_steps = [(2e-6, 1), (T_A, 0), (ca + SETTLE, 1), (T_B, 0)]
    if ready_b:
        ready_steps.append((cb + SETTLE, 1))
    ready_steps.append((T_OFF, 0))
    if wake:
        ready_steps.append((T_WAKE + WAKE, 1))
    ready = level(t, ready_steps)
    out = np.full_like(t, 0.25)
    out = np.where(t >= ca, first_order(t, ca, 0.25, 1.0, tau_a), out)
    out = np.where(t >= cb, first_order(t, cb, 1.0, final_b, tau_b), out)
    out = np.where(t >= T_OFF, first_order(t, T_OFF, final_b, 0.0, 0.2e-6), out)
    if wake:
        out = np.where(t >= T_WAKE, first_order(t, T_WAKE, 0.0, 1.0, tau_w), out)
    out = out + triangle(t, T_A + 20e-9, spike_a, 15e-9) + triangle(t, T_B + 20e-9, spike_b, 15e-9)
    return {"time": t, "v(out)": out, "vsense": np.full_like(t, 0.010), "v(en)": en,
            "v(sel25)": s25, "v(sel50)": s50, "v(sel100)": s100, "v(ready)": ready}


def measure(tmp_path, **kw):
    path = write_table(tmp_path / "gain_change.dat", table(**kw))
    return gain_change.measure(path)[0]


def test_known_answers(tmp_path):
    figs = measure(tmp_path)
    # A: 1.0 - 0.75 exp(-x / 2 us) leaves +-10 mV at x = tau ln(75)
    assert figs["settle_25_to_100_at_10mv_us"] == pytest.approx(2.0 * np.log(75.0), rel=1e-3)
    # B: 0.25 + 0.75 exp(-x / 1 us) leaves +-2.5 mV at x = tau ln(300)
    assert figs["settle_100_to_25_at_10mv_us"] == pytest.approx(1.0 * np.log(300.0), rel=1e-3)
    # READY 8 us after the new tap closes: 0.75 e^-4 of 1.0 V, 0.75 e^-8 of 0.25 V
    assert figs["ready_25_to_100_at_10mv_pct"] == pytest.approx(75.0 * np.exp(-4.0), rel=3e-3)
    assert figs["ready_100_to_25_at_10mv_pct"] == pytest.approx(300.0 * np.exp(-8.0), rel=3e-3)
    # spikes: 20 mV below the old 0.25 V at A, 10 mV above the old 1.0 V at B
    assert figs["glitch_25_to_100_at_10mv_pct"] == pytest.approx(1.6, rel=1e-3)
    assert figs["glitch_100_to_25_at_10mv_pct"] == pytest.approx(0.8, rel=1e-3)
    assert figs["gain_change_ready"] == pytest.approx(75.0 * np.exp(-4.0), rel=3e-3)
    assert figs["gain_change_glitch"] == pytest.approx(1.6, rel=1e-3)
    assert figs["settle_max_us"] == pytest.approx(2.0 * np.log(75.0), rel=1e-3)
    assert figs["settle_max_clks"] == pytest.approx(2.0e-6 * np.log(75.0) / 20e-9, rel=1e-3)
    assert figs["ready_to_valid_25_to_100_at_10mv_us"] == pytest.approx(2.0 * np.log(75.0) - 8.0, abs=0.01)
    # the wake: 1.0 (1 - exp(-x / 3 us)) leaves +-10 mV at x = tau ln(100); READY
    # at 12 us, when OUT is e^-4 short of 1.0 V, 1.82 us before OUT is within 1 %
    assert figs["wake_settle_us"] == pytest.approx(3.0 * np.log(100.0), rel=1e-3)
    assert figs["wake_settle_clks"] == pytest.approx(3e-6 * np.log(100.0) / 20e-9, rel=1e-3)
    assert figs["wake_ready_pct"] == pytest.approx(100.0 * np.exp(-4.0), rel=3e-3)
    assert figs["wake_ready_to_valid_us"] == pytest.approx(3.0 * np.log(100.0) - 12.0, rel=3e-3)


@pytest.mark.parametrize("tau_a,tau_b", [(1.0e-6, 1.5e-6), (1.5e-6, 1.0e-6)])
def test_worst_settle_and_ready_in_both_orders(tmp_path, tau_a, tau_b):
    figs = measure(tmp_path, tau_a=tau_a, tau_b=tau_b)
    s_a, s_b = tau_a * np.log(75.0), tau_b * np.log(300.0)
    r_a, r_b = 75.0 * np.exp(-SETTLE / tau_a), 300.0 * np.exp(-SETTLE / tau_b)
    assert figs["settle_max_us"] == pytest.approx(1e6 * max(s_a, s_b), rel=1e-3)
    assert figs["gain_change_ready"] == pytest.approx(max(r_a, r_b), rel=1e-3)


@pytest.mark.parametrize("spike_a,spike_b,worst", [(-0.02, 0.01, 1.6), (-0.01, 0.02, 1.6), (-0.005, 0.0125, 1.0)])
def test_worst_glitch_in_both_orders(tmp_path, spike_a, spike_b, worst):
    figs = measure(tmp_path, spike_a=spike_a, spike_b=spike_b)
    assert figs["gain_change_glitch"] == pytest.approx(worst, rel=1e-3)


def test_glitch_counts_only_beyond_both_levels(tmp_path):
    # at A a spike up to 0.27 V stays between 0.25 and 1.0 V; at B one down to
    # 0.985 V stays between 1.0 and 0.25 V: no glitch. Downwards at A counts.
    # (tau 1 us at A, so that OUT's approach to 1.0 V ends inside the final stretch)
    figs = measure(tmp_path, tau_a=1e-6, spike_a=0.02, spike_b=-0.015)
    assert figs["glitch_25_to_100_at_10mv_pct"] < 1e-6
    assert figs["glitch_100_to_25_at_10mv_pct"] < 1e-6
    figs = measure(tmp_path, tau_a=1e-6, spike_a=-0.03, spike_b=-0.015)
    assert figs["glitch_25_to_100_at_10mv_pct"] == pytest.approx(2.4, rel=1e-3)


def test_script_prints_the_figures(tmp_path):
    write_table(tmp_path / "gain_change.dat", table())
    res = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr
    lines = dict(ln.split(" = ") for ln in res.stdout.splitlines() if " = " in ln)
    assert float(lines["gain_change_glitch"]) == pytest.approx(1.6, rel=1e-3)
    assert float(lines["wake_settle_us"]) == pytest.approx(3.0 * np.log(100.0), rel=1e-3)


def test_missing_table_fails(tmp_path):
    res = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "gain_change.dat" in res.stderr
    assert "gain_change_ready" not in res.stdout


def test_garbled_table_fails(tmp_path):
    shutil.copy(os.path.join(CASES, "gain_change_garbled.dat"), tmp_path / "gain_change.dat")
    res = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert "gain_change_ready" not in res.stdout


def test_missing_column_fails(tmp_path):
    cols = table()
    del cols["v(ready)"]
    path = write_table(tmp_path / "gain_change.dat", cols)
    with pytest.raises(MeasureError, match="v\\(ready\\)"):
        gain_change.measure(path)


def test_ready_that_never_rises_fails(tmp_path):
    with pytest.raises(MeasureError, match="READY rises 0 times"):
        measure(tmp_path, ready_b=False)


def test_no_wake_fails(tmp_path):
    with pytest.raises(MeasureError, match="no wake"):
        measure(tmp_path, wake=False)


def test_out_at_another_gain_fails(tmp_path):
    # after 100 -> 25 OUT settles at 0.5 V, the gain of 50 at 10 mV
    with pytest.raises(MeasureError, match="not near 25"):
        measure(tmp_path, final_b=0.5)


def test_not_settled_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled"):
        measure(tmp_path, tau_b=8e-6)
