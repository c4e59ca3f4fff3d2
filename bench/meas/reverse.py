"""Reversed sense: what the shunt's current flowing backwards does to Agrix.

bench/reverse.sp powers Agrix up with the shunt's current reversed, at -5 and
-50 mV sense, and rests until RUN_S; it writes reverse_5mv.dat and
reverse_50mv.dat with the columns time, v(out), gma (v(GM) - v(A) inside
agrix_fb: MP0's gate over its source) and irsp (the current from the shunt
into the RSP pin; negative when it flows out of the pin into the rail).

Each table must reach RUN_S, and over its last JUDGED_S each quantity must
rest: the means of the two halves of that stretch differ by at most its
tolerance in REST (a fiftieth of each row's limit), or the run has not settled
and the measurement fails.

Over the judged stretch, the worst of both sense points:
    irsp_out_ua   the largest current out of the RSP pin into the rail, in uA,
                  as a magnitude (0 where it flows into the pin)
    gma_v         the largest v(GM) - v(A), in V (0 where GM sits below A)
    out_mv        the largest |OUT|, in mV
and, for the record, gma_signed_v: the largest v(GM) - v(A) as it is.
"""

import os

import numpy as np

from wrdata import MeasureError, read_table, run_post, waveform

SENSE_MV = (5, 50)
RUN_S = 200e-6
JUDGED_S = 20e-6
# a quantity rests when its two half-stretch means differ by at most this
REST = {"v(out)": 0.2e-3, "gma": 6e-3, "irsp": 10e-9}


def point(path):
    """{'irsp_out', 'gma', 'out'} (A, V, V) of one table's judged stretch."""
    d = read_table(path, ["time", "v(out)", "gma", "irsp"], min_rows=10)
    t = d["time"]
    waveform(t, d["v(out)"], os.path.basename(path))
    if t[-1] < RUN_S * (1 - 1e-9):
        raise MeasureError(f"{os.path.basename(path)}: the run ends at {t[-1] * 1e6:.4g} us, "
                           f"before {RUN_S * 1e6:g} us")
    judged = t >= t[-1] - JUDGED_S
    first = judged & (t < t[-1] - JUDGED_S / 2)
    second = judged & ~first
    if np.count_nonzero(first) < 2 or np.count_nonzero(second) < 2:
        raise MeasureError(f"{os.path.basename(path)}: too few samples in the last {JUDGED_S * 1e6:g} us")
    for name, tol in REST.items():
        y = d[name]
        if abs(y[second].mean() - y[first].mean()) > tol:
            raise MeasureError(f"{os.path.basename(path)}: {name} has not settled in the last "
                               f"{JUDGED_S * 1e6:g} us")
    return {"irsp_out": float(np.max(-d["irsp"][judged])),
            "gma": float(np.max(d["gma"][judged])),
            "out": float(np.max(np.abs(d["v(out)"][judged])))}


def measure(folder):
    """The figures of a reverse run's folder, in print order."""
    pts = [point(os.path.join(folder, f"reverse_{mv}mv.dat")) for mv in SENSE_MV]
    gma = max(p["gma"] for p in pts)
    return {"irsp_out_ua": 1e6 * max(0.0, max(p["irsp_out"] for p in pts)),
            "gma_v": max(0.0, gma),
            "out_mv": 1e3 * max(p["out"] for p in pts),
            "gma_signed_v": gma}


if __name__ == "__main__":
    # run_post hands over the first table's path; both tables sit in its folder
    run_post("reverse", lambda path: measure(os.path.dirname(path)), f"reverse_{SENSE_MV[0]}mv.dat")
