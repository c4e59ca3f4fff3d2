"""Tests of doc/plots.py's reading of its inputs, and of bench/ripple_sweep.py's
reading of signoff's output: known answers, and a missing or garbled input that fails."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tables import write_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import plots  # noqa: E402
import ripple_sweep  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# --- the dc bench's transfer points -------------------------------------------------

def test_transfer_known_errors():
    # Vout 126.2, 249.5, 750.3, 1124.0, 1250.8 mV against 25 x 5, 10, 30, 45, 50 mV
    sense, err = plots.transfer(case("plots_dc_run.log"))
    assert list(sense) == [5, 10, 30, 45, 50]
    assert err == pytest.approx([1.2, -0.5, 0.3, -1.0, 0.8], abs=1e-9)


def test_transfer_garbled_value_fails():
    with pytest.raises(plots.PlotError, match="vout_30mv_v.*not a number"):
        plots.transfer(case("plots_dc_garbled.log"))


def test_transfer_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.transfer(str(tmp_path / "run.log"))


def test_transfer_missing_point_or_repeated_point_fails(tmp_path):
    with open(case("plots_dc_run.log")) as f:
        lines = f.readlines()
    short = tmp_path / "short.log"
    short.write_text("".join(ln for ln in lines if not ln.startswith("vout_45mv_v")))
    with pytest.raises(plots.PlotError, match="no line for vout_45mv_v"):
        plots.transfer(str(short))
    twice = tmp_path / "twice.log"
    twice.write_text("".join(lines) + "vout_5mv_v = 0.1262\n")
    with pytest.raises(plots.PlotError, match="twice"):
        plots.transfer(str(twice))


@pytest.mark.parametrize("err_mv", ["2.4", "0.6"])
def test_transfer_disagreeing_err_mv_fails(tmp_path, err_mv):
    # the deck's own worst error, twice or half the points' 1.2 mV: a misread point
    with open(case("plots_dc_run.log")) as f:
        text = f.read().replace("err_mv = 1.2\n", f"err_mv = {err_mv}\n")
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match="does not agree"):
        plots.transfer(str(path))


# --- signoff's output: netlists and a finished run ------------------------------------

def test_sim_log_names_the_extracted_core():
    date, words = plots.read_sim_log(case("plots_sim.log"))
    assert words == "extracted core, schematic ea/fb/bias"
    assert len(date) == 10


def test_sim_log_schematic_core():
    assert plots.netlist_words("Schematic of agrix_core, agrix_ea") == "schematic core, schematic ea"


def test_sim_log_unfinished_or_failed_fails(tmp_path):
    with open(case("plots_sim.log")) as f:
        lines = f.readlines()
    cut = tmp_path / "cut.log"
    cut.write_text("".join(lines[:-1]))
    with pytest.raises(plots.PlotError, match="did not finish"):
        plots.read_sim_log(str(cut))
    failed = tmp_path / "failed.log"
    failed.write_text("settle tt vcm=1.6: the post of bench settle exited with 1: settle: not settled\n"
                      + lines[-1])
    with pytest.raises(plots.PlotError, match="a run failed"):
        plots.read_sim_log(str(failed))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_sim_log(str(tmp_path / "none.log"))


# --- the offset samples ---------------------------------------------------------------

def write_samples(folder, values, rail="1.8"):
    for n, v in enumerate(values, start=1):
        run = folder / f"tt_sample_{n}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"err_mv = 1\nvos_mv = {v}\nvos_abs_mv = {abs(v)}\n")
        (run / "run.sp").write_text(f"* run\n.param vcm={rail}\n.param vcm={rail}\n.end\n")


def test_offsets_known_in_sample_order(tmp_path):
    values = [0.05 * n * (-1) ** n for n in range(1, 31)]   # -0.05, +0.1, ... +1.5
    write_samples(tmp_path, values)
    vos, rail = plots.offsets(str(tmp_path))
    assert list(vos) == pytest.approx(values)   # sample 10 after 9, not after 1
    assert rail == 1.8


def test_offsets_missing_sample_fails(tmp_path):
    write_samples(tmp_path, [0.1] * 30)
    shutil.rmtree(tmp_path / "tt_sample_17")
    with pytest.raises(plots.PlotError, match="not 1 to 30"):
        plots.offsets(str(tmp_path))


def test_offsets_garbled_sample_fails(tmp_path):
    write_samples(tmp_path, [0.1] * 30)
    (tmp_path / "tt_sample_3" / "run.log").write_text("vos_mv = nan\n")
    with pytest.raises(plots.PlotError, match="not finite"):
        plots.offsets(str(tmp_path))


# --- the loop: the sense point of the least phase margin ------------------------------

def write_loop_point(folder, mv, p2_hz):
    """Tables whose double-injection T is 1e4 / ((1 + s/2pi 100) (1 + s/2pi p2)):
    the voltage run's v(gfb) is D = T / (1 + T), every other probe value 0 but the
    EA's input and output."""
    f = np.logspace(-2, 9, 276)
    s = 2j * np.pi * f
    t = 1e4 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * p2_hz)))
    d = t / (1 + t)
    zero = np.zeros(f.size)
    for run, gfb in (("v", d), ("i", zero + 0j)):
        cols = {"frequency": f}
        for name, z in (("v(gfb)", gfb), ("v(gea)", zero + 1.0), ("i(vx)", zero + 0j),
                        ("v(xdut.a)", zero + 1e-4), ("v(xdut.b)", zero + 0j)):
            cols[name] = np.real(z)
            cols[name + " "] = np.imag(z)   # the imaginary column under the same name
        path = write_table(folder / f"loop_{mv}mv_{run}.dat", cols)
        with open(path) as fh:
            text = fh.read()
        head, rest = text.split("\n", 1)
        names = [n.strip() for n in head.split()]
        with open(path, "w") as fh:
            fh.write(" " + " ".join(names) + "\n" + rest)


@pytest.mark.parametrize("worst_mv", [5, 50])
def test_loop_worst_picks_the_least_margin_either_end(tmp_path, worst_mv):
    # the second pole at 2 MHz everywhere but at worst_mv, where it is at 500 kHz
    for mv in (5, 10, 20, 30, 40, 50):
        write_loop_point(tmp_path, mv, 5e5 if mv == worst_mv else 2e6)
    mv, f, t, ugf, pm = plots.loop_worst(str(tmp_path))
    assert mv == worst_mv
    # |T| = 1 where (1e6 / f)^2 = 1 + (f / p2)^2 (the first pole far below): with
    # u = f^2, u^2 + p2^2 u - 1e12 p2^2 = 0, f = 625 kHz; PM = 180 - atan(f / 100) -
    # atan(f / p2) = 38.7 deg
    p2 = 5e5
    f_u = np.sqrt((-p2**2 + np.sqrt(p2**4 + 4e12 * p2**2)) / 2)
    assert ugf == pytest.approx(f_u, rel=0.005)
    assert pm == pytest.approx(180 - np.degrees(np.arctan(f_u / 100) + np.arctan(f_u / p2)), abs=0.3)


def test_loop_worst_missing_table_fails(tmp_path):
    for mv in (5, 10, 20, 30, 40):
        write_loop_point(tmp_path, mv, 2e6)
    with pytest.raises(plots.PlotError, match="loop_50mv_v.dat: no such file"):
        plots.loop_worst(str(tmp_path))


# --- the ripple sweep's table ---------------------------------------------------------

def test_ripple_table_known():
    date, corners, netlists, table = plots.read_ripple_sweep(case("plots_ripple_sweep.md"))
    assert date == "2026-01-02, commit abc1234" and corners == ["tt"]
    assert netlists["tt"].startswith("extracted agrix_core")
    f, rej = table["tt", 2.5]
    assert list(f) == [1e5, 2e5, 5e5, 1e6, 2e6, 5e6, 1e7]
    assert list(rej) == [41.5, 36.0, 28.5, 23.5, 21.0, 24.5, 27.5]
    assert table["tt", 1.6][1][4] == 22.5


def test_ripple_table_garbled_fails():
    with pytest.raises(plots.PlotError, match="row not read"):
        plots.read_ripple_sweep(case("plots_ripple_sweep_garbled.md"))


def test_ripple_table_missing_row_or_file_fails(tmp_path):
    with open(case("plots_ripple_sweep.md")) as f:
        lines = f.readlines()
    path = tmp_path / "sweep.md"
    path.write_text("".join(ln for ln in lines if "| tt | 2.5 | 5000000 |" not in ln))
    with pytest.raises(plots.PlotError, match="rail 2.5 V has 6 of the 7"):
        plots.read_ripple_sweep(str(path))
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_ripple_sweep(str(tmp_path / "none.md"))


# --- bench/ripple_sweep.py on signoff's output ----------------------------------------

def test_sweep_parse_known():
    with open(case("ripple_sweep_sim.log")) as f:
        found, netlists = ripple_sweep.parse(f.read(), "tt")
    assert found[1.6] == {"rejection_db": 22.804, "rejection_fund_db": 22.81}
    assert found[2.5] == {"rejection_db": 22.17, "rejection_fund_db": 22.18}
    assert ripple_sweep.netlist_words(netlists).startswith("extracted agrix_core")


def test_sweep_parse_failed_or_missing_rail_fails():
    with open(case("ripple_sweep_sim.log")) as f:
        lines = f.read().splitlines()
    with pytest.raises(ripple_sweep.SweepError, match="no line for rail 2.5 V"):
        ripple_sweep.parse("\n".join([lines[0], lines[2]]), "tt")
    broken = lines[1].split(": ")[0] + ": the post of bench ripple_sweep exited with 1: ripple: no test"
    with pytest.raises(ripple_sweep.SweepError, match="line not read"):
        ripple_sweep.parse("\n".join([lines[0], broken, lines[2]]), "tt")
    with pytest.raises(ripple_sweep.SweepError, match="not slow_cold"):
        ripple_sweep.parse("\n".join(lines), "slow_cold")


# --- the script ----------------------------------------------------------------------

def test_script_fails_on_missing_runs_and_writes_nothing(tmp_path):
    out = tmp_path / "doc"
    out.mkdir()
    r = subprocess.run([sys.executable, os.path.join(ROOT, "doc", "plots.py"), "--runs",
                        str(tmp_path / "runs"), "--ripple", case("plots_ripple_sweep.md"), "--out", str(out)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "plots:" in r.stderr and "no such file" in r.stderr
    assert not list(out.iterdir())


# --- the rail's small signal to OUT (bench/railac.sp) ---------------------------------

RAILAC_F = 1e4 * 10 ** (np.arange(31) / 10)


def write_railac_run(folder, corner="tt", rail=1.8, gain=0.5, out_dc=1.2506):
    """A railac run's folder: v(out) = gain x v(rail) at every frequency (phase turning),
    its deck with the rail's .param as signoff writes it."""
    folder.mkdir(parents=True, exist_ok=True)
    h = gain * np.exp(-1j * RAILAC_F / 1e6)
    n = RAILAC_F.size
    write_table(folder / "railac.dat",
                {"frequency": RAILAC_F, "v(out)": h.real, "v(out) ": h.imag,
                 "v(rail)": np.ones(n), "v(rail) ": np.zeros(n),
                 "out_dc": np.full(n, out_dc), "vsense_dc": np.full(n, 0.05)})
    (folder / "run.sp").write_text(f"* run at {corner}, 3.3 V, 27 C\n.param vcm={rail}\n.end\n")


def test_railac_run_known(tmp_path):
    write_railac_run(tmp_path, rail=2.5, gain=0.5)
    f, db, rail = plots.railac_run(str(tmp_path))
    assert list(f) == pytest.approx(list(RAILAC_F))
    assert db == pytest.approx(np.full(f.size, -6.0206), abs=1e-4)   # OUT half the rail: -6 dB, not +6
    assert rail == 2.5


def test_railac_run_not_working_or_garbled_fails(tmp_path):
    write_railac_run(tmp_path / "off", out_dc=0.0)
    with pytest.raises(plots.PlotError, match="not the working point"):
        plots.railac_run(str(tmp_path / "off"))
    write_railac_run(tmp_path / "garbled")
    shutil.copy(case("railac_garbled.dat"), tmp_path / "garbled" / "railac.dat")
    with pytest.raises(plots.PlotError, match="not numbers"):
        plots.railac_run(str(tmp_path / "garbled"))
    write_railac_run(tmp_path / "nodeck")
    os.remove(tmp_path / "nodeck" / "run.sp")
    with pytest.raises(plots.PlotError, match="run.sp: no such file"):
        plots.railac_run(str(tmp_path / "nodeck"))


def test_script_only_rail_to_out(tmp_path):
    runs, out = tmp_path / "runs", tmp_path / "doc"
    out.mkdir()
    for corner, rail in (("tt", 1.8), ("slow_cold", 2.5), ("fast_hot", 1.6)):
        runs.mkdir(exist_ok=True)
        shutil.copy(case("plots_sim.log"), runs / f"{corner}.log")
        write_railac_run(runs / corner / "spec" / "railac" / corner, corner, rail)
    (runs / "commit.txt").write_text("abc1234\n")
    cmd = [sys.executable, os.path.join(ROOT, "doc", "plots.py"), "--runs", str(runs),
           "--ripple", str(tmp_path / "none.md"), "--out", str(out), "--only", "rail_to_out"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert sorted(p.name for p in out.iterdir()) == ["rail_to_out.png"]
    assert "fast_hot rail 1.6 V: rail to OUT -6.0 dB at 0.1 MHz" in r.stdout
    # one corner's table missing: nothing drawn
    os.remove(out / "rail_to_out.png")
    os.remove(runs / "slow_cold" / "spec" / "railac" / "slow_cold" / "railac.dat")
    r = subprocess.run(cmd, capture_output=True, text=True)
    assert r.returncode != 0 and "railac.dat: no such file" in r.stderr
    assert not list(out.iterdir())
# --- the noise bench's densities ----------------------------------------------------

def test_noise_run_known_density(tmp_path):
    from test_noise import F, h_of, in_density, write_point

    for mv in (50, 5):
        write_point(str(tmp_path), mv)
    d = plots.noise_run(str(tmp_path))
    assert sorted(d) == [5, 50]
    f, dens = d[50]
    assert f == pytest.approx(F, rel=1e-12)
    # OUT's density over |H|: the input density itself, 56.57 nV at 1 kHz
    assert dens == pytest.approx(in_density(F), rel=1e-9)
    assert np.abs(h_of(1e5)) < 25 * 0.99


def test_noise_run_missing_point_fails(tmp_path):
    from test_noise import write_point

    write_point(str(tmp_path), 50)
    with pytest.raises(plots.PlotError, match="noise_5mv.raw: no such file"):
        plots.noise_run(str(tmp_path))


def test_only_noise_reads_nothing_else(tmp_path):
    # the dc, loop and settle folders are absent: --only noise must not look for them
    from test_noise import write_point

    runs = tmp_path / "runs"
    for c in plots.CORNERS:
        folder = runs / c / "spec" / "noise" / c
        folder.mkdir(parents=True)
        for mv in (50, 5):
            write_point(str(folder), mv)
        (folder / "run.sp").write_text(f"* run at {c}, 3.3 V, 27 C\n")
        shutil.copy(case("plots_sim.log"), runs / f"{c}.log")
    (runs / "commit.txt").write_text("abc1234 + uncommitted changes\n")
    data = plots.load(str(runs), "no ripple file", ["noise"])
    assert sorted(data["noise"]) == sorted(plots.CORNERS)
    assert data["noise_corners"]["tt"] == "tt, 3.3 V, 27 C"
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.load(str(runs), "no ripple file", ["noise", "transfer"])


def test_corner_words_of_a_command_benchs_header(tmp_path):
    h = tmp_path / "header.spice"
    h.write_text("* fast_hot vcm=1.6\n.lib x mos_ff\n.temp 105\n.param vdd=3.6\n.param vcm=1.6\n")
    assert plots.corner_words(str(h)) == "fast_hot, 3.6 V, 105 C"
    assert plots.run_file(str(tmp_path)) == str(h)
    h.write_text("* fast_hot vcm=1.6\n.param vdd=3.6\n")
    with pytest.raises(plots.PlotError, match="no .temp"):
        plots.corner_words(str(h))


def test_ripple_sweep_record_names_its_commit(tmp_path):
    rows = [(f, p1, p2, rail, {"rejection_db": 40.0, "rejection_fund_db": 40.1})
            for f, p1, p2 in ripple_sweep.SWEEP for rail in ripple_sweep.RAILS]
    path = tmp_path / "sweep.md"
    ripple_sweep.write({"tt": (rows, "extracted agrix_core")}, "2026-01-02", "abc1234", path=str(path))
    text = path.read_text()
    assert "Commit: abc1234 (the tree the runs simulated" in text
    date, corners, _, table = plots.read_ripple_sweep(str(path))
    assert (date, corners) == ("2026-01-02, commit abc1234", ["tt"])
    path.write_text(text.replace("Commit: abc1234", "Commit: none"))
    with pytest.raises(plots.PlotError, match="must name its commit"):
        plots.read_ripple_sweep(str(path))


def test_curves_name_their_commit(tmp_path):
    (tmp_path / "commit.txt").write_text("f321a76\n")
    assert plots.read_commit(str(tmp_path)) == "f321a76"
    (tmp_path / "commit.txt").write_text("not a commit\n")
    with pytest.raises(plots.PlotError, match="not a commit"):
        plots.read_commit(str(tmp_path))
    os.remove(tmp_path / "commit.txt")
    with pytest.raises(plots.PlotError, match="must name their commit"):
        plots.read_commit(str(tmp_path))
