"""The headroom lockout's release and the transfer just above it: bench/lockout.sp's
tables, for each IBIAS label (07, 10, 13: 0.7, 1.0, 1.3 uA):

  rampLL.dat  time, v(out), vsense, head (V(VCC) - V(A)), v(xdut.xtop.pgood), v(vcc):
              VCC - A held, then rising from RAMP_START_S at 5 mV/us, 30 mV sense.
  funcLL.dat  the same columns, VCC - A held at the release + 25 mV, sense 5, 30
              and 50 mV until 120, 160 and 200 us.

Release: PGOOD must be below VCC / 2 at the ramp's start (else it released below
the ramp) and cross VCC / 2 upward after it, staying above until the end; the
release level is head at that crossing (interpolated between the two samples).
Transfer: at each point, OUT's and vsense's means over the last WINDOW_S of its
segment (less GUARD_S before the next step); OUT must be still (peak to peak under STILL_V there) and VCC - A there
must sit HOLD_MIN_V to HOLD_MAX_V above that IBIAS's release (the hold the deck
set), or the run is not the one it claims to be.

Prints:
    lockout_release_07_v, _10_v, _13_v  VCC - A at PGOOD's rise at each IBIAS, V
    lockout_release_max_v               the greatest of the three, V
    lockout_drift_mv                    greatest less least of the three, mV
    lockout_func_err_mv                 the worst |OUT - 25 x Vsense| over the three
                                        IBIAS and the three points, mV
    lockout_hold_mv                     the least VCC - A less the release over the
                                        transfer's points, mV
Fails on a missing or garbled table, no release on the ramp, PGOOD high at the
ramp's start or falling again, OUT not still, or a hold outside its band.
"""

import os

import numpy as np

from wrdata import MeasureError, read_table, run_post

LABELS = ("07", "10", "13")
GAIN = 25.0
RAMP_START_S = 50e-6
SEGMENT_ENDS_S = (120e-6, 160e-6, 200e-6)
WINDOW_S = 20e-6
GUARD_S = 0.5e-6
STILL_V = 20e-6
HOLD_MIN_V = 0.010
HOLD_MAX_V = 0.040
COLUMNS = ["time", "v(out)", "vsense", "head", "v(xdut.xtop.pgood)", "v(vcc)"]


def release(d):
    """VCC - A where PGOOD first rises through VCC / 2 after the ramp's start."""
    t, head = d["time"], d["head"]
    r = d["v(xdut.xtop.pgood)"] / d["v(vcc)"] - 0.5
    if t[-1] <= RAMP_START_S:
        raise MeasureError("the ramp table ends before the ramp starts")
    k0 = int(np.searchsorted(t, RAMP_START_S))
    if r[k0] >= 0:
        raise MeasureError("PGOOD is already high at the ramp's start: it released below the ramp")
    up = np.nonzero((r[k0:-1] < 0) & (r[k0 + 1:] >= 0))[0]
    if up.size == 0:
        raise MeasureError("PGOOD does not rise on the ramp")
    i = k0 + up[0]
    if np.any(r[i + 1:] < 0):
        raise MeasureError("PGOOD falls again after its rise on the ramp")
    f = -r[i] / (r[i + 1] - r[i])
    return head[i] + f * (head[i + 1] - head[i])


def transfer(d, hrel):
    """Worst |OUT - GAIN x vsense| over the points, and the least hold above hrel."""
    t = d["time"]
    worst, hold = 0.0, np.inf
    for te in SEGMENT_ENDS_S:
        w = (t >= te - WINDOW_S) & (t <= te - GUARD_S)
        if t[-1] < te or np.count_nonzero(w) < 3:
            raise MeasureError(f"the transfer table does not reach {te * 1e6:g} us")
        out = d["v(out)"][w]
        if out.max() - out.min() > STILL_V:
            raise MeasureError(f"OUT moves by {1e6 * (out.max() - out.min()):.3g} uV before {te * 1e6:g} us: not still")
        err = abs(out.mean() - GAIN * d["vsense"][w].mean())
        h = d["head"][w].mean() - hrel
        if not HOLD_MIN_V <= h <= HOLD_MAX_V:
            raise MeasureError(f"VCC - A is {1e3 * h:.3g} mV above the release before {te * 1e6:g} us, "
                               f"not {1e3 * HOLD_MIN_V:g} to {1e3 * HOLD_MAX_V:g} mV")
        worst, hold = max(worst, err), min(hold, h)
    return worst, hold


def measure(folder):
    figs, rel = {}, []
    worst, hold = 0.0, np.inf
    for lab in LABELS:
        ramp = read_table(os.path.join(folder, f"ramp{lab}.dat"), COLUMNS, min_rows=10)
        hrel = release(ramp)
        figs[f"lockout_release_{lab}_v"] = hrel
        rel.append(hrel)
        func = read_table(os.path.join(folder, f"func{lab}.dat"), COLUMNS, min_rows=10)
        e, h = transfer(func, hrel)
        worst, hold = max(worst, e), min(hold, h)
    figs["lockout_release_max_v"] = max(rel)
    figs["lockout_drift_mv"] = 1e3 * (max(rel) - min(rel))
    figs["lockout_func_err_mv"] = 1e3 * worst
    figs["lockout_hold_mv"] = 1e3 * hold
    return figs


if __name__ == "__main__":
    run_post("lockout", measure, ".")
