"""Wake from no load: OUT after a sense step from 0 mV.

bench/wake.sp rests at 0 A in the shunt (MP0 off) and steps I_LOAD with a
100 ns edge, to 40 mV in one transient (wake40.dat) and to 5 mV in another
(wake5.dat); each table has the columns time, v(out) and vsense (the shunt's
own voltage).

The edge, OUT's initial and final values and the band are found as in
settle.py: the start t0 from vsense's 10 % and 90 % crossings; the initial
value the mean over 2 us before t0, the final value the mean over the run's
last 5 us; the band +-1 % of the step. OUT rests at or above 0 V at no load, so
the step is at most the final value and this band is no wider than 1 % of the
final value. OUT must settle within the band by the run's last 5 us and move
the same way as vsense, or the measurement fails.

Prints:
    wake_us             0 to 40 mV: from t0 until OUT last leaves the band, in us
    wake_overshoot_pct  0 to 40 mV: OUT's furthest excursion past its final value,
                        as a percentage of the step (0 if none)
    wake5_t90_us        0 to 5 mV: from t0 until OUT first reaches its initial
                        value plus 90 % of its step, in us
"""

import os

import numpy as np

from settle import _crossing, edge_start, settle
from wrdata import MeasureError, read_table, run_post, waveform

TABLE40 = "wake40.dat"
TABLE5 = "wake5.dat"


def step_of(path):
    """(t, out, t0, settle_s, overshoot, step) of one wake table."""
    d = read_table(path, ["time", "v(out)", "vsense"], min_rows=10)
    t, y = waveform(d["time"], d["v(out)"], "wake")
    vs = d["vsense"]
    if vs[-1] <= vs[0]:
        raise MeasureError(f"{os.path.basename(path)}: vsense does not step up")
    t0 = edge_start(t, vs)
    ts, over, step = settle(t, y, t0)
    if step <= 0:
        raise MeasureError(f"{os.path.basename(path)}: OUT steps against the sense voltage")
    return t, y, t0, ts, over, step


def t90(t, y, t0, step):
    """Time from t0 until y first reaches its value at t0 plus 90 % of step."""
    after = t >= t0
    y0 = float(np.interp(t0, t, y))
    tc = _crossing(t[after], y[after], y0 + 0.9 * step)
    if tc is None:
        raise MeasureError("wake: OUT never reaches 90 % of its step")
    return tc - t0


def measure(folder):
    """The three figures of a wake run's folder, in print order."""
    _, _, _, ts40, over40, _ = step_of(os.path.join(folder, TABLE40))
    t, y, t0, _, _, step5 = step_of(os.path.join(folder, TABLE5))
    return {"wake_us": ts40 * 1e6, "wake_overshoot_pct": over40 * 100.0,
            "wake5_t90_us": t90(t, y, t0, step5) * 1e6}


if __name__ == "__main__":
    # run_post hands over the first table's path; both tables sit in its folder
    run_post("wake", lambda path: measure(os.path.dirname(path)), TABLE40)
