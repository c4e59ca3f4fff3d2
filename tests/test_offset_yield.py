"""Tests of bench/offset_yield.py's reader and record (the yield record of the offset).

tests/cases/offset_yield/good holds run.log files as the dc deck writes them: tt
samples 0.5, -1.5, 0.25, 0.75 mV and slow_cold -0.2, 0.1, 2.5, -0.4 mV; garbled has
a sample whose vos_mv is not a number, stalled one that printed no figure, aborted one
whose transient stopped (timestep too small) though the deck echoed vos_mv = 0.
"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
import offset_yield as oy  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "offset_yield")


def test_known_answer():
    v = oy.read_corner(os.path.join(CASES, "good"), "tt", 4)
    assert list(v) == [0.5, -1.5, 0.25, 0.75]          # sample order, signs kept
    s = oy.summary(v)
    assert s["mean"] == pytest.approx(0.0)
    # sigma (n - 1) of 0.5, -1.5, 0.25, 0.75: sqrt(3.125 / 3)
    assert s["sigma"] == pytest.approx(np.sqrt(3.125 / 3), rel=1e-12)
    assert s["hi"] == pytest.approx(3 * np.sqrt(3.125 / 3))
    assert s["lo"] == pytest.approx(-3 * np.sqrt(3.125 / 3))
    assert (s["worst_sample"], s["worst"]) == (2, -1.5)  # the largest magnitude, its sign kept
    assert s["beyond"] == 0


def test_worst_in_both_orders_and_beyond_limit():
    v = oy.read_corner(os.path.join(CASES, "good"), "slow_cold", 4)
    s = oy.summary(v)
    assert (s["worst_sample"], s["worst"], s["beyond"]) == (3, 2.5, 1)
    r = oy.summary(v[::-1])
    assert (r["worst_sample"], r["worst"], r["beyond"]) == (2, 2.5, 1)
    assert oy.summary([-3.0, 1.0])["worst"] == -3.0
    assert oy.summary([1.0, -3.0])["worst"] == -3.0


def test_record_names_commit_and_figures():
    stats = {"tt": oy.summary([0.5, -1.5, 0.25, 0.75])}
    text = oy.record(stats, "abc1234", "signoff sim ...", "2026-12-24 04:00 UTC")
    assert "commit abc1234" in text
    assert "| tt | 4 | +0.0000 | 0.5774 (sample" not in text  # sigma is 1.0206, not a population's
    assert "| tt | 4 | +0.0000 | 1.0206 |" in text
    assert "-1.500 (sample 2)" in text


def test_garbled_sample_fails():
    with pytest.raises(oy.YieldError, match="not a number"):
        oy.read_corner(os.path.join(CASES, "garbled"), "tt", 3)


def test_stalled_sample_fails():
    with pytest.raises(oy.YieldError, match="0 lines 'vos_mv"):
        oy.read_corner(os.path.join(CASES, "stalled"), "tt", 2)


def test_missing_sample_fails():
    with pytest.raises(oy.YieldError, match="no such file"):
        oy.read_corner(os.path.join(CASES, "good"), "tt", 5)
    with pytest.raises(oy.YieldError, match="no such file"):
        oy.read_corner(os.path.join(CASES, "good"), "fast_hot", 4)


def test_too_few_samples_fail():
    with pytest.raises(oy.YieldError):
        oy.summary([0.3])


def test_aborted_sample_fails_though_it_echoes_a_figure():
    # the dc deck echoes vos_mv = 0 after an aborted transient: never a value
    with pytest.raises(oy.YieldError, match="Timestep too small"):
        oy.read_corner(os.path.join(CASES, "aborted"), "tt", 2)
