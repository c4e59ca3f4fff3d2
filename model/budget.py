"""Agrix error budget: what the ADC reads, (G +- GE) x Vsense +- G x Vos.

The gain and offset extremes come from the sign-off's table of figures (the
values.csv that `signoff run signoff/agrix.toml` leaves), one row each:

  model_gain           G fitted by the model bench at every corner and rail
                       (extracted core, no mismatch)
  gain_error_mismatch  the gain error over the 30 fixed-seed mismatch samples at
                       tt, mean -+ 3 sigma (%)
  offset_systematic    |Vos| with no mismatch at every corner and rail (mV)
  offset_3sigma        Vos over the same 30 samples, mean -+ 3 sigma (mV)

  G_lo = min over corners of G x (1 - s),  G_hi = max over corners of G x (1 + s),
         s = half the width of the samples' 3-sigma band of the gain error;
  Vos_lo = min(0, samples' low end) - max |systematic|,
  Vos_hi = max(0, samples' high end) + max |systematic|.

The samples already carry the typical corner's systematic offset, so adding the
worst corner's on top counts it twice: the band is the wider for it, never the
narrower.

The Verilog-A model (build/model/agrix.osdi) then runs in ngspice over the sense
points with (G, Vos) at the four combinations of those ends; OUT's band at each
point is the least and the most of the four, and the total error is the larger
distance of the band's ends from 25 x Vsense, in % of that reading. The same band
from the equation beside it shows that the model does what it says.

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

GAIN_NOMINAL = 25.0
SENSE_MV = (5.0, 10.0, 30.0, 50.0)
VALUES = "build/signoff/agrix/spec/values.csv"
OSDI = "build/model/agrix.osdi"


class BudgetError(Exception):
    """An input of the budget is missing or unreadable, or the model failed."""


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


def extremes(rows):
    """The ends of G and Vos (V/V and mV), each with the inputs that set it."""
    gains = _row(rows, "model_gain", "V/V")
    spread = _row(rows, "gain_error_mismatch", "%", count=2)
    vsys = _row(rows, "offset_systematic", "mV")
    vsam = _row(rows, "offset_3sigma", "mV", count=2)

    g_min = min(gains, key=lambda r: r[1])
    g_max = max(gains, key=lambda r: r[1])
    ge_lo, ge_hi = sorted(r[1] for r in spread)
    s = (ge_hi - ge_lo) / 2.0 / 100.0
    if g_min[1] <= 0 or s < 0:
        raise BudgetError(f"gain {g_min[1]} V/V or spread {s} is not physical")
    v_sys = max(vsys, key=lambda r: abs(r[1]))
    v_lo, v_hi = sorted(r[1] for r in vsam)
    vs_abs = abs(v_sys[1])
    ends = {
        "g_lo": g_min[1] * (1.0 - s),
        "g_hi": g_max[1] * (1.0 + s),
        "vos_lo_mv": min(0.0, v_lo) - vs_abs,
        "vos_hi_mv": max(0.0, v_hi) + vs_abs,
    }
    sources = [
        f"G least {g_min[1]:.5g} V/V (model_gain, {g_min[0]})",
        f"G most {g_max[1]:.5g} V/V (model_gain, {g_max[0]})",
        f"gain error over the samples {ge_lo:+.4g} to {ge_hi:+.4g} % (gain_error_mismatch, {spread[0][0]}): "
        f"-+{100 * s:.4g} % about the mean",
        f"|Vos| systematic at most {vs_abs:.4g} mV (offset_systematic, {v_sys[0]})",
        f"Vos over the samples {v_lo:+.4g} to {v_hi:+.4g} mV (offset_3sigma, {vsam[0][0]})",
    ]
    return ends, sources


def band_equation(ends, sense_mv):
    """OUT's least and most (V) at each sense point from G (Vsense + Vos)."""
    vs = np.asarray(sense_mv, dtype=float) / 1000.0
    outs = [g * (vs + v / 1000.0)
            for g in (ends["g_lo"], ends["g_hi"])
            for v in (ends["vos_lo_mv"], ends["vos_hi_mv"])]
    return np.min(outs, axis=0), np.max(outs, axis=0)


def error_pct(out_lo, out_hi, sense_mv):
    """Total error: the band's farther end from 25 x Vsense, in % of that reading."""
    ideal = GAIN_NOMINAL * np.asarray(sense_mv, dtype=float) / 1000.0
    if np.any(ideal <= 0):
        raise BudgetError("sense points must be positive")
    dev = np.maximum(np.abs(np.asarray(out_lo) - ideal), np.abs(np.asarray(out_hi) - ideal))
    return 100.0 * dev / ideal


def model_deck(osdi, ends, sense_mv, vcc=3.3, rail=1.8):
    """An ngspice deck: four copies of the model, one per (G, Vos) end, on one sense
    source, each with its own 1 uA bias source (the model holds OUT at 0 V while its
    IBIAS current is below about 0.43 uA: four on one source would take 0.25 uA each)."""
    lines = [
        "agrix error budget: the Verilog-A model at the ends of G and Vos",
        f"* written by model/budget.py; model {osdi}",
        f"Vcc VCC 0 {vcc}",
        f"Vrail RSN 0 {rail}",
        f"Vsen RSP RSN {sense_mv[0] / 1000.0}",
        "* the control logic's side at gain 25: VDD 1.2 V, EN and SEL25 high",
        "Vddl VDD 0 1.2",
        "Vlow SLOW 0 0",
    ]
    k = 0
    for g in (ends["g_lo"], ends["g_hi"]):
        for v in (ends["vos_lo_mv"], ends["vos_hi_mv"]):
            k += 1
            lines.append(f".model agx{k} agrix gain={g:.9g} vos={v / 1000.0:.9g}")
            lines.append(f"Ib{k} VCC IBIAS{k} 1u")
            lines.append(f"Nagx{k} VCC 0 VDD RSP RSN OUT{k} IBIAS{k} VDD VDD SLOW SLOW agx{k}")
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


def run_model(osdi, ends, sense_mv):
    """The model deck through the model bench's ngspice runner (its error checks)."""
    if not os.path.isfile(osdi):
        raise BudgetError(f"{osdi}: no such file (run `make model` first)")
    with tempfile.TemporaryDirectory() as tmp:
        try:
            text = model_bench.run_ngspice(tmp, "budget", model_deck(os.path.abspath(osdi), ends, sense_mv),
                                           timeout=300)
        except model_bench.MeasureError as exc:
            raise BudgetError(str(exc)) from None
    return parse_model_output(text, sense_mv)


def budget(values_path=VALUES, osdi=OSDI, sense_mv=SENSE_MV):
    rows = read_values(values_path)
    ends, sources = extremes(rows)
    outs = run_model(osdi, ends, sense_mv)
    m_lo = np.array([min(outs[vs]) for vs in sense_mv])
    m_hi = np.array([max(outs[vs]) for vs in sense_mv])
    e_lo, e_hi = band_equation(ends, sense_mv)
    return ends, sources, m_lo, m_hi, e_lo, e_hi


def main(argv):
    values_path = argv[1] if len(argv) > 1 else VALUES
    osdi = argv[2] if len(argv) > 2 else OSDI
    try:
        ends, sources, m_lo, m_hi, e_lo, e_hi = budget(values_path, osdi)
    except BudgetError as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    print(f"Agrix error budget: (G +- GE) x Vsense +- G x Vos, from the model ({osdi})")
    print(f"inputs: {values_path}, the table of figures of a `signoff run signoff/agrix.toml`:")
    for s in sources:
        print(f"  {s}")
    print(f"G {ends['g_lo']:.4f} to {ends['g_hi']:.4f} V/V; "
          f"Vos {ends['vos_lo_mv']:+.3f} to {ends['vos_hi_mv']:+.3f} mV")
    print("| sense (mV) | 25 x Vsense (V) | OUT least (V) | OUT most (V) | total error (% of reading) |")
    print("|---|---|---|---|---|")
    err = error_pct(m_lo, m_hi, SENSE_MV)
    for k, vs in enumerate(SENSE_MV):
        print(f"| {vs:g} | {GAIN_NOMINAL * vs / 1000:.4f} | {m_lo[k]:.4f} | {m_hi[k]:.4f} | {err[k]:.2f} |")
    gap = 1000 * max(np.max(np.abs(m_lo - e_lo)), np.max(np.abs(m_hi - e_hi)))
    print(f"model against the equation: at most {gap:.3g} mV apart")
    if gap > 1.0:
        print("budget: the model's band differs from G (Vsense + Vos) by over 1 mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
