"""Tests of bench/meas/inner.py: the inner loop's margins from two injections.

A band-pass loop gain (zeros at DC, as Cc gives, and real poles) with margins
known in closed form (the phase is a sum of arctangents, the crossings found by a
root search on the formula, not on the table) is put into a network seen from the
break by test_loop's probe_runs, and the probe's two runs written as wrdata does.
"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

import inner
import loop
from test_loop import probe_runs, write_wrdata
from wrdata import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
INNER_PY = os.path.join(os.path.dirname(HERE), "bench", "meas", "inner.py")
FREQ = np.logspace(0, 10, 10 * 25 + 1)    # bench/inner.sp's sweep


class BandPass:
    """T = k (j f / fz) / prod(1 + j f / p) / prod(Q): a zero at DC (Cc), real poles
    p, and pairs (f0, q, rhp) with Q = 1 - (f / f0)^2 + j f / (f0 q), or with the
    last term's sign turned (rhp: a pair in the right half plane)."""

    def __init__(self, k, poles, fz, pairs=()):
        self.k, self.poles, self.fz, self.pairs = k, poles, fz, pairs

    def __call__(self, f):
        f = np.asarray(f, dtype=float)
        t = self.k * (1j * f / self.fz)
        for p in self.poles:
            t = t / (1 + 1j * f / p)
        for f0, q, rhp in self.pairs:
            t = t / (1 - (f / f0) ** 2 + (-1j if rhp else 1j) * f / (f0 * q))
        return t

    def phase(self, f):
        """The phase in deg, continuous: 90, less each pole's arctangent and each
        pair's angle (which keeps its sign from 0 to 180 deg, so atan2 never jumps)."""
        ph = 90.0 - sum(np.degrees(np.arctan(f / p)) for p in self.poles)
        for f0, q, rhp in self.pairs:
            x = f / f0
            ph = ph - np.degrees(np.arctan2((-1 if rhp else 1) * x / q, 1 - x * x))
        return ph

    def roots(self, g):
        grid = np.linspace(0, 10, 4001)
        vals = np.array([g(x) for x in grid])
        return [brentq(g, grid[k], grid[k + 1], xtol=1e-12)
                for k in np.nonzero(np.sign(vals[:-1]) != np.sign(vals[1:]))[0]]

    def crossings(self):
        """(f, margin) at each |T| = 1, by a root search on the formula; the margin
        is 180 deg less |phase|, the phase within -180 to 180 deg."""
        out = []
        for lf in self.roots(lambda x: np.log10(abs(self(10 ** x)))):
            p = (self.phase(10 ** lf) + 180.0) % 360.0 - 180.0
            out.append((10 ** lf, 180.0 - abs(p)))
        return out

    def pm(self):
        return min(m for _, m in self.crossings())

    def gm_each(self):
        """|20 log |T|| at each crossing of -180 deg (and whole turns from it)."""
        out = []
        for m in range(-2, 3):
            for lf in self.roots(lambda x: self.phase(10 ** x) - 180.0 - 360.0 * m):
                out.append(abs(20.0 * np.log10(abs(self(10 ** lf)))))
        return out

    def gm(self):
        return min(self.gm_each())


# mid-band 20 dB from 10 kHz to 3 MHz (a zero at DC, poles at 10 kHz, 3 and 20 MHz, 1 GHz)
GOOD = BandPass(1.0, (1e4, 3e6, 2e7, 1e9), fz=1e3)
# the same with twice the gain: less phase margin at the falling crossing
DOUBLE = BandPass(2.0, GOOD.poles, fz=GOOD.fz)
# a pair in the right half plane at 1 MHz (the rest of the circuit unstable with the
# branch cut): the phase rises by 180 deg there, T passes -1 on its far side (|T| 4)
RHP = BandPass(1.0, (2e7, 1e9), fz=2.5e5, pairs=((1e6, 1.0, True),))


def write_point(folder, mv, t, f=FREQ, swap=False):
    runs = probe_runs(f, t)
    for run, tag in zip(runs[::-1] if swap else runs, ("v", "i")):
        write_wrdata(os.path.join(folder, f"inner_{mv}mv_{tag}.dat"), f,
                     {"v(xc)": run["gfb"], "v(xcz)": run["gea"], "i(vx)": run["i"]})


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    res = subprocess.run([sys.executable, INNER_PY], env=env, capture_output=True, text=True)
    out = dict(line.split(" = ") for line in res.stdout.splitlines()) if res.returncode == 0 else {}
    return res, {k: float(v) for k, v in out.items()}


def test_known_margins():
    # the closed forms themselves: the falling crossing's margin and the gain margin
    (f1, m1), (f2, m2) = GOOD.crossings()
    assert f1 < 1e5 < 3e6 < f2
    assert m2 < m1
    # at 20.65 MHz: 90 - 89.97 - 81.73 - 45.92 - 1.18 deg; at about 150 MHz the
    # phase is -180 deg and |T| = 10 / (50 x 7.6 x 1.01)
    assert f2 == pytest.approx(20.65e6, rel=1e-3)
    assert GOOD.pm() == pytest.approx(51.19, abs=0.01)
    assert GOOD.gm() == pytest.approx(31.87, abs=0.01)
    assert DOUBLE.pm() < GOOD.pm() - 10
    # RHP: rising crossing near 245 kHz at about 104 deg (PM 76), falling near 4 MHz
    # at about 245 deg (-115: PM 65); -180 deg just above 1 MHz with |T| near 4
    (r1, m1), (r2, m2) = RHP.crossings()
    assert r1 == pytest.approx(2.45e5, rel=0.03) and r2 == pytest.approx(3.7e6, rel=0.1)
    assert m1 == pytest.approx(76, abs=2) and m2 == pytest.approx(65, abs=3)
    assert RHP.gm() == pytest.approx(12.0, abs=0.5)


@pytest.mark.parametrize("shape", [GOOD, DOUBLE, RHP])
def test_margins_of_a_band_pass_loop(shape):
    t = shape(FREQ)
    ugf, pm, n = loop.margin(FREQ, t, bandpass=True)
    assert n == 2
    assert pm == pytest.approx(shape.pm(), abs=0.3)
    assert ugf == pytest.approx(shape.crossings()[-1][0], rel=0.01)
    gm, nph, cond = loop.gain_margin(FREQ, t, bandpass=True)
    assert gm == pytest.approx(shape.gm(), abs=0.05)
    assert nph == len(shape.gm_each())
    # a crossing of -180 deg with |T| above 1: RHP's alone
    assert cond == (1 if shape is RHP else 0)


def test_the_far_side_crossing_is_a_margin_in_both_orders():
    # RHP's crossing at |T| 4 (12 dB) is its least; with the loop gain 4 times lower
    # at the top (a pole at 2 MHz), the high crossing becomes the least
    assert RHP.gm() == min(RHP.gm_each()) and len(RHP.gm_each()) == 2
    low = BandPass(1.0, (2e6, 2e7, 1e9), fz=2.5e5, pairs=((1e6, 1.0, True),))
    each = low.gm_each()
    assert len(each) == 2 and low.gm() < 10.0
    gm, _, _ = loop.gain_margin(FREQ, low(FREQ), bandpass=True)
    assert gm == pytest.approx(low.gm(), abs=0.05)
    gm, _, _ = loop.gain_margin(FREQ, RHP(FREQ), bandpass=True)
    assert gm == pytest.approx(RHP.gm(), abs=0.05)


def test_through_the_tables_and_a_factor_of_two(tmp_path):
    for mv in loop.SENSE_MV:
        write_point(tmp_path, mv, GOOD(FREQ))
    res, out = run_script(tmp_path)
    assert res.returncode == 0, res.stderr
    assert out["pm_deg"] == pytest.approx(GOOD.pm(), abs=0.3)
    assert out["gm_db"] == pytest.approx(GOOD.gm(), abs=0.05)
    assert out["ugf_hz"] == pytest.approx(GOOD.crossings()[-1][0], rel=0.01)
    assert out["peak_db"] == pytest.approx(20 * np.log10(np.abs(GOOD(FREQ)).max()), abs=0.01)
    write_point(tmp_path, 30, DOUBLE(FREQ))
    res, out2 = run_script(tmp_path)
    assert out2["pm_deg"] == pytest.approx(DOUBLE.pm(), abs=0.3)
    assert out2["gm_db"] == pytest.approx(GOOD.gm() - 20 * np.log10(2), abs=0.05)
    assert out2["pm_at_5mv_deg"] == pytest.approx(out["pm_at_5mv_deg"], abs=1e-6)


@pytest.mark.parametrize("worst_first", [True, False])
def test_least_over_points_in_both_orders(tmp_path, worst_first):
    pts = list(loop.SENSE_MV)
    worst = pts[0] if worst_first else pts[-1]
    for mv in pts:
        write_point(tmp_path, mv, (DOUBLE if mv == worst else GOOD)(FREQ))
    res, out = run_script(tmp_path)
    assert res.returncode == 0, res.stderr
    assert out["pm_deg"] == pytest.approx(DOUBLE.pm(), abs=0.3)
    assert out["gm_db"] == pytest.approx(DOUBLE.gm(), abs=0.05)
    assert out[f"pm_at_{worst}mv_deg"] == pytest.approx(DOUBLE.pm(), abs=0.3)
    other = pts[-1] if worst_first else pts[0]
    assert out[f"pm_at_{other}mv_deg"] == pytest.approx(GOOD.pm(), abs=0.3)
    assert out["ugf_hz"] == pytest.approx(DOUBLE.crossings()[-1][0], rel=0.01)


def piecewise(mag_knots, ph_knots, x_knots):
    x = np.log10(FREQ)
    mag = 10 ** (np.interp(x, x_knots, mag_knots) / 20)
    return mag * np.exp(1j * np.radians(np.interp(x, x_knots, ph_knots)))


@pytest.mark.parametrize("rising,falling", [(150.0, -100.0), (100.0, -150.0)])
def test_least_over_crossings_either_side(rising, falling):
    # |T| rises through 1 at 1 MHz with the phase at `rising`, falls through 1 at
    # 10 MHz at `falling`: margins 180 - |phase|, the least either way round
    x_knots = [0, 5, 6, 6.5, 7, 8, 10]
    t = piecewise([-100, -20, 0, 10, 0, -20, -60], [90, 110, rising, 0, falling, -170, -200], x_knots)
    ugf, pm, n = loop.margin(FREQ, t, bandpass=True)
    assert n == 2 and ugf == pytest.approx(1e7, rel=0.01)
    assert pm == pytest.approx(min(180 - abs(rising), 180 - abs(falling)), abs=0.01)


def test_swapped_injections_fail(tmp_path):
    for mv in loop.SENSE_MV:
        write_point(tmp_path, mv, GOOD(FREQ), swap=(mv == 20))
    res, _ = run_script(tmp_path)
    assert res.returncode != 0
    assert "inner loop at 20 mV" in res.stderr
    assert "pm_deg" not in res.stdout


def test_positive_feedback_fails():
    with pytest.raises(MeasureError, match="negative-feedback"):
        loop.margin(FREQ, -GOOD(FREQ), bandpass=True)


def test_a_loop_that_does_not_vanish_at_dc_fails():
    # the outer loop's shape (|T| above 1 at the sweep's bottom) is no band-pass loop
    t = 1e4 / (1 + 1j * FREQ / 100.0) / (1 + 1j * FREQ / 1e8)
    with pytest.raises(MeasureError, match="not below 1"):
        loop.margin(FREQ, t, bandpass=True)
    with pytest.raises(MeasureError, match="never rises above 1"):
        loop.margin(FREQ, 0.1 * GOOD(FREQ), bandpass=True)


def test_missing_and_garbled_tables_fail(tmp_path):
    for mv in loop.SENSE_MV:
        write_point(tmp_path, mv, GOOD(FREQ))
    os.remove(tmp_path / "inner_40mv_i.dat")
    res, _ = run_script(tmp_path)
    assert res.returncode != 0 and "inner_40mv_i.dat" in res.stderr
    write_point(tmp_path, 40, GOOD(FREQ))
    shutil.copy(os.path.join(CASES, "inner_garbled_v.dat"), tmp_path / "inner_10mv_v.dat")
    res, _ = run_script(tmp_path)
    assert res.returncode != 0 and "inner_10mv_v.dat" in res.stderr
    assert "pm_deg" not in res.stdout


def test_tables_without_the_injection_node_fail(tmp_path):
    for mv in loop.SENSE_MV:
        write_point(tmp_path, mv, GOOD(FREQ))
    # loop.sp's names in inner's place: no v(xc)
    v, _ = probe_runs(FREQ, GOOD(FREQ))
    write_wrdata(tmp_path / "inner_50mv_v.dat", FREQ, {"v(gfb)": v["gfb"], "v(gea)": v["gea"], "i(vx)": v["i"]})
    res, _ = run_script(tmp_path)
    assert res.returncode != 0 and "v(xc)" in res.stderr


def test_the_module_reads_the_right_names():
    assert inner.VECS[0] == "v(xc)" and "i(vx)" in inner.VECS
