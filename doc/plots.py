"""Draw the datasheet's curves from the benches' own runs (make plots).

Inputs, all from `signoff sim` runs (the Makefile's plots and ripple-sweep targets):

    build/plots/CORNER.log, build/plots/CORNER/spec/...
        `signoff sim signoff/agrix.toml dc loop settle railac noise --corner CORNER --samples 0`
        for CORNER in tt, slow_cold, fast_hot: the run's output (its netlists and
        date) and each run's folder, BENCH/CORNER_vcm_RAIL: run.log (the dc bench's
        printed figures), loop_<mv>mv_v.dat and _i.dat, settle.dat; and
        railac/CORNER (no row, so at the corner's own rail): railac.dat.
    build/plots/offset.log, build/plots/offset/spec/dc/tt_sample_N/
        `signoff sim signoff/agrix.toml dc --corner tt --samples 30`: vos_mv of each
        mismatch sample (its run.log) and the rail (its run.sp).
    doc/ripple_sweep.md
        the table that `make ripple-sweep` (bench/ripple_sweep.py) writes.
    build/plots/CORNER/spec/noise/CORNER/
        the noise bench's folder in the same runs:
        noise_<mv>mv.raw and ac_<mv>mv.dat at 50 and 5 mV sense.

Outputs, generated files whose source is this script (about 600 x 400 px each):

    doc/transfer.png      Vout - 25 x Vsense at the dc bench's 5 sense points, each
                          corner at the rails 1.6 and 2.5 V
    doc/loop.png          loop gain T at G (|T| and phase), each corner and rail, at
                          the sense point (of 5 to 50 mV) with the least phase
                          margin, that margin marked
    doc/settle.png        OUT at both edges of the settle bench (10 to 40 mV and
                          back), each corner, rail 1.6 V
    doc/offset.png        the input offset of the 30 mismatch samples at tt, with the
                          limit of 2.0 mV in magnitude
    doc/ripple_sweep.png  rejection_db against the ripple's frequency, each corner
                          and rail, with the 20 dB of the ripple rows
    doc/rail_to_out.png   |v(out) / v(rail)| from 10 kHz to 10 MHz (bench/railac.sp,
                          small signal, 50 mV sense), each corner at its own rail,
                          with the -20 dB that the rail ripple rows ask
    doc/noise.png         the input-referred noise density (OUT's over its
                          closed-loop response Vout / Vsense) from 10 Hz to 10 MHz,
                          each corner at 50 and 5 mV sense

Each PNG names its bench, corners, netlists (from signoff's own line), date and the
commit the runs ran on (build/plots/commit.txt, written by make plots).
Every input is read and checked before anything is drawn: a missing or garbled
input fails (exit 1 and the reason) and no PNG is written.

    python3 doc/plots.py [--runs build/plots] [--ripple doc/ripple_sweep.md] [--out doc]
                         [--only CURVE ...]

--only draws some of the curves (names as in CURVES) from their own inputs alone:
`--only rail_to_out` needs build/plots/CORNER.log and railac/CORNER of each corner,
as `signoff sim signoff/agrix.toml railac --corner CORNER --samples 0 --out
build/plots/CORNER` leaves them; `--only noise` the same of the noise bench.
"""

import argparse
import datetime
import glob
import io
import math
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "meas"))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import loop  # noqa: E402
import noise  # noqa: E402
import railac  # noqa: E402
import settle  # noqa: E402
from ripple_sweep import SWEEP  # noqa: E402
from wrdata import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
RAILS = (1.6, 2.5)
SENSE_MV = (5, 10, 30, 45, 50)      # the dc bench's points (vout_<mv>mv_v)
GAIN = 25.0
ERR_AGREE_MV = 0.02                 # the points' worst error against the printed err_mv
SAMPLES = 30
OFFSET_LIMIT_MV = 2.0
RIPPLE_LIMIT_DB = 20.0
RAIL_LIMIT_DB = -20.0               # the rail ripple rows' 20 dB as a transfer
CURVES = ("transfer", "loop", "settle", "offset", "ripple_sweep", "rail_to_out", "noise")
NOISE_MV = {50: "-", 5: "--"}         # the noise bench's sense points, and their lines
NOISE_BAND = (10.0, 10e6)
STYLE = {"tt": "C0", "slow_cold": "C1", "fast_hot": "C3"}
DASH = {1.6: "-", 2.5: "--"}
SIZE = (7.5, 5.0)                   # at DPI: 600 x 400 px
DPI = 80

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NETLISTS = re.compile(r"^Not a sign-off\. ([^;]+);", re.M)


class PlotError(Exception):
    """An input that is missing or can't be read: no curve is drawn from it."""


def read_figures(path, names):
    """{name: value} of the lines 'name = number' that a run printed; each name once."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (did the run happen?)")
    found = {}
    with open(path) as f:
        for line in f:
            m = FIGURE.match(line)
            if not m or m.group(1) not in names:
                continue
            name, word = m.groups()
            if name in found:
                raise PlotError(f"{path}: {name} printed twice")
            try:
                value = float(word)
            except ValueError:
                raise PlotError(f"{path}: {name} = {word!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: {name} = {word} is not finite")
            found[name] = value
    if missing := [n for n in names if n not in found]:
        raise PlotError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_sim_log(path):
    """(date, netlists in words) of one `signoff sim` output kept by make plots."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (run make plots)")
    with open(path) as f:
        text = f.read()
    m = NETLISTS.search(text)
    if not m:
        raise PlotError(f"{path}: no line 'Not a sign-off. ...; runs in ...': the run did not finish")
    if re.search(r"runs? failed|: the (post|command) of bench", text):
        raise PlotError(f"{path}: a run failed")
    date = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return date, netlist_words(m.group(1).strip())


def netlist_words(said):
    """signoff's 'Schematic of X, Y' (the blocks not extracted) in the datasheet's words."""
    prefix = "Schematic of "
    if not said.startswith(prefix):
        return said
    plain = said[len(prefix):].split(", ")
    core = "schematic core" if "agrix_core" in plain else "extracted core"
    return f"{core}, schematic " + "/".join(p.removeprefix("agrix_") for p in plain if p != "agrix_core")


def transfer(path):
    """(sense_mv, error_mv) of one dc run: Vout - 25 x Vsense at each point.

    Vsense is the point's nominal value (the shunt carries I_LOAD, the pins' current
    moves it by nV). The worst |error| must agree with the err_mv that the deck
    printed from the shunt's own voltage.
    """
    names = [f"vout_{mv}mv_v" for mv in SENSE_MV]
    figs = read_figures(path, names + ["err_mv"])
    sense = np.array(SENSE_MV, dtype=float)
    err = np.array([figs[n] for n in names]) * 1e3 - GAIN * sense
    if abs(np.max(np.abs(err)) - figs["err_mv"]) > ERR_AGREE_MV:
        raise PlotError(f"{path}: the points' worst error {np.max(np.abs(err)):.4g} mV does not "
                        f"agree with err_mv = {figs['err_mv']:.4g} mV")
    return sense, err


def loop_worst(folder):
    """(mv, f, T, ugf_hz, pm_deg) at the sense point of the least phase margin."""
    worst = None
    for mv in loop.SENSE_MV:
        try:
            f, t, _ = loop.read_point(folder, mv)
            ugf, pm, _ = loop.margin(f, t)
        except MeasureError as exc:
            raise PlotError(f"{folder}: {exc}") from None
        if worst is None or pm < worst[4]:
            worst = (mv, f, t, ugf, pm)
    return worst


def settle_run(folder):
    """(t, out, vsense, figures) of one settle run; the figures from bench/meas/settle.py."""
    path = os.path.join(folder, settle.TABLE)
    try:
        d = read_table(path, ["time", "v(out)", "vsense"], min_rows=10)
        figs = settle.measure(path)
    except MeasureError as exc:
        raise PlotError(str(exc)) from None
    return d["time"], d["v(out)"], d["vsense"], figs


def railac_run(folder):
    """(f, |v(out) / v(rail)| in dB, rail in V) of one railac run; its operating point
    and its three points checked by bench/meas/railac.py."""
    path = os.path.join(folder, railac.TABLE)
    try:
        railac.measure(path)
        f, h, _, _ = railac.read(path)
    except MeasureError as exc:
        raise PlotError(str(exc)) from None
    return f, 20 * np.log10(np.abs(h)), deck_param(run_file(folder), "vcm")


def offsets(folder, count=SAMPLES):
    """(vos_mv of samples 1..count, rail in V) from the dc runs tt_sample_N."""
    found = sorted(glob.glob(os.path.join(folder, "*_sample_*")))
    numbers = sorted(int(p.rsplit("_", 1)[1]) for p in found if p.rsplit("_", 1)[1].isdigit())
    if numbers != list(range(1, count + 1)):
        raise PlotError(f"{folder}: samples {numbers[:3]}..., not 1 to {count}")
    vos, rails = [], set()
    for p in found:
        vos.append((int(p.rsplit("_", 1)[1]), read_figures(os.path.join(p, "run.log"), ["vos_mv"])["vos_mv"]))
        rails.add(deck_param(os.path.join(p, "run.sp"), "vcm"))
    if len(rails) != 1:
        raise PlotError(f"{folder}: the samples ran at different rails {sorted(rails)}")
    return np.array([v for _, v in sorted(vos)]), rails.pop()


def deck_param(path, name):
    """The value that a run's deck gives .param NAME last (as ngspice takes it)."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    value = None
    with open(path) as f:
        for line in f:
            m = re.match(rf"\.param\s+{name}\s*=\s*(\S+)\s*$", line.strip(), re.I)
            if m:
                value = m.group(1)
    try:
        return float(value)
    except (TypeError, ValueError):
        raise PlotError(f"{path}: no number for .param {name}") from None


def run_file(folder):
    """The file of a run folder that holds its corner and parameters: a command bench's
    header.spice (signoff's header for bench/seeded.py's decks), else a deck's run.sp."""
    header = os.path.join(folder, "header.spice")
    return header if os.path.isfile(header) else os.path.join(folder, "run.sp")


def corner_words(path):
    """What a run says of its corner: a deck's first line, '* run at ...', or from a
    command bench's header.spice ('* CORNER ...' first, then .temp and .param vdd) the
    same words, 'CORNER, VDD V, TEMP C'."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as f:
        text = f.read()
    first = text.split("\n", 1)[0].strip()
    if first.startswith("* run at "):
        return first[len("* run at "):]
    if os.path.basename(path) == "header.spice" and first.startswith("* ") and len(first) > 2:
        temp = re.search(r"^\.temp\s+(\S+)\s*$", text, re.M)
        if not temp:
            raise PlotError(f"{path}: no .temp line")
        return f"{first[2:].split()[0]}, {deck_param(path, 'vdd'):g} V, {float(temp.group(1)):g} C"
    raise PlotError(f"{path}: no line '* run at ...' first")


def short_netlists(words):
    """doc/ripple_sweep.md's netlists line in the plots' short words."""
    m = re.fullmatch(r"extracted agrix_core \(capacitance\), schematics of (.+)", words)
    if not m:
        return words
    return "extracted core, schematic " + "/".join(p.removeprefix("agrix_") for p in m.group(1).split(", "))


def read_ripple_sweep(path):
    """(run line, netlists {corner: words}, {(corner, rail): (freqs, rejection_db)})."""
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (run make ripple-sweep)")
    with open(path) as f:
        lines = [ln.rstrip("\n") for ln in f]
    run = next((ln for ln in lines if ln.startswith("Run: ")), None)
    m = run and re.match(r"Run: (\d{4}-\d\d-\d\d), corners ([\w, ]+);", run)
    if not m:
        raise PlotError(f"{path}: no line 'Run: DATE, corners ...;'")
    date, corners = m.group(1), [c.strip() for c in m.group(2).split(",")]
    commit = next((re.match(r"Commit: ([0-9a-f]{7,40}(?: \+ uncommitted changes)?) ", ln)
                   for ln in lines if ln.startswith("Commit: ")), None)
    if not commit:
        raise PlotError(f"{path}: no line 'Commit: HASH ...': the record must name its commit")
    date = f"{date}, commit {commit.group(1)}"
    netlists = {}
    for ln in lines:
        if nm := re.match(r"Netlists at (\w+): (.+)\.$", ln):
            netlists[nm.group(1)] = nm.group(2)
    header = "| corner | rail (V) | frequency (Hz) | periods | rejection_db | rejection_fund_db |"
    if header not in lines:
        raise PlotError(f"{path}: no table header {header!r}")
    start = lines.index(header) + 2
    points = {}
    for ln in lines[start:]:
        if not ln.strip():
            break
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != 6:
            raise PlotError(f"{path}: row not read: {ln!r}")
        try:
            corner, rail, freq, rej = cells[0], float(cells[1]), float(cells[2]), float(cells[4])
            float(cells[5])
        except ValueError:
            raise PlotError(f"{path}: row not read: {ln!r}") from None
        if not all(map(math.isfinite, (rail, freq, rej))):
            raise PlotError(f"{path}: a figure that is not finite: {ln!r}")
        if corner not in corners:
            raise PlotError(f"{path}: corner {corner} is not in the run line")
        key = (corner, rail)
        if freq in points.get(key, {}):
            raise PlotError(f"{path}: {corner}, {rail:g} V, {freq:g} Hz twice")
        points.setdefault(key, {})[freq] = rej
    want = sorted(f for f, _, _ in SWEEP)
    for corner in corners:
        if corner not in netlists:
            raise PlotError(f"{path}: no netlists line for {corner}")
        for rail in RAILS:
            got = sorted(points.get((corner, rail), {}))
            if got != want:
                raise PlotError(f"{path}: {corner}, rail {rail:g} V has {len(got)} of the "
                                f"{len(want)} frequencies")
    table = {k: (np.array(sorted(v)), np.array([v[f] for f in sorted(v)])) for k, v in points.items()}
    return date, corners, netlists, table


CAPTION_CHARS = 130   # a line of the 7 pt caption across the 600 px figure


def caption(fig, text):
    """The caption at the figure's foot, wrapped; returns the height it takes (a share of
    the figure), where tight_layout's rect starts."""
    lines = [w for part in text.split("\n") for w in (textwrap.wrap(part, CAPTION_CHARS) or [""])]
    fig.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="0.3", ha="left", va="bottom")
    return 0.01 + 0.022 * len(lines)


def corners_caption(corners):
    return "; ".join(f"{c}: {w}" for c, w in corners.items())


def save(fig, path):
    """The figure as a small PNG: 64 colours (lines on white need no more)."""
    from PIL import Image  # matplotlib's own dependency

    buf = io.BytesIO()
    fig.savefig(buf, dpi=DPI, format="png")
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)


def read_commit(runs):
    """The commit the runs ran on, as make plots wrote it in build/plots/commit.txt."""
    path = os.path.join(runs, "commit.txt")
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file (run make plots): the curves must name their commit")
    with open(path) as f:
        commit = f.read().strip()
    if not re.fullmatch(r"[0-9a-f]{7,40}( \+ uncommitted changes)?", commit):
        raise PlotError(f"{path}: not a commit: {commit!r}")
    return commit


def runs_words(logs):
    """'extracted core, schematic ea/fb/bias; 2026-12-23' over some sim logs, or fail
    when they differ in netlists."""
    nets = {n for _, n in logs}
    if len(nets) != 1:
        raise PlotError(f"the runs used different netlists: {sorted(nets)}")
    dates = sorted({d for d, _ in logs})
    return f"{nets.pop()}; {' to '.join([dates[0], dates[-1]] if len(dates) > 1 else dates)}"


def noise_run(folder):
    """{mv: (f, input-referred density in V/rtHz)} of one noise run, by
    bench/meas/noise.py's own reading (OUT's density over |Vout / Vsense|)."""
    out = {}
    for mv in NOISE_MV:
        try:
            out[mv] = noise.input_density(folder, mv)
        except MeasureError as exc:
            raise PlotError(str(exc)) from None
    return out


def load(runs, ripple_path, curves=CURVES):
    """Read and check every input of the curves asked for; the data of each."""
    data = {"transfer": {}, "loop": {}, "settle": {}, "railac": {}, "corners": {}, "noise": {}, "noise_corners": {}}
    want = set(curves)
    if want & {"transfer", "loop", "settle", "rail_to_out", "noise"}:
        logs = {c: read_sim_log(os.path.join(runs, f"{c}.log")) for c in CORNERS}
        data["runs"] = runs_words(list(logs.values())) + f"; commit {read_commit(runs)}"
    for c in CORNERS:
        spec = os.path.join(runs, c, "spec")
        for rail in RAILS:
            where = f"{c}_vcm_{rail:g}"
            if "transfer" in want:
                data["transfer"][c, rail] = transfer(os.path.join(spec, "dc", where, "run.log"))
            if "loop" in want:
                data["loop"][c, rail] = loop_worst(os.path.join(spec, "loop", where))
        if want & {"transfer", "loop", "settle"}:
            data["corners"][c] = corner_words(os.path.join(spec, "dc", f"{c}_vcm_1.6", "run.sp"))
        elif "rail_to_out" in want:
            data["corners"][c] = corner_words(run_file(os.path.join(spec, "railac", c)))
        if "settle" in want:
            data["settle"][c] = settle_run(os.path.join(spec, "settle", f"{c}_vcm_1.6"))
        if "rail_to_out" in want:
            data["railac"][c] = railac_run(os.path.join(spec, "railac", c))
        if "noise" in want:
            data["noise"][c] = noise_run(os.path.join(spec, "noise", c))
            data["noise_corners"][c] = corner_words(run_file(os.path.join(spec, "noise", c)))
    if "offset" in want:
        off_log = read_sim_log(os.path.join(runs, "offset.log"))
        data["offset"] = offsets(os.path.join(runs, "offset", "spec", "dc")) + (
            runs_words([off_log]) + f"; commit {read_commit(runs)}",)
    if "ripple_sweep" in want:
        data["ripple"] = read_ripple_sweep(ripple_path)
    return data


def transfer_plot(path, d, runs, corners):
    fig, ax = plt.subplots(figsize=SIZE)
    for (c, rail), (sense, err) in d.items():
        ax.plot(sense, err, DASH[rail], marker="o", ms=4, color=STYLE[c], label=f"{c}, rail {rail:g} V")
    ax.axhline(0, color="grey", lw=0.5)
    ax.set_xlabel("Vsense (mV)")
    ax.set_ylabel("Vout - 25 x Vsense (mV)")
    ax.set_xlim(0, 55)
    ax.legend(fontsize=8, ncol=2)
    ax.set_title("Agrix transfer error Vout - 25 x Vsense, 5 to 50 mV sense", fontsize=10)
    bottom = caption(fig, f"bench/dc.sp (signoff sim dc), rails 1.6 and 2.5 V; {runs}\n{corners_caption(corners)}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, path)


def loop_plot(path, d, runs, corners):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7.5, 5.25), sharex=True)
    for (c, rail), (mv, f, t, ugf, pm) in d.items():
        phase = np.degrees(np.unwrap(np.angle(t)))
        label = f"{c}, {rail:g} V, {mv} mV: PM {pm:.1f} deg at {ugf / 1e6:.2f} MHz"
        ax1.semilogx(f, 20 * np.log10(np.abs(t)), DASH[rail], color=STYLE[c], lw=1, label=label)
        ax2.semilogx(f, phase, DASH[rail], color=STYLE[c], lw=1)
        ax2.plot([ugf, ugf], [-180, pm - 180], color=STYLE[c], lw=2, alpha=0.6)
        ax2.plot([ugf], [pm - 180], "o", color=STYLE[c], ms=4)
    ax1.axhline(0, color="grey", lw=0.5)
    ax2.axhline(-180, color="grey", lw=0.5)
    ax1.set_ylabel("|T| (dB)")
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax1.set_xlim(1e2, 1e8)
    ax1.set_ylim(-40, 100)
    ax2.set_ylim(-270, 0)
    ax1.legend(fontsize=7, loc="lower left")
    ax1.set_title("Agrix loop gain T at G; each at its sense point of least PM (PM marked)", fontsize=10)
    bottom = caption(fig, f"bench/loop.sp (signoff sim loop), double injection; {runs}\n{corners_caption(corners)}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, path)


def settle_plot(path, d, runs, corners):
    fig, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for c, (t, out, vs, figs) in d.items():
        k = settle.split_edges(t, vs)
        for ax, edge, key in ((axes[0], settle.edge_start(t[:k], vs[:k]), "settle_us"),
                              (axes[1], settle.edge_start(t[k:], vs[k:]), "settle_fall_us")):
            win = (t >= edge - 1e-6) & (t <= edge + 6e-6)
            ax.plot((t[win] - edge) * 1e6, out[win], color=STYLE[c], lw=1,
                    label=f"{c}: {figs[key]:.2f} us to 1 %")
            if c == "tt":
                ax.plot((t[win] - edge) * 1e6, GAIN * vs[win], ":", color="k", lw=1, label="25 x Vsense")
    axes[0].set_title("10 to 40 mV", fontsize=10)
    axes[1].set_title("40 to 10 mV", fontsize=10)
    axes[0].set_ylabel("OUT (V)")
    for ax in axes:
        ax.set_xlabel("time from the load edge (us)")
        ax.legend(fontsize=7, loc="center right")
    fig.suptitle("Agrix sense steps, rail 1.6 V, 2 pF load", fontsize=10)
    bottom = caption(fig, f"bench/settle.sp (signoff sim settle); {runs}\n{corners_caption(corners)}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, path)


def offset_plot(path, vos, rail, runs):
    fig, ax = plt.subplots(figsize=SIZE)
    bins = np.arange(-2.5, 2.5001, 0.25)
    ax.hist(vos, bins=bins, color="C0", edgecolor="white")
    ax.plot(vos, np.full(vos.size, -0.3), "|", color="k", ms=10)
    for x in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        ax.axvline(x, color="C3", lw=1.5)
    ax.text(OFFSET_LIMIT_MV, ax.get_ylim()[1] * 0.95, f" |Vos| {OFFSET_LIMIT_MV:g} mV",
            color="C3", va="top", fontsize=8)
    mean, sigma = float(np.mean(vos)), float(np.std(vos, ddof=1))
    ax.set_xlabel("input offset vos_mv (mV)")
    ax.set_ylabel("samples")
    ax.set_xlim(-2.6, 2.6)
    ax.set_title(f"Agrix input offset, {vos.size} mismatch samples, tt, rail {rail:g} V: mean "
                 f"{mean:+.2f} mV, sigma {sigma:.2f} mV, worst |Vos| {np.max(np.abs(vos)):.2f} mV", fontsize=9)
    bottom = caption(fig, f"bench/dc.sp (signoff sim dc --samples 30, fixed seeds 1 to {vos.size}); {runs}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, path)


def ripple_plot(path, ripple):
    date, corners, netlists, table = ripple
    fig, ax = plt.subplots(figsize=SIZE)
    for (c, rail), (f, rej) in table.items():
        ax.semilogx(f, rej, DASH[rail], marker="o", ms=4, color=STYLE.get(c, "k"), label=f"{c}, rail {rail:g} V")
    ax.axhline(RIPPLE_LIMIT_DB, color="C3", lw=1)
    ax.text(1.1e5, RIPPLE_LIMIT_DB + 0.5, "20 dB (rows at 100 kHz, 1 MHz, 10 MHz)", color="C3", fontsize=8)
    ax.set_xlabel("VCC ripple frequency (Hz)")
    ax.set_ylabel("rejection_db (dB)")
    ax.legend(fontsize=8)
    ax.set_title("Agrix: 50 mV VCC ripple against all it moves at OUT, 50 mV sense", fontsize=10)
    nets = set(short_netlists(netlists[c]) for c in corners)
    bottom = caption(fig, f"bench/ripple_sweep.sp (make ripple-sweep, doc/ripple_sweep.md); "
                 f"{'; '.join(sorted(nets))}; {date}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, path)


def rail_to_out_plot(path, d, runs, corners):
    fig, ax = plt.subplots(figsize=SIZE)
    for c, (f, db, rail) in d.items():
        ax.semilogx(f, db, "-", marker="o", ms=3, color=STYLE[c], label=f"{c}, rail {rail:g} V")
    ax.axhline(RAIL_LIMIT_DB, color="C3", lw=1)
    ax.text(9.5e6, RAIL_LIMIT_DB - 0.7, "-20 dB: the rail ripple rows (100 kHz, 1 MHz, 10 MHz)",
            color="C3", fontsize=8, va="top", ha="right")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|v(out) / v(rail)| (dB)")
    ax.set_xlim(1e4, 1e7)
    ax.legend(fontsize=8)
    ax.set_title("Agrix: the rail's small signal to OUT, 50 mV sense, 2 pF", fontsize=10)
    bottom = caption(fig, f"bench/railac.sp (signoff sim railac), .ac on the rail source alone; {runs}\n"
                 f"{corners_caption(corners)}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, path)


def noise_plot(path, d, runs, corners):
    fig, ax = plt.subplots(figsize=SIZE)
    for c, points in d.items():
        for mv, (f, dens) in points.items():
            band = (f >= NOISE_BAND[0] * (1 - 1e-9)) & (f <= NOISE_BAND[1] * (1 + 1e-9))
            at = [noise.interp_loglog(f, dens, x) * 1e9 for x in (1e3, 100e3)]
            ax.loglog(f[band], dens[band] * 1e9, NOISE_MV[mv], color=STYLE[c], lw=1,
                      label=f"{c}, {mv} mV: {at[0]:.1f} nV at 1 kHz, {at[1]:.1f} nV at 100 kHz")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input-referred noise (nV/rtHz)")
    ax.set_xlim(*NOISE_BAND)
    plain = matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}")
    ax.yaxis.set_major_formatter(plain)
    ax.yaxis.set_minor_formatter(plain)
    ax.tick_params(axis="y", which="minor", labelsize=7)
    ax.grid(True, which="both", color="0.9", lw=0.5)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title("Agrix input-referred noise: OUT's density over |Vout / Vsense| (closed loop)",
                 fontsize=10)
    bottom = caption(fig, f"bench/noise.sp (signoff sim noise), .noise at OUT; {runs}\n{corners_caption(corners)}")
    fig.tight_layout(rect=(0, bottom, 1, 1))
    save(fig, path)


def main(argv=None):
    p = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    p.add_argument("--runs", default=os.path.join(ROOT, "build", "plots"))
    p.add_argument("--ripple", default=os.path.join(ROOT, "doc", "ripple_sweep.md"))
    p.add_argument("--out", default=os.path.join(ROOT, "doc"))
    p.add_argument("--only", nargs="+", choices=CURVES, default=list(CURVES))
    args = p.parse_args(argv)
    curves = [c for c in CURVES if c in args.only]
    try:
        data = load(args.runs, args.ripple, curves)
    except PlotError as exc:
        sys.exit(f"plots: {exc}; no PNG written")
    out = args.out
    if "transfer" in curves:
        transfer_plot(os.path.join(out, "transfer.png"), data["transfer"], data["runs"], data["corners"])
    if "loop" in curves:
        loop_plot(os.path.join(out, "loop.png"), data["loop"], data["runs"], data["corners"])
        for c in CORNERS:
            for rail in RAILS:
                mv, _, _, ugf, pm = data["loop"][c, rail]
                print(f"{c} rail {rail:g} V: least PM {pm:.1f} deg at {mv} mV sense, ugf {ugf:.4g} Hz")
    if "settle" in curves:
        settle_plot(os.path.join(out, "settle.png"), data["settle"], data["runs"], data["corners"])
    if "offset" in curves:
        vos, rail, runs = data["offset"]
        offset_plot(os.path.join(out, "offset.png"), vos, rail, runs)
        print(f"offset: {vos.size} samples, mean {np.mean(vos):+.3f} mV, sigma {np.std(vos, ddof=1):.3f} mV")
    if "ripple_sweep" in curves:
        ripple_plot(os.path.join(out, "ripple_sweep.png"), data["ripple"])
    if "rail_to_out" in curves:
        rail_to_out_plot(os.path.join(out, "rail_to_out.png"), data["railac"], data["runs"], data["corners"])
        for c, (f, db, rail) in data["railac"].items():
            at = ", ".join(f"{db[np.argmin(np.abs(f / x - 1))]:.1f} dB at {x / 1e6:g} MHz" for x in (1e5, 1e6, 1e7))
            print(f"{c} rail {rail:g} V: rail to OUT {at}")
    if "noise" in curves:
        noise_plot(os.path.join(out, "noise.png"), data["noise"], data["runs"], data["noise_corners"])
    print(f"wrote {', '.join(n + '.png' for n in curves)} in {out}")


if __name__ == "__main__":
    main()
