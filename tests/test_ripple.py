"""Tests of bench/meas/ripple.py on signals with known amplitudes."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import ripple
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "meas", "ripple.py")

F = 1e6
W = 2 * np.pi * F


def time_grid(stop=20e-6, seed=2):
    """Rising time points 1 to 5 ns apart (seeded), as a capped ngspice step gives."""
    rng = np.random.default_rng(seed)
    dt = rng.uniform(1e-9, 5e-9, int(stop / 1e-9))
    t = np.concatenate([[0.0], np.cumsum(dt)])
    t = t[t < stop]
    return np.append(t, stop)


def bench_like(t, a_vcc=0.05, a_out=0.002, a_gm=1.0e-3, a_a=0.8e-3):
    """Signals like the bench's: each with its own phase, offset, drift and harmonic;
    OUT carries a 1 mV second harmonic beside its fundamental a_out."""
    return {
        "time": t,
        "v(vcc)": 3.3 + a_vcc * np.sin(W * t),
        "v(out)": 1.25 + a_out * np.sin(W * t + 1.0) + 1e-3 * np.sin(2 * W * t),
        "v(xdut.xtop.xfb.gm)": 1.17 + a_gm * np.sin(W * t + 0.3) + 2e-4 * np.cos(3 * W * t),
        "v(xdut.xtop.af)": 1.75 - 1e-3 * t / 20e-6 + a_a * np.sin(W * t + 0.1),
    }


def ga_amplitude(a_gm=1.0e-3, a_a=0.8e-3):
    return abs(a_gm * np.exp(0.3j) - a_a * np.exp(0.1j))


def run_script(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_amplitude_of_a_sine_with_offset_drift_and_harmonic():
    t = time_grid()
    y = 0.7 + 0.01 * t / 20e-6 + 0.0123 * np.cos(W * t - 0.4) + 0.005 * np.sin(2 * W * t)
    assert ripple.amplitude(t, y) == pytest.approx(0.0123, rel=1e-3)


def test_fit_reads_only_periods_10_to_20():
    # a large 1 MHz burst that ends before 10 us must not count
    t = time_grid()
    y = 0.003 * np.sin(W * t) + np.where(t < 9e-6, 0.5 * np.sin(W * t), 0.0)
    assert ripple.amplitude(t, y) == pytest.approx(0.003, rel=1e-3)


@pytest.mark.parametrize("a_out,expect_db,fund_db", [
    # OUT's disturbance is its fundamental and the 1 mV second harmonic together
    (0.002, 20 * np.log10(0.05 / np.hypot(0.002, 1e-3)), 20 * np.log10(0.05 / 0.002)),  # +26.99, +27.96 dB
    (0.1, 20 * np.log10(0.05 / np.hypot(0.1, 1e-3)), 20 * np.log10(0.05 / 0.1)),        # -6.02 dB
])
def test_rejection_known_ratio(tmp_path, a_out, expect_db, fund_db):
    path = write_table(tmp_path / "ripple.dat", bench_like(time_grid(), a_out=a_out))
    figs = ripple.measure(path)
    assert figs["rejection_db"] == pytest.approx(expect_db, abs=0.02)
    assert figs["rejection_fund_db"] == pytest.approx(fund_db, abs=0.02)
    assert figs["vcc_to_ga_db"] == pytest.approx(20 * np.log10(ga_amplitude() / 0.05), abs=0.1)


def test_distorted_tone_reads_lower_rejection_than_its_fundamental():
    # 2 mV fundamental, 1.5 mV second, 1 mV third harmonic and a 0.5 mV tone at
    # 2.5 MHz: sqrt(2^2 + 1.5^2 + 1^2 + 0.5^2) = 2.7386 mV against 2 mV alone
    t = time_grid()
    out = (0.9 + 2e-3 * np.sin(W * t + 0.2) + 1.5e-3 * np.sin(2 * W * t + 1.1)
           + 1e-3 * np.cos(3 * W * t) + 0.5e-3 * np.sin(2.5 * W * t))
    assert ripple.disturbance(t, out) == pytest.approx(2.7386e-3, rel=2e-3)
    assert ripple.amplitude(t, out) == pytest.approx(2e-3, rel=2e-3)


def test_a_drift_counts_as_disturbance():
    # 1 mV of linear drift over the stretch: sqrt(2) x 1 mV / sqrt(12) = 0.408 mV
    t = time_grid()
    assert ripple.disturbance(t, 0.5 + 1e-3 * (t - 10e-6) / 10e-6) == pytest.approx(0.40825e-3, rel=2e-3)


def test_other_frequency_and_stretch(tmp_path):
    # the 100 kHz bench: periods 2 to 6 of a 100 kHz tone in a 60 us run
    f = 100e3
    t = time_grid(stop=60e-6)
    w = 2 * np.pi * f
    cols = {"time": t, "v(vcc)": 3.3 + 0.05 * np.sin(w * t),
            "v(out)": 1.25 + 2e-3 * np.sin(w * t + 0.5) + 2e-3 * np.sin(3 * w * t),
            "v(xdut.xtop.xfb.gm)": 1.17 + 1e-3 * np.sin(w * t), "v(xdut.xtop.af)": np.full_like(t, 1.75)}
    path = write_table(tmp_path / "ripple.dat", cols)
    figs = ripple.measure(path, f, 2, 6)
    assert figs["rejection_db"] == pytest.approx(20 * np.log10(0.05 / np.hypot(2e-3, 2e-3)), abs=0.02)
    assert figs["rejection_fund_db"] == pytest.approx(20 * np.log10(0.05 / 2e-3), abs=0.02)
    assert figs["vcc_to_ga_db"] == pytest.approx(20 * np.log10(1e-3 / 0.05), abs=0.02)
    # the same table read as a 1 MHz run: VCC is no tone there
    with pytest.raises(MeasureError, match="no clean tone|no test"):
        ripple.measure(path)


@pytest.mark.parametrize("argv", [["1e6"], ["1e6", "10"], ["abc", "2", "6"], ["1e6", "2.5", "6"],
                                  ["1e6", "6", "2"], ["-1e6", "2", "6"], ["1e6", "2", "6", "7"],
                                  ["1e6", "2.0", "6.5"], ["1e6", "nan", "6"], ["1e6", "2", "inf"]])
def test_bad_arguments_fail(argv):
    with pytest.raises(MeasureError):
        ripple.arguments(argv)


def test_arguments_known():
    assert ripple.arguments([]) == (1e6, 10, 20)
    assert ripple.arguments(["10e6", "50", "70"]) == (10e6, 50, 70)
    # as signoff's --at passes them to bench/ripple_sweep.sp's post script
    assert ripple.arguments(["100000.0", "2.0", "6.0"]) == (100e3, 2, 6)


def test_vcc_to_ga_is_the_difference_not_either_node(tmp_path):
    # |GM - A| with GM 1 mV at 0.3 rad and A 0.8 mV at 0.1 rad is 0.2681 mV: -45.41 dB re
    # 50 mV; GM alone would read -33.98 dB, A alone -35.92 dB, GM + A -28.9 dB
    path = write_table(tmp_path / "ripple.dat", bench_like(time_grid()))
    figs = ripple.measure(path)
    assert ga_amplitude() == pytest.approx(0.26813e-3, rel=1e-3)
    assert figs["vcc_to_ga_db"] == pytest.approx(-45.41, abs=0.05)


def test_run_too_short_fails(tmp_path):
    path = write_table(tmp_path / "ripple.dat", bench_like(time_grid(stop=15e-6)))
    with pytest.raises(MeasureError, match="the fit needs"):
        ripple.measure(path)


def test_no_vcc_ripple_fails(tmp_path):
    path = write_table(tmp_path / "ripple.dat", bench_like(time_grid(), a_vcc=0.0))
    with pytest.raises(MeasureError, match="no test"):
        ripple.measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        ripple.measure(str(tmp_path / "ripple.dat"))


@pytest.mark.parametrize("level", [0.0, 1.36, 1.14])
def test_out_away_from_its_working_point_fails(tmp_path, level):
    # a dead amplifier (OUT still at 0 V, which would read as a perfect rejection)
    # and OUT 110 mV above or below 25 x 50 mV: each fails, however small its ripple
    cols = bench_like(time_grid(), a_out=1e-6)
    cols["v(out)"] = cols["v(out)"] - 1.25 + level
    path = write_table(tmp_path / "ripple.dat", cols)
    with pytest.raises(MeasureError, match="working point"):
        ripple.measure(path)


def test_out_within_its_working_point_passes(tmp_path):
    # 90 mV off 1.25 V (within 0.1 V) is still read
    cols = bench_like(time_grid())
    cols["v(out)"] = cols["v(out)"] + 0.09
    figs = ripple.measure(write_table(tmp_path / "ripple.dat", cols))
    assert figs["rejection_fund_db"] == pytest.approx(20 * np.log10(0.05 / 0.002), abs=0.02)


def test_missing_column_fails(tmp_path):
    cols = bench_like(time_grid())
    del cols["v(xdut.xtop.af)"]
    path = write_table(tmp_path / "ripple.dat", cols)
    with pytest.raises(MeasureError, match="xdut.xtop.af"):
        ripple.measure(path)


def test_garbled_line_fails():
    with pytest.raises(MeasureError):
        ripple.measure(os.path.join(CASES, "ripple_garbled.dat"))


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    write_table(tmp_path / "ripple.dat", bench_like(time_grid()))
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figs["rejection_db"]) == pytest.approx(26.99, abs=0.02)
    assert float(figs["rejection_fund_db"]) == pytest.approx(27.96, abs=0.02)
    assert float(figs["vcc_to_ga_db"]) == pytest.approx(-45.41, abs=0.1)


def test_script_with_arguments(tmp_path):
    write_table(tmp_path / "ripple.dat", bench_like(time_grid()))
    r = run_script(tmp_path, "1e6", "12", "18")
    assert r.returncode == 0, r.stderr
    r = run_script(tmp_path, "1e6", "12")
    assert r.returncode != 0 and "rejection_db" not in r.stdout
    r = run_script(tmp_path, "1e6", "12", "30")
    assert r.returncode != 0 and "the fit needs" in r.stderr


# --- another source of the tone: the rail and the die's ground, 50 and 5 mV sense ---

def sense_tables(folder, source, out_50=(2e-3, 1e-3), out_5=(0.5e-3, 0.0), a_tone=0.025,
                 f=F, stop=10e-6, tone_name=None):
    """The two tables of a --source bench: the tone (a_tone at f, on a DC level) in its
    column, OUT with a fundamental and a second harmonic (out_<mv> in V) at each point."""
    w = 2 * np.pi * f
    # steps of 1 to 5 ns at 1 MHz, as the decks' capped steps; 20 times finer at 10 MHz
    t = time_grid(stop=stop) if f < 5e6 else time_grid(stop=stop * 20) / 20
    tone = tone_name or ripple.SOURCES[source]["tone"]
    level = {"rail": 1.85, "ground": 0.0}[source]
    for mv, (fund, second), dc in ((50, out_50, 1.25), (5, out_5, 0.125)):
        cols = {"time": t, tone: level + a_tone * np.sin(w * t),
                "v(out)": dc + fund * np.sin(w * t + 0.7) + second * np.sin(2 * w * t + 0.2)}
        write_table(folder / f"{source}_{mv}mv.dat", cols)


@pytest.mark.parametrize("source", ["rail", "ground"])
def test_sense_known_rejections(tmp_path, source):
    # a 25 mV tone (50 mV pp); OUT 2 mV with a 1 mV second harmonic at 50 mV sense
    # (20 log10(25 / 2.2361) = 20.97 dB, fundamental alone 21.94 dB), 0.5 mV at 5 mV
    # sense (33.98 dB): the worse is the 50 mV point
    sense_tables(tmp_path, source)
    figs = ripple.measure_sense(str(tmp_path), source, 1e6, 5, 10)
    assert figs["rejection_50mv_db"] == pytest.approx(20.969, abs=0.01)
    assert figs["rejection_fund_50mv_db"] == pytest.approx(21.938, abs=0.01)
    assert figs["rejection_5mv_db"] == pytest.approx(33.979, abs=0.01)
    assert figs["rejection_fund_5mv_db"] == pytest.approx(33.979, abs=0.01)
    assert figs["rejection_db"] == figs["rejection_50mv_db"]


def test_sense_worse_point_either_order(tmp_path):
    # the same two OUTs swapped between the points: the worse is then the 5 mV one
    sense_tables(tmp_path, "rail", out_50=(0.5e-3, 0.0), out_5=(2e-3, 1e-3))
    figs = ripple.measure_sense(str(tmp_path), "rail", 1e6, 5, 10)
    assert figs["rejection_5mv_db"] == pytest.approx(20.969, abs=0.01)
    assert figs["rejection_50mv_db"] == pytest.approx(33.979, abs=0.01)
    assert figs["rejection_db"] == figs["rejection_5mv_db"]


def test_sense_out_larger_than_the_tone_reads_negative(tmp_path):
    # OUT moves 50 mV against a 25 mV tone: -6.02 dB, not +6.02
    sense_tables(tmp_path, "ground", out_50=(0.05, 0.0), out_5=(0.01, 0.0))
    figs = ripple.measure_sense(str(tmp_path), "ground", 1e6, 5, 10)
    assert figs["rejection_50mv_db"] == pytest.approx(-6.021, abs=0.01)
    assert figs["rejection_5mv_db"] == pytest.approx(7.959, abs=0.01)
    assert figs["rejection_db"] == pytest.approx(-6.021, abs=0.01)


def test_sense_tables_swapped_fail(tmp_path):
    # the 50 mV table holding the 5 mV point's OUT (0.125 V) and the reverse
    sense_tables(tmp_path, "rail")
    a, b = tmp_path / "rail_50mv.dat", tmp_path / "rail_5mv.dat"
    a.rename(tmp_path / "x.dat")
    b.rename(a)
    (tmp_path / "x.dat").rename(b)
    with pytest.raises(MeasureError, match="working point"):
        ripple.measure_sense(str(tmp_path), "rail", 1e6, 5, 10)


def test_sense_tone_read_from_its_own_column(tmp_path):
    # a ground table read as a rail bench: no rail tables; a rail table whose tone
    # column is missing names that column
    sense_tables(tmp_path, "ground")
    with pytest.raises(MeasureError, match="rail_50mv.dat: no such file"):
        ripple.measure_sense(str(tmp_path), "rail", 1e6, 5, 10)
    sense_tables(tmp_path, "rail", tone_name="v(vcc)")
    with pytest.raises(MeasureError, match="v\\(rail\\)"):
        ripple.measure_sense(str(tmp_path), "rail", 1e6, 5, 10)


def test_sense_other_frequency(tmp_path):
    # a 10 MHz tone, periods 20 to 30: read at 1 MHz it is no tone
    sense_tables(tmp_path, "ground", f=10e6, stop=3e-6)
    figs = ripple.measure_sense(str(tmp_path), "ground", 10e6, 20, 30)
    assert figs["rejection_db"] == pytest.approx(20.969, abs=0.01)
    with pytest.raises(MeasureError, match="no test|no clean tone"):
        ripple.measure_sense(str(tmp_path), "ground", 1e6, 1, 3)


def test_sense_one_table_missing_fails(tmp_path):
    # the 50 mV point alone is no figure
    sense_tables(tmp_path, "rail")
    os.remove(tmp_path / "rail_5mv.dat")
    with pytest.raises(MeasureError, match="rail_5mv.dat: no such file"):
        ripple.measure_sense(str(tmp_path), "rail", 1e6, 5, 10)


def test_sense_garbled_table_fails(tmp_path):
    sense_tables(tmp_path, "ground")
    shutil.copy(os.path.join(CASES, "ground_garbled.dat"), tmp_path / "ground_5mv.dat")
    with pytest.raises(MeasureError, match="ground_5mv.dat"):
        ripple.measure_sense(str(tmp_path), "ground", 1e6, 5, 10)


def test_sense_no_tone_fails(tmp_path):
    sense_tables(tmp_path, "rail", a_tone=0.0)
    with pytest.raises(MeasureError, match="no test"):
        ripple.measure_sense(str(tmp_path), "rail", 1e6, 5, 10)


def test_sense_unknown_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="no source"):
        ripple.measure_sense(str(tmp_path), "vcc", 1e6, 5, 10)


@pytest.mark.parametrize("argv", [["--source"], ["--source", "vcc", "1e6", "5", "10"],
                                  ["--source", "gnd", "1e6", "5", "10"], ["--source", "rail"]])
def test_bad_source_fails(argv):
    # VCC is the default, never named; a --source takes no default frequency
    with pytest.raises(MeasureError, match="--source .*needs"):
        ripple.source_of(argv)


def test_source_arguments_known():
    assert ripple.source_of(["--source", "ground", "10e6", "20", "30"]) == ("ground", ["10e6", "20", "30"])
    assert ripple.source_of(["100e3", "2", "6"]) == (None, ["100e3", "2", "6"])
    assert ripple.source_of([]) == (None, [])


def test_script_with_source(tmp_path):
    r = run_script(tmp_path, "--source", "rail", "1e6", "5", "10")
    assert r.returncode != 0 and "no such file" in r.stderr and "rejection" not in r.stdout
    sense_tables(tmp_path, "rail")
    r = run_script(tmp_path, "--source", "rail", "1e6", "5", "10")
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert list(figs) == ["rejection_db", "rejection_50mv_db", "rejection_5mv_db",
                          "rejection_fund_50mv_db", "rejection_fund_5mv_db"]
    assert float(figs["rejection_db"]) == pytest.approx(20.969, abs=0.01)
    r = run_script(tmp_path, "--source", "rail", "1e6", "5")
    assert r.returncode != 0 and "rejection" not in r.stdout
