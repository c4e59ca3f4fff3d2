"""Sweep the VCC ripple from 100 kHz to 10 MHz and write doc/ripple_sweep.md.

Outside CI (make ripple-sweep). Each frequency is one `signoff sim` of the bench
ripple_sweep (bench/ripple_sweep.sp, measured by bench/meas/ripple.py) at one corner,
at the rails 1.6 and 2.5 V, 50 mV sense, with --at fr, p1 and p2: two ngspice runs at
once. The table holds rejection_db (VCC's tone against everything that moves at OUT,
every harmonic included) and rejection_fund_db (OUT's fundamental alone) of each run
as signoff printed them; doc/plots.py draws it. This script judges nothing.

    python3 bench/ripple_sweep.py                    tt, slow_cold, fast_hot; writes the table
    python3 bench/ripple_sweep.py tt                 some corners; writes the table with those

Exits 1 when a run fails or its output can't be read; the table is then not written.
"""

import datetime
import os
import re
import shlex
import subprocess
import sys
from record import RecordError, commit_name

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/agrix.toml"
BENCH = "ripple_sweep"
DOC = "doc/ripple_sweep.md"
OUT = "build/ripple_sweep"
CORNERS = ("tt", "slow_cold", "fast_hot")
RAILS = (1.6, 2.5)

# (frequency in Hz, first and last measured period). The stretch starts once the loop
# has settled on the sine's start (settling is under 2 us at every corner) and holds at
# least 4 periods; 100 kHz, 1 MHz and 10 MHz are the stretches of the row decks
# bench/ripple_100k.sp, ripple.sp and ripple_10m.sp, so those points repeat their rows.
SWEEP = (
    (100e3, 2, 6),
    (200e3, 2, 6),
    (500e3, 5, 15),
    (1e6, 10, 20),
    (2e6, 20, 40),
    (5e6, 25, 50),
    (10e6, 50, 70),
)

FIGURES = ("rejection_db", "rejection_fund_db")
SUMMARY = re.compile(r"^ripple_sweep (\S+) (.*): (.*)$")
NETLISTS = re.compile(r"^Not a sign-off\. ([^;]+);", re.M)


class SweepError(Exception):
    """A run that failed or printed what can't be read: never a row of the table."""


def command(corner, freq, first, last, out):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner,
            "--at", "vcm=" + ",".join(f"{r:g}" for r in RAILS), "--at", f"fr={freq:g}",
            "--at", f"p1={first}", "--at", f"p2={last}", "-j", "2", "--out", out]


def parse(text, corner):
    """{rail: {figure: value}} from one signoff sim's output; raises on any doubt."""
    found = {}
    for line in text.splitlines():
        m = SUMMARY.match(line.strip())
        if not m:
            continue
        where, said = m.group(2), m.group(3)
        if m.group(1) != corner:
            raise SweepError(f"a run at corner {m.group(1)}, not {corner}: {line.strip()!r}")
        rail = re.search(r"\bvcm=(\S+)", where)
        if not rail:
            raise SweepError(f"a run without its rail: {line.strip()!r}")
        values = dict(part.split("=", 1) for part in said.split(", ") if "=" in part)
        try:
            figs = {name: float(values[name]) for name in FIGURES}
        except (KeyError, ValueError):
            raise SweepError(f"line not read: {line.strip()!r}") from None
        if any(v != v or v in (float("inf"), float("-inf")) for v in figs.values()):
            raise SweepError(f"a figure that is not finite: {line.strip()!r}")
        key = float(rail.group(1))
        if key in found:
            raise SweepError(f"rail {key:g} V printed twice")
        found[key] = figs
    if missing := [r for r in RAILS if r not in found]:
        raise SweepError(f"no line for rail {', '.join(f'{r:g} V' for r in missing)}")
    if extra := [r for r in found if r not in RAILS]:
        raise SweepError(f"a line for rail {', '.join(f'{r:g} V' for r in extra)}, not swept")
    m = NETLISTS.search(text)
    if not m:
        raise SweepError("signoff printed no line on the netlists")
    return found, m.group(1).strip()


def netlist_words(said):
    """The core's netlist, in words, from signoff's 'Schematic of ...' line."""
    if said.startswith("Schematic of ") and "agrix_core" not in said[len("Schematic of "):].split(", "):
        return f"extracted agrix_core (capacitance), schematics of {said[len('Schematic of '):]}"
    return said


def run(corner):
    """Every frequency at one corner: [(freq, first, last, rail, figs)], netlists."""
    rows, netlists = [], set()
    for i, (freq, first, last) in enumerate(SWEEP):
        cmd = command(corner, freq, first, last, f"{OUT}/{corner}_{i}")
        print("==", shlex.join(cmd), flush=True)
        done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout + done.stderr, end="", flush=True)
        if done.returncode != 0:
            raise SweepError(f"{corner} at {freq:g} Hz: signoff exited {done.returncode}")
        found, said = parse(done.stdout, corner)
        netlists.add(said)
        rows += [(freq, first, last, rail, found[rail]) for rail in RAILS]
    if len(netlists) != 1:
        raise SweepError(f"{corner}: the runs used different netlists: {sorted(netlists)}")
    return rows, netlists.pop()


def write(results, date, commit, path=DOC):
    """results: {corner: (rows, netlists)}, in run order; commit: what the runs ran on."""
    lines = [
        "# VCC ripple rejection, 100 kHz to 10 MHz",
        "",
        "Generated by `make ripple-sweep` (bench/ripple_sweep.py); do not edit. doc/plots.py",
        "draws doc/ripple_sweep.png from it.",
        "",
        f"Run: {date}, corners {', '.join(results)}; bench ripple_sweep (bench/ripple_sweep.sp):",
        "a 50 mV sine on VCC's source, 50 mV sense, rails 1.6 and 2.5 V; one `signoff sim`",
        "a frequency and corner (`signoff sim signoff/agrix.toml ripple_sweep --corner C",
        "--at vcm=1.6,2.5 --at fr=F --at p1=P1 --at p2=P2`), measured over periods P1 to P2 by",
        "bench/meas/ripple.py. rejection_db: VCC's tone against everything that moves at OUT",
        "(every harmonic counts); rejection_fund_db: against OUT's fundamental alone.",
        "",
        f"Commit: {commit} (the tree the runs simulated, read before the first run).",
        "",
    ]
    for corner, (_, netlists) in results.items():
        lines.append(f"Netlists at {corner}: {netlist_words(netlists)}.")
    lines += ["", "| corner | rail (V) | frequency (Hz) | periods | rejection_db | rejection_fund_db |",
              "|---|---|---|---|---|---|"]
    for corner, (rows, _) in results.items():
        for freq, first, last, rail, figs in sorted(rows, key=lambda r: (r[3], r[0])):
            lines.append(f"| {corner} | {rail:g} | {freq:.0f} | {first} to {last} | "
                         f"{figs['rejection_db']:.5g} | {figs['rejection_fund_db']:.5g} |")
    with open(os.path.join(ROOT, path), "w") as f:
        f.write("\n".join(lines) + "\n")


def main(argv):
    corners = argv or list(CORNERS)
    date = datetime.date.today().isoformat()
    results = {}
    try:
        try:
            commit = commit_name(ROOT)
        except RecordError as exc:
            raise SweepError(str(exc)) from None
        for corner in corners:
            results[corner] = run(corner)
    except SweepError as exc:
        sys.exit(f"ripple sweep: {exc}; {DOC} not written")
    write(results, date, commit)
    print(f"wrote {DOC}")


if __name__ == "__main__":
    main(sys.argv[1:])
