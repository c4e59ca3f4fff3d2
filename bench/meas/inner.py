"""Phase and gain margin of the compensation's inner loop, broken between Rz and XC.

bench/inner.sp splits agrix_ea's XC into Rz's end XCZ and MNCB's source XC and
joins them again through a probe: a 0 V source Vx (+ on XC, - on XCZ) and a
current source Ix from ground into XC. At each sense point of bench/loop.sp it
runs two .ac analyses with the loop whole and writes one table for each:

    inner_<mv>mv_v.dat   voltage injection: Vx ac 1, Ix ac 0
    inner_<mv>mv_i.dat   current injection: Vx ac 0, Ix ac 1

each with frequency, v(xc), v(xcz), i(vx) (complex).

T comes from bench/meas/loop.py's double-injection combination (loop.read_runs,
with XC as the injection node). The loop closes through Cc, so T vanishes at DC:
it rises through |T| = 1, peaks and falls through 1 again, and loop.py's margins
read it as a band-pass loop (loop.margin and loop.gain_margin with
bandpass=True). Cc is also the outer loop's compensation: with its branch cut,
the outer loop (still closed) may ring or be unstable on its own, which puts a
pair of poles in T, in the right half plane at some corners (the phase then rises
by 180 deg across |T|'s peak: sf, 105 C, VCC 3.0 V, rail 2.5 V, 5 mV). So
no turn of the phase is assumed: the phase margin at each crossing of |T| = 1 is
the angle between T and -1 there (180 deg less |phase|, the phase within -180 to
180 deg), and the gain margin at each crossing of -180 deg is |20 log10 |T||, a
crossing with |T| above 1 (T passing -1 on its far side) being the margin of a
loop gain cut by that much. The least over the crossings is the point's margin;
stability itself (the count of encirclements) is the transient benches' (cmstep,
settle). A T that never rises above 1, or is not below 1 at both ends of the
sweep, or whose phase at the bottom of the sweep is not within 45 deg of +90 (the
injections swapped, or a positive loop), fails.

Prints:
    pm_deg           least phase margin over the sense points (the row)
    pm_at_<mv>mv_deg the phase margin at each sense point
    gm_db            least gain margin over the sense points
    gm_at_<mv>mv_db  the gain margin at each sense point
    ugf_hz           highest unity-gain frequency (the falling crossing) over the points
    peak_db          highest peak of |T| over the points
"""

import sys

import numpy as np

import loop
from wrdata import MeasureError, emit, run_dir

VECS = ("v(xc)", "v(xcz)", "i(vx)")


def point(folder, mv):
    """(ugf_hz, pm_deg, gm_db, peak_db) of one sense point; notes on stderr."""
    label = f"inner loop at {mv} mV"
    f, t, _, _ = loop.read_runs(folder, f"inner_{mv}mv", VECS, "v(xc)", label)
    try:
        ugf, pm, n = loop.margin(f, t, bandpass=True)
        gm, nph, cond = loop.gain_margin(f, t, bandpass=True)
    except MeasureError as exc:
        raise MeasureError(f"{label}: {exc}") from None
    if n != 2:
        print(f"{label}: |T| crosses 1 {n} times; least margin, last crossing", file=sys.stderr)
    if nph == 0:
        print(f"{label}: no phase crossing up to {f[-1]:.3g} Hz; gain margin read at the "
              "sweep's top (a lower bound)", file=sys.stderr)
    if cond:
        print(f"{label}: {cond} phase crossings with |T| of 1 or more", file=sys.stderr)
    return ugf, pm, gm, 20.0 * np.log10(np.max(np.abs(t)))


def main():
    folder = run_dir()
    res = {mv: point(folder, mv) for mv in loop.SENSE_MV}
    emit("pm_deg", min(r[1] for r in res.values()))
    for mv in loop.SENSE_MV:
        emit(f"pm_at_{mv}mv_deg", res[mv][1])
    emit("gm_db", min(r[2] for r in res.values()))
    for mv in loop.SENSE_MV:
        emit(f"gm_at_{mv}mv_db", res[mv][2])
    emit("ugf_hz", max(r[0] for r in res.values()))
    emit("peak_db", max(r[3] for r in res.values()))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        sys.exit(f"inner: {exc}")
