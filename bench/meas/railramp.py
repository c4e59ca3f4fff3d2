"""OUT's deviation from 25 x Vsense while the rail ramps, and after.

bench/railramp.sp ramps the rail between 1.6 and 2.5 V at 30 mV sense, up and
down, over 20 us, 1 us and 100 ns, with holds between, and writes railramp.dat
with the columns time, v(rail), v(out) and vsense (the shunt's own voltage).

The ramps: v(rail) must swing by at least MIN_SWING_V. Every crossing of its
mid level is one ramp; the run is cut halfway between neighbouring crossings,
so that each part holds one ramp with a flat stretch on either side. In its
part, the ramp's 10 % and 90 % crossings t10 and t90 give its length,
(t90 - t10) / 0.8, and its start, t10 - (t90 - t10) / 8. Each length must
match one of RAMPS_S within RAMP_TOLERANCE, and each length must come once up
and once down, or the measurement fails.

The deviation: e = OUT - 25 x vsense. For each ramp, its window runs from the
ramp's start to the next ramp's start (or the end of the run); the deviation is
the largest |e| in it, the static error included. The window must reach at
least HOLD_S past the ramp's end, and e must have settled: over the window's
last SETTLED_S it stays within +-BAND_V of its mean there, or the measurement
fails.

Prints, in mV:
    ramp20_dev_mv, ramp1_dev_mv, ramp100n_dev_mv   the worst of the two
                        directions for the 20 us, 1 us and 100 ns ramps
    ramp20_up_dev_mv, ramp20_down_dev_mv, ...      each direction
"""

import numpy as np

from wrdata import MeasureError, crossings, read_table, run_post, waveform

TABLE = "railramp.dat"
GAIN = 25.0
RAMPS_S = {"ramp20": 20e-6, "ramp1": 1e-6, "ramp100n": 100e-9}
RAMP_TOLERANCE = 0.1   # a ramp's length within 10 % of its nominal one
MIN_SWING_V = 0.5
HOLD_S = 10e-6         # at least this much of the window after the ramp's end
SETTLED_S = 5e-6       # e is judged settled over the window's last stretch
BAND_V = 0.5e-3        # +-0.5 mV around e's mean there


def ramps(t, rail):
    """[(start, length, direction)] of every ramp of rail, in order."""
    lo, hi = float(np.min(rail)), float(np.max(rail))
    if hi - lo < MIN_SWING_V:
        raise MeasureError(f"railramp: the rail swings {hi - lo:.3g} V, no ramp")
    mids, dirs = crossings(t, rail, 0.5 * (lo + hi))
    cuts = np.concatenate(([t[0]], 0.5 * (mids[:-1] + mids[1:]), [t[-1]]))
    found = []
    for k, (tm, d) in enumerate(zip(mids, dirs)):
        part = (t >= cuts[k]) & (t <= cuts[k + 1])
        tp, yp = t[part], rail[part]
        a, b = (lo, hi) if d > 0 else (hi, lo)
        t10s, _ = crossings(tp, yp, a + 0.1 * (b - a))
        t90s, _ = crossings(tp, yp, a + 0.9 * (b - a))
        if t10s.size != 1 or t90s.size != 1 or not t10s[0] < tm < t90s[0]:
            raise MeasureError(f"railramp: the ramp through {tm * 1e6:.4g} us is no clean edge")
        length = (t90s[0] - t10s[0]) / 0.8
        found.append((t10s[0] - 0.1 * length, length, int(d)))
    return found


def deviations(t, rail, out, vsense):
    """{name: largest |OUT - 25 x vsense|} for each ramp length and direction, in V."""
    t, out = waveform(t, out, "railramp")
    e = out - GAIN * np.asarray(vsense, dtype=float)
    found = ramps(t, np.asarray(rail, dtype=float))
    devs = {}
    for k, (start, length, d) in enumerate(found):
        names = [n for n, nominal in RAMPS_S.items() if abs(length / nominal - 1) <= RAMP_TOLERANCE]
        if len(names) != 1:
            raise MeasureError(f"railramp: a ramp of {length * 1e6:.4g} us at {start * 1e6:.4g} us "
                               "is of no known length")
        name = f"{names[0]}_{'up' if d > 0 else 'down'}"
        if name in devs:
            raise MeasureError(f"railramp: two ramps {name}")
        stop = found[k + 1][0] if k + 1 < len(found) else t[-1]
        if stop - (start + length) < HOLD_S:
            raise MeasureError(f"railramp: {name} is followed by {(stop - start - length) * 1e6:.3g} us only")
        win = (t >= start) & (t <= stop)
        tail = win & (t >= stop - SETTLED_S)
        if np.count_nonzero(tail) < 2:
            raise MeasureError(f"railramp: too few samples at the end of {name}'s window")
        if np.max(np.abs(e[tail] - e[tail].mean())) > BAND_V:
            raise MeasureError(f"railramp: OUT has not settled within +-{BAND_V * 1e3:g} mV after {name}")
        devs[name] = float(np.max(np.abs(e[win])))
    want = [f"{n}_{d}" for n in RAMPS_S for d in ("up", "down")]
    if sorted(devs) != sorted(want):
        raise MeasureError(f"railramp: found the ramps {sorted(devs)}, needs {want}")
    return devs


def measure(path):
    """The figures of a railramp table, in mV, in print order."""
    d = read_table(path, ["time", "v(rail)", "v(out)", "vsense"], min_rows=10)
    devs = deviations(d["time"], d["v(rail)"], d["v(out)"], d["vsense"])
    figs = {f"{n}_dev_mv": 1e3 * max(devs[f"{n}_up"], devs[f"{n}_down"]) for n in RAMPS_S}
    for n in RAMPS_S:
        for d_ in ("up", "down"):
            figs[f"{n}_{d_}_dev_mv"] = 1e3 * devs[f"{n}_{d_}"]
    return figs


if __name__ == "__main__":
    run_post("railramp", measure, TABLE)
