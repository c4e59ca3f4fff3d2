"""Input-referred DC common-mode rejection from bench/cmrr.sp's three rails.

bench/seeded.py runs bench/cmrr.sp at the run's own rail, then at 1.6 and 2.5 V,
and puts each run's output into run.log in that order. Each run echoes

    cmrr_point_rail_v   the rail, V
    cmrr_point_err_uv   the input-referred error Vout / 25 - Vsense there, uV

The rejection is the rail's whole span, 0.9 V, over the span of the error:

    cmrr_db = 20 log10(0.9 V / (max error - min error))

Checks: three of each line, in pairs, the second and third rails 1.6 and 2.5 V, every
value a finite number, no transient operating point in the log, and errors that
differ (an equal error at every rail would be no measurement).

Prints:
    cmrr_db           the rejection, dB
    cmrr_err_uv_span  max error - min error, uV
    cmrr_err_vcm_uv   the error at the run's own rail, uV
    cmrr_err_1v6_uv   the error at 1.6 V, uV
    cmrr_err_2v5_uv   the error at 2.5 V, uV
"""

import math
import os
import re
import sys

from wrdata import MeasureError, emit, run_dir

RAIL_SPAN = 0.9                 # V, 1.6 to 2.5 V
RAILS = (None, 1.6, 2.5)        # the points' rails in order (None: the run's own)
RAIL_TOL = 1e-6                 # V
LINE = re.compile(r"^\s*(cmrr_point_rail_v|cmrr_point_err_uv)\s*=\s*(\S*)\s*$", re.M)


def points(text):
    """[(rail, error in uV)] of the three points, in order, from a run.log's text."""
    if re.search(r"transient op", text, re.I):
        raise MeasureError("run.log: an operating point came from ngspice's transient fallback")
    found = LINE.findall(text)
    names = [n for n, _ in found]
    if names != ["cmrr_point_rail_v", "cmrr_point_err_uv"] * len(RAILS):
        raise MeasureError(f"run.log: {len(found)} lines cmrr_point_*, {2 * len(RAILS)} expected "
                           "(a rail, then its error, for each point)")
    values = []
    for name, word in found:
        try:
            v = float(word)
        except ValueError:
            raise MeasureError(f"run.log: {name} = {word!r} is not a number") from None
        if not math.isfinite(v):
            raise MeasureError(f"run.log: {name} is not finite")
        values.append(v)
    pts = list(zip(values[0::2], values[1::2]))
    for (rail, _), want in zip(pts, RAILS):
        if want is not None and abs(rail - want) > RAIL_TOL:
            raise MeasureError(f"run.log: a point at rail {rail:g} V where {want:g} V is expected")
    return pts


def measure(text):
    """The figures (module doc) of a run.log's text."""
    err = [e for _, e in points(text)]
    span = max(err) - min(err)
    if not span > 0:
        raise MeasureError("the error is the same at every rail: no rejection can be read")
    return {
        "cmrr_db": 20 * math.log10(RAIL_SPAN / (1e-6 * span)),
        "cmrr_err_uv_span": span,
        "cmrr_err_vcm_uv": err[0],
        "cmrr_err_1v6_uv": err[1],
        "cmrr_err_2v5_uv": err[2],
    }


def main():
    path = os.path.join(run_dir(), "run.log")
    try:
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file (did the simulation run?)")
        with open(path, errors="replace") as f:
            figs = measure(f.read())
        for name, value in figs.items():
            emit(name, value)
    except MeasureError as exc:
        sys.exit(f"cmrr: {exc}")


if __name__ == "__main__":
    main()
