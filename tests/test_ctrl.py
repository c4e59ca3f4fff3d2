"""Tests of what bench/ctrl.py and flow/run.py read: the bench's count lines and the
flow's metrics files, on known answers, and garbled or missing inputs that must fail."""

import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ctrl = load("ctrl_bench", "bench/ctrl.py")
flow = load("flow_run", "flow/run.py")


# ---- bench/ctrl.py -------------------------------------------------------------

def test_counts_known_answer():
    assert ctrl.parse_counts((CASES / "ctrl_bench.log").read_text()) == (3, 418)


@pytest.mark.parametrize("text", [
    (CASES / "ctrl_bench_garbled.log").read_text(),           # failures = three
    "",                                                        # empty log
    "failures = 0\n",                                          # no cases line
    "cases = 418\nfailures = 0\n",                             # swapped order
    "failures = 0\ncases = 418\n$finish called at 100\n",      # not the last lines
    "failures = 0\ncases = 0\n",                               # nothing run
    "failures = 5\ncases = 4\n",                               # more failures than cases
])
def test_counts_garbled_fail(text):
    with pytest.raises(ctrl.BenchError):
        ctrl.parse_counts(text)


@pytest.mark.parametrize("order", [("product", "short"), ("short", "product")])
def test_totals_over_runs(monkeypatch, tmp_path, capsys, order):
    """Two runs of unequal counts, in both orders: the totals are their sums."""
    logs = {"product": "fail: a, clock 1: x\nfailures = 3\ncases = 418\n",
            "short": "failures = 0\ncases = 4018\n"}
    monkeypatch.setattr(ctrl, "RUNS", {name: {} for name in order})
    monkeypatch.setattr(ctrl, "run", lambda name, params, work: logs[name])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-2:] == ["failures = 3", "cases = 4436"]
    assert "fail: [product] a, clock 1: x" in lines


def test_bench_fails_without_iverilog(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "ctrl.py")], capture_output=True, text=True,
                          env=dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode != 0
    assert "failures =" not in done.stdout and "cases =" not in done.stdout


def test_bench_fails_on_a_broken_log(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(ctrl, "run", lambda name, params, work: "failures = 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.skip("iverilog is not on PATH")
    assert ctrl.main() != 0
    assert "failures =" not in capsys.readouterr().out


# ---- flow/run.py ---------------------------------------------------------------

def test_flow_figures_known_answer():
    assert flow.read_figures(CASES / "flow_metrics") == {
        "setup_slack_ns": -0.25, "hold_slack_ns": 0.0905849,
        "drc_violations": 7, "antenna_violations": 2, "cells": 253}


def garble(tmp_path, name, change):
    for file in (CASES / "flow_metrics").iterdir():
        shutil.copy(file, tmp_path / file.name)
    if change is None:
        (tmp_path / name).unlink()
    elif isinstance(change, str):
        (tmp_path / name).write_text(change)
    else:
        data = json.loads((tmp_path / name).read_text())
        data.update(change)
        (tmp_path / name).write_text(json.dumps({k: v for k, v in data.items() if v != "drop"}))
    return tmp_path


@pytest.mark.parametrize("name, change", [
    ("6_report.json", None),                                              # missing file
    ("5_2_route.json", "{\"detailedroute__route__drc_errors\": 0,"),      # cut off
    ("6_report.json", {"finish__timing__setup__ws": "drop"}),             # missing key
    ("6_report.json", {"finish__timing__hold__ws": "N/A"}),               # not a number
    ("6_report.json", {"finish__timing__hold__ws": float("nan")}),        # not finite
    ("5_2_route.json", {"detailedroute__route__drc_errors": -1}),         # not a count
    ("5_2_route.json", {"detailedroute__antenna__violating__nets": 1.5}), # not a count
    ("6_report.json", "[]"),                                              # not a table
])
def test_flow_garbled_fail(tmp_path, name, change):
    with pytest.raises(flow.FlowError):
        flow.read_figures(garble(tmp_path, name, change))


def fake_flow(tmp_path, recipe):
    """A FLOW_HOME whose Makefile runs recipe (make syntax) instead of the flow."""
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(f"all:\n\t{recipe}\n")
    return home


def run_flow(tmp_path, home):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True,
                          env=dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "signoff")))


def test_flow_prints_the_reports(tmp_path):
    logs = "$(WORK_HOME)/logs/ihp-sg13g2/agrix_ctrl/base"
    home = fake_flow(tmp_path, f"mkdir -p {logs} && cp {CASES}/flow_metrics/*.json {logs}/")
    done = run_flow(tmp_path, home)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["setup_slack_ns = -0.25", "hold_slack_ns = 0.0905849",
                                        "drc_violations = 7", "antenna_violations = 2", "cells = 253"]


@pytest.mark.parametrize("recipe", ["exit 3", "true"])  # the flow fails; it leaves no report
def test_flow_fails_with_no_figures(tmp_path, recipe):
    done = run_flow(tmp_path, fake_flow(tmp_path, recipe))
    assert done.returncode != 0
    assert "=" not in done.stdout


def test_flow_fails_without_flow_home(tmp_path):
    done = run_flow(tmp_path, tmp_path / "nowhere")
    assert done.returncode != 0
    assert "=" not in done.stdout
