"""Tests of bench/meas/settle.py on signals with known answers."""

import os
import subprocess
import sys

import numpy as np
import pytest

import settle
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "settle.py")

T0 = 10e-6      # start of the rising load edge
T1 = 40e-6      # start of the falling load edge
EDGE = 100e-9   # their length


def time_grid(stop=70e-6, seed=1):
    """Rising time points 1 to 5 ns apart (seeded), as a capped ngspice step gives."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(1e-9, 5e-9, int(stop / 1e-9))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t[t <= stop]


def ramp(t, lo=0.010, hi=0.040, t0=T0, edge=EDGE):
    return lo + (hi - lo) * np.clip((t - t0) / edge, 0.0, 1.0)


def first_order(t, y0, y1, tau, t0=T0):
    return y0 + (y1 - y0) * (1.0 - np.exp(-np.clip(t - t0, 0.0, None) / tau))


def up_and_down(t, lo=0.010, hi=0.040):
    """The bench's sense voltage: up at T0, down at T1."""
    return ramp(t, lo, hi) - (hi - lo) * np.clip((t - T1) / EDGE, 0.0, 1.0)


def out_up_and_down(t, tau_rise, tau_fall, y0=0.25, y1=1.0):
    """OUT: a first-order rise at T0 and a first-order fall at T1."""
    return first_order(t, y0, y1, tau_rise) - (y1 - y0) * (1.0 - np.exp(-np.clip(t - T1, 0.0, None) / tau_fall))


def triangle(t, centre, height, half_width):
    return height * np.clip(1.0 - np.abs(t - centre) / half_width, 0.0, None)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_edge_start_of_a_linear_ramp():
    t = time_grid()
    assert settle.edge_start(t, ramp(t)) == pytest.approx(T0, abs=1e-9)
    assert settle.edge_start(t, ramp(t, 0.04, 0.01, 7.3e-6, 200e-9)) == pytest.approx(7.3e-6, abs=1e-9)


@pytest.mark.parametrize("y0,y1", [(0.25, 1.0), (1.0, 0.25)])
def test_first_order_settles_in_tau_ln100(y0, y1):
    # 1 % of the step is left after tau ln(100) = 4.605 tau
    t = time_grid()
    tau = 0.4e-6
    ts, over, step = settle.settle(t, first_order(t, y0, y1, tau), T0)
    assert ts == pytest.approx(tau * np.log(100.0), rel=2e-3)
    assert step == pytest.approx(y1 - y0, rel=1e-9)
    assert over < 1e-9


def test_measure_from_a_table(tmp_path):
    t = time_grid()
    tau = 0.6e-6
    path = write_table(tmp_path / "settle.dat",
                       {"time": t, "v(out)": out_up_and_down(t, tau, tau), "vsense": up_and_down(t)})
    figs = settle.measure(path)
    assert figs["settle_us"] == pytest.approx(tau * np.log(100.0) * 1e6, rel=2e-3)
    assert figs["settle_fall_us"] == pytest.approx(tau * np.log(100.0) * 1e6, rel=2e-3)


@pytest.mark.parametrize("tau_rise,tau_fall", [(0.4e-6, 0.9e-6), (0.9e-6, 0.4e-6)])
def test_rise_and_fall_each_read_their_own_edge(tmp_path, tau_rise, tau_fall):
    t = time_grid()
    path = write_table(tmp_path / "settle.dat",
                       {"time": t, "v(out)": out_up_and_down(t, tau_rise, tau_fall),
                        "vsense": up_and_down(t)})
    figs = settle.measure(path)
    assert figs["settle_us"] == pytest.approx(tau_rise * np.log(100.0) * 1e6, rel=2e-3)
    assert figs["settle_fall_us"] == pytest.approx(tau_fall * np.log(100.0) * 1e6, rel=2e-3)
    assert figs["overshoot_pct"] < 1e-6 and figs["overshoot_fall_pct"] < 1e-6


def test_fall_overshoot_and_late_excursion(tmp_path):
    # after the fall, OUT undershoots by 16.30 % (zeta 0.5), and a 2 % excursion
    # below the final value 6 us after the edge ends its settling
    t = time_grid()
    zeta, wn = 0.5, 2 * np.pi * 1e6
    wd = wn * np.sqrt(1 - zeta**2)
    x = np.clip(t - T1, 0.0, None)
    h = 1 - np.exp(-zeta * wn * x) / np.sqrt(1 - zeta**2) * np.sin(wd * x + np.arccos(zeta))
    y = first_order(t, 0.25, 1.0, 0.05e-6) - 0.75 * h - 0.75 * triangle(t, T1 + 6e-6, 0.02, 0.2e-6)
    path = write_table(tmp_path / "settle.dat", {"time": t, "v(out)": y, "vsense": up_and_down(t)})
    figs = settle.measure(path)
    peak = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))
    assert figs["overshoot_fall_pct"] == pytest.approx(peak, abs=0.05)
    assert figs["settle_fall_us"] == pytest.approx(6.0 + 0.2 * (1 - 0.01 / 0.02), abs=2e-3)
    assert figs["settle_us"] == pytest.approx(0.05 * np.log(100.0), rel=5e-3)


def test_fall_not_settled_fails(tmp_path):
    t = time_grid()
    path = write_table(tmp_path / "settle.dat",
                       {"time": t, "v(out)": out_up_and_down(t, 0.4e-6, 10e-6), "vsense": up_and_down(t)})
    with pytest.raises(MeasureError, match="not settled"):
        settle.measure(path)


def test_rising_edge_alone_fails(tmp_path):
    t = time_grid()
    path = write_table(tmp_path / "settle.dat",
                       {"time": t, "v(out)": first_order(t, 0.25, 1.0, 0.4e-6), "vsense": ramp(t)})
    with pytest.raises(MeasureError, match="rising edge and then"):
        settle.measure(path)


def test_falling_edge_first_fails(tmp_path):
    t = time_grid()
    path = write_table(tmp_path / "settle.dat",
                       {"time": t, "v(out)": 1.25 - out_up_and_down(t, 0.4e-6, 0.4e-6),
                        "vsense": 0.05 - up_and_down(t)})
    with pytest.raises(MeasureError, match="rising edge and then"):
        settle.measure(path)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("h_early,h_late,expect", [
    (0.05, 0.02, 6e-6 + 0.2e-6 * (1 - 0.01 / 0.02)),   # the later, smaller excursion ends it
    (0.02, 0.05, 6e-6 + 0.2e-6 * (1 - 0.01 / 0.05)),   # the later, larger one
    (0.05, 0.005, 3e-6 + 0.2e-6 * (1 - 0.01 / 0.05)),  # the later one stays inside 1 %
])
def test_last_exit_from_the_band(sign, h_early, h_late, expect):
    # a fast step (settled in 0.25 us) plus two triangular excursions of unequal height
    t = time_grid()
    y = first_order(t, 0.25, 1.0, 0.05e-6)
    y = y + sign * 0.75 * (triangle(t, T0 + 3e-6, h_early, 0.2e-6)
                           + triangle(t, T0 + 6e-6, h_late, 0.2e-6))
    ts, _, _ = settle.settle(t, y, T0)
    assert ts == pytest.approx(expect, abs=2e-9)


def test_overshoot_of_a_second_order_step():
    # zeta 0.5: peak overshoot exp(-pi zeta / sqrt(1 - zeta^2)) = 16.30 %
    t = time_grid()
    zeta, wn = 0.5, 2 * np.pi * 1e6
    wd = wn * np.sqrt(1 - zeta**2)
    x = np.clip(t - T0, 0.0, None)
    h = 1 - np.exp(-zeta * wn * x) / np.sqrt(1 - zeta**2) * np.sin(wd * x + np.arccos(zeta))
    for y0, y1 in ((0.25, 1.0), (1.0, 0.25)):
        _, over, _ = settle.settle(t, y0 + (y1 - y0) * h, T0)
        assert over * 100 == pytest.approx(100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2)), abs=0.05)


def test_not_settled_fails():
    t = time_grid(stop=40e-6)
    with pytest.raises(MeasureError, match="not settled"):
        settle.settle(t, first_order(t, 0.25, 1.0, 10e-6), T0)


@pytest.mark.parametrize("edge", ["rising", "falling"])
def test_output_against_the_sense_step_fails(tmp_path, edge):
    t = time_grid()
    y = out_up_and_down(t, 0.4e-6, 0.4e-6)
    # OUT stepping down at the rising edge and up again at the falling one,
    # or up at both (a wrong sign on the second step only)
    if edge == "rising":
        y = 1.25 - y
    else:
        y = first_order(t, 0.25, 1.0, 0.4e-6) + 0.5 * (1.0 - np.exp(-np.clip(t - T1, 0.0, None) / 0.4e-6))
    path = write_table(tmp_path / "settle.dat", {"time": t, "v(out)": y, "vsense": up_and_down(t)})
    with pytest.raises(MeasureError, match=f"against the sense voltage on the {edge}"):
        settle.measure(path)


def test_no_sense_step_fails(tmp_path):
    t = time_grid()
    path = write_table(tmp_path / "settle.dat",
                       {"time": t, "v(out)": out_up_and_down(t, 0.4e-6, 0.4e-6),
                        "vsense": np.full_like(t, 0.01)})
    with pytest.raises(MeasureError, match="no step"):
        settle.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        settle.measure(str(tmp_path / "settle.dat"))


def test_missing_column_fails(tmp_path):
    t = time_grid()
    path = write_table(tmp_path / "settle.dat", {"time": t, "v(out)": out_up_and_down(t, 0.4e-6, 0.4e-6)})
    with pytest.raises(MeasureError, match="vsense"):
        settle.measure(path)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        settle.measure(os.path.join(CASES, "settle_garbled.dat"))


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    t = time_grid()
    write_table(tmp_path / "settle.dat",
                {"time": t, "v(out)": out_up_and_down(t, 0.4e-6, 0.7e-6), "vsense": up_and_down(t)})
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figs["settle_us"]) == pytest.approx(0.4 * np.log(100.0), rel=2e-3)
    assert float(figs["overshoot_pct"]) == pytest.approx(0.0, abs=1e-6)
    assert float(figs["settle_fall_us"]) == pytest.approx(0.7 * np.log(100.0), rel=2e-3)
    assert float(figs["overshoot_fall_pct"]) == pytest.approx(0.0, abs=1e-6)
