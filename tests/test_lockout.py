"""Tests of bench/meas/lockout.py: the headroom lockout's release and the transfer
just above it."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import lockout
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "lockout.py")
VCC = 2.9
T = np.linspace(0.0, 200e-6, 20001)      # 10 ns apart


def ramp_table(path, hrel, pg_high_from_start=False, falls_again=False):
    """head 0.2 V, rising from 50 us at 5 mV/us; PGOOD steps to VCC where head
    passes hrel (a 20 ns edge), 30 mV sense, OUT 0 V."""
    t = T[T <= 130e-6]
    head = 0.2 + 5e3 * np.clip(t - 50e-6, 0.0, None)
    pg = VCC * np.clip((head - hrel) / 1e-4 + 0.5, 0.0, 1.0)
    if pg_high_from_start:
        pg[:] = VCC
    if falls_again:
        pg[t > 120e-6] = 0.0
    write_table(path, {"time": t, "v(out)": 0 * t, "vsense": 0 * t + 0.03, "head": head,
                       "v(xdut.xtop.pgood)": pg, "v(vcc)": 0 * t + VCC})


def func_table(path, hold, errs=(0.0, 0.0, 0.0), wobble=0.0):
    """vsense 5, 30 and 50 mV until 120, 160 and 200 us; OUT = 25 x vsense + errs[k]."""
    vs = np.where(T <= 120e-6, 0.005, np.where(T <= 160e-6, 0.030, 0.050))
    e = np.where(T <= 120e-6, errs[0], np.where(T <= 160e-6, errs[1], errs[2]))
    out = 25 * vs + e + wobble * np.sin(2 * np.pi * T / 3e-6)
    write_table(path, {"time": T, "v(out)": out, "vsense": vs, "head": 0 * T + hold,
                       "v(xdut.xtop.pgood)": 0 * T + VCC, "v(vcc)": 0 * T + VCC})


def write_run(folder, rels, errs=((0, 0, 0),) * 3, margin=0.025):
    for lab, hrel, e in zip(lockout.LABELS, rels, errs):
        ramp_table(os.path.join(folder, f"ramp{lab}.dat"), hrel)
        func_table(os.path.join(folder, f"func{lab}.dat"), hrel + margin, e)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("rels", [(0.30, 0.32, 0.35), (0.35, 0.32, 0.30)])
def test_known_releases_drift_and_greatest_in_both_orders(tmp_path, rels):
    write_run(tmp_path, rels)
    figs = lockout.measure(str(tmp_path))
    for lab, hrel in zip(lockout.LABELS, rels):
        assert figs[f"lockout_release_{lab}_v"] == pytest.approx(hrel, abs=2e-4)
    assert figs["lockout_release_max_v"] == pytest.approx(0.35, abs=2e-4)
    assert figs["lockout_drift_mv"] == pytest.approx(50.0, abs=0.4)
    assert figs["lockout_hold_mv"] == pytest.approx(25.0, abs=0.4)


@pytest.mark.parametrize("errs", [((1e-3, -4e-3, 2e-3), (0, 0, 0), (0, 0, 0)),
                                  ((0, 0, 0), (0, 0, 0), (2e-3, 1e-3, -4e-3))])
def test_worst_transfer_error_is_a_magnitude_wherever_it_lies(tmp_path, errs):
    write_run(tmp_path, (0.30, 0.31, 0.32), errs)
    assert lockout.measure(str(tmp_path))["lockout_func_err_mv"] == pytest.approx(4.0, abs=1e-3)


def test_script_prints_the_figures(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    res = run_script(tmp_path)
    assert res.returncode == 0, res.stderr
    assert "lockout_release_max_v = 0.32" in res.stdout
    assert "lockout_drift_mv = 20" in res.stdout


def test_pgood_high_at_the_ramps_start_fails(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    ramp_table(tmp_path / "ramp10.dat", 0.31, pg_high_from_start=True)
    with pytest.raises(MeasureError, match="already high"):
        lockout.measure(str(tmp_path))


def test_no_release_on_the_ramp_fails(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    ramp_table(tmp_path / "ramp13.dat", 0.7)
    with pytest.raises(MeasureError, match="does not rise"):
        lockout.measure(str(tmp_path))


def test_pgood_falling_again_fails(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    ramp_table(tmp_path / "ramp07.dat", 0.30, falls_again=True)
    with pytest.raises(MeasureError, match="falls again"):
        lockout.measure(str(tmp_path))


def test_hold_far_above_the_release_fails(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    func_table(tmp_path / "func10.dat", 0.31 + 0.1)
    with pytest.raises(MeasureError, match="above the release"):
        lockout.measure(str(tmp_path))


def test_out_not_still_fails(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    func_table(tmp_path / "func07.dat", 0.325, wobble=1e-3)
    with pytest.raises(MeasureError, match="not still"):
        lockout.measure(str(tmp_path))


def test_missing_table_fails(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    os.remove(tmp_path / "func13.dat")
    with pytest.raises(MeasureError, match="no such file"):
        lockout.measure(str(tmp_path))
    assert run_script(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, (0.30, 0.31, 0.32))
    shutil.copy(os.path.join(CASES, "lockout_garbled.dat"), tmp_path / "ramp07.dat")
    with pytest.raises(MeasureError):
        lockout.measure(str(tmp_path))
    res = run_script(tmp_path)
    assert res.returncode != 0 and "lockout:" in res.stderr
