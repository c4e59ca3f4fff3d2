"""Tests of bench/crossings.py: it reads signoff's row lines and never takes doubt for met."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "bench"))

import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

CORNERS, ROWS = crossings.load(crossings.CONFIG)
# The rows of the case run crossings_ff_hot_vcc3.log (a make crossings of this project).
_, CASE_ROWS = crossings.load("tests/cases/crossings_rows.toml")
AT_CASE = crossings.expected(CASE_ROWS, "ff_hot_vcc3")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def by_row(results):
    return {r["row"]: r for r in results}


def test_rows_expected_at_a_crossing():
    at_fastest = crossings.expected(ROWS, "ff_cold_bcs")
    at_cold = crossings.expected(ROWS, "slow_cold")
    assert "phase_margin_fastest_loop" in at_fastest and "phase_margin_fastest_loop" not in at_cold
    assert "function_tt" not in at_cold and "iq" not in at_cold and "model_agreement" not in at_cold
    assert {"function", "offset", "phase_margin", "settling", "ripple", "current_limit_high",
            "power_order_out", "cmrr"} <= set(at_cold)
    assert set(crossings.expected(CASE_ROWS, "slow_cold", ("loop",))) == {"phase_margin", "loop_gain_margin"}
    assert set(crossings.expected(CASE_ROWS, "ff_cold_bcs", ("loop",))) == \
        {"phase_margin", "loop_gain_margin", "phase_margin_fastest_loop"}


def test_the_record_carries_the_inner_loop():
    # the project's configuration through bench/crossings.toml: the inner loop's rows
    # (bench/inner.sp) are judged at every crossing, all gains
    _, rows = crossings.load(crossings.CONFIG)
    at = crossings.expected(rows, "sf_hot_vcc3")
    assert {"inner_phase_margin", "inner_gain_margin", "inner_phase_margin_g50",
            "inner_phase_margin_g100", "inner_gain_margin_g50", "inner_gain_margin_g100"} <= set(at)
    assert {"inner_phase_margin", "inner_gain_margin"}.isdisjoint(
        crossings.expected(rows, "sf_hot_vcc3", tuple(b for b in crossings.BENCHES if b != "inner")))


def test_every_crossing_is_a_corner():
    assert {c[0] for c in crossings.CROSSINGS} <= set(CORNERS)


def test_reads_a_run_met_and_missed():
    results = by_row(crossings.parse(case("crossings_ff_hot_vcc3.log"), AT_CASE))
    assert len(results) == 19 and "function_tt" not in results and "phase_margin_fastest_loop" not in results
    over, high, pm = results["power_order_overshoot"], results["current_limit_high"], results["phase_margin"]
    assert (over["status"], over["value"], over["unit"], over["limit"], over["where"]) == \
        ("missed", "960.119", "mV", "at most 51.25", "ff_hot_vcc3 vcm=2.5")
    assert (high["status"], high["value"], high["limit"]) == ("met", "19.0947", "at most 20")
    assert (pm["status"], pm["value"], pm["netlist"], pm["figure"]) == ("met", "69.8742", "schematic", "loop.pm_deg")
    assert crossings.failed(over) and not crossings.failed(high) and not crossings.failed(pm)


def test_reads_two_limits_and_a_stretch_row():
    three = by_row(crossings.parse(case("crossings_ff_hot_vcc3.log"), AT_CASE))["offset_3sigma"]
    assert (three["status"], three["value"], three["limit"], three["where"], three["stretch"]) == \
        ("missed", "-1.828397", "at least -1, at most 1", "ff_hot_vcc3, 3sigma of 30 samples", True)
    assert not crossings.failed(three)


def test_garbled_figure_fails():
    with pytest.raises(CrossingError, match="phase_margin: figure '69.87.42' is not a number"):
        crossings.parse(case("crossings_garbled.log"), AT_CASE)


@pytest.mark.parametrize("figure", ["nan", "inf"])
def test_figure_not_finite_fails(figure):
    text = case("crossings_ff_hot_vcc3.log").replace("1.5606 us", f"{figure} us")
    with pytest.raises(CrossingError, match="settling: figure .* not finite"):
        crossings.parse(text, AT_CASE)


def test_missing_row_fails():
    text = "\n".join(line for line in case("crossings_ff_hot_vcc3.log").splitlines()
                     if not line.startswith("row current_limit_high,"))
    with pytest.raises(CrossingError, match="no line for row current_limit_high"):
        crossings.parse(text, AT_CASE)


def test_line_of_another_shape_fails():
    text = case("crossings_ff_hot_vcc3.log").replace("1.5606 us (at most 5) at", "1.5606 us at")
    with pytest.raises(CrossingError, match="settling: line not read"):
        crossings.parse(text, AT_CASE)


def test_row_printed_twice_fails():
    text = case("crossings_ff_hot_vcc3.log")
    text += "row cmrr, met on the schematic: 80 dB (at least 66) at ff_hot_vcc3\n"
    with pytest.raises(CrossingError, match="cmrr printed twice"):
        crossings.parse(text, AT_CASE)


def test_not_measured_is_never_met():
    said = "not measured: 1 of 2 runs gave no value: at ff_hot_vcc3 vcm=2.5, the post of bench loop exited with 1"
    text = "\n".join(f"row phase_margin, {said}" if line.startswith("row phase_margin,") else line
                     for line in case("crossings_ff_hot_vcc3.log").splitlines())
    pm = by_row(crossings.parse(text, AT_CASE))["phase_margin"]
    assert pm["status"] == "not measured" and pm["value"] == "" and crossings.failed(pm)


@pytest.mark.parametrize("status,stretch,fails", [
    ("met", False, False), ("missed", False, True), ("missed", True, False),
    ("not measured", True, True), ("not read", False, True)])
def test_what_keeps_the_crossings_open(status, stretch, fails):
    assert crossings.failed({"status": status, "stretch": stretch}) is fails


@pytest.mark.parametrize("code,stdout", [
    (2, "SIGNOFF ERROR\n"),
    (0, ""),
    (1, case("crossings_garbled.log")),
])
def test_a_run_that_cannot_be_read_fails(monkeypatch, tmp_path, code, stdout):
    def fake(cmd, **kw):
        return subprocess.CompletedProcess(cmd, code, stdout, "")
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    results, _ = crossings.run("ff_hot_vcc3", "", ROWS)
    assert [r["status"] for r in results] == ["not read"] and crossings.failed(results[0])


def test_a_pinned_rail_runs_cmstep_apart_at_its_own_rail(monkeypatch, tmp_path):
    # sf_hot_vcc3 pins vcm=2.5; cmstep's rows keep their own rail (no --at) in a run of
    # their own, and every row is read once from the two runs
    cmds = []

    def fake(cmd, **kw):
        cmds.append(cmd)
        return subprocess.CompletedProcess(cmd, 1, case("crossings_ff_hot_vcc3.log"), "")
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    monkeypatch.setattr(crossings.subprocess, "run", fake)
    results, _ = crossings.run("ff_hot_vcc3", "vcm=2.5", CASE_ROWS)
    assert len(cmds) == 2
    assert "--at" in cmds[0] and "cmstep" not in cmds[0] and "loop" in cmds[0]
    assert "--at" not in cmds[1] and "cmstep" in cmds[1] and "loop" not in cmds[1]
    names = [r["row"] for r in results]
    assert len(names) == len(set(names)) and set(names) == set(AT_CASE)
    assert crossings.groups("") == [(crossings.BENCHES, "")]


def test_rows_listed_as_pending():
    assert crossings.pending("tests/cases/crossings_pending") == {"power_order_overshoot", "model_agreement"}


def test_missing_pending_list_fails():
    with pytest.raises(FileNotFoundError):
        crossings.pending("tests/cases/no_such_pending")


def test_record_names_its_generator_and_each_result(monkeypatch, tmp_path):
    results = crossings.parse(case("crossings_ff_hot_vcc3.log"), AT_CASE)
    records = [("ff_hot_vcc3", "", "fast and hot at the low supply", results, "Schematic of agrix_core")]
    monkeypatch.setattr(crossings, "ROOT", str(tmp_path))
    (tmp_path / "doc").mkdir()
    crossings.write_doc(records, CORNERS, dict(commit="abc1234", date="2026-01-01", minutes=1.0),
                        {"power_order_overshoot"})
    text = (tmp_path / "doc" / "crossings.md").read_text()
    assert "Generated by bench/crossings.py" in text and "commit abc1234" in text
    assert "| ff_hot_vcc3 | ff, 105 C, VCC 3.0 V, res bcs, cap bcs" in text and "| 17 | 2 | 0 |" in text
    assert "| overdrive | current_limit_high | is_lim_ua | 19.0947 uA | ff_hot_vcc3 vcm=2.5 | at most 20 | " \
           "met on the schematic |" in text
    assert "| 960.119 mV | ff_hot_vcc3 vcm=2.5 | at most 51.25 | missed on the schematic; pending |" in text
    assert "| -1.828397 mV | ff_hot_vcc3, 3sigma of 30 samples | at least -1, at most 1 | " \
           "missed on the schematic (stretch) |" in text
    assert f"--corner ff_hot_vcc3 -j {crossings.jobs()}" in text
