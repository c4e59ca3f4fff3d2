"""Tests of bench/meas/adc_sample.py on sampled waveforms with known errors."""

import os
import subprocess
import sys

import numpy as np
import pytest

import adc_sample
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "adc_sample.py")

VDD = 3.3
VSENSE = 0.05
IDEAL = 25 * VSENSE
EDGE = 3e-9


def pulse(t, delay, top, period):
    """The deck's PULSE(0 VDD delay 3n 3n top period), top the flat stretch."""
    x = np.mod(t - delay, period)
    x = np.where(t < delay, -1.0, x)
    rise = np.clip(x / EDGE, 0.0, 1.0)
    fall = np.clip((x - EDGE - top) / EDGE, 0.0, 1.0)
    return VDD * np.where(x < 0, 0.0, rise - fall)


def grid(period, count):
    """Time points: 1 ns apart over the first 500 ns of each period, 1 us apart after,
    and every pulse corner, as ngspice's breakpoints give."""
    pts = [np.arange(0.0, 500e-9, 1e-9) + k * period for k in range(count)]
    pts += [np.arange(500e-9, period, 1e-6) + k * period for k in range(count)]
    corners = [0, EDGE, 53e-9, 56e-9, 100e-9, 103e-9, 400e-9, 403e-9]
    pts += [np.array(corners) + k * period for k in range(count)]
    t = np.unique(np.round(np.concatenate(pts + [[count * period]]), 12))
    return t


def bench_table(path, errors_pct, droops_pct=None, period=1e-6, tau=100e-9, reset_left=-2e-3,
                end=None):
    """A table like the deck's: sample k ends with Cs at IDEAL (1 + errors_pct[k] / 100),
    OUT sits at IDEAL (1 + droops_pct[k] / 100) over period k."""
    n = len(errors_pct)
    droops_pct = droops_pct if droops_pct is not None else [0.0] * n
    t = grid(period, n)
    if end is not None:
        t = t[t <= end]
    sg = pulse(t, 100e-9, 297e-9, period)
    rg = pulse(t, 0.0, 50e-9, period)
    k = np.minimum((t // period).astype(int), n - 1)
    x = t - k * period
    target = IDEAL * (1 + np.array(errors_pct)[k] / 100)
    track = np.clip(x - 100e-9, 0.0, 300e-9)
    shape = (1 - np.exp(-track / tau)) / (1 - np.exp(-300e-9 / tau))
    cs = np.where(x < 56e-9, 0.0, reset_left + (target - reset_left) * shape)
    # before the first reset Cs holds what the op left: nothing
    out = IDEAL * (1 + np.array(droops_pct)[k] / 100)
    return write_table(path, {"time": t, "v(out)": out, "v(cs)": cs, "v(sg)": sg, "v(rg)": rg,
                              "vsense": np.full_like(t, VSENSE)})


def write_run(folder, err_1m, err_10k, droop_1m=None, droop_10k=None):
    bench_table(os.path.join(folder, "adc_1mhz.dat"), err_1m, droop_1m)
    bench_table(os.path.join(folder, "adc_10khz.dat"), err_10k, droop_10k, period=100e-6)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)


SETTLED_1M = [-14.7, -15.1] + [-15.13] * 18
SETTLED_10K = [-14.7, -14.70, -14.71, -14.70]


def test_known_errors_and_droops(tmp_path):
    write_run(tmp_path, SETTLED_1M, SETTLED_10K, [-1.25] * 20, [0.05, 0.05, 0.04, 0.05])
    figs = adc_sample.measure(str(tmp_path))
    assert figs["err_1mhz_pct"] == pytest.approx(-15.13, abs=1e-6)
    assert figs["err_1mhz_sample"] == 11          # the first of the ten judged, all equal
    assert figs["droop_1mhz_pct"] == pytest.approx(-1.25, abs=1e-6)
    assert figs["err_10khz_pct"] == pytest.approx(-14.71, abs=1e-6)
    assert figs["err_10khz_sample"] == 3
    assert figs["droop_10khz_pct"] == pytest.approx(0.04, abs=1e-6)


def test_windows_end_where_the_gate_starts_to_fall(tmp_path):
    path = bench_table(tmp_path / "t.dat", [-15.0] * 3)
    d = adc_sample.read_table(path, adc_sample.COLUMNS)
    w = adc_sample.windows(d["time"], d["v(sg)"])
    assert len(w) == 3
    for k, (s, e) in enumerate(w):
        assert d["time"][e] == pytest.approx(k * 1e-6 + 400e-9, abs=1e-12)
        assert d["time"][s] == pytest.approx(k * 1e-6 + 100e-9, abs=1e-12)


@pytest.mark.parametrize("judged,which,value", [
    ([-15.10, -15.14, -15.12], 3, -15.14),     # the largest magnitude, in the middle
    ([-15.14, -15.10, -15.12], 2, -15.14),     # the same values, the worst first
    ([-15.12, -15.10, -15.14], 4, -15.14),     # the worst last
    ([0.02, -0.01, 0.0], 2, 0.02),             # above the ideal counts by its magnitude
    ([-0.01, 0.0, 0.02], 4, 0.02),
    ([-0.03, 0.02, 0.0], 2, -0.03),
])
def test_worst_of_the_judged_in_any_order(judged, which, value):
    errs = np.array([-20.0] + judged)
    k = adc_sample.worst(errs, np.arange(4.0), 3)
    assert k == (pytest.approx(value), which, pytest.approx(which - 1.0))


def test_sign_of_an_error_above_the_ideal(tmp_path):
    write_run(tmp_path, [1.0] + [2.5] * 19, [-3.0, -3.0, -3.0, -3.0])
    figs = adc_sample.measure(str(tmp_path))
    assert figs["err_1mhz_pct"] == pytest.approx(2.5, abs=1e-6)
    assert figs["err_10khz_pct"] == pytest.approx(-3.0, abs=1e-6)


def test_not_settled_fails(tmp_path):
    # the last ten samples still drift by 0.09 percentage points
    write_run(tmp_path, list(np.linspace(-14.7, -15.2, 20)), SETTLED_10K)
    with pytest.raises(MeasureError, match="adc_1mhz.dat: .*not settled"):
        adc_sample.measure(str(tmp_path))


def test_too_few_samples_fails(tmp_path):
    write_run(tmp_path, SETTLED_1M, [-14.7, -14.7, -14.7])
    with pytest.raises(MeasureError, match="adc_10khz.dat: 3 samples"):
        adc_sample.measure(str(tmp_path))


def test_cs_not_reset_fails(tmp_path):
    bench_table(tmp_path / "adc_1mhz.dat", SETTLED_1M, reset_left=0.9)
    bench_table(tmp_path / "adc_10khz.dat", SETTLED_10K, period=100e-6)
    with pytest.raises(MeasureError, match="reset did not empty"):
        adc_sample.measure(str(tmp_path))


def test_run_ending_inside_a_sample_fails(tmp_path):
    bench_table(tmp_path / "adc_1mhz.dat", SETTLED_1M, end=19.3e-6)
    bench_table(tmp_path / "adc_10khz.dat", SETTLED_10K, period=100e-6)
    with pytest.raises(MeasureError, match="ends inside a sample"):
        adc_sample.measure(str(tmp_path))


def test_gate_never_rising_fails(tmp_path):
    path = bench_table(tmp_path / "t.dat", [-15.0] * 3)
    d = adc_sample.read_table(path, adc_sample.COLUMNS)
    with pytest.raises(MeasureError, match="never rises"):
        adc_sample.windows(d["time"], np.zeros_like(d["time"]))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError, match="adc_1mhz.dat: no such file"):
        adc_sample.measure(str(tmp_path))
    t = grid(1e-6, 3)
    write_table(tmp_path / "adc_1mhz.dat", {"time": t, "v(out)": t, "v(cs)": t, "v(sg)": t, "vsense": t})
    with pytest.raises(MeasureError, match="v\\(rg\\)"):
        adc_sample.measure(str(tmp_path))


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        adc_sample.read_table(os.path.join(CASES, "adc_sample_garbled.dat"), adc_sample.COLUMNS)


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    write_run(tmp_path, SETTLED_1M, SETTLED_10K)
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figs["err_1mhz_pct"]) == pytest.approx(-15.13, abs=1e-4)
    assert int(float(figs["err_1mhz_sample"])) == 11
    assert float(figs["err_10khz_pct"]) == pytest.approx(-14.71, abs=1e-4)
