"""Decks that run agrix_ctrl (rtl/) in ngspice through XSPICE's d_cosim (Icarus).

    python3 bench/cosim.py BENCH        (BENCH: one of BENCHES below)

A command bench (signoff/agrix.toml): signoff runs it once for each corner and
condition, from the project's root, with $SIGNOFF_HEADER (models, options,
temperature and the row's parameters), $SIGNOFF_NETLIST (the cells, agrix_core
extracted) and $SIGNOFF_DIR (this run's folder, where every file goes).

  1. Compiles rtl/agrix_sync.sv, rtl/agrix_ctrl.sv and bench/ctrl/agrix_ctrl_cosim.sv
     (the top level of one input and one output vector) with iverilog -g2012 into
     $SIGNOFF_DIR/agrix_ctrl_cosim.vvp, the file that the deck's d_cosim model names
     (simulation="ivlng"). Compiled at every run, so the logic simulated is the tree's.
  2. Runs the deck bench/BENCH.sp once, as it is, after the header and the netlist
     (the header's .param lines again after the deck's own, so the row's value
     wins), as run.sp with its output in run.log. The deck powers Agrix up from zero
     itself (uic): there is no operating point to seed.
  3. Runs the bench's post from the project's root and prints its figures, then
     cosim_reversals and cosim_reversal_max_ns: how many times, and how far at most,
     ngspice solved a time point behind the logic (REVERSAL below).

Fails (a message, non-zero exit) when iverilog or vvp is missing, the Verilog does
not compile, ngspice prints an error or stops, d_cosim or the Icarus shim complain
(a time reversal of more than REVERSAL_MAX_S included), or the post fails.
"""

import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
sys.path.insert(0, HERE)
from seeded import NGSPICE_ERROR, compose, needs_env, row_params, run_post, split_deck  # noqa: E402
from wrdata import MeasureError  # noqa: E402

SOURCES = [os.path.join(ROOT, "rtl", "agrix_sync.sv"), os.path.join(ROOT, "rtl", "agrix_ctrl.sv"),
           os.path.join(HERE, "ctrl", "agrix_ctrl_cosim.sv")]
TOP = "agrix_ctrl_cosim"
# ngspice lowers the case of sim_args' words: the image's name is lower case, and it
# lies in the run's folder, where ngspice runs.
IMAGE = "agrix_ctrl_cosim.vvp"

BENCHES = {
    "gain_change": "python3 bench/meas/gain_change.py",
}

# ngspice solving a time point behind the logic: d_cosim advances the logic on
# accepted steps only, and when the logic's output cuts a step short, ngspice steps up
# to the output's time again from its last accepted point; the Icarus shim holds the
# logic until ngspice passes it. Both say so, the shim on stderr ('Error: time
# reversal (LOGIC->SPICE) in Icarus Shim VPI!') and d_cosim on stdout ('XSPICE time is
# behind vtime:' with the two times on the next lines). Seen (tt, rails 1.6 and 2.5 V)
# at the rising clock edges where EN_A, a select or READY changes, up to 6.5 ns back.
# Such a step back ends at a rising clock edge (the logic's outputs change on no
# other; the decks' clock rises at k x CLOCK_S) and spans at most one time step,
# REVERSAL_MAX_S, the decks' cap; the decks' inputs reach the logic 1.5 ns after a
# rising edge, never in the REVERSAL_MAX_S before one, so a step back reorders no
# input against the clock. A longer one, or one that ends off a rising edge (by more
# than EDGE_TOL_S, two of the logic's 1 ps ticks), fails the run.
REVERSAL = re.compile(r"^Error: time reversal \(([-+0-9.e]+)->([-+0-9.e]+)\) in Icarus Shim VPI!\s*$", re.M)
BEHIND = re.compile(r"^Instance: \S+\s+Message: XSPICE time is behind vtime:\s*\n"
                    r"XSPICE\s+([-+0-9.e]+)\s*\nCosim\s+([-+0-9.e]+)\s*$", re.M)
REVERSAL_MAX_S = 10e-9
CLOCK_S = 20e-9
EDGE_TOL_S = 2e-12
# d_cosim's and the shim's other complaints (they do not stop ngspice).
COSIM_ERROR = re.compile(r"Icarus shim|d_cosim failed|Cannot open shared library|mismatched XSPICE|"
                         r"impossible delay|in the past|queue overflow|behind vtime|time reversal", re.I)


def compile_logic(folder):
    """The logic's vvp image in folder; fails when the tools are missing or it does not compile."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    for path in SOURCES:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
    image = os.path.join(folder, IMAGE)
    if os.path.exists(image):
        os.remove(image)
    built = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", image, *SOURCES],
                           capture_output=True, text=True)
    if built.returncode != 0 or not os.path.isfile(image):
        raise MeasureError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    return image


def reversals(text):
    """(text without the notes of a step back behind the logic, the steps back in s).
    Fails on a step back longer than REVERSAL_MAX_S."""
    backs = []

    def take(logic, spice, line):
        back = float(logic) - float(spice)
        if back > REVERSAL_MAX_S:
            raise MeasureError(f"d_cosim: ngspice stepped back {1e9 * back:.3g} ns behind the logic "
                               f"(at most {1e9 * REVERSAL_MAX_S:g} ns): {line.strip()}")
        off = float(logic) % CLOCK_S
        if min(off, CLOCK_S - off) > EDGE_TOL_S:
            raise MeasureError(f"d_cosim: ngspice stepped back behind the logic off a rising clock "
                               f"edge: {line.strip()}")
        backs.append(back)
        return ""

    text = REVERSAL.sub(lambda m: take(m.group(1), m.group(2), m.group(0)), text)
    text = BEHIND.sub(lambda m: take(m.group(2), m.group(1), m.group(0)), text)
    return text, backs


def run_ngspice(folder, name, text):
    """Write name.sp in folder, run it (output in name.log, notes in name.err) and return
    (output, steps back of the accepted time reversals). Fails when ngspice stops or
    prints an error, or d_cosim complains."""
    deck, log, err = (os.path.join(folder, name + ext) for ext in (".sp", ".log", ".err"))
    with open(deck, "w") as f:
        f.write(text)
    with open(log, "w") as f, open(err, "w") as g:
        try:
            done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=f, stderr=g)
        except OSError as exc:
            raise MeasureError(f"ngspice did not run {name}.sp: {exc}") from None
    with open(log, errors="replace") as f:
        out, behind = reversals(f.read())
    with open(err, errors="replace") as g:
        notes, backs = reversals(g.read())
    backs += behind
    bad = [m.group(0).strip() for m in NGSPICE_ERROR.finditer(out + "\n" + notes)]
    bad += [ln.strip() for ln in (out + "\n" + notes).splitlines() if COSIM_ERROR.search(ln)]
    if done.returncode != 0 or bad:
        why = bad[0] if bad else f"exit code {done.returncode}"
        raise MeasureError(f"ngspice failed on {name}.sp: {why}; see {log}")
    return out, backs


def run_bench(bench):
    if bench not in BENCHES:
        raise MeasureError(f"no bench {bench!r}: one of {', '.join(BENCHES)}")
    folder = needs_env("SIGNOFF_DIR")
    header, netlist = needs_env("SIGNOFF_HEADER"), needs_env("SIGNOFF_NETLIST")
    compile_logic(folder)
    with open(os.path.join(HERE, bench + ".sp")) as f:
        title, circuit, control = split_deck(f.read())
    if not any(IMAGE in ln for ln in circuit):
        raise MeasureError(f"bench/{bench}.sp names no d_cosim model on {IMAGE}")
    circuit = [f".include {header}", f".include {netlist}", *circuit,
               "* the row's parameters, after the deck's own (the last line wins)", *row_params(header)]
    _, backs = run_ngspice(folder, "run", compose(title, circuit, control))
    sys.stdout.write(run_post(folder, BENCHES[bench]))
    print(f"cosim_reversals = {len(backs)}")
    print(f"cosim_reversal_max_ns = {1e9 * max(backs, default=0.0):.4g}")


def main(argv):
    try:
        if len(argv) != 2:
            raise MeasureError(f"usage: python3 bench/cosim.py BENCH (one of {', '.join(BENCHES)})")
        run_bench(argv[1])
    except MeasureError as exc:
        sys.exit(f"cosim: {exc}")


if __name__ == "__main__":
    main(sys.argv)
