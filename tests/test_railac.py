"""Tests of bench/meas/railac.py: the rail's small-signal transfer to OUT."""

import os
import subprocess
import sys

import numpy as np
import pytest

import railac
from wrdata import MeasureError
from tables import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "railac.py")

# ngspice's 'ac dec 10 10k 10meg': 31 points, 100 kHz, 1 MHz and 10 MHz among them
F = 1e4 * 10 ** (np.arange(31) / 10)


def response(f):
    """A transfer with known magnitudes: 0.05 at 100 kHz (-26.02 dB), 2.0 at 1 MHz
    (+6.02 dB: OUT moves more than the rail), 0.25 at 10 MHz (-12.04 dB); each with
    its own phase, and other values between."""
    mag = np.interp(np.log10(f), [4, 5, 6, 7], [0.01, 0.05, 2.0, 0.25])
    return mag * np.exp(1j * np.log10(f))


def write_run(path, f=F, h=None, rail=1.0, out_dc=1.2506, vsense_dc=0.05):
    """A railac table as the deck writes it: v(out) = h x v(rail), complex pairs."""
    h = response(f) if h is None else h
    v_rail = np.full(f.size, rail, dtype=complex)
    v_out = h * v_rail
    cols = {"frequency": f, "v(out)": v_out.real, "v(out) ": v_out.imag,
            "v(rail)": v_rail.real, "v(rail) ": v_rail.imag,
            "out_dc": np.full(f.size, out_dc), "vsense_dc": np.full(f.size, vsense_dc)}
    return write_table(path, cols)


def run_script(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)


def test_known_transfer(tmp_path):
    figs = railac.measure(write_run(tmp_path / "railac.dat"))
    assert figs["rail_to_out_100k_db"] == pytest.approx(-26.021, abs=1e-3)
    assert figs["rail_to_out_1m_db"] == pytest.approx(+6.021, abs=1e-3)
    assert figs["rail_to_out_10m_db"] == pytest.approx(-12.041, abs=1e-3)
    assert figs["out_dc_v"] == pytest.approx(1.2506)


def test_transfer_is_out_over_the_rail(tmp_path):
    # the rail's AC at 0.5 V and OUT half as large: the same transfer; reading v(out)
    # alone would give 6.02 dB less
    f = F
    h = response(f)
    path = tmp_path / "railac.dat"
    cols = {"frequency": f, "v(out)": (0.5 * h).real, "v(out) ": (0.5 * h).imag,
            "v(rail)": np.full(f.size, 0.5), "v(rail) ": np.zeros(f.size),
            "out_dc": np.full(f.size, 1.25), "vsense_dc": np.full(f.size, 0.05)}
    figs = railac.measure(write_table(path, cols))
    assert figs["rail_to_out_1m_db"] == pytest.approx(6.021, abs=1e-3)
    assert figs["rail_to_out_100k_db"] == pytest.approx(-26.021, abs=1e-3)


def test_operating_point_not_working_fails(tmp_path):
    # OUT at 0 V with 50 mV across the shunt: the loop is not running
    with pytest.raises(MeasureError, match="not the working point"):
        railac.measure(write_run(tmp_path / "railac.dat", out_dc=0.0))
    with pytest.raises(MeasureError, match="not the working point"):
        railac.measure(write_run(tmp_path / "railac2.dat", out_dc=2.5))


def test_missing_frequency_fails(tmp_path):
    # a sweep from 20 kHz at 10 points a decade misses 100 kHz, 1 MHz and 10 MHz
    f = 2e4 * 10 ** (np.arange(28) / 10)
    with pytest.raises(MeasureError, match="no sweep point at 1e\\+05"):
        railac.measure(write_run(tmp_path / "railac.dat", f=f))


def test_no_rail_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="no AC source on the rail"):
        railac.measure(write_run(tmp_path / "railac.dat", rail=0.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        railac.measure(str(tmp_path / "railac.dat"))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "railac.dat"
    write_table(path, {"frequency": F, "v(out)": response(F).real, "v(out) ": response(F).imag,
                       "out_dc": np.full(F.size, 1.25), "vsense_dc": np.full(F.size, 0.05)})
    with pytest.raises(MeasureError, match="v\\(rail\\)"):
        railac.measure(str(path))


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="not numbers"):
        railac.measure(os.path.join(CASES, "railac_garbled.dat"))


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr and "rail_to_out" not in r.stdout
    write_run(tmp_path / "railac.dat")
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figs["rail_to_out_1m_db"]) == pytest.approx(6.021, abs=1e-3)
    assert float(figs["rail_to_out_10m_db"]) == pytest.approx(-12.041, abs=1e-3)
