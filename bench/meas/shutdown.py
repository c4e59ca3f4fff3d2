"""The wake from shutdown: bench/shutdown.sp's table shutdown.dat (time, v(out), v(en)).

EN's rising edge is found in v(en) (its 10 and 90 % crossings, as settle.py finds a
sense edge); OUT's settling after it is settle.py's: the time from the edge's start
until OUT last leaves +-1 % of its step around its final value (the mean of the last
5 us), and its overshoot beyond that final value.

Prints wake_us and wake_over_fs_pct, the overshoot in % of the 1.25 V full scale.
Fails when EN has no clean rising edge, OUT does not wake (a step under 0.1 V: the
amplifier stayed shut down) or has not settled by the end of the run.
"""

import numpy as np

from settle import edge_start, settle
from wrdata import MeasureError, read_table, run_post

TABLE = "shutdown.dat"
FULL_SCALE_V = 1.25
MIN_STEP_V = 0.1


def measure(path):
    d = read_table(path, ["time", "v(out)", "v(en)"], min_rows=10)
    t, out, en = d["time"], d["v(out)"], d["v(en)"]
    if en[-1] <= en[0]:
        raise MeasureError("EN does not rise")
    t0 = edge_start(t, en)
    wake_s, over, step = settle(t, out, t0)
    if step < MIN_STEP_V:
        raise MeasureError(f"OUT steps by {step:.3g} V after EN rises: it did not wake")
    return {"wake_us": wake_s * 1e6, "wake_over_fs_pct": 100.0 * over * step / FULL_SCALE_V}


if __name__ == "__main__":
    run_post("shutdown", measure, TABLE)
