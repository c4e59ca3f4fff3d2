"""Tests of bench/meas/wake.py: settling and rise from no load."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import wake
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "wake.py")

T0 = 10e-6      # start of the load edge
EDGE = 100e-9


def time_grid(stop=110e-6, seed=3):
    """Rising time points 2 to 10 ns apart (seeded), as a capped ngspice step gives."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(2e-9, 10e-9, int(stop / 2e-9))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t[t <= stop]


def vsense(t, mv):
    return 1e-3 * mv * np.clip((t - T0) / EDGE, 0.0, 1.0)


def delayed(t, final, delay, tau, initial=0.0):
    """OUT resting at initial, then a first-order rise to final from T0 + delay."""
    u = np.clip(t - T0 - delay, 0.0, None)
    return initial + (final - initial) * (1.0 - np.exp(-u / tau))


def write_run(folder, d40=(3e-6, 0.5e-6), d5=(20e-6, 2e-6), out40=None, out5=None):
    t = time_grid()
    y40 = delayed(t, 1.0, *d40) if out40 is None else out40
    y5 = delayed(t, 0.125, *d5) if out5 is None else out5
    write_table(os.path.join(folder, "wake40.dat"), {"time": t, "v(out)": y40, "vsense": vsense(t, 40)})
    write_table(os.path.join(folder, "wake5.dat"), {"time": t, "v(out)": y5, "vsense": vsense(t, 5)})


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("d40,d5", [((3e-6, 0.5e-6), (20e-6, 2e-6)), ((20e-6, 2e-6), (3e-6, 0.5e-6))])
def test_known_delay_and_time_constant_each_table(tmp_path, d40, d5):
    # settling to 1 %: delay + tau ln 100; 90 %: delay + tau ln 10
    write_run(tmp_path, d40, d5)
    figs = wake.measure(str(tmp_path))
    assert figs["wake_us"] == pytest.approx(1e6 * (d40[0] + d40[1] * np.log(100)), rel=2e-3)
    assert figs["wake5_t90_us"] == pytest.approx(1e6 * (d5[0] + d5[1] * np.log(10)), rel=2e-3)
    assert figs["wake_overshoot_pct"] < 1e-6


def test_band_is_one_percent_of_the_step_from_a_resting_level(tmp_path):
    # OUT rests at 20 mV: the step is 0.98 V, the band +-9.8 mV
    t = time_grid()
    write_run(tmp_path, out40=delayed(t, 1.0, 3e-6, 0.5e-6, initial=0.02))
    figs = wake.measure(str(tmp_path))
    assert figs["wake_us"] == pytest.approx(1e6 * (3e-6 + 0.5e-6 * np.log(100)), rel=2e-3)


def test_5mv_waking_too_late_fails(tmp_path):
    # OUT's 5 mV step waking too late: it does not settle within the run
    write_run(tmp_path, d5=(95e-6, 3e-6))
    with pytest.raises(MeasureError, match="not settled"):
        wake.measure(str(tmp_path))


def test_40mv_not_settled_fails(tmp_path):
    write_run(tmp_path, d40=(3e-6, 60e-6))
    with pytest.raises(MeasureError, match="not settled"):
        wake.measure(str(tmp_path))


def test_output_against_the_step_fails(tmp_path):
    t = time_grid()
    write_run(tmp_path, out40=1.0 - delayed(t, 1.0, 3e-6, 0.5e-6))
    with pytest.raises(MeasureError, match="against"):
        wake.measure(str(tmp_path))


def test_sense_stepping_down_fails(tmp_path):
    t = time_grid()
    write_table(tmp_path / "wake40.dat",
                {"time": t, "v(out)": 1.0 - delayed(t, 1.0, 3e-6, 0.5e-6), "vsense": 0.04 - vsense(t, 40)})
    t5 = time_grid()
    write_table(tmp_path / "wake5.dat",
                {"time": t5, "v(out)": delayed(t5, 0.125, 3e-6, 1e-6), "vsense": vsense(t5, 5)})
    with pytest.raises(MeasureError, match="does not step up"):
        wake.measure(str(tmp_path))


def test_missing_table_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "wake5.dat")
    with pytest.raises(MeasureError, match="wake5.dat: no such file"):
        wake.measure(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(os.path.join(CASES, "wake_garbled.dat"), tmp_path / "wake40.dat")
    with pytest.raises(MeasureError, match="not numbers|unequal length|another length"):
        wake.measure(str(tmp_path))


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    write_run(tmp_path)
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = {k: float(v) for k, v in (line.split(" = ") for line in r.stdout.splitlines())}
    assert figs["wake_us"] == pytest.approx(3 + 0.5 * np.log(100), rel=2e-3)
    assert figs["wake5_t90_us"] == pytest.approx(20 + 2 * np.log(10), rel=2e-3)


def test_t90_known_and_never_reached():
    t = time_grid()
    y = delayed(t, 0.125, 2e-6, 1e-6)
    assert wake.t90(t, y, T0, 0.125) == pytest.approx(2e-6 + 1e-6 * np.log(10), rel=2e-3)
    # OUT stops at 80 % of the step that it is asked to reach
    with pytest.raises(MeasureError, match="never reaches 90 %"):
        wake.t90(t, 0.8 * y, T0, 0.125)
