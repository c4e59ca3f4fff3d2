"""OUT's noise: its density referred to the sense voltage, its rms, and who makes it.

bench/noise.sp writes, in the run's folder, at each sense point MV (50 and 5):

    noise_<MV>mv.raw   ngspice's noise1 plot as a rawfile (binary, or ASCII):
                       frequency, onoise_spectrum (OUT, V/rtHz), inoise_spectrum,
                       and each device's contribution at OUT, onoise_<device>_<source>,
                       with a total onoise_<device> for devices of several sources
    ac_<MV>mv.dat      frequency, v(out), vsense (complex): OUT's closed-loop
                       response H(f) = v(out) / vsense over the same frequencies
    mnsw_copy.dat      frequency, onoise_spectrum, inoise_spectrum of MNSW's copy
    run.log            the deck's op_vout_<MV>mv_v, op_vsense_<MV>mv_v,
                       op_r1_<MV>mv_ohm and onoise_total_<MV>mv_v, and ngspice's notes
    run.sp, cells.spice  the netlists, where R1's units and MNSW are found

Input-referred density: OUT's density over |H(f)|, the gain 25 V/V times the
loop's closed-loop response (OUT's pole with ROUT and the 2 pF included); H at the
first frequency must be 25 V/V within GAIN_TOL. rms: the density squared
integrated over the band, each step between two points taken as a power law
(exact for a white, a 1/f and a 1/f^2 density); over the whole sweep it must
agree with ngspice's own onoise_total within TOTAL_TOL.

Checks before any figure: no transient operating point in the log; OUT at each
point within OP_TOL of 25 x Vsense; every contribution finite and not negative,
and their squares summing to onoise_spectrum squared within SUM_TOL at every
frequency (a device whose noise power came out negative would break the sum).

R1's share: R1's units are the resistors of agrix_core between its ports RSP and
A (found in the netlist, so the extracted core's numbered units are found too);
their contributions at OUT over |H|, against sqrt(4kT R1) with R1 from the
operating point and T the corner's ($SIGNOFF_TEMP). MNSW's share: the
contributions of agrix_fb's XMNSW over |H|. MNSW's copy: onoise x inoise / 4kT
= onoise^2 / (4kT |Z|), 1 for a channel whose noise is 4kT Re(Z).

Prints, for MV in 50 and 5:
    in_1khz_<MV>mv_nv, in_100khz_<MV>mv_nv   input-referred density, nV/rtHz
    out_rms_<MV>mv_mv         OUT's rms noise, 10 Hz to 10 MHz, mV
    out_rms_100meg_<MV>mv_mv  the same to 100 MHz, mV
    gain_100khz_<MV>mv_vv     |H| at 100 kHz, V/V
    r1_100khz_<MV>mv_nv       R1's input-referred share at 100 kHz, nV/rtHz
    r1_1khz_<MV>mv_nv         the same at 1 kHz (its 1/f included)
    r1_4ktr_<MV>mv_nv         sqrt(4kT R1), nV/rtHz
    mnsw_100khz_<MV>mv_nv     MNSW's input-referred share at 100 kHz, nV/rtHz
and mnsw_copy_ohm (|Z| of the copy at 1 kHz) and mnsw_copy_4kt_ratio.
"""

import os
import re
import sys

import numpy as np

from wrdata import MeasureError, read_table, run_dir

SENSE_MV = (50, 5)
GAIN = 25.0
BOLTZMANN = 1.380649e-23
GAIN_TOL = 0.02      # |H| at the lowest frequency against 25 V/V
OP_TOL = 0.05        # OUT at the operating point against 25 x Vsense
SUM_TOL = 0.01       # sqrt(sum of contributions squared) against onoise_spectrum
TOTAL_TOL = 0.02     # own integral over the sweep against ngspice's onoise_total
BAND = (10.0, 10e6)  # OUT's rms
SPOTS = (1e3, 100e3)
RESISTORS = ("rppd", "rhigh", "rsil")
# R1 at gain 25 (the deck's tap): agrix_core's string RSP - TA4 - TA2 - TA1, whose
# segments end on the core's ports; the tap's switch to A lies outside the core
CORE, R1_CHAIN = "agrix_core", ("rsp", "ta4", "ta2", "ta1")
FB, MNSW = "agrix_fb", "xmnsw"

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# --- inputs --------------------------------------------------------------------------

def read_raw(path):
    """(names, data[points, variables]) of an ngspice rawfile with one real plot.

    Variables are read by their tabs, since a contribution's name may hold spaces.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    with open(path, "rb") as f:
        blob = f.read()
    head, names, nvar, npts, kind, body = {}, [], None, None, None, b""
    pos = 0
    while pos < len(blob):
        end = blob.find(b"\n", pos)
        if end < 0:
            break
        line = blob[pos:end].decode("ascii", "replace")
        pos = end + 1
        if line.startswith("Variables:"):
            if nvar is None:
                raise MeasureError(f"{path}: 'Variables:' before 'No. Variables'")
            for _ in range(nvar):
                end = blob.find(b"\n", pos)
                parts = blob[pos:end if end >= 0 else len(blob)].decode("ascii", "replace").split("\t")
                pos = end + 1 if end >= 0 else len(blob)
                if len(parts) < 4 or not parts[1].strip().isdigit() or int(parts[1]) != len(names):
                    raise MeasureError(f"{path}: variable line {len(names)} not read: {parts!r}")
                names.append(parts[2])
            continue
        if line in ("Binary:", "Values:"):
            kind, body = line, blob[pos:]
            break
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
        if key == "No. Variables":
            nvar = _count(path, value)
        elif key == "No. Points":
            npts = _count(path, value)
    if kind is None or nvar is None or npts is None or len(names) != nvar:
        raise MeasureError(f"{path}: not a whole rawfile (header, variables and values)")
    if head.get("Flags", "").lower() != "real":
        raise MeasureError(f"{path}: flags {head.get('Flags')!r}, a real plot is needed")
    if kind == "Binary:":
        if len(body) != 8 * nvar * npts:
            raise MeasureError(f"{path}: {len(body)} bytes of values, {8 * nvar * npts} expected")
        data = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    else:
        words = body.decode("ascii", "replace").split()
        try:
            nums = [float(w) for w in words]
        except ValueError as exc:
            raise MeasureError(f"{path}: a value is not a number ({exc})") from None
        if len(nums) != npts * (nvar + 1):
            raise MeasureError(f"{path}: {len(nums)} words of values, {npts * (nvar + 1)} expected")
        rows = np.array(nums).reshape(npts, nvar + 1)
        if np.any(rows[:, 0] != np.arange(npts)):
            raise MeasureError(f"{path}: the points are not numbered 0 to {npts - 1}")
        data = rows[:, 1:]
    if names[0] != "frequency":
        raise MeasureError(f"{path}: the scale is {names[0]!r}, not frequency")
    if not np.all(np.isfinite(data[:, 0])) or np.any(np.diff(data[:, 0]) <= 0) or data[0, 0] <= 0:
        raise MeasureError(f"{path}: the frequencies do not rise from above 0")
    return names, np.array(data, dtype=float)


def _count(path, word):
    try:
        n = int(word)
    except ValueError:
        raise MeasureError(f"{path}: count {word.strip()!r} is not a number") from None
    if n < 2:
        raise MeasureError(f"{path}: count {n}, at least 2 needed")
    return n


def read_figures(path, names):
    """{name: value} of lines 'name = number' in a run's log; each name once."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as f:
        text = f.read()
    if re.search(r"transient op", text, re.I):
        raise MeasureError(f"{path}: an operating point came from ngspice's transient fallback")
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            if m.group(1) in found:
                raise MeasureError(f"{path}: {m.group(1)} printed twice")
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {m.group(1)} = {m.group(2)!r} is not a number") from None
    if missing := [n for n in names if n not in found]:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return found


# --- the netlist: where R1's units and MNSW are ----------------------------------------

def spice_lines(path):
    """The lines of a netlist, continuations joined, comments dropped, lower case."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    out = []
    with open(path, errors="replace") as f:
        for raw in f:
            line = raw.split(";")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and out:
                out[-1] += " " + line[1:].strip()
            else:
                out.append(line)
    return out


def hierarchy(paths):
    """(top instances, {subckt: (ports, instances)}); an instance is (name, nodes, model)."""
    subckts, top, current = {}, [], None
    for path in paths:
        for line in spice_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise MeasureError(f"{path}: .ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x"):
                plain = [w for w in words if "=" not in w]
                if len(plain) < 3:
                    raise MeasureError(f"{path}: instance not read: {line!r}")
                inst = (plain[0], plain[1:-1], plain[-1])
                (current[2] if current else top).append(inst)
    return top, subckts


def instance_paths(top, subckts, cell):
    """Every dotted instance path (from the top) of subckt cell."""
    found = []

    def walk(instances, prefix, depth):
        if depth > 20:
            raise MeasureError("the netlist's hierarchy is deeper than 20")
        for name, _, model in instances:
            if model == cell:
                found.append(prefix + name)
            elif model in subckts:
                walk(subckts[model][1], prefix + name + ".", depth + 1)

    walk(top, "", 0)
    return found


def resistor_between(ports, instances, ends):
    """The resistor units of the network between two ports of a block.

    Nets inside the block join the units that touch them; a group of units is the
    network between the ports it touches. Returns the units of the groups whose
    ports are exactly the two ends."""
    ends = set(ends)
    if not ends <= set(ports):
        raise MeasureError(f"{sorted(ends)} are not all ports of the block ({ports})")
    units = [(n, nodes[:2]) for n, nodes, model in instances if model in RESISTORS and len(nodes) >= 2]
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    group_of = {}
    for name, (a, b) in units:
        inner = [n for n in (a, b) if n not in ports]
        if inner:
            root = find(inner[0])
            for n in inner[1:]:
                parent[find(n)] = root
            group_of[name] = ("net", find(inner[0]))
        else:
            group_of[name] = ("ports", tuple(sorted((a, b))))
    touched = {}
    for name, (a, b) in units:
        g = group_of[name]
        g = ("net", find(g[1])) if g[0] == "net" else g
        group_of[name] = g
        touched.setdefault(g, set()).update(n for n in (a, b) if n in ports)
    return sorted(n for n, _ in units if touched[group_of[n]] == ends)


def locate(folder):
    """(R1's unit paths, MNSW's path), each as the dotted instance path from the top."""
    top, subckts = hierarchy([os.path.join(folder, "run.sp"), os.path.join(folder, "cells.spice")])
    cores = instance_paths(top, subckts, CORE)
    fbs = instance_paths(top, subckts, FB)
    if len(cores) != 1 or len(fbs) != 1:
        raise MeasureError(f"{CORE} found {len(cores)} times and {FB} {len(fbs)} times, once each needed")
    ports, instances = subckts[CORE]
    r1 = []
    for ends in zip(R1_CHAIN, R1_CHAIN[1:]):
        seg = resistor_between(ports, instances, ends)
        if not seg:
            raise MeasureError(f"{CORE}: no resistor between {ends[0]} and {ends[1]}")
        r1 += seg
    r1 = sorted(r1)
    if MNSW not in [n for n, _, _ in subckts[FB][1]]:
        raise MeasureError(f"{FB}: no instance {MNSW}")
    return [f"{cores[0]}.{u}" for u in r1], f"{fbs[0]}.{MNSW}"


# --- the numbers -----------------------------------------------------------------------

def interp_loglog(f, y, at):
    """y at frequency at, a power law between the two points around it."""
    f, y = np.asarray(f, float), np.asarray(y, float)
    if not f[0] <= at <= f[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep, {f[0]:g} to {f[-1]:g} Hz")
    k = int(np.clip(np.searchsorted(f, at), 1, f.size - 1))
    f0, f1, y0, y1 = f[k - 1], f[k], y[k - 1], y[k]
    if y0 <= 0 or y1 <= 0:
        return float(y0 + (y1 - y0) * (at - f0) / (f1 - f0))
    return float(np.exp(np.log(y0) + np.log(y1 / y0) * np.log(at / f0) / np.log(f1 / f0)))


def _segment(f0, f1, s0, s1):
    """The integral of a power law through (f0, s0) and (f1, s1) from f0 to f1."""
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    a = np.log(s1 / s0) / np.log(f1 / f0)
    r = f1 / f0
    if abs(a + 1) < 1e-9:
        return s0 * f0 * np.log(r)
    return s0 * f0 * (r ** (a + 1) - 1) / (a + 1)


def integrate(f, s, lo, hi):
    """The integral of a density s (per Hz) from lo to hi, a power law between points."""
    f, s = np.asarray(f, float), np.asarray(s, float)
    if f.ndim != 1 or f.size != s.size or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasureError("integrate: frequencies must rise, one value each, two or more")
    if not (f[0] * (1 - 1e-9) <= lo < hi <= f[-1] * (1 + 1e-9)):
        raise MeasureError(f"integrate: {lo:g} to {hi:g} Hz is not inside the sweep, {f[0]:g} to {f[-1]:g} Hz")
    if np.any(~np.isfinite(s)) or np.any(s < 0):
        raise MeasureError("integrate: a density that is negative or not finite")
    lo, hi = max(lo, f[0]), min(hi, f[-1])
    inside = (f > lo) & (f < hi)
    fx = np.concatenate([[lo], f[inside], [hi]])
    sx = np.array([interp_loglog(f, s, x) for x in fx])
    return float(sum(_segment(fx[i], fx[i + 1], sx[i], sx[i + 1]) for i in range(fx.size - 1)))


def leaves(names):
    """Indices of the contributions at OUT that are single sources (not a device's total)."""
    contrib = [n for n in names if n.startswith("onoise_") and n != "onoise_spectrum"]
    prefixes = set()
    for n in contrib:
        for k in range(len(n)):
            if n[k] == "_":
                prefixes.add(n[:k])
    return [i for i, n in enumerate(names)
            if n.startswith("onoise_") and n != "onoise_spectrum" and n not in prefixes]


def share(names, data, idx, path):
    """The root sum of squares of the single-source contributions of one instance path."""
    pat = re.compile(r"^onoise_[a-z]\." + re.escape(path) + r"\.")
    cols = [i for i in idx if pat.match(names[i])]
    if not cols:
        raise MeasureError(f"no noise contribution of {path}")
    return np.sqrt(np.sum(data[:, cols] ** 2, axis=1))


def spectra(folder, mv):
    """(names, data, f, onoise, |H|) of one sense point: the noise1 plot and OUT's
    closed-loop response over the same frequencies, |H| checked at the first."""
    names, data = read_raw(os.path.join(folder, f"noise_{mv}mv.raw"))
    if "onoise_spectrum" not in names:
        raise MeasureError(f"noise_{mv}mv.raw: no onoise_spectrum")
    f = data[:, 0]
    out = data[:, names.index("onoise_spectrum")]
    if np.any(~np.isfinite(out)) or np.any(out <= 0):
        raise MeasureError(f"noise_{mv}mv.raw: onoise_spectrum is not above zero everywhere")
    ac = read_table(os.path.join(folder, f"ac_{mv}mv.dat"), ["frequency"], ["v(out)", "vsense"])
    if ac["frequency"].size != f.size or np.max(np.abs(ac["frequency"] / f - 1)) > 1e-6:
        raise MeasureError(f"ac_{mv}mv.dat: its frequencies are not those of noise_{mv}mv.raw")
    if np.any(ac["vsense"] == 0):
        raise MeasureError(f"ac_{mv}mv.dat: vsense is zero")
    h = np.abs(ac["v(out)"] / ac["vsense"])
    if abs(h[0] / GAIN - 1) > GAIN_TOL:
        raise MeasureError(f"ac_{mv}mv.dat: |H| = {h[0]:.4g} V/V at {f[0]:g} Hz, not {GAIN:g} V/V "
                           f"within {100 * GAIN_TOL:g} %")
    return names, data, f, out, h


def input_density(folder, mv):
    """(f, OUT's density over |H|) of one sense point, in V/rtHz."""
    _, _, f, out, h = spectra(folder, mv)
    return f, out / h


def point(folder, mv, r1_units, mnsw, temp_k, figs):
    """The figures of one sense point, in print order."""
    names, data, f, out, h = spectra(folder, mv)
    idx = leaves(names)
    if not idx:
        raise MeasureError(f"noise_{mv}mv.raw: no device contributions (pts_per_summary missing?)")
    c = data[:, idx]
    if np.any(~np.isfinite(c)) or np.any(c < 0):
        bad = sorted({names[idx[j]] for j in np.nonzero(np.any(~np.isfinite(c) | (c < 0), axis=0))[0]})
        raise MeasureError(f"noise_{mv}mv.raw: contributions negative or not finite: {', '.join(bad[:5])}")
    total = np.sqrt(np.sum(c ** 2, axis=1))
    if np.max(np.abs(total / out - 1)) > SUM_TOL:
        raise MeasureError(f"noise_{mv}mv.raw: the contributions do not add up to onoise_spectrum "
                           f"(within {100 * SUM_TOL:g} %)")
    vo, vs = figs[f"op_vout_{mv}mv_v"], figs[f"op_vsense_{mv}mv_v"]
    if vs <= 0 or abs(vo / (GAIN * vs) - 1) > OP_TOL:
        raise MeasureError(f"op at {mv} mV: OUT {vo:.4g} V against 25 x {vs:.4g} V: not the working point")
    own = np.sqrt(integrate(f, out ** 2, f[0], f[-1]))
    ng = figs[f"onoise_total_{mv}mv_v"]
    if abs(own / ng - 1) > TOTAL_TOL:
        raise MeasureError(f"{mv} mV: the integral over the sweep, {own:.4g} V, disagrees with "
                           f"ngspice's onoise_total, {ng:.4g} V")
    dens = out / h
    r1 = share(names, data, idx, r1_units[0]) ** 2
    for u in r1_units[1:]:
        r1 = r1 + share(names, data, idx, u) ** 2
    r1 = np.sqrt(r1) / h
    sw = share(names, data, idx, mnsw) / h
    r1_ohm = figs[f"op_r1_{mv}mv_ohm"]
    if not r1_ohm > 0:
        raise MeasureError(f"op at {mv} mV: R1 = {r1_ohm:g} Ohm")
    return {
        f"in_1khz_{mv}mv_nv": 1e9 * interp_loglog(f, dens, SPOTS[0]),
        f"in_100khz_{mv}mv_nv": 1e9 * interp_loglog(f, dens, SPOTS[1]),
        f"out_rms_{mv}mv_mv": 1e3 * np.sqrt(integrate(f, out ** 2, *BAND)),
        f"out_rms_100meg_{mv}mv_mv": 1e3 * np.sqrt(integrate(f, out ** 2, BAND[0], 100e6)),
        f"gain_100khz_{mv}mv_vv": interp_loglog(f, h, SPOTS[1]),
        f"r1_100khz_{mv}mv_nv": 1e9 * interp_loglog(f, r1, SPOTS[1]),
        f"r1_1khz_{mv}mv_nv": 1e9 * interp_loglog(f, r1, SPOTS[0]),
        f"r1_4ktr_{mv}mv_nv": 1e9 * np.sqrt(4 * BOLTZMANN * temp_k * r1_ohm),
        f"mnsw_100khz_{mv}mv_nv": 1e9 * interp_loglog(f, sw, SPOTS[1]),
    }


def copy_check(folder, temp_k):
    """(|Z| in Ohm, onoise^2 / (4kT |Z|)) of MNSW's copy at 1 kHz."""
    d = read_table(os.path.join(folder, "mnsw_copy.dat"), ["frequency", "onoise_spectrum", "inoise_spectrum"])
    on = interp_loglog(d["frequency"], d["onoise_spectrum"], SPOTS[0])
    inn = interp_loglog(d["frequency"], d["inoise_spectrum"], SPOTS[0])
    if not (on > 0 and inn > 0):
        raise MeasureError("mnsw_copy.dat: its noise is not above zero")
    return on / inn, on * inn / (4 * BOLTZMANN * temp_k)


def corner_temp():
    """The corner's temperature in K, from $SIGNOFF_TEMP (degrees C)."""
    word = os.environ.get("SIGNOFF_TEMP")
    try:
        t = float(word)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP = {word!r}: the corner's temperature is needed") from None
    return t + 273.15


def measure(folder, temp_k):
    """Every figure of a noise run's folder, in print order."""
    names = [f"{k}_{mv}mv_{u}" for mv in SENSE_MV
             for k, u in (("op_vout", "v"), ("op_vsense", "v"), ("op_r1", "ohm"), ("onoise_total", "v"))]
    figs = read_figures(os.path.join(folder, "run.log"), names)
    r1_units, mnsw = locate(folder)
    out = {}
    for mv in SENSE_MV:
        out.update(point(folder, mv, r1_units, mnsw, temp_k, figs))
    z, ratio = copy_check(folder, temp_k)
    out["mnsw_copy_ohm"] = z
    out["mnsw_copy_4kt_ratio"] = ratio
    return out


def main():
    from wrdata import emit

    try:
        figs = measure(run_dir(), corner_temp())
        for name, value in figs.items():
            emit(name, value)
    except MeasureError as exc:
        sys.exit(f"noise: {exc}")


if __name__ == "__main__":
    main()
