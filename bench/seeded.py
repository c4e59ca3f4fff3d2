"""Benches from an operating point that Newton finds: two passes a point.

    python3 bench/seeded.py BENCH        (BENCH: one of BENCHES below)

A command bench (signoff/agrix.toml): signoff runs it once for each corner and
condition, from the project's root, with $SIGNOFF_HEADER (models, temperature and
the row's parameters), $SIGNOFF_NETLIST (the cells, agrix_core extracted) and
$SIGNOFF_DIR (this run's folder, where every deck, table and log goes).

Why: Newton from zero (with gmin and source stepping) fails now and then on Agrix,
and a failed attempt leaves ngspice's transient fallback stuck too (doc/failures.md
F15). ngspice's own transient operating point (optran) starts from its junction
guesses, and with the modes' switches and level shifters in, that start stalls
('timestep too small', all nodes NaN) on one run in three (F17). A transient from
zero (uic, every node and state at 0 V) runs through. Newton started from node sets
at the state it reaches converges at once, and an .ac or .noise on that operating
point reads right.

Each bench's deck (bench/BENCH.sp) is a plain deck; BENCHES below lists the points
that the bench runs, each a set of the deck's .param values. At each point:

  pass 1  BENCH_<point>_seed.sp: the deck's circuit with every source held at its
          value at time 0 (PWL, SIN and PULSE), VCC's (Vsup) rising to it over 1 us,
          and the control block
          optran 1 0 0 0 1u 0 / tran 10n 80u 70u 0.5u uic / wrdata: 80 us from
          zero with the sources held (optran 1 0 0 0 lets 'uic' skip the operating
          point: no transient operating point, no Newton). The last row of the
          table, every node's voltage, is written to BENCH_<point>_seed.txt as
          'name = value' lines. OUT must have moved less than 1 mV over the last
          10 us.
  pass 2  BENCH_<point>.sp: the deck itself, with a .nodeset at pass 1's value on
          every node of the deck and of the project's subcircuits (not on the
          kit's devices' inner nodes, nor on the extracted core's own nets net_*),
          and optran 1 1 1 100n 200u 0 (Newton first) at the start of its control
          and after each 'reset' in it (a reset reloads [spice] init's optran). It
          fails if ngspice still fell back on a transient operating point
          ("Transient op started") or printed an error.

loop and inner (SHARED_SEED) differ from point to point in the sense alone: pass 1
runs once, at 30 mV, and each point's pass 2 starts from its node sets; a point
whose Newton does not converge from them takes its own pass 1, and run.log says so.

The row's parameters ($SIGNOFF_HEADER's .param lines) follow the deck's own lines,
as in the decks that signoff runs itself, so the row's value wins.

Then, as signoff runs a deck bench's post in the run's folder: run.sp is the first
point's pass-2 deck (the circuit is the same at every point; the post finds the
netlist there and in cells.spice), run.log holds every point's pass-2 output in
point order, and the bench's post script (BENCHES) runs from the project's root. Its
figures are what this command prints, after the 'name = value' lines of the deck's
own output (all a bench with no post prints).

bench/model.py's .ac run (OUT's admittance) takes its operating point through
two_pass() as well.

Fails (a message, non-zero exit) when ngspice fails, pass 1 does not settle, Newton
does not converge from the node sets, pass 1's node voltages are missing or garbled,
or the post fails.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
from noise import hierarchy  # noqa: E402
from wrdata import MeasureError  # noqa: E402

# Each bench: its points, each a label (in file names) and the .param values that the
# deck's own lines take there ({} keeps the deck's), and its post (None: the deck
# prints its own figures).
ONE = [("run", {})]
BENCHES = {
    "loop": ([(f"{mv}mv", {"mv": str(mv)}) for mv in (5, 10, 20, 30, 40, 50)], "python3 bench/meas/loop.py"),
    "inner": ([(f"{mv}mv", {"mv": str(mv)}) for mv in (5, 10, 20, 30, 40, 50)], "python3 bench/meas/inner.py"),
    "railac": ([("50mv", {})], "python3 bench/meas/railac.py"),
    "noise": ([("50mv", {"mv": "50"}), ("5mv", {"mv": "5"})], "python3 bench/meas/noise.py"),
    "cmrr": ([("vcm", {}), ("1v6", {"rail": "1.6"}), ("2v5", {"rail": "2.5"})], "python3 bench/meas/cmrr.py"),
    "ripple": (ONE, "python3 bench/meas/ripple.py"),
    "ripple_100k": (ONE, "python3 bench/meas/ripple.py 100e3 2 6"),
    "ripple_10m": (ONE, "python3 bench/meas/ripple.py 10e6 50 70"),
    "ripple_sweep": (ONE, "python3 bench/meas/ripple.py $SIGNOFF_FR $SIGNOFF_P1 $SIGNOFF_P2"),
    "settle": (ONE, "python3 bench/meas/settle.py"),
    "iq": (ONE, None),
    "cmstep": (ONE, "python3 bench/meas/cmstep.py"),
    "powerup": (ONE, None),
    "overdrive": (ONE, None),
    "railramp": (ONE, "python3 bench/meas/railramp.py"),
    "reverse": (ONE, "python3 bench/meas/reverse.py"),
    "rail_ripple_100k": (ONE, "python3 bench/meas/ripple.py --source rail 100e3 2 5"),
    "rail_ripple_1m": (ONE, "python3 bench/meas/ripple.py --source rail 1e6 5 10"),
    "rail_ripple_10m": (ONE, "python3 bench/meas/ripple.py --source rail 10e6 20 30"),
    "ground_bounce_1m": (ONE, "python3 bench/meas/ripple.py --source ground 1e6 5 10"),
    "ground_bounce_10m": (ONE, "python3 bench/meas/ripple.py --source ground 10e6 20 30"),
    "adc_sample": (ONE, "python3 bench/meas/adc_sample.py"),
}

# Benches whose points differ in the sense alone (5 to 50 mV): pass 1 runs once, at
# the point named here, and every point's pass 2 starts Newton from its node sets; a
# point whose Newton does not converge from them takes its own pass 1 (two_pass).
# Pass 1 (80 us from zero) is some 8 to 13 s a point against 1 to 2 s for pass 2.
SHARED_SEED = {"loop": ("30mv", {"mv": "30"}), "inner": ("30mv", {"mv": "30"})}

# pass 1: optran's first figure 1 keeps Newton's first try, which 'uic' turns into one
# load at 0 V (no iteration), so neither a transient operating point (step 0: none)
# nor Newton runs; the sources are held at their time-0 values.
SEED_OPTRAN = "optran 1 0 0 0 1u 0"
SEED_TRAN = "tran 10n 80u 70u 0.5u uic"
SEED_SETTLE_V = 1e-3                          # OUT's largest move over pass 1's last 10 us
NEWTON_OPTRAN = "optran 1 1 1 100n 200u 0"   # pass 2: Newton, gmin and source stepping
FALLBACK = re.compile(r"transient op started", re.I)
NGSPICE_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
    r"no such command|Unable to open|^Undefined parameter|interrupted due to error", re.M)
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


# --------------------------------------------------------------------- running

def run_ngspice(folder, name, text, timeout=None):
    """Write the deck name.sp in folder, run it (log in name.log, ngspice's notes in
    name.err) and return its output. timeout: seconds, or None to wait (a command
    bench runs under signoff's own limit)."""
    deck, log = os.path.join(folder, name + ".sp"), os.path.join(folder, name + ".log")
    with open(deck, "w") as f:
        f.write(text)
    err = os.path.join(folder, name + ".err")
    # stdout and stderr apart: ngspice's notes (stderr) would otherwise split printed lines
    with open(log, "w") as f, open(err, "w") as g:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=g, timeout=timeout)
        except (OSError, subprocess.TimeoutExpired) as exc:
            raise MeasureError(f"ngspice did not run {name}.sp: {exc}") from None
    with open(log) as f:
        out = f.read()
    with open(err) as g:
        notes = g.read()
    bad = [m.group(0).strip() for m in NGSPICE_ERROR.finditer(out + "\n" + notes)]
    if done.returncode != 0 or bad:
        why = bad[0] if bad else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp: {why}; see {log}")
    return out


def newton_only(text, label):
    """Fails if ngspice's output (stdout and notes) shows a transient operating point."""
    if FALLBACK.search(text):
        raise MeasureError(f"{label}: Newton did not converge from the node sets; ngspice fell back "
                           "on a transient operating point")


# ---------------------------------------------------------------- node sets

def project_instances(paths):
    """Every dotted instance path (lower case, from the top) of a subcircuit that the
    netlists in paths define: the deck's and the project's own blocks, not the kit's
    devices (whose subcircuits the kit's libraries hold)."""
    top, subckts = hierarchy(paths)
    found = set()

    def walk(instances, prefix, depth):
        if depth > 20:
            raise MeasureError("the netlist's hierarchy is deeper than 20")
        for name, _, model in instances:
            if model in subckts:
                found.add(prefix + name)
                walk(subckts[model][1], prefix + name + ".", depth + 1)

    walk(top, "", 0)
    return found


def nodesets(text, instances):
    """The .nodeset lines for ngspice's 'print all' text (lines 'name = value') of an
    operating point, the values as printed. Kept: the nodes of the top level and of
    the subcircuit instances in instances. Dropped: branch currents and the devices'
    inner nodes (names with '#'), nodes inside any other instance (the kit's devices),
    and the nets net_* that Magic names inside the extracted core. Fails on a line that
    is not 'name = number', a name printed twice, or nothing to keep."""
    keep, seen = [], set()
    for line in text.splitlines():
        if not line.strip():
            continue
        m = PRINTED.match(line)
        if not m:
            raise MeasureError(f"the operating point's line {line.strip()!r} is not 'name = number'")
        name, word = m.group(1).lower(), m.group(2)
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"the operating point's {name} = {word!r} is not a number") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise MeasureError(f"the operating point's {name} is not finite")
        if name in seen:
            raise MeasureError(f"the operating point prints {name} twice")
        seen.add(name)
        if "#" in name:
            continue
        prefix, _, local = name.rpartition(".")
        if (prefix and prefix not in instances) or local.startswith("net_"):
            continue
        keep.append(f".nodeset v({name})={word}")
    if not keep:
        raise MeasureError("the operating point holds no node to set")
    return keep


def read_seed(path, instances):
    """nodesets() of pass 1's file; fails when it is missing."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (pass 1 wrote no operating point)")
    with open(path, errors="replace") as f:
        return nodesets(f.read(), instances)


def compose(title, circuit, control):
    return "\n".join([title, *circuit, ".control", *control, ".endc", ".end", ""])


def logical_lines(circuit):
    """The circuit's lines with each '+' continuation joined to its line."""
    out = []
    for ln in circuit:
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def _arguments(text):
    """The words of a source function's argument text; a {...} expression is one word
    whatever its spaces and parentheses."""
    words, word, depth = [], "", 0
    for ch in text:
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"unbalanced braces in '{text}'")
        if depth == 0 and (ch.isspace() or ch == ","):
            if word:
                words.append(word)
            word = ""
        else:
            word += ch
    if depth:
        raise MeasureError(f"unbalanced braces in '{text}'")
    if word:
        words.append(word)
    return words


SOURCE_FUNCTION = re.compile(r"\b(pwl|sin|pulse)\s*\(", re.I)


def held_line(line):
    """An independent source's line (V or I) with its PWL, SIN or PULSE replaced by the
    value at time 0: PWL's first value, SIN's offset (the decks' sines start at phase 0),
    PULSE's first level. Any other line is returned as it is; so is a source that has
    none of the three. Fails on a function that it cannot read."""
    if not line[:1] in "VvIi":
        return line
    m = SOURCE_FUNCTION.search(line)
    if not m:
        return line
    parens, braces, end = 1, 0, None   # parentheses inside {...} are the expression's
    for i in range(m.end(), len(line)):
        ch = line[i]
        braces += (ch == "{") - (ch == "}")
        if braces == 0:
            parens += (ch == "(") - (ch == ")")
            if parens == 0:
                end = i
                break
    if end is None:
        raise MeasureError(f"the source's function in '{line}' has no closing parenthesis")
    args = _arguments(line[m.end():end])
    kind = m.group(1).lower()
    if len(args) < 2:
        raise MeasureError(f"the source's {kind.upper()} in '{line}' has {len(args)} values")
    if kind == "sin" and len(args) >= 6 and args[5] not in ("0", "0.0"):
        raise MeasureError(f"the SIN in '{line}' has a phase: its value at time 0 is not its offset")
    value = args[1] if kind == "pwl" else args[0]
    return line[:m.start()] + value + line[end + 1:]


SUPPLY_RISE = "1u"


def rise_supply(line):
    """VCC's source (Vsup, the fixture's VSUP) as a rise from 0 V to its value over
    SUPPLY_RISE: a step at time 0 stalled the first time point with the drawn agrix_ea
    (doc/failures.md F25). Any other line, or a Vsup line that is not one value, is
    returned as it is."""
    m = re.fullmatch(r"(vsup\s+\S+\s+\S+)\s+(?:dc\s+)?(\S+)\s*", line, re.I)
    if not m:
        return line
    return f"{m.group(1)} PWL(0 0 {SUPPLY_RISE} {m.group(2)})"


def hold_sources(circuit):
    """The circuit with every independent source held at its value at time 0, and
    VCC's source rising to it over SUPPLY_RISE."""
    return [rise_supply(held_line(ln)) for ln in logical_lines(circuit)]


def seed_text(path):
    """'name = value' lines of the last row of pass 1's table (wrdata with wr_vecnames
    and wr_singlescale: a header of names, then rows), the scale 'time' left out; and
    OUT's largest move over the table's rows. Fails when the file is missing, has no
    rows, a row of another length than the header, or a word that is not a number."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (pass 1 wrote no operating point)")
    with open(path, errors="replace") as f:
        rows = [ln.split() for ln in f if ln.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: no rows under the header")
    names = rows[0]
    values = []
    for row in rows[1:]:
        if len(row) != len(names):
            raise MeasureError(f"{path}: a row of {len(row)} values under {len(names)} names")
        try:
            values.append([float(w) for w in row])
        except ValueError:
            raise MeasureError(f"{path}: a row that is not all numbers: {' '.join(row)[:80]}") from None
    lower = [n.lower() for n in names]
    lines = [f"{n} = {w}" for n, low, w in zip(names, lower, rows[-1]) if low != "time"]
    if "out" not in lower:
        raise MeasureError(f"{path}: OUT is not in the table")
    k = lower.index("out")
    move = max(abs(v[k] - values[-1][k]) for v in values)
    return "\n".join(lines) + "\n", move


def newton_after_resets(control):
    """The control lines with NEWTON_OPTRAN after each 'reset'."""
    out = []
    for ln in control:
        out.append(ln)
        if ln.strip().lower() == "reset":
            out.append(NEWTON_OPTRAN)
    return out


def pass_one(folder, name, title, circuit):
    """Pass 1 of one point (the module's doc): writes its seed file and returns its name."""
    table, seed = name + "_seed.dat", name + "_seed.txt"
    run_ngspice(folder, name + "_seed", compose(
        f"{title} (pass 1: a transient from zero with the sources held, its last node voltages written)",
        hold_sources(circuit),
        ["set wr_singlescale", "set wr_vecnames", SEED_OPTRAN, SEED_TRAN, f"wrdata {table} all"]))
    text, move = seed_text(os.path.join(folder, table))
    if move > SEED_SETTLE_V:
        raise MeasureError(f"{name}: OUT moved {1e3 * move:.3g} mV over pass 1's last 10 us "
                           f"(at most {1e3 * SEED_SETTLE_V:g} mV): not settled")
    with open(os.path.join(folder, seed), "w") as f:
        f.write(text)
    return seed


def pass_two(folder, name, title, circuit, control, netlists, seed):
    """Pass 2 of one point from the node sets of a pass 1's seed file (its own point's,
    or another's: SHARED_SEED). Returns its output and ngspice's notes."""
    instances = project_instances([os.path.join(folder, seed.replace("_seed.txt", "_seed.sp")), *netlists])
    sets = read_seed(os.path.join(folder, seed), instances)
    out = run_ngspice(folder, name, compose(
        title, [*circuit, f"* {len(sets)} node sets from {seed} (pass 1)", *sets],
        [NEWTON_OPTRAN, *newton_after_resets(control)]))
    with open(os.path.join(folder, name + ".err"), errors="replace") as g:
        notes = g.read()
    newton_only(out + "\n" + notes, f"{name}.sp")
    return out, notes


def two_pass(folder, name, title, circuit, control, netlists):
    """Pass 1 and pass 2 (the module's doc) of one point: circuit, the deck's lines
    between its title and .control; control, the lines of its control block;
    netlists, the files besides the deck that define the project's subcircuits.
    Returns pass 2's output, stdout and ngspice's notes."""
    seed = pass_one(folder, name, title, circuit)
    return pass_two(folder, name, title, circuit, control, netlists, seed)


# --------------------------------------------------------------------- decks

def split_deck(text, root=ROOT):
    """(title, circuit lines, control lines) of a deck of one control block. $ROOT
    becomes the project's root, and each .include of a file under it is replaced by
    the file's lines (as signoff's run.sp has them)."""
    lines = text.replace("$ROOT", root).splitlines()
    if not lines:
        raise MeasureError("the deck is empty")
    starts = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    ends = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or not 0 < starts[0] < ends[0]:
        raise MeasureError("the deck needs one .control ... .endc block after its title")
    rest = [ln.strip().lower() for ln in lines[ends[0] + 1:] if ln.strip() and not ln.startswith("*")]
    if rest != [".end"]:
        raise MeasureError("the deck must end with .end right after its .endc")
    circuit = []
    for ln in lines[1:starts[0]]:
        words = ln.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith(root + os.sep):
            if not os.path.isfile(words[1]):
                raise MeasureError(f"{words[1]}: no such file (included by the deck)")
            with open(words[1]) as f:
                circuit += f.read().splitlines()
        else:
            circuit.append(ln)
    return lines[0], circuit, lines[starts[0] + 1:ends[0]]


def set_params(circuit, params):
    """The circuit with each '.param NAME=VALUE' line of params given its value; the
    deck must hold exactly one such line for each."""
    out = list(circuit)
    for name, value in params.items():
        pat = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.I)
        hits = [i for i, ln in enumerate(out) if pat.match(ln)]
        if len(hits) != 1:
            raise MeasureError(f"the deck has {len(hits)} lines '.param {name}=...', one is needed")
        out[hits[0]] = f".param {name}={value}"
    return out


def needs_env(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set: the bench runs under signoff (signoff sim ... BENCH)")
    return value


def row_params(header):
    """The '.param' lines of signoff's header (the corner's and the row's parameters)."""
    if not os.path.isfile(header):
        raise MeasureError(f"{header}: no such file (signoff's header)")
    with open(header) as f:
        return [ln.rstrip() for ln in f if ln.strip().lower().startswith(".param")]


PRINTED_FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I | re.M)


def run_bench(bench):
    if bench not in BENCHES:
        raise MeasureError(f"no bench {bench!r}: one of {', '.join(BENCHES)}")
    points, post_command = BENCHES[bench]
    folder = needs_env("SIGNOFF_DIR")
    header, netlist = needs_env("SIGNOFF_HEADER"), needs_env("SIGNOFF_NETLIST")
    with open(os.path.join(HERE, bench + ".sp")) as f:
        title, circuit, control = split_deck(f.read())
    circuit = [f".include {header}", f".include {netlist}", *circuit]
    last = ["* the row's parameters, after the deck's own (the last line wins)", *row_params(header)]
    logs, outs = [], []
    shared = None
    if bench in SHARED_SEED:
        label, params = SHARED_SEED[bench]
        shared = pass_one(folder, f"{bench}_{label}", title, set_params(circuit, params) + last)
    for label, params in points:
        name = f"{bench}_{label}"
        point = set_params(circuit, params) + last
        if shared is None:
            out, notes = two_pass(folder, name, title, point, control, [netlist])
        else:
            try:
                out, notes = pass_two(folder, name, title, point, control, [netlist], shared)
            except MeasureError as exc:
                # Newton did not converge from another point's seed: this point's own
                # pass 1, as for every other bench
                out, notes = two_pass(folder, name, title, point, control, [netlist])
                notes = f"* {name}: from its own pass 1 (from {shared}: {exc})\n{notes}"
        logs.append(f"* {name}.sp\n{out}\n{notes}")
        outs.append(out)
        if len(logs) == 1:
            with open(os.path.join(folder, name + ".sp")) as f, open(os.path.join(folder, "run.sp"), "w") as g:
                g.write(f.read())
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("\n".join(logs))
    figures = [f"{m.group(1)} = {m.group(2)}\n" for out in outs for m in PRINTED_FIGURE.finditer(out)]
    if post_command is None:
        if not figures:
            raise MeasureError(f"{bench}: the deck printed no figure")
        sys.stdout.write("".join(figures))
        return
    sys.stdout.write("".join(figures) + run_post(folder, post_command))


def run_post(folder, command):
    """Run a bench's post script from the project's root (its output also in the run's
    post.log) and return what it printed; fails when it fails."""
    post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT,
                          stdout=subprocess.PIPE, text=True)
    with open(os.path.join(folder, "post.log"), "w") as f:
        f.write(post.stdout)
    if post.returncode != 0:
        raise MeasureError(f"the post '{command}' failed (exit code {post.returncode})")
    return post.stdout


def main(argv):
    try:
        if len(argv) != 2:
            raise MeasureError(f"usage: python3 bench/seeded.py BENCH (one of {', '.join(BENCHES)})")
        run_bench(argv[1])
    except MeasureError as exc:
        sys.exit(f"seeded: {exc}")


if __name__ == "__main__":
    main(sys.argv)
