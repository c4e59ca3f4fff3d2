"""Tests of bench/meas/railramp.py: OUT's deviation while the rail ramps.

The rail is the deck's schedule (1.63 to 2.53 V, ramps of 20 us, 1 us and 100 ns,
up and down, 20 us holds); OUT is 25 x Vsense plus a static error plus a bump of
known height after each ramp, on a 5 ns grid as the deck's capped step gives.
"""

import os
import subprocess
import sys

import numpy as np
import pytest

import railramp
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "railramp.py")

LO, HI = 1.63, 2.53
# (start, length) of the six ramps, up and down in turn, as in bench/railramp.sp
RAMPS = [(10e-6, 20e-6), (50e-6, 20e-6), (90e-6, 1e-6), (111e-6, 1e-6), (132e-6, 100e-9), (152.1e-6, 100e-9)]
NAMES = ["ramp20_up", "ramp20_down", "ramp1_up", "ramp1_down", "ramp100n_up", "ramp100n_down"]
STOP = 172.2e-6
T = np.linspace(0.0, STOP, int(round(STOP / 5e-9)) + 1)
VS = np.full_like(T, 0.030)
STATIC = -2e-3


def rail(ramps=RAMPS, stop=STOP):
    knots_t, knots_v, level = [0.0], [LO], LO
    for start, length in ramps:
        nxt = HI if level == LO else LO
        knots_t += [start, start + length]
        knots_v += [level, nxt]
        level = nxt
    knots_t.append(stop)
    knots_v.append(level)
    return np.interp(T, knots_t, knots_v)


def bump(start, length, height, tau=0.5e-6):
    """A deviation that grows over the ramp to height and decays with tau after it."""
    u = T - start
    during = np.clip(u / length, 0.0, 1.0) * (u < length)
    after = np.exp(-np.clip(u - length, 0.0, None) / tau) * (u >= length)
    return height * (during + after)


def out_with(heights, static=STATIC, tau=0.5e-6):
    y = 25 * VS + static
    for (start, length), h in zip(RAMPS, heights):
        y = y + bump(start, length, h, tau)
    return y


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)


def test_ramps_found_with_start_length_and_direction():
    found = railramp.ramps(T, rail())
    assert len(found) == 6
    for (start, length, d), (s0, l0), k in zip(found, RAMPS, range(6)):
        assert start == pytest.approx(s0, abs=1e-9)
        assert length == pytest.approx(l0, rel=1e-3)
        assert d == (1 if k % 2 == 0 else -1)


def test_known_deviations_each_ramp_and_direction():
    # heights in V: positive and negative bumps; the static -2 mV adds where it has the same sign
    heights = [20e-3, -30e-3, 0.4, -0.3, 1.2, -0.5]
    devs = railramp.deviations(T, rail(), out_with(heights), VS)
    for name, h in zip(NAMES, heights):
        expect = abs(h + STATIC) if h < 0 else max(abs(h + STATIC), abs(STATIC))
        assert devs[name] == pytest.approx(expect, rel=1e-3)


@pytest.mark.parametrize("up,down", [(40e-3, 10e-3), (10e-3, 40e-3)])
def test_worst_direction_in_both_orders(tmp_path, up, down):
    heights = [up, -down, 0.1, -0.1, 0.2, -0.2]
    path = write_table(tmp_path / "railramp.dat",
                       {"time": T, "v(rail)": rail(), "v(out)": out_with(heights, static=0.0), "vsense": VS})
    figs = railramp.measure(path)
    assert figs["ramp20_dev_mv"] == pytest.approx(40.0, rel=1e-3)
    assert figs["ramp20_up_dev_mv"] == pytest.approx(up * 1e3, rel=1e-3)
    assert figs["ramp20_down_dev_mv"] == pytest.approx(down * 1e3, rel=1e-3)
    assert figs["ramp1_dev_mv"] == pytest.approx(100.0, rel=1e-3)
    assert figs["ramp100n_dev_mv"] == pytest.approx(200.0, rel=1e-3)


def test_deviation_is_against_25_times_vsense_not_the_output_alone():
    # OUT exactly 25 x Vsense at 30 mV: no deviation at all; at 12 x Vsense it is 13 x 30 mV
    exact = railramp.deviations(T, rail(), 25 * VS, VS)
    assert max(exact.values()) == pytest.approx(0.0, abs=1e-9)
    half = railramp.deviations(T, rail(), 12 * VS, VS)
    assert min(half.values()) == pytest.approx(0.39, rel=1e-6)


def test_not_settled_before_the_next_ramp_fails():
    heights = [20e-3, -30e-3, 0.4, -0.3, 1.2, -0.5]
    with pytest.raises(MeasureError, match="not settled"):
        railramp.deviations(T, rail(), out_with(heights, tau=5e-6), VS)


def test_a_missing_ramp_fails():
    # the last 100 ns ramp never comes: the rail stays high
    with pytest.raises(MeasureError, match="needs"):
        railramp.deviations(T, rail(RAMPS[:5]), out_with([0.0] * 6), VS)


def test_a_ramp_of_another_length_fails():
    ramps = list(RAMPS)
    ramps[2] = (90e-6, 2e-6)
    with pytest.raises(MeasureError, match="no known length"):
        railramp.deviations(T, rail(ramps), out_with([0.0] * 6), VS)


def test_no_rail_swing_fails():
    with pytest.raises(MeasureError, match="no ramp"):
        railramp.deviations(T, np.full_like(T, LO), out_with([0.0] * 6), VS)


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        railramp.measure(str(tmp_path / "railramp.dat"))
    path = write_table(tmp_path / "railramp.dat", {"time": T, "v(rail)": rail(), "v(out)": 25 * VS})
    with pytest.raises(MeasureError, match="vsense"):
        railramp.measure(path)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        railramp.measure(os.path.join(CASES, "railramp_garbled.dat"))


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    heights = [20e-3, -30e-3, 0.4, -0.3, 1.2, -0.5]
    write_table(tmp_path / "railramp.dat",
                {"time": T, "v(rail)": rail(), "v(out)": out_with(heights, static=0.0), "vsense": VS})
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = {k: float(v) for k, v in (line.split(" = ") for line in r.stdout.splitlines())}
    assert figs["ramp20_dev_mv"] == pytest.approx(30.0, rel=1e-3)
    assert figs["ramp1_dev_mv"] == pytest.approx(400.0, rel=1e-3)
    assert figs["ramp100n_dev_mv"] == pytest.approx(1200.0, rel=1e-3)
