"""Agrix error budget: what the ADC reads, (G +- GE) x Vsense +- G x Vos, at each of
the gains 25, 50 and 100 V/V.

The gain and offset extremes come from the sign-off's table of figures (the
values.csv that `signoff run signoff/agrix.toml` leaves), one row each:

  model_gain           G fitted by the model bench at every corner and rail at gain 25
  model_gain_g50       the same at gain 50 (SEL50)
  model_gain_g100      the same at gain 100 (SEL100)
                       (extracted core, no mismatch)
  gain_error_mismatch  the gain error over the 30 fixed-seed mismatch samples at
                       tt, gain 25, mean -+ 3 sigma (%)
  offset_systematic    |Vos| with no mismatch at every corner and rail (mV)
  offset_3sigma        Vos over the same 30 samples, mean -+ 3 sigma (mV)

At gain N (its row of G above):
  G_lo = min over corners of G x (1 - s),  G_hi = max over corners of G x (1 + s),
         s = half the width of the samples' 3-sigma band of the gain error;
  Vos_lo = min(0, samples' low end) - max |systematic|,
  Vos_hi = max(0, samples' high end) + max |systematic|.

The offset is input-referred: the same Vos_lo, Vos_hi at every gain. The gain
error's samples are taken at gain 25 only; gains 50 and 100 take the same s, an
assumption and not a measurement (R1's part down to their taps has fewer units).
The samples already carry the typical corner's systematic offset, so adding the
worst corner's on top counts it twice: the band is the wider for it, never the
narrower.

The sense points at gain N are 5, 10, 30 and 50 mV times 25 / N (OUT 0.125 to
1.25 V at each gain). The Verilog-A model (build/model/agrix.osdi) runs in ngspice
over them with the gain's select high (SEL25, SEL50 or SEL100) and (G, Vos) at the
four combinations of the ends; OUT's band at each point is the least and the most
of the four, and the total error is the larger distance of the band's ends from
N x Vsense, in % of that reading. The same band from the equation beside it,
OUT = max(0, G (Vsense + Vos)) (no sense current below zero, as in the model),
shows that the model does what it says.

    python3 model/budget.py [values.csv] [agrix.osdi]

Anything missing or unreadable fails with a message and exit status 1.
"""

import csv
import os
import re
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import model as model_bench  # noqa: E402  (bench/model.py: its ngspice runner)

GAIN_BASE = 25.0
GAINS = (25, 50, 100)
GAIN_ROWS = {25: "model_gain", 50: "model_gain_g50", 100: "model_gain_g100"}
SELECTS = {25: "SEL25", 50: "SEL50", 100: "SEL100"}
SENSE_MV = (5.0, 10.0, 30.0, 50.0)   # at gain 25; times 25 / N at gain N
GAP_MAX_MV = 1.0                     # the model against the equation, at OUT
VALUES = "build/signoff/agrix/spec/values.csv"
OSDI = "build/model/agrix.osdi"


class BudgetError(Exception):
    """An input of the budget is missing or unreadable, or the model failed."""


def _check_gain(gain):
    if gain not in GAIN_ROWS:
        raise BudgetError(f"gain {gain!r}: Agrix has gains {', '.join(str(g) for g in GAINS)}")


def sense_points(gain):
    """The sense points at gain N (mV): 5, 10, 30, 50 mV times 25 / N."""
    _check_gain(gain)
    return tuple(v * GAIN_BASE / gain for v in SENSE_MV)


def ideal(gain, sense_mv):
    """The ideal reading N x Vsense (V)."""
    _check_gain(gain)
    return gain * np.asarray(sense_mv, dtype=float) / 1000.0


def read_values(path):
    """Return {row: [(where, value, unit, netlist), ...]} from a sign-off's values.csv."""
    if not os.path.isfile(path):
        raise BudgetError(f"{path}: no such file (run `make signoff` first)")
    rows = {}
    with open(path, newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header is None or [h.strip() for h in header[:4]] != ["row", "where", "value", "unit"]:
            raise BudgetError(f"{path}: not a sign-off table (header {header!r})")
        for n, rec in enumerate(reader, start=2):
            if not rec:
                continue
            if len(rec) < 4:
                raise BudgetError(f"{path}: line {n} has {len(rec)} fields: {rec!r}")
            try:
                value = float(rec[2])
            except ValueError:
                raise BudgetError(f"{path}: line {n}: value {rec[2]!r} is not a number") from None
            if not np.isfinite(value):
                raise BudgetError(f"{path}: line {n}: value {rec[2]!r} is not finite")
            netlist = rec[4] if len(rec) > 4 else ""
            rows.setdefault(rec[0], []).append((rec[1], value, rec[3], netlist))
    return rows


def _row(rows, name, unit, count=None):
    if name not in rows:
        raise BudgetError(f"the table has no row {name!r}")
    recs = rows[name]
    for where, _, u, _ in recs:
        if u != unit:
            raise BudgetError(f"row {name!r} at {where}: unit {u!r}, expected {unit!r}")
    if count is not None and len(recs) != count:
        raise BudgetError(f"row {name!r}: {len(recs)} values, expected {count}")
    return recs


def offset_ends(rows):
    """The ends of Vos (mV) and the gain error's half spread s, the same at every gain,
    each with the inputs that set it."""
    spread = _row(rows, "gain_error_mismatch", "%", count=2)
    vsys = _row(rows, "offset_systematic", "mV")
    vsam = _row(rows, "offset_3sigma", "mV", count=2)
    ge_lo, ge_hi = sorted(r[1] for r in spread)
    s = (ge_hi - ge_lo) / 2.0 / 100.0
    if s < 0 or s >= 1:
        raise BudgetError(f"gain spread {s} is not physical")
    v_sys = max(vsys, key=lambda r: abs(r[1]))
    v_lo, v_hi = sorted(r[1] for r in vsam)
    vs_abs = abs(v_sys[1])
    common = {
        "s": s,
        "vos_lo_mv": min(0.0, v_lo) - vs_abs,
        "vos_hi_mv": max(0.0, v_hi) + vs_abs,
    }
    sources = [
        f"gain error over the samples {ge_lo:+.4g} to {ge_hi:+.4g} % (gain_error_mismatch, {spread[0][0]}): "
        f"-+{100 * s:.4g} % about the mean",
        f"|Vos| systematic at most {vs_abs:.4g} mV (offset_systematic, {v_sys[0]})",
        f"Vos over the samples {v_lo:+.4g} to {v_hi:+.4g} mV (offset_3sigma, {vsam[0][0]})",
    ]
    return common, sources


def gain_ends(rows, gain, s):
    """G's ends at gain N (V/V): its row's least x (1 - s) and most x (1 + s), with
    the inputs that set them."""
    _check_gain(gain)
    name = GAIN_ROWS[gain]
    gains = _row(rows, name, "V/V")
    g_min = min(gains, key=lambda r: r[1])
    g_max = max(gains, key=lambda r: r[1])
    # a row more than 20 % from its gain is another gain's or garbled, not a corner
    for g in (g_min, g_max):
        if not 0.8 * gain < g[1] < 1.2 * gain:
            raise BudgetError(f"row {name!r} at {g[0]}: {g[1]:g} V/V is not a gain of {gain}")
    ends = {"g_lo": g_min[1] * (1.0 - s), "g_hi": g_max[1] * (1.0 + s)}
    sources = [
        f"G least at gain {gain} {g_min[1]:.5g} V/V ({name}, {g_min[0]})",
        f"G most at gain {gain} {g_max[1]:.5g} V/V ({name}, {g_max[0]})",
    ]
    return ends, sources


def extremes(rows, gain=25):
    """The ends of G and Vos at gain N (V/V and mV), each with the inputs that set it."""
    common, c_src = offset_ends(rows)
    g, g_src = gain_ends(rows, gain, common["s"])
    ends = {"g_lo": g["g_lo"], "g_hi": g["g_hi"],
            "vos_lo_mv": common["vos_lo_mv"], "vos_hi_mv": common["vos_hi_mv"]}
    return ends, g_src + c_src


def band_equation(ends, sense_mv):
    """OUT's least and most (V) at each sense point from max(0, G (Vsense + Vos))."""
    vs = np.asarray(sense_mv, dtype=float) / 1000.0
    outs = [np.maximum(0.0, g * (vs + v / 1000.0))
            for g in (ends["g_lo"], ends["g_hi"])
            for v in (ends["vos_lo_mv"], ends["vos_hi_mv"])]
    return np.min(outs, axis=0), np.max(outs, axis=0)


def error_pct(out_lo, out_hi, sense_mv, gain):
    """Total error: the band's farther end from N x Vsense, in % of that reading."""
    ref = ideal(gain, sense_mv)
    if np.any(ref <= 0):
        raise BudgetError("sense points must be positive")
    dev = np.maximum(np.abs(np.asarray(out_lo) - ref), np.abs(np.asarray(out_hi) - ref))
    return 100.0 * dev / ref


def model_deck(osdi, ends, sense_mv, gain, vcc=3.3, rail=1.8):
    """An ngspice deck: four copies of the model, one per (G, Vos) end, on one sense
    source, each with its own 1 uA bias source (the model holds OUT at 0 V while its
    IBIAS current is below about 0.43 uA: four on one source would take 0.25 uA each).
    The gain's select is high, the other two low; the model's G is gain x T, so its
    card holds gain = G / T with the taps' ratios T = 2 and 4 stated."""
    _check_gain(gain)
    tap = gain / GAIN_BASE
    pins = {sel: ("VDD" if g == gain else "SLOW") for g, sel in SELECTS.items()}
    lines = [
        f"agrix error budget: the Verilog-A model at the ends of G and Vos, gain {gain}",
        f"* written by model/budget.py; model {osdi}",
        f"Vcc VCC 0 {vcc}",
        f"Vrail RSN 0 {rail}",
        f"Vsen RSP RSN {sense_mv[0] / 1000.0}",
        f"* the control logic's side at gain {gain}: VDD 1.2 V, EN and {SELECTS[gain]} high",
        "Vddl VDD 0 1.2",
        "Vlow SLOW 0 0",
    ]
    k = 0
    for g in (ends["g_lo"], ends["g_hi"]):
        for v in (ends["vos_lo_mv"], ends["vos_hi_mv"]):
            k += 1
            lines.append(f".model agx{k} agrix gain={g / tap:.9g} tap50=2 tap100=4 vos={v / 1000.0:.9g}")
            lines.append(f"Ib{k} VCC IBIAS{k} 1u")
            lines.append(f"Nagx{k} VCC 0 VDD RSP RSN OUT{k} IBIAS{k} VDD "
                         f"{pins['SEL25']} {pins['SEL50']} {pins['SEL100']} agx{k}")
            lines.append(f"Cadc{k} OUT{k} 0 2p")
    lines += [".control", f"pre_osdi {osdi}"]
    for vs in sense_mv:
        lines += [f"alter vsen dc = {vs / 1000.0}", "op"]
        for j in range(1, 5):
            lines += [f"let o{j} = v(out{j})", f'echo "out{j}_{vs:g} = $&o{j}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_LINE = re.compile(r"^out([1-4])_([0-9.]+) = (\S+)$")


def parse_model_output(text, sense_mv):
    """{sense: [OUT of copies 1..4]} from the deck's echo lines; fails on any gap."""
    got = {}
    for ln in text.splitlines():
        m = _LINE.match(ln.strip())
        if not m:
            continue
        try:
            val = float(m.group(3))
        except ValueError:
            raise BudgetError(f"model output: {ln.strip()!r} is not a number") from None
        if not np.isfinite(val):
            raise BudgetError(f"model output: {ln.strip()!r} is not finite")
        got[(int(m.group(1)), float(m.group(2)))] = val
    out = {}
    for vs in sense_mv:
        vals = []
        for j in range(1, 5):
            key = (j, float(f"{vs:g}"))
            if key not in got:
                raise BudgetError(f"model output: no OUT of copy {j} at {vs:g} mV")
            vals.append(got[key])
        out[vs] = vals
    return out


def run_model(osdi, ends, sense_mv, gain):
    """The model deck through the model bench's ngspice runner (its error checks)."""
    if not os.path.isfile(osdi):
        raise BudgetError(f"{osdi}: no such file (run `make model` first)")
    deck = model_deck(os.path.abspath(osdi), ends, sense_mv, gain)
    with tempfile.TemporaryDirectory() as tmp:
        try:
            text = model_bench.run_ngspice(tmp, f"budget_g{gain}", deck, timeout=300)
        except model_bench.MeasureError as exc:
            raise BudgetError(str(exc)) from None
    return parse_model_output(text, sense_mv)


def budget(values_path=VALUES, osdi=OSDI, gains=GAINS):
    """The inputs read once; then, at each gain, G's ends, the model's band, the
    equation's band, the total error and the model's largest distance from the
    equation (mV)."""
    rows = read_values(values_path)
    common, c_src = offset_ends(rows)
    g_all = {}
    g_src = []
    for gain in gains:
        g_all[gain], src = gain_ends(rows, gain, common["s"])
        g_src += src
    per_gain = []
    for gain in gains:
        ends = dict(g_all[gain], vos_lo_mv=common["vos_lo_mv"], vos_hi_mv=common["vos_hi_mv"])
        sense = sense_points(gain)
        outs = run_model(osdi, ends, sense, gain)
        m_lo = np.array([min(outs[vs]) for vs in sense])
        m_hi = np.array([max(outs[vs]) for vs in sense])
        e_lo, e_hi = band_equation(ends, sense)
        gap = 1000 * max(np.max(np.abs(m_lo - e_lo)), np.max(np.abs(m_hi - e_hi)))
        per_gain.append({
            "gain": gain, "sense_mv": sense, "ends": ends,
            "m_lo": m_lo, "m_hi": m_hi, "e_lo": e_lo, "e_hi": e_hi,
            "err": error_pct(m_lo, m_hi, sense, gain), "gap_mv": gap,
        })
    return common, g_src + c_src, per_gain


def main(argv):
    values_path = argv[1] if len(argv) > 1 else VALUES
    osdi = argv[2] if len(argv) > 2 else OSDI
    try:
        common, sources, per_gain = budget(values_path, osdi)
    except BudgetError as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    print("Agrix error budget: (G +- GE) x Vsense +- G x Vos at gains "
          f"{', '.join(str(g) for g in GAINS)}, from the model ({osdi})")
    print(f"inputs: {values_path}, the table of figures of a `signoff run signoff/agrix.toml`:")
    for s in sources:
        print(f"  {s}")
    print(f"Vos {common['vos_lo_mv']:+.3f} to {common['vos_hi_mv']:+.3f} mV at every gain (input-referred).")
    print(f"GE -+{100 * common['s']:.4g} % at every gain: the mismatch samples are at gain 25 only; "
          "at gains 50 and 100 it is an assumption, not a measurement (R1's part down to their "
          "taps has fewer units, so their spread may be wider).")
    failed = False
    for p in per_gain:
        n, e = p["gain"], p["ends"]
        print()
        print(f"gain {n}: G {e['g_lo']:.4f} to {e['g_hi']:.4f} V/V ({GAIN_ROWS[n]} -+{100 * common['s']:.4g} %)")
        print(f"| sense (mV) | {n} x Vsense (V) | OUT least (V) | OUT most (V) | total error (% of reading) |")
        print("|---|---|---|---|---|")
        ref = ideal(n, p["sense_mv"])
        for k, vs in enumerate(p["sense_mv"]):
            print(f"| {vs:g} | {ref[k]:.4f} | {p['m_lo'][k]:.4f} | {p['m_hi'][k]:.4f} | {p['err'][k]:.2f} |")
        print(f"model against the equation: at most {p['gap_mv']:.3g} mV apart")
        if not p["gap_mv"] <= GAP_MAX_MV:
            print(f"budget: at gain {n} the model's band differs from max(0, G (Vsense + Vos)) "
                  f"by over {GAP_MAX_MV:g} mV", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
