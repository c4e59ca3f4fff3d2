"""Tests of bench/meas/reverse.py: the RSP current, GM - A and OUT with the sense reversed."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import reverse
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "reverse.py")

T = np.arange(0.0, 200e-6 + 1e-12, 20e-9)


def settling(final, start=0.0, tau=5e-6, t0=15e-6):
    """From start to final with tau after t0 (the power-up's end)."""
    return final + (start - final) * np.exp(-np.clip(T - t0, 0.0, None) / tau)


def write_point(folder, mv, out, gma, irsp, t=T):
    write_table(os.path.join(folder, f"reverse_{mv}mv.dat"),
                {"time": t, "v(out)": out, "gma": gma, "irsp": irsp})


def write_run(folder, p5=(0.2e-3, 0.64, -20e-9), p50=(0.3e-3, 0.60, -30e-9), tau=5e-6):
    for mv, (o, g, i) in ((5, p5), (50, p50)):
        # a power-up transient: 5 uA into RSP, 1.5 mV at OUT, GM below A, then the rest values
        write_point(folder, mv, settling(o, 1.5e-3, tau), settling(g, -0.02, tau), settling(i, 5e-6, tau))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)


def test_known_values_worst_of_both_points(tmp_path):
    write_run(tmp_path)
    figs = reverse.measure(str(tmp_path))
    assert figs["irsp_out_ua"] == pytest.approx(0.030, rel=1e-3)
    assert figs["gma_v"] == pytest.approx(0.64, rel=1e-3)
    assert figs["gma_signed_v"] == pytest.approx(0.64, rel=1e-3)
    assert figs["out_mv"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_in_both_orders(tmp_path, swap):
    a, b = (0.1e-3, 0.2, -0.4e-6), (2e-3, 0.05, -0.1e-6)
    write_run(tmp_path, *((b, a) if swap else (a, b)))
    figs = reverse.measure(str(tmp_path))
    assert figs["irsp_out_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figs["gma_v"] == pytest.approx(0.2, rel=1e-3)
    assert figs["out_mv"] == pytest.approx(2.0, rel=1e-3)


def test_current_into_the_pin_and_gm_below_a_read_zero(tmp_path):
    # the current flows into RSP (positive) and GM sits 0.3 V below A at both points
    write_run(tmp_path, (0.1e-3, -0.3, 2e-6), (0.1e-3, -0.35, 1e-6))
    figs = reverse.measure(str(tmp_path))
    assert figs["irsp_out_ua"] == 0.0
    assert figs["gma_v"] == 0.0
    assert figs["gma_signed_v"] == pytest.approx(-0.3, rel=1e-3)


def test_negative_out_reads_its_magnitude(tmp_path):
    write_run(tmp_path, (-4e-3, 0.1, -1e-9), (1e-3, 0.1, -1e-9))
    assert reverse.measure(str(tmp_path))["out_mv"] == pytest.approx(4.0, rel=1e-3)


def test_not_settled_fails(tmp_path):
    # GM still climbing with a 100 us time constant at 200 us
    write_run(tmp_path, tau=100e-6)
    with pytest.raises(MeasureError, match="not settled"):
        reverse.measure(str(tmp_path))


def test_run_that_stops_early_fails(tmp_path):
    write_run(tmp_path)
    short = T < 120e-6
    write_point(tmp_path, 50, np.full(short.sum(), 1e-4), np.full(short.sum(), 0.5),
                np.full(short.sum(), -1e-8), t=T[short])
    with pytest.raises(MeasureError, match="before 200 us"):
        reverse.measure(str(tmp_path))


def test_missing_table_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "reverse_50mv.dat")
    with pytest.raises(MeasureError, match="reverse_50mv.dat: no such file"):
        reverse.measure(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "reverse_garbled.dat"), tmp_path / "reverse_5mv.dat")
    with pytest.raises(MeasureError, match="not finite"):
        reverse.measure(str(tmp_path))


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    write_run(tmp_path)
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = {k: float(v) for k, v in (line.split(" = ") for line in r.stdout.splitlines())}
    expect = {"irsp_out_ua": 0.03, "gma_v": 0.64, "out_mv": 0.3, "gma_signed_v": 0.64}
    assert figs == pytest.approx(expect, rel=1e-3)
