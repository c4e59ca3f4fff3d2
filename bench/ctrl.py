#!/usr/bin/env python3
"""Runs the control logic's bench (bench/ctrl/tb_agrix_ctrl.sv on rtl/agrix_ctrl.sv)
in Icarus Verilog and prints its figures.

Two runs: the product's parameters (BBM_CLKS 2, SETTLE_CLKS 400, WAKE_CLKS 1500,
400 random steps) and short counts (1, 7, 13, 4000 random steps), where changes
during a break or a count come often and the one-clock break is reached.

Works in $SIGNOFF_DIR when set, else build/ctrl (from the project's root). Echoes
the bench's "fail: ..." lines, then prints, as its last lines:
    failures = N     cases with a failed check, both runs
    cases = N        cases run, both runs
Exits non-zero, with no figures, if iverilog or vvp is missing, the bench does not
compile, a simulation stops with an error, or its log lacks the two count lines.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "agrix_sync.sv", ROOT / "rtl" / "agrix_ctrl.sv",
           ROOT / "bench" / "ctrl" / "tb_agrix_ctrl.sv"]
TOP = "tb_agrix_ctrl"

# name: bench parameters. SEED is fixed for each run, so reruns repeat.
RUNS = {
    "product": {"BBM_CLKS": 2, "SETTLE_CLKS": 400, "WAKE_CLKS": 1500, "SEED": 1, "STEPS": 400},
    "short": {"BBM_CLKS": 1, "SETTLE_CLKS": 7, "WAKE_CLKS": 13, "SEED": 2, "STEPS": 4000},
}

COUNT = re.compile(r"(failures|cases) = (\d+)")


class BenchError(Exception):
    """The bench could not run, or its log can't be read."""


def parse_counts(text):
    """(failures, cases) from a bench log whose last two lines are
    'failures = N' and 'cases = N'. Raises BenchError otherwise."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError("the log has no count lines")
    found = [COUNT.fullmatch(line) for line in lines[-2:]]
    if not all(found) or [m[1] for m in found] != ["failures", "cases"]:
        raise BenchError(f"the log does not end in 'failures = N' and 'cases = N': {lines[-2:]}")
    failures, cases = (int(m[2]) for m in found)
    if cases < 1 or failures > cases:
        raise BenchError(f"{failures} failures in {cases} cases cannot be")
    return failures, cases


def run(name, params, work):
    """Compiles and runs one parameter set; returns its log's text."""
    image = work / f"tb_{name}.vvp"
    define = [f"-P{TOP}.{key}={value}" for key, value in params.items()]
    built = subprocess.run(["iverilog", "-g2012", "-s", TOP, *define, "-o", str(image), *map(str, SOURCES)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed on run {name}:\n{built.stdout}{built.stderr}")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp stopped with exit code {done.returncode} on run {name}; see {work / (name + '.log')}")
    return done.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"ctrl: {tool} is not on PATH", file=sys.stderr)
            return 2
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl")
    work.mkdir(parents=True, exist_ok=True)
    total_failures = total_cases = 0
    try:
        for name, params in RUNS.items():
            text = run(name, params, work)
            failures, cases = parse_counts(text)
            for line in text.splitlines():
                if line.startswith("fail:"):
                    print(f"fail: [{name}]{line[len('fail:'):]}")
            print(f"run {name}: {failures} of {cases} cases failed")
            total_failures += failures
            total_cases += cases
    except BenchError as error:
        print(f"ctrl: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total_failures}")
    print(f"cases = {total_cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
