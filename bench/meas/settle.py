"""Settling time of Agrix's output after a 10 to 40 mV sense step and back.

bench/settle.sp steps I_LOAD up (100 ns edge, MP0 turning up) and, 30 us later,
down again (MP0 turning down), and writes settle.dat with the columns time,
v(out) and vsense (the shunt's own voltage).

The edges: vsense is flat, ramps linearly up, is flat, ramps down and is flat
again. It must cross the level halfway between its least and largest values
exactly twice, up and then down; the run is split halfway between those two
crossings, the rising edge in the first part and the falling one in the second.
In each part, the edge's 10 % and 90 % crossings t10 and t90 give the ramp's
start, t0 = t10 - (t90 - t10) / 8.

The step of OUT at each edge: its initial value is the mean over INITIAL_S
before t0, its final value the mean over the last FINAL_S before the next edge
(the rising edge) or before the end of the run (the falling edge), and the step
is their difference. The band is +-BAND of the step around the final value. The
settling time is from t0 until OUT last leaves the band (the crossing
interpolated between the samples on either side). OUT must stay inside the band
over the whole final stretch, and move the same way as vsense, or the
measurement fails.

Prints:
    settle_us           the settling time to 1 % after the rising edge, in us
    overshoot_pct       OUT's furthest excursion past its final value after the
                        rising edge, in the step's direction, as a percentage of
                        the step (0 if none)
    settle_fall_us      the same settling time after the falling edge
    overshoot_fall_pct  the same overshoot after the falling edge
"""

import numpy as np

from wrdata import MeasureError, crossings, read_table, run_post, waveform

TABLE = "settle.dat"
BAND = 0.01        # +-1 % of the step
INITIAL_S = 2e-6   # OUT's initial value: mean over this span before the edge
FINAL_S = 5e-6     # OUT's final value: mean over this span at the end of the run


def _crossing(t, y, level):
    """First time at which y crosses level, interpolated; None if it never does."""
    times, _ = crossings(t, y, level)
    return times[0] if times.size else None


def edge_start(t, vs):
    """Start of the linear edge in vs, from its 10 % and 90 % crossings."""
    lo, hi = vs[0], vs[-1]
    step = hi - lo
    if abs(step) <= 1e-6 * max(abs(lo), abs(hi), 1e-12):
        raise MeasureError("vsense: no step")
    t10 = _crossing(t, vs, lo + 0.1 * step)
    t90 = _crossing(t, vs, lo + 0.9 * step)
    if t10 is None or t90 is None or t90 <= t10:
        raise MeasureError("vsense: its edge has no clean 10 % and 90 % crossings")
    return t10 - (t90 - t10) / 8.0


def settle(t, y, t0, band=BAND, initial_s=INITIAL_S, final_s=FINAL_S):
    """Return (settle_s, overshoot_fraction, step) of y after an edge that starts at t0."""
    t, y = waveform(t, y, "settle")
    pre = (t >= t0 - initial_s) & (t <= t0)
    fin = t >= t[-1] - final_s
    if t0 - initial_s < t[0] or np.count_nonzero(pre) < 2:
        raise MeasureError(f"settle: less than {initial_s * 1e6:g} us of run before the edge")
    if t[-1] - final_s <= t0 or np.count_nonzero(fin) < 2:
        raise MeasureError(f"settle: less than {final_s * 1e6:g} us of run after the edge")
    initial = y[pre].mean()
    final = y[fin].mean()
    step = final - initial
    if step == 0:
        raise MeasureError("settle: the signal does not step")
    half = band * abs(step)
    err = y - final
    if np.any(np.abs(err[fin]) > half):
        raise MeasureError(
            f"settle: not settled; the signal leaves +-{100 * band:g} % of the step "
            f"within the last {final_s * 1e6:g} us")
    after = t >= t0
    out = after & (np.abs(err) > half)
    if not np.any(out):
        raise MeasureError("settle: the signal never leaves the band after the edge")
    k = np.nonzero(out)[0][-1]   # the last sample outside the band; k + 1 is inside
    level = half if err[k] > 0 else -half
    tc = t[k] + (level - err[k]) / (err[k + 1] - err[k]) * (t[k + 1] - t[k])
    overshoot = max(0.0, float(np.max(np.sign(step) * err[after]))) / abs(step)
    return tc - t0, overshoot, step


def split_edges(t, vs):
    """Return the index that splits vs between its rising and its falling edge."""
    lo, hi = float(np.min(vs)), float(np.max(vs))
    if hi - lo <= 1e-6 * max(abs(lo), abs(hi), 1e-12):
        raise MeasureError("vsense: no step")
    above = vs >= 0.5 * (lo + hi)
    idx = np.nonzero(above[:-1] != above[1:])[0]
    if idx.size != 2 or above[idx[0]] or not above[idx[1]]:
        raise MeasureError(
            f"vsense crosses its mid level {idx.size} times; one rising edge and then "
            "one falling edge are needed")
    tsplit = 0.5 * (t[idx[0]] + t[idx[1] + 1])
    return int(np.searchsorted(t, tsplit))


def measure(path):
    """Return the four figures of a settle table, in print order."""
    d = read_table(path, ["time", "v(out)", "vsense"], min_rows=10)
    t, y, vs = d["time"], d["v(out)"], d["vsense"]
    t, y = waveform(t, y, "settle")
    k = split_edges(t, vs)
    t0r = edge_start(t[:k], vs[:k])
    t0f = edge_start(t[k:], vs[k:])
    rise = t < t0f
    ts_r, over_r, step_r = settle(t[rise], y[rise], t0r)
    ts_f, over_f, step_f = settle(t[k:], y[k:], t0f)
    if step_r <= 0:
        raise MeasureError("settle: OUT steps against the sense voltage on the rising edge")
    if step_f >= 0:
        raise MeasureError("settle: OUT steps against the sense voltage on the falling edge")
    return {"settle_us": ts_r * 1e6, "overshoot_pct": over_r * 100.0,
            "settle_fall_us": ts_f * 1e6, "overshoot_fall_pct": over_f * 100.0}

if __name__ == "__main__":
    run_post("settle", measure, TABLE)
