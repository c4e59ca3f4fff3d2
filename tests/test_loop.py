"""Tests of bench/meas/loop.py: double-injection loop gain and phase margin.

The synthetic tables are made here: a loop gain T(f) with a known phase margin
is built into a network seen from the break (admittances y11, y12, y21, y22 with
T = (y12 + y21) / (y11 + y22), the EA's output admittance, the feedback block's
input admittance and a reverse path), the probe's two runs are solved from it,
and the results are written as ngspice's wrdata would.
"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import loop
from wrdata import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
LOOP_PY = os.path.join(os.path.dirname(HERE), "bench", "meas", "loop.py")
FREQ = np.logspace(-2, 9, 11 * 25 + 1)
EA_GAIN = 1e5  # 100 dB


def two_pole(f, pm_deg, fc, p2):
    """T = A0 / ((1 + s/p1)(1 + s/p2)) with |T(fc)| = 1 and the given margin."""
    lag1 = 180.0 - pm_deg - np.degrees(np.arctan(fc / p2))
    assert 0 < lag1 < 90
    p1 = fc / np.tan(np.radians(lag1))
    a0 = np.hypot(1, fc / p1) * np.hypot(1, fc / p2)
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def probe_runs(f, t):
    """Solve the probe's two runs on a network that has loop gain t."""
    s = 2j * np.pi * f
    y11 = 1 / 2e5 + s * 0.4e-12       # the EA's output
    y22 = 1 / 1e9 + s * 1.5e-12       # MP0's gate
    y21 = -s * 60e-15                 # reverse path around the break
    y12 = t * (y11 + y22) - y21
    runs = []
    for vx, ix in ((1.0, 0.0), (0.0, 1.0)):
        out = {k: np.empty(f.size, complex) for k in ("gea", "gfb", "i")}
        for k in range(f.size):
            # unknowns v(gea), v(gfb), i(vx); i(vx) runs from GFB through Vx into GEA
            m = np.array([[-1, 1, 0],
                          [y11[k], y12[k], -1],
                          [y21[k], y22[k], 1]], complex)
            out["gea"][k], out["gfb"][k], out["i"][k] = np.linalg.solve(m, [vx, 0, ix])
        runs.append(out)
    return runs


def write_wrdata(path, f, cols):
    names = list(cols)
    with open(path, "w") as fh:
        fh.write(" frequency " + " ".join(f"{n} {n}" for n in names) + "\n")
        for k in range(f.size):
            vals = [f"{f[k]:.8e}"]
            for n in names:
                vals += [f"{cols[n][k].real:.8e}", f"{cols[n][k].imag:.8e}"]
            fh.write(" " + " ".join(vals) + "\n")


def write_point(folder, mv, t, f=FREQ):
    for run, tag in zip(probe_runs(f, t), ("v", "i")):
        # the EA's input: v(gea) / EA_GAIN across A - B, on a common level
        vb = 0.3 * run["gfb"]
        cols = {"v(gfb)": run["gfb"], "v(gea)": run["gea"], "i(vx)": run["i"],
                "v(xdut.a)": vb + run["gea"] / EA_GAIN, "v(xdut.b)": vb}
        write_wrdata(os.path.join(folder, f"loop_{mv}mv_{tag}.dat"), f, cols)


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    loop.main()
    out = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_formula_recovers_t_with_reverse_path():
    t = two_pole(FREQ, 45.0, 1e6, 1e6 / 1.2)
    v, i = probe_runs(FREQ, t)
    got = loop.tian_loop_gain(v["gfb"], v["i"], i["gfb"], i["i"])
    assert np.allclose(got, t, rtol=1e-9)
    # the runs swapped do not give T
    swapped = loop.tian_loop_gain(i["gfb"], i["i"], v["gfb"], v["i"])
    assert not np.allclose(swapped, t, rtol=1e-2)


@pytest.mark.parametrize("pm, p2", [(45.0, 1e6 / 1.2), (76.0, 3e6)])
def test_two_pole_margin_through_tables(tmp_path, monkeypatch, capsys, pm, p2):
    for mv in loop.SENSE_MV:
        write_point(tmp_path, mv, two_pole(FREQ, pm, 1e6, p2))
    out = run_main(tmp_path, monkeypatch, capsys)
    assert out["pm_deg"] == pytest.approx(pm, abs=0.3)
    assert out["ugf_hz"] == pytest.approx(1e6, rel=0.01)
    assert out["ea_gain_db"] == pytest.approx(100.0, abs=0.01)
    assert out["pm_at_30mv_deg"] == pytest.approx(pm, abs=0.3)


def test_factor_two_moves_unity_gain_and_margin():
    t = two_pole(FREQ, 45.0, 1e6, 1e6 / 1.2)
    ugf, pm, _ = loop.margin(FREQ, 2 * t)
    assert ugf > 1.3e6 and pm < 40.0


def test_one_pole_gives_near_90_not_minus_90():
    p1 = 100.0
    t = 1e4 / (1 + 1j * FREQ / p1)
    ugf, pm, n = loop.margin(FREQ, t)
    fc = p1 * np.sqrt(1e8 - 1)
    assert n == 1
    assert ugf == pytest.approx(fc, rel=0.01)
    assert pm == pytest.approx(180.0 - np.degrees(np.arctan(fc / p1)), abs=0.1)


def test_swapped_sign_fails(tmp_path, monkeypatch, capsys):
    for mv in loop.SENSE_MV:
        write_point(tmp_path, mv, -two_pole(FREQ, 45.0, 1e6, 1e6 / 1.2))
    with pytest.raises(MeasureError, match="negative-feedback"):
        run_main(tmp_path, monkeypatch, capsys)


@pytest.mark.parametrize("worst_first", [True, False])
def test_least_margin_and_highest_ugf_in_both_orders(tmp_path, monkeypatch, capsys, worst_first):
    pts = list(loop.SENSE_MV)
    worst = pts[0] if worst_first else pts[-1]
    for mv in pts:
        if mv == worst:
            t = two_pole(FREQ, 45.0, 1.5e6, 1.5e6 / 1.2)
        else:
            t = two_pole(FREQ, 76.0, 1e6, 3e6)
        write_point(tmp_path, mv, t)
    out = run_main(tmp_path, monkeypatch, capsys)
    assert out["pm_deg"] == pytest.approx(45.0, abs=0.3)
    assert out[f"pm_at_{worst}mv_deg"] == pytest.approx(45.0, abs=0.3)
    other = pts[-1] if worst_first else pts[0]
    assert out[f"pm_at_{other}mv_deg"] == pytest.approx(76.0, abs=0.3)
    assert out["ugf_hz"] == pytest.approx(1.5e6, rel=0.01)


def test_no_crossing_fails():
    t = 0.5 / (1 + 1j * FREQ / 1e3)
    with pytest.raises(MeasureError, match="not above 1"):
        loop.margin(FREQ, t)
    t = 1e4 / (1 + 1j * FREQ / 1e12)
    with pytest.raises(MeasureError, match="not below 1"):
        loop.margin(FREQ, t)


def test_several_crossings_take_least_margin_and_last_crossing():
    # |T| falls through 1 at 1 kHz, rises again at 10 kHz, falls at 100 kHz,
    # with phases -100, -150 and -120 deg there: margins 80, 30 and 60 deg.
    x = np.log10(FREQ)
    mag_db = np.interp(x, [-2, 2, 3, 3.5, 4, 4.5, 5, 9], [40, 20, 0, -10, 0, 10, 0, -60])
    ph = np.interp(x, [-2, 3, 4, 5, 9], [-5, -100, -150, -120, -170])
    t = 10 ** (mag_db / 20) * np.exp(1j * np.radians(ph))
    ugf, pm, n = loop.margin(FREQ, t)
    assert n == 3
    assert ugf == pytest.approx(1e5, rel=0.01)
    assert pm == pytest.approx(30.0, abs=0.5)


def copy_good(tmp_path):
    for mv in loop.SENSE_MV:
        write_point(tmp_path, mv, two_pole(FREQ, 76.0, 1e6, 3e6))


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, LOOP_PY], env=env, capture_output=True, text=True)


def test_script_passes_on_good_tables(tmp_path):
    copy_good(tmp_path)
    res = run_script(tmp_path)
    assert res.returncode == 0, res.stderr
    assert "pm_deg = 7" in res.stdout


def test_missing_table_fails(tmp_path):
    copy_good(tmp_path)
    os.remove(tmp_path / "loop_30mv_i.dat")
    res = run_script(tmp_path)
    assert res.returncode != 0
    assert "loop_30mv_i.dat" in res.stderr
    assert "pm_deg" not in res.stdout


def test_garbled_table_fails(tmp_path):
    copy_good(tmp_path)
    shutil.copy(os.path.join(CASES, "loop_garbled_v.dat"), tmp_path / "loop_20mv_v.dat")
    res = run_script(tmp_path)
    assert res.returncode != 0
    assert "loop_20mv_v.dat" in res.stderr


def test_table_without_probe_current_fails(tmp_path):
    copy_good(tmp_path)
    shutil.copy(os.path.join(CASES, "loop_wrongnames_i.dat"), tmp_path / "loop_5mv_i.dat")
    res = run_script(tmp_path)
    assert res.returncode != 0
    assert "i(vx)" in res.stderr


def test_runs_at_different_frequencies_fail(tmp_path):
    copy_good(tmp_path)
    f2 = np.logspace(-2, 9, 11 * 20 + 1)
    t = two_pole(f2, 76.0, 1e6, 3e6)
    v, _ = probe_runs(f2, t)
    write_wrdata(tmp_path / "loop_40mv_v.dat", f2,
                 {"v(gfb)": v["gfb"], "v(gea)": v["gea"], "i(vx)": v["i"],
                  "v(xdut.a)": v["gea"] / EA_GAIN, "v(xdut.b)": 0 * v["gea"]})
    res = run_script(tmp_path)
    assert res.returncode != 0
    assert "different frequencies" in res.stderr


# Gain margin


def three_pole(f, a0, p1, p2, p3):
    return a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2) * (1 + 1j * f / p3))


def three_pole_gm_db(a0, p1, p2, p3):
    # the phase is -180 deg where f^2 = p1 p2 + p2 p3 + p3 p1
    fc = np.sqrt(p1 * p2 + p2 * p3 + p3 * p1)
    return -20 * np.log10(abs(three_pole(fc, a0, p1, p2, p3)))


def test_three_equal_poles_known_margin():
    # A0 / (1 + s/p)^3 reaches -180 deg at sqrt(3) p, where |T| = A0 / 8
    gm, n, cond = loop.gain_margin(FREQ, three_pole(FREQ, 4.0, 1e4, 1e4, 1e4))
    assert gm == pytest.approx(20 * np.log10(2.0), abs=0.02)
    assert n == 1 and cond == 0
    # twice the loop gain: 6.02 dB less
    gm2, _, _ = loop.gain_margin(FREQ, three_pole(FREQ, 8.0 / 3.0, 1e4, 1e4, 1e4))
    assert gm2 == pytest.approx(20 * np.log10(3.0), abs=0.02)


def test_three_unequal_poles_known_margin():
    a0, p = 1000.0, (100.0, 1e5, 1e6)
    expect = three_pole_gm_db(a0, *p)
    assert expect == pytest.approx(20.8, abs=0.1)
    gm, n, _ = loop.gain_margin(FREQ, three_pole(FREQ, a0, *p))
    assert gm == pytest.approx(expect, abs=0.02)
    gm2, _, _ = loop.gain_margin(FREQ, three_pole(FREQ, 2 * a0, *p))
    assert gm2 == pytest.approx(expect - 20 * np.log10(2.0), abs=0.02)


def test_two_poles_and_a_right_half_plane_zero_known_margin():
    # A0 (1 - s/z) / ((1 + s/p1)(1 + s/p2)): -180 deg where f^2 = p1 p2 + z p1 + z p2
    a0, p1, p2, z = 1e4, 100.0, 3e6, 1e7
    t = a0 * (1 - 1j * FREQ / z) / ((1 + 1j * FREQ / p1) * (1 + 1j * FREQ / p2))
    fc = np.sqrt(p1 * p2 + z * p1 + z * p2)
    tc = a0 * (1 - 1j * fc / z) / ((1 + 1j * fc / p1) * (1 + 1j * fc / p2))
    assert abs(np.degrees(np.angle(tc))) == pytest.approx(180.0, abs=1e-6)
    gm, n, _ = loop.gain_margin(FREQ, t)
    assert n == 1
    assert gm == pytest.approx(-20 * np.log10(abs(tc)), abs=0.02)
    assert gm == pytest.approx(20.0, abs=0.1)


def test_gain_margin_of_a_swapped_sign_fails():
    with pytest.raises(MeasureError, match="negative-feedback"):
        loop.gain_margin(FREQ, -three_pole(FREQ, 4.0, 1e4, 1e4, 1e4))


def piecewise(mag_knots, ph_knots, x_knots):
    x = np.log10(FREQ)
    mag = 10 ** (np.interp(x, x_knots, mag_knots) / 20)
    return mag * np.exp(1j * np.radians(np.interp(x, x_knots, ph_knots)))


@pytest.mark.parametrize("mag_knots,expect", [
    # the phase crosses -180 deg five times: twice with |T| above 1 (28.3 and 21.7 dB:
    # no margin), then at -17.14, -25 and -31.67 dB: the least margin is the first
    ([60, 30, 25, 20, 0, -20, -30, -35, -120], 120 / 7),
    # the same crossings at -25.71, -25 and -15 dB: the least margin is the last
    ([60, 30, 25, 20, 0, -30, -20, -5, -120], 15.0),
])
def test_least_of_several_phase_crossings_either_order(mag_knots, expect):
    x_knots = [-2, 2, 2.5, 3, 4, 5, 5.5, 6, 9]
    ph_knots = [-5, -170, -200, -170, -120, -190, -170, -200, -260]
    gm, n, cond = loop.gain_margin(FREQ, piecewise(mag_knots, ph_knots, x_knots))
    assert cond == 2 and n == 3
    assert gm == pytest.approx(expect, abs=0.01)


def test_no_phase_crossing_reads_the_sweep_top():
    # two poles never reach -180 deg: the margin is read at 1 GHz, a lower bound
    t = two_pole(FREQ, 76.0, 1e6, 3e6)
    gm, n, _ = loop.gain_margin(FREQ, t)
    assert n == 0
    assert gm == pytest.approx(-20 * np.log10(abs(t[-1])), abs=1e-6)
    assert gm > 100


def test_no_phase_crossing_with_too_much_gain_at_the_top_fails():
    # one pole, swept to 10 MHz only: |T| is -20 dB at the top, no crossing seen
    f = np.logspace(-2, 7, 9 * 25 + 1)
    t = 1e4 / (1 + 1j * f / 100.0)
    with pytest.raises(MeasureError, match="gain margin is unknown"):
        loop.gain_margin(f, t)


def test_no_phase_crossing_with_gain_rising_at_the_top_fails():
    # |T| falls to -60 dB at 100 MHz and rises to -40 dB at 1 GHz; the phase stays above -180
    t = piecewise([60, 0, -60, -40], [-5, -120, -150, -160], [-2, 4, 8, 9])
    with pytest.raises(MeasureError, match="not falling"):
        loop.gain_margin(FREQ, t)


@pytest.mark.parametrize("worst_first", [True, False])
def test_least_gain_margin_over_points_in_both_orders(tmp_path, monkeypatch, capsys, worst_first):
    pts = list(loop.SENSE_MV)
    worst = pts[0] if worst_first else pts[-1]
    for mv in pts:
        a0 = 4.0 if mv == worst else 2.0          # 6.02 dB against 12.04 dB
        write_point(tmp_path, mv, three_pole(FREQ, a0, 1e4, 1e4, 1e4))
    out = run_main(tmp_path, monkeypatch, capsys)
    assert out["gm_db"] == pytest.approx(20 * np.log10(2.0), abs=0.02)
    assert out[f"gm_at_{worst}mv_db"] == pytest.approx(20 * np.log10(2.0), abs=0.02)
    other = pts[-1] if worst_first else pts[0]
    assert out[f"gm_at_{other}mv_db"] == pytest.approx(20 * np.log10(4.0), abs=0.02)


def test_script_prints_gain_margin_and_says_where_it_read_it(tmp_path):
    copy_good(tmp_path)
    res = run_script(tmp_path)
    assert res.returncode == 0, res.stderr
    out = dict(line.split(" = ") for line in res.stdout.splitlines())
    assert float(out["gm_db"]) > 100
    assert "read at the sweep's top" in res.stderr


def test_script_fails_when_the_gain_margin_is_unknown(tmp_path):
    copy_good(tmp_path)
    t = piecewise([60, 0, -60, -40], [-5, -120, -150, -160], [-2, 4, 8, 9])
    write_point(tmp_path, 20, t)
    res = run_script(tmp_path)
    assert res.returncode != 0
    assert "gain margin is unknown" in res.stderr
    assert "gm_db" not in res.stdout
