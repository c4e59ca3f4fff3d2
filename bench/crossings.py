"""Run the plan's crossings through signoff and write doc/crossings.md.

Each crossing is a corner of bench/crossings.toml (slow_cold is the locked corner).
One `signoff sim` a crossing runs the benches there (two where the crossing pins the
rail: OWN_RAIL's benches apart, at their rows' own rail), judges every row of theirs
and prints a line for each row. This script keeps those lines, checks that each row it
expects printed one that it can read, and writes the record. It judges nothing:
met, missed or not measured is signoff's word.

    python3 bench/crossings.py                 every crossing, then doc/crossings.md
    python3 bench/crossings.py ff_hot_vcc3     some crossings, printed only

Exits 1 when a row is missed or not measured, or a crossing's output can't be read.
"""

import datetime
import os
import re
import shlex
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "bench/crossings.toml"
DOC = "doc/crossings.md"
PENDING = "signoff/pending"
OUT = "build/crossings"
# wake is the settling from no load (row settle_wake); shutdown holds the wake from EN
# (rows wake and wake_overshoot) and the shut-down currents.
BENCHES = ("dc", "cmrr", "loop", "inner", "settle", "ripple", "rail_ripple_1m", "cmstep", "overdrive", "powerup",
           "wake", "shutdown", "lockout")
# Benches whose rows set their own rail and take none from a crossing's --at: cmstep's
# rows step the rail 0.9 V up from vcm = 1.6 V, across the whole rail to 2.5 V; from a
# pinned 2.5 V the step would end at 3.4 V, beyond the rail's range and above VCC
# 3.0 V, where the headroom lockout holds OUT at 0 V (doc/failures.md F23).
OWN_RAIL = ("cmstep",)

# (corner, the --at of its run, what it crosses). A rail of its own is pinned with
# --at; elsewhere the rows sweep the rails 1.6 and 2.5 V that they name.
CROSSINGS = (
    ("ff_hot_vcc3", "", "fast and hot at the low supply"),
    ("fs_cold_vcc3", "vcm=2.5", "the pair's least headroom"),
    ("fs_hot_vcc3", "vcm=2.5", "the pair's least headroom"),
    ("sf_cold_vcc3", "vcm=2.5", "the pair's least headroom"),
    ("sf_hot_vcc3", "vcm=2.5", "the pair's least headroom"),
    ("ff_cold_bcs", "", "the fastest loop (phase margin 60 deg)"),
    ("ss_hot_wcs", "", "the slowest settling"),
    ("ss_cold_bcs", "", "slow transistors, fast passives"),
    ("ff_hot_wcs", "", "fast transistors, slow passives"),
    ("slow_cold", "", "the locked corner as it is"),
)

ROW = re.compile(r"row ([\w.+-]+), (.*)")
JUDGED = re.compile(r"(met|missed)( on the \w+)?: (\S+)(?: (\S+))? \((at (?:least|most) [^)]*)\) at ([^;]+)(;.*)?")
NOT_MEASURED = re.compile(r"not measured: (.+)")


class CrossingError(Exception):
    """A crossing's output that can't be read: never a pass."""


def load(path, seen=()):
    """The configuration's [[corner]]s and [[spec]] rows, its includes followed."""
    if path in seen:
        raise CrossingError(f"{path}: includes itself")
    with open(os.path.join(ROOT, path), "rb") as f:
        data = tomllib.load(f)
    corners, rows = {c["name"]: c for c in data.get("corner", [])}, list(data.get("spec", []))
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load(other, (*seen, path))
        corners, rows = more_corners | corners, more_rows + rows
    return corners, rows


def expected(rows, crossing, benches=BENCHES):
    """The rows that a run of these benches judges at this crossing, by name."""
    return {row["name"]: row for row in rows
            if row["figure"].partition(".")[0] in benches
            and crossing in row.get("corners", [crossing])}


def parse(text, rows):
    """One result a row of rows (name: row) from signoff's output; raises on any doubt."""
    found = {}
    for line in text.splitlines():
        m = ROW.fullmatch(line.strip())
        if not m:
            continue
        name, said = m.groups()
        if name in found:
            raise CrossingError(f"row {name} printed twice")
        if m := JUDGED.fullmatch(said):
            status, netlist, value, unit, limit, where, _ = m.groups()
            try:
                number = float(value)
            except ValueError:
                raise CrossingError(f"row {name}: figure {value!r} is not a number") from None
            if number != number or number in (float("inf"), float("-inf")):
                raise CrossingError(f"row {name}: figure {value!r} is not finite")
            found[name] = dict(status=status, netlist=(netlist or "").replace(" on the ", ""),
                               value=value, unit=unit or "", limit=limit, where=where.strip())
        elif m := NOT_MEASURED.fullmatch(said):
            found[name] = dict(status="not measured", netlist="", value="", unit="", limit="",
                               where=m.group(1))
        else:
            raise CrossingError(f"row {name}: line not read: {line.strip()!r}")
    if missing := [name for name in rows if name not in found]:
        raise CrossingError(f"no line for row {', '.join(missing)}")
    return [dict(found[name], row=name, figure=row["figure"], stretch=row.get("stretch", False))
            for name, row in rows.items()]


def pending(path=PENDING):
    """The rows that signoff/pending lists as open (keys NAME:spec:ROW)."""
    with open(os.path.join(ROOT, path)) as f:
        keys = [line.split()[0] for line in f if line.strip() and not line.startswith("#")]
    return {m.group(1) for key in keys if (m := re.fullmatch(r"[\w*.+-]+:spec:([\w*.+-]+)", key))}


def failed(result):
    """A result that keeps the crossings open: a stretch row's miss alone gates nothing."""
    return result["status"] != "met" and not (result["status"] == "missed" and result["stretch"])


def jobs():
    """ngspice runs at once: the cores this process may use (nproc), each run one thread."""
    return max(1, len(os.sched_getaffinity(0)))


def groups(at):
    """The runs of a crossing: (benches, --at) each. With a rail pinned by --at, the
    benches of OWN_RAIL run apart, at their rows' own rails."""
    if not at:
        return [(BENCHES, "")]
    return [(tuple(b for b in BENCHES if b not in OWN_RAIL), at), (OWN_RAIL, "")]


def command(crossing, at, benches=BENCHES):
    out = f"{OUT}/{crossing}" + "_own_rail" * (benches == OWN_RAIL)
    cmd = ["signoff", "sim", CONFIG, *benches, "--corner", crossing, "-j", str(jobs()), "--out", out]
    return cmd + ["--at", at] * bool(at)


def run(crossing, at, rows):
    """Run one crossing; its results, and signoff's word on the netlists."""
    results, netlists, logs = [], None, []
    for benches, run_at in groups(at):
        cmd = command(crossing, run_at, benches)
        print("==", shlex.join(cmd), flush=True)
        done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
        logs.append("== " + shlex.join(cmd) + "\n" + done.stdout + done.stderr)
        print(done.stdout + done.stderr, end="", flush=True)
        said = re.search(r"^Not a sign-off\. ([^;]+);", done.stdout, re.M)
        netlists = netlists or (said and said.group(1))
        try:
            if done.returncode not in (0, 1):
                raise CrossingError(f"signoff exited {done.returncode}: {done.stderr.strip()[-300:]}")
            results += parse(done.stdout, expected(rows, crossing, benches))
        except CrossingError as exc:
            results.append(dict(row="", figure="", value="", unit="", limit="", where=str(exc),
                                status="not read", netlist="", stretch=False))
    os.makedirs(os.path.join(ROOT, OUT), exist_ok=True)
    with open(os.path.join(ROOT, OUT, crossing + ".log"), "w") as f:
        f.write("\n".join(logs))
    return results, netlists or "not printed"


def describe(corner, at):
    words = [corner.get("process", "tt"), f"{corner['temp']:g} C", f"VCC {corner['vdd']:.1f} V",
             f"res {corner.get('res', 'typ')}", f"cap {corner.get('cap', 'typ')}"]
    rail = at.partition("=")[2] if at.startswith("vcm=") else ""
    return ", ".join(words) + (f", rail {rail} V" if rail else ", rails 1.6 and 2.5 V where a row sweeps them")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise CrossingError("not a git checkout: the record must name its commit")
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "ip", "layout", "signoff", "bench/fixture.spice",
                            "bench/meas", *[f"bench/{b}.sp" for b in BENCHES]],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes to the circuit or benches" if dirty else "")


def cell(text):
    return str(text).replace("|", "\\|")


def write_doc(records, corners, stamp, open_rows):
    lines = [
        "# Crossings",
        "",
        "Generated by bench/crossings.py (`make crossings`) from bench/crossings.toml; do not edit.",
        "",
        f"Runs of commit {stamp['commit']}, {stamp['date']}, {stamp['minutes']:.1f} min, {jobs()} ngspice runs at once; "
        f"signoff's netlists: {'; '.join(sorted({r[4] for r in records}))}, the other cells extracted "
        "from their layout as signoff/agrix.toml says. Each crossing is a `signoff sim` of the benches "
        f"{', '.join(BENCHES)} at a corner of bench/crossings.toml (slow_cold is the locked corner; where "
        f"a crossing pins the rail, {', '.join(OWN_RAIL)} runs apart at its rows' own rail); "
        "the rows on mismatch take their 30 fixed-seed samples there. signoff judges each row "
        "against its limit: the locked rows (signoff/agrix.limits.toml), the project's rows "
        "(signoff/agrix.toml) and phase_margin_fastest_loop (bench/crossings.toml, at ff_cold_bcs "
        "only). A figure is the row's worst over the runs of its crossing; \"at\" names that run; "
        f"\"pending\" marks a row that {PENDING} lists as open. "
        f"The runs are kept in {OUT}/CROSSING (not committed).",
        "",
        "| crossing | conditions | purpose | met | missed | not measured or not read |",
        "|---|---|---|---|---|---|",
    ]
    for crossing, at, purpose, results, _ in records:
        count = lambda *words: sum(r["status"] in words for r in results)
        lines.append(f"| {crossing} | {describe(corners[crossing], at)} | {purpose} | {count('met')} | "
                     f"{count('missed')} | {count('not measured', 'not read')} |")
    for crossing, at, purpose, results, netlists in records:
        lines += ["", f"## {crossing}: {purpose}", "",
                  f"{describe(corners[crossing], at)}. Netlists: {netlists}.", "",
                  *[f"    {shlex.join(command(crossing, run_at, benches))}" for benches, run_at in groups(at)], "",
                  "| bench | row | figure | worst | at | limit | result |",
                  "|---|---|---|---|---|---|---|"]
        for r in results:
            listed = r["status"] != "met" and (r["row"] in open_rows or "*" in open_rows)
            result = r["status"] + f" on the {r['netlist']}" * bool(r["netlist"]) \
                + " (stretch)" * r["stretch"] + "; pending" * listed
            lines.append(f"| {r['figure'].partition('.')[0]} | {r['row']} | {r['figure'].partition('.')[2]} | "
                         f"{cell(r['value'] + ' ' + r['unit']).strip()} | {cell(r['where'])} | {r['limit']} | "
                         f"{result} |")
    with open(os.path.join(ROOT, DOC), "w") as f:
        f.write("\n".join(lines) + "\n")


def main(names):
    corners, rows = load(CONFIG)
    chosen = [c for c in CROSSINGS if not names or c[0] in names]
    if unknown := set(names) - {c[0] for c in CROSSINGS} or {c[0] for c in chosen} - set(corners):
        raise CrossingError(f"no crossing or corner {', '.join(sorted(unknown))}")
    stamp, open_rows = dict(commit=commit(), date=datetime.date.today().isoformat()), pending()
    start = time.monotonic()
    records = [(crossing, at, purpose, *run(crossing, at, rows)) for crossing, at, purpose in chosen]
    stamp["minutes"] = (time.monotonic() - start) / 60
    bad = [(c, r["row"] or r["where"]) for c, _, _, results, _ in records for r in results if failed(r)]
    if not names:
        write_doc(records, corners, stamp, open_rows)
        print(f"wrote {DOC}")
    print(f"crossings: {len(records)} run in {stamp['minutes']:.1f} min; "
          + (f"{len(bad)} open: " + "; ".join(f"{c} {what}" for c, what in bad) if bad else "every row met"))
    return 1 if bad else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossingError as exc:
        sys.exit(f"crossings: {exc}")
