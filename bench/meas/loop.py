"""Loop gain, unity-gain frequency and phase margin of Agrix's loop, broken at G.

bench/loop.sp splits G into the EA's output GEA and the feedback block's input
GFB and joins them again through a probe: a 0 V source Vx (+ on GFB, - on GEA)
and a current source Ix from ground into GFB. At each sense point it runs two
.ac analyses with the loop whole and writes one table for each:

    loop_<mv>mv_v.dat   voltage injection: Vx ac 1, Ix ac 0
    loop_<mv>mv_i.dat   current injection: Vx ac 0, Ix ac 1

each with frequency, v(gfb), v(gea), i(vx), v(xdut.a), v(xdut.b) (complex).

Loop gain by double injection (Tian, Visvanathan, Hantgan and Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices, 2001), with
V the voltage of the injection node GFB and I the current of Vx (ngspice's
sign: from GFB through Vx into GEA), run 1 the voltage and run 2 the current
injection:

    D = 2 (I1 V2 - V1 I2) + V1 + I2,        T = D / (1 - D)

(T = -1 / (1 - 1/D)). With the network seen from the break written as
admittances (currents into it at GEA and GFB: y11 vEA + y12 vFB and
y21 vEA + y22 vFB) this is T = (y12 + y21) / (y11 + y22): the forward and the
reverse transmission over the loading of both sides, and 1 + T vanishes at
the natural frequencies of the whole circuit. A negative-feedback loop gives
T real and positive at low frequency; the phase margin is 180 deg plus the
phase of T (unwrapped from the lowest frequency) where |T| crosses 1.

Crossings: |T| must be above 1 at the lowest frequency and below 1 at the
highest, else the measurement fails. Where |T| crosses 1 several times, the
phase margin is the least over all crossings and the unity-gain frequency is
the last (highest) crossing; the count is reported on stderr.

Gain margin: at each phase crossing, where the phase (unwrapped as above)
passes -180 deg (or -180 deg less or more a whole turn: T real and negative)
with |T| below 1, the margin is -20 log10 |T| there (log |T| and the phase
interpolated linearly in log f between the samples on either side). The gain
margin of a sense point is the least over its crossings. A crossing where |T|
is 1 or more (a loop that is stable only conditionally) is no margin and is
reported on stderr.
With no such crossing in the sweep, the sweep alone does not show the margin.
It is then read at the sweep's top, -20 log10 |T(f_top)|, a lower bound for a
crossing beyond the sweep as long as |T| keeps falling; and that reading stands
only if |T| at the top is at most NO_CROSSING_MAX_DB (far below any limit a
row sets) and lower than anywhere else in the sweep's last decade. Otherwise
the measurement fails: missing data never reads as a margin.

Prints:
    pm_deg           least phase margin over the sense points (the row)
    pm_at_<mv>mv_deg the phase margin at each sense point
    gm_db            least gain margin over the sense points
    gm_at_<mv>mv_db  the gain margin at each sense point
    ugf_hz           highest unity-gain frequency over the sense points (the
                     fastest loop; 50 mV in this design)
    ea_gain_db       the error amplifier's gain v(GEA) / v(A - B) at the lowest
                     frequency of the sweep, least over the sense points
"""

import os
import sys

import numpy as np

from wrdata import MeasureError, emit, read_table, run_dir

SENSE_MV = (5, 10, 20, 30, 40, 50)
VECS = ("v(gfb)", "v(gea)", "i(vx)", "v(xdut.a)", "v(xdut.b)")
NO_CROSSING_MAX_DB = -30.0   # |T| at the sweep's top that a missing phase crossing needs


def tian_loop_gain(v1, i1, v2, i2):
    """T from the two injections (voltage run: v1, i1; current run: v2, i2)."""
    d = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    return d / (1.0 - d)


def margin(f, t, bandpass=False):
    """Return (ugf_hz, pm_deg, crossings) of a loop gain t sampled at f.

    f must rise strictly; |t| must start above 1 and end below 1.
    bandpass: a loop closed through one capacitor, whose T vanishes at DC (the
    compensation's inner loop, bench/inner.sp): |t| must start and end below 1
    and rise above 1 between, and its phase at the sweep's bottom must lie within
    45 deg of +90 (the capacitor's lead on a negative-feedback loop; the sign
    swapped starts near -90). The circuit seen from such a break may itself have
    a pair of poles in the right half plane (the rest of the circuit with the
    capacitor's branch cut), across which the phase rises by 180 deg instead of
    falling; so the phase is not read against a reference turn, and the margin
    at a crossing is the angle between T and -1 there: 180 deg less |phase|, the
    phase taken within -180 to 180 deg.
    """
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.size < 3 or f.size != t.size:
        raise MeasureError("loop gain: need at least 3 points, as many as frequencies")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain: frequencies must be positive and rising")
    if not np.all(np.isfinite(t)) or np.any(t == 0):
        raise MeasureError("loop gain: a value that is zero or not finite")
    mag = np.log10(np.abs(t))
    if bandpass:
        if mag[0] >= 0:
            raise MeasureError(f"loop gain: |T| = {10**mag[0]:.3g} at {f[0]:.3g} Hz, not below 1 "
                               "(a loop closed through a capacitor)")
        if mag.max() <= 0:
            raise MeasureError("loop gain: |T| never rises above 1")
    elif mag[0] <= 0:
        raise MeasureError(f"loop gain: |T| = {10**mag[0]:.3g} at {f[0]:.3g} Hz, not above 1")
    if mag[-1] >= 0:
        raise MeasureError(f"loop gain: |T| = {10**mag[-1]:.3g} at {f[-1]:.3g} Hz, not below 1")
    phase = np.degrees(np.unwrap(np.angle(t)))
    if bandpass:
        if abs(phase[0] - 90.0) >= 45.0:
            raise MeasureError(
                f"loop gain: phase {phase[0]:.1f} deg at {f[0]:.3g} Hz; a negative-feedback loop "
                "closed through a capacitor starts near +90 deg")
    elif abs(phase[0]) >= 90.0:
        raise MeasureError(
            f"loop gain: phase {phase[0]:.1f} deg at {f[0]:.3g} Hz; "
            "a negative-feedback loop starts near 0 deg")
    x = np.log10(f)
    above = mag > 0
    idx = np.nonzero(above[:-1] != above[1:])[0]
    ugfs, pms = [], []
    for k in idx:
        w = (0.0 - mag[k]) / (mag[k + 1] - mag[k])
        xc = x[k] + w * (x[k + 1] - x[k])
        ugfs.append(10.0 ** xc)
        pc = phase[k] + w * (phase[k + 1] - phase[k])
        pms.append(180.0 - abs((pc + 180.0) % 360.0 - 180.0) if bandpass else 180.0 + pc)
    return ugfs[-1], min(pms), len(idx)


def gain_margin(f, t, bandpass=False):
    """Return (gm_db, crossings, conditional) of a loop gain t sampled at f.

    crossings: the phase crossings with |T| below 1 (0 when the margin is read at
    the sweep's top); conditional: those with |T| of 1 or more, which give no margin.
    Checks f and t as margin() does. bandpass: as there; a phase crossing with |T|
    of 1 or more (T passing -1 on its far side, as where the circuit seen from the
    break has a pair of poles in the right half plane) is then a margin too, that of
    a loop gain cut by 20 log10 |T| there, and counts among the crossings and the
    conditional ones both.
    """
    margin(f, t, bandpass)
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    mag = np.log10(np.abs(t))
    phase = np.degrees(np.unwrap(np.angle(t)))
    x = np.log10(f)
    gms, conditional = [], 0
    for k in range(f.size - 1):
        p0, p1 = phase[k], phase[k + 1]
        if p0 == p1:
            continue
        lo, hi = min(p0, p1), max(p0, p1)
        # the levels 180 + 360 m in [lo, hi), each crossed once between k and k + 1
        m_first = int(np.ceil((lo - 180.0) / 360.0))
        m_last = int(np.ceil((hi - 180.0) / 360.0)) - 1
        for m in range(m_first, m_last + 1):
            w = (180.0 + 360.0 * m - p0) / (p1 - p0)
            mc = mag[k] + w * (mag[k + 1] - mag[k])
            if mc < 0:
                gms.append(-20.0 * mc)
            else:
                conditional += 1
                if bandpass:
                    gms.append(20.0 * mc)
    if gms:
        return min(gms), len(gms), conditional
    top_db = 20.0 * mag[-1]
    last = x >= x[-1] - 1.0
    if top_db > NO_CROSSING_MAX_DB:
        raise MeasureError(
            f"loop gain: no phase crossing with |T| below 1 up to {f[-1]:.3g} Hz, and |T| there "
            f"is {top_db:.1f} dB, not below {NO_CROSSING_MAX_DB:g} dB: the gain margin is unknown")
    if np.count_nonzero(last) < 2 or np.any(mag[last][:-1] <= mag[-1]):
        raise MeasureError(
            f"loop gain: no phase crossing with |T| below 1 up to {f[-1]:.3g} Hz, and |T| is not "
            "falling at the sweep's top: the gain margin is unknown")
    return -top_db, 0, conditional


def read_runs(folder, name, vecs, node, label):
    """The two runs of one break: name_v.dat (voltage injection) and name_i.dat
    (current injection) in folder, each with frequency and vecs, among them node (the
    injection node, + of the probe's source) and i(vx) (the probe's current).
    Returns f, T and both tables; label names the point in messages."""
    if node not in vecs or "i(vx)" not in vecs:
        raise MeasureError(f"{label}: the tables need {node} and i(vx)")
    tv = read_table(os.path.join(folder, f"{name}_v.dat"), ["frequency"], vecs, min_rows=3)
    ti = read_table(os.path.join(folder, f"{name}_i.dat"), ["frequency"], vecs, min_rows=3)
    f = tv["frequency"]
    if f.size != ti["frequency"].size or not np.allclose(f, ti["frequency"], rtol=1e-6, atol=0):
        raise MeasureError(f"{label}: the two runs have different frequencies")
    return f, tian_loop_gain(tv[node], tv["i(vx)"], ti[node], ti["i(vx)"]), tv, ti


def read_point(folder, mv):
    """Read the two tables of one sense point; return f, T and the EA gain."""
    f, t, tv, _ = read_runs(folder, f"loop_{mv}mv", VECS, "v(gfb)", f"loop at {mv} mV")
    vin = tv["v(xdut.a)"][0] - tv["v(xdut.b)"][0]
    if vin == 0:
        raise MeasureError(f"loop at {mv} mV: no signal across the EA's input")
    ea_db = 20.0 * np.log10(abs(tv["v(gea)"][0] / vin))
    return f, t, ea_db


def main():
    folder = run_dir()
    pms, ugfs, eas, gms = {}, {}, {}, {}
    for mv in SENSE_MV:
        f, t, ea_db = read_point(folder, mv)
        ugf, pm, n = margin(f, t)
        if n > 1:
            print(f"loop at {mv} mV: |T| crosses 1 {n} times; least margin, last crossing",
                  file=sys.stderr)
        gm, nph, cond = gain_margin(f, t)
        if nph == 0:
            print(f"loop at {mv} mV: no phase crossing up to {f[-1]:.3g} Hz; gain margin "
                  "read at the sweep's top (a lower bound)", file=sys.stderr)
        if cond:
            print(f"loop at {mv} mV: {cond} phase crossings with |T| of 1 or more", file=sys.stderr)
        pms[mv], ugfs[mv], eas[mv], gms[mv] = pm, ugf, ea_db, gm
    emit("pm_deg", min(pms.values()))
    for mv in SENSE_MV:
        emit(f"pm_at_{mv}mv_deg", pms[mv])
    emit("gm_db", min(gms.values()))
    for mv in SENSE_MV:
        emit(f"gm_at_{mv}mv_db", gms[mv])
    emit("ugf_hz", max(ugfs.values()))
    emit("ea_gain_db", min(eas.values()))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        sys.exit(f"loop: {exc}")
