"""Small-signal benches from an operating point that Newton finds: two passes a point.

    python3 bench/seeded.py BENCH        (BENCH: loop, railac, noise or cmrr)

A command bench (signoff/agrix.toml): signoff runs it once for each corner and
condition, from the project's root, with $SIGNOFF_HEADER (models, temperature, vdd,
vcm), $SIGNOFF_NETLIST (the cells, agrix_core extracted) and $SIGNOFF_DIR (this run's
folder, where every deck, table and log goes).

Why: Newton from zero (with gmin and source stepping) fails now and then on Agrix,
and a failed attempt leaves ngspice's transient fallback stuck too; a fresh transient
operating point (optran 0 0 0 500n 200u 0, the [spice] init of signoff/agrix.toml)
reaches the working state, but an .ac or .noise on it reads wrong (doc/failures.md
F15). Newton started from node sets at that state converges at once.

Each bench's deck (bench/BENCH.sp) is a plain deck of one operating point, chosen by
its .param lines; POINTS below lists the points that the bench runs. At each point:

  pass 1  BENCH_<point>_seed.sp: the deck's circuit with the control block
          optran 0 0 0 500n 200u 0 / op / print all > BENCH_<point>_seed.txt
          (no Newton: a 200 us transient from zero with the sources held).
  pass 2  BENCH_<point>.sp: the deck itself, with a .nodeset at pass 1's value on
          every node of the deck and of the project's subcircuits (not on the
          kit's devices' inner nodes, nor on the extracted core's own nets net_*),
          and optran 1 1 1 100n 200u 0 first in its control (Newton first). It
          fails if ngspice still fell back on a transient operating point
          ("Transient op started") or printed an error.

Then, as signoff runs a deck bench's post in the run's folder: run.sp is the first
point's pass-2 deck (the circuit is the same at every point; the post finds the
netlist there and in cells.spice), run.log holds every point's pass-2 output in
point order, and the bench's post script (POSTS) runs from the project's root. Its
figures are what this command prints.

bench/model.py's .ac run (OUT's admittance) takes its operating point through
two_pass() as well.

Fails (a message, non-zero exit) when ngspice fails, Newton does not converge from
the node sets, pass 1's node voltages are missing or garbled, or the post fails.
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

# Each bench: its deck, its post script, and its points, each a label (in file names)
# and the .param values that the deck's own lines take there ({} keeps the deck's).
POINTS = {
    "loop": [(f"{mv}mv", {"mv": str(mv)}) for mv in (5, 10, 20, 30, 40, 50)],
    "railac": [("50mv", {})],
    "noise": [("50mv", {"mv": "50"}), ("5mv", {"mv": "5"})],
    "cmrr": [("vcm", {}), ("1v6", {"rail": "1.6"}), ("2v5", {"rail": "2.5"})],
}
POSTS = {
    "loop": "python3 bench/meas/loop.py",
    "railac": "python3 bench/meas/railac.py",
    "noise": "python3 bench/meas/noise.py",
    "cmrr": "python3 bench/meas/cmrr.py",
}

SEED_OPTRAN = "optran 0 0 0 500n 200u 0"     # pass 1: no Newton, a 200 us transient from zero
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


def two_pass(folder, name, title, circuit, control, netlists):
    """Pass 1 and pass 2 (the module's doc) of one point: circuit, the deck's lines
    between its title and .control; control, the lines of its control block;
    netlists, the files besides the deck that define the project's subcircuits.
    Returns pass 2's output, stdout and ngspice's notes."""
    seed = name + "_seed.txt"
    run_ngspice(folder, name + "_seed", compose(
        f"{title} (pass 1: the operating point by a transient from zero, its node voltages written)",
        circuit, ["set numdgt=10", SEED_OPTRAN, "op", f"print all > {seed}"]))
    instances = project_instances([os.path.join(folder, name + "_seed.sp"), *netlists])
    sets = read_seed(os.path.join(folder, seed), instances)
    out = run_ngspice(folder, name, compose(
        title, [*circuit, f"* {len(sets)} node sets from {seed} (pass 1)", *sets],
        [NEWTON_OPTRAN, *control]))
    with open(os.path.join(folder, name + ".err"), errors="replace") as g:
        notes = g.read()
    newton_only(out + "\n" + notes, f"{name}.sp")
    return out, notes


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


def run_bench(bench):
    if bench not in POINTS:
        raise MeasureError(f"no bench {bench!r}: one of {', '.join(POINTS)}")
    folder = needs_env("SIGNOFF_DIR")
    header, netlist = needs_env("SIGNOFF_HEADER"), needs_env("SIGNOFF_NETLIST")
    with open(os.path.join(HERE, bench + ".sp")) as f:
        title, circuit, control = split_deck(f.read())
    circuit = [f".include {header}", f".include {netlist}", *circuit]
    logs = []
    for label, params in POINTS[bench]:
        name = f"{bench}_{label}"
        out, notes = two_pass(folder, name, title, set_params(circuit, params), control, [netlist])
        logs.append(f"* {name}.sp\n{out}\n{notes}")
        if len(logs) == 1:
            with open(os.path.join(folder, name + ".sp")) as f, open(os.path.join(folder, "run.sp"), "w") as g:
                g.write(f.read())
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("\n".join(logs))
    post = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", POSTS[bench]], cwd=ROOT,
                          stdout=subprocess.PIPE, text=True)
    with open(os.path.join(folder, "post.log"), "w") as f:
        f.write(post.stdout)
    if post.returncode != 0:
        raise MeasureError(f"the post '{POSTS[bench]}' failed (exit code {post.returncode})")
    sys.stdout.write(post.stdout)


def main(argv):
    try:
        if len(argv) != 2:
            raise MeasureError(f"usage: python3 bench/seeded.py BENCH (one of {', '.join(POINTS)})")
        run_bench(argv[1])
    except MeasureError as exc:
        sys.exit(f"seeded: {exc}")


if __name__ == "__main__":
    main(sys.argv)
