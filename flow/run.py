#!/usr/bin/env python3
"""Runs agrix_ctrl (rtl/) through the stock OpenROAD-flow-scripts flow in $FLOW_HOME,
platform ihp-sg13g2, configuration flow/config.mk and flow/constraint.sdc, from RTL
to a routed, filled GDS, and prints the flow's own figures.

Works in $SIGNOFF_DIR/flow when SIGNOFF_DIR is set, else build/flow (from the
project's root, outside the committed tree); empties its results first. NUM_CORES
is the count of cores this process may use (as nproc gives). The flow's output goes
to flow.log there. Prints, from logs/.../6_report.json (the final report, worst over
the slow and fast corners, 5 % derate) and logs/.../5_2_route.json (detailed route):
    setup_slack_ns = X
    hold_slack_ns = X
    drc_violations = N       detailed router's violations after its last iteration
    antenna_violations = N   nets that break the antenna rule after routing
    cells = N                standard cells placed, fill and tap cells aside
Exits non-zero, with no figures, if the flow fails or a report is missing or
unreadable.
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM, DESIGN = "ihp-sg13g2", "agrix_ctrl"

# figure: (metrics file, key, kind)
FIGURES = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws", float),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws", float),
    "drc_violations": ("5_2_route.json", "detailedroute__route__drc_errors", int),
    "antenna_violations": ("5_2_route.json", "detailedroute__antenna__violating__nets", int),
    "cells": ("6_report.json", "finish__design__instance__count__stdcell", int),
}


class FlowError(Exception):
    """The flow failed, or a report of it can't be read."""


def read_figures(logs):
    """{figure: value} from the flow's metrics files in the folder logs."""
    loaded, figures = {}, {}
    for figure, (name, key, kind) in FIGURES.items():
        if name not in loaded:
            try:
                loaded[name] = json.loads((Path(logs) / name).read_text())
            except (OSError, ValueError) as error:
                raise FlowError(f"can't read {Path(logs) / name}: {error}") from None
        value = loaded[name].get(key) if isinstance(loaded[name], dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{name} has no number under {key} (found {value!r})")
        if kind is int and (value != int(value) or value < 0):
            raise FlowError(f"{name}: {key} is {value}, not a count")
        figures[figure] = kind(value)
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not (Path(flow_home) / "Makefile").is_file():
        print(f"flow: FLOW_HOME={flow_home!r} holds no flow Makefile", file=sys.stderr)
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / part, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    cores = len(os.sched_getaffinity(0))
    # TMPDIR short: Yosys's abc hangs where it is long.
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    log = work / "flow.log"
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, env=env, stdout=out, stderr=subprocess.STDOUT)
    try:
        if done.returncode != 0:
            raise FlowError(f"the flow stopped with exit code {done.returncode}; see {log}")
        figures = read_figures(work / "logs" / PLATFORM / DESIGN / "base")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
