"""Rejection of a ripple at Agrix's output: the whole disturbance at OUT.

One measurement for every source of the tone: VCC, the rail, the die's ground.
Each bench puts a sine on one source and writes a table with the columns time,
the tone's column and v(out) (OUT against the DUT's ground), among others.

VCC (the default): the ripple benches, at 50 mV sense, write ripple.dat with
the columns time, v(vcc) (VCC at the DUT's pin), v(out), v(xdut.xtop.xfb.gm)
(MP0's gate) and v(xdut.xtop.af) (MP0's source):

    bench/ripple.sp        1 MHz, periods 10 to 20 (the defaults)
    bench/ripple_100k.sp   100 kHz:  python3 bench/meas/ripple.py 100e3 2 6
    bench/ripple_10m.sp    10 MHz:   python3 bench/meas/ripple.py 10e6 50 70

--source rail and --source ground: the benches run 50 and 5 mV sense and write
one table for each, SOURCES[source] names them and their tone's column:

    rail    rail_50mv.dat, rail_5mv.dat: time, v(rail) (the rail source's
            node), v(out)         bench/rail_ripple_100k.sp, _1m.sp, _10m.sp
    ground  ground_50mv.dat, ground_5mv.dat: time, dgnd (the die's ground
            against the board's), v(out) (against the die's ground)
                                  bench/ground_bounce_1m.sp, _10m.sp

Arguments: [--source rail|ground] then the tone's frequency in Hz, the first and
the last period of the measured stretch (a whole number of periods, counted from
t = 0, after the loop has settled on the sine's start; 2.0 reads as 2). Without
the three: 1 MHz, 10, 20 for VCC; a --source needs them.

Every signal is resampled (linear interpolation) onto POINTS_PER_PERIOD points
a period over that stretch.

The tone (on VCC, the rail or the die's ground): its amplitude at the
frequency, fitted by least squares with sin and cos at the frequency and its
harmonics up to FIT_HARMONICS, a constant and a linear drift (the root of the
sum of the squared sin and cos coefficients of the fundamental). What the fit
leaves of the tone's column must be small (MAX_TONE_RESIDUAL of the tone's rms),
or the frequency is not the deck's and the measurement fails; a tone below
MIN_TONE_V is no test.

OUT must sit at its working point, its mean over the stretch within OUT_TOL_V of
GAIN x the sense (50 mV for VCC; each table's own for the rail and the ground), or
the measurement fails: a dead or clipped amplifier holds OUT still and would read
as a perfect rejection.

The disturbance at OUT: everything at OUT over the stretch that is not its
mean, the tone, every harmonic, a drift and any other content alike, as the
amplitude of the sine of the same power: sqrt(2) x rms(OUT - mean(OUT)). A run
that has not settled reads worse, never better.

Prints, for VCC:
    rejection_db        20 log10(|VCC tone| / OUT's disturbance) (positive:
                        OUT's disturbance is smaller than VCC's tone)
    rejection_fund_db   the same with OUT's fitted fundamental alone, for the
                        record (never below rejection_db)
    vcc_to_ga_db        20 log10(|GM - A| / |VCC|) at the fundamental: the
                        ripple across MP0's gate and source, relative to VCC's
for the rail and the die's ground:
    rejection_db        the worse (smaller) of the two sense points' rejections
    rejection_50mv_db, rejection_5mv_db
                        each point's: 20 log10(|tone| / OUT's disturbance)
    rejection_fund_50mv_db, rejection_fund_5mv_db
                        each point's with OUT's fitted fundamental alone
"""

import os
import sys

import numpy as np

from wrdata import MeasureError, read_table, run_post, waveform

TABLE = "ripple.dat"
FREQ_HZ = 1e6
FIRST_PERIOD = 10
LAST_PERIOD = 20
POINTS_PER_PERIOD = 200
MIN_TONE_V = 1e-3         # a tone below this is no test
MAX_TONE_RESIDUAL = 0.05  # the tone's column less its fitted tone, rms, against the tone's rms
FIT_HARMONICS = 5         # the fit's harmonics, so that they do not lean on the fundamental
GAIN = 25.0
VCC_SENSE_MV = 50         # the VCC ripple benches' sense point
OUT_TOL_V = 0.1           # OUT's mean against GAIN x sense: twice the transfer error's 51.25 mV

# --source: the tables of a bench that runs 50 and 5 mV sense, and its tone's column
SENSE_MV = (50, 5)
SOURCES = {
    "rail": {"tables": "rail_{mv}mv.dat", "tone": "v(rail)"},
    "ground": {"tables": "ground_{mv}mv.dat", "tone": "dgnd"},
}


def resample(t, y, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD, points=POINTS_PER_PERIOD):
    """(tg, yg): y on a uniform grid over periods first to last of freq, a whole number."""
    t, y = waveform(t, y, "ripple")
    if not (freq > 0 and 0 <= first < last) or first != int(first) or last != int(last):
        raise MeasureError("ripple: the stretch needs a frequency and whole periods, the first before the last")
    ta, tb = first / freq, last / freq
    if t[0] > ta or t[-1] < tb * (1 - 1e-9):
        raise MeasureError(
            f"ripple: the run covers {t[0]:.3g} to {t[-1]:.3g} s, the fit needs {ta:.3g} to {tb:.3g} s")
    n = int(round((last - first) * points))
    tg = ta + (tb - ta) * np.arange(n) / n
    return tg, np.interp(tg, t, y)


def fit(t, y, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD, points=POINTS_PER_PERIOD):
    """(amplitude, residual rms) of y at freq, fitted with a constant, a drift and
    the harmonics 2 to FIT_HARMONICS."""
    tg, yg = resample(t, y, freq, first, last, points)
    ta, tb = first / freq, last / freq
    w = 2.0 * np.pi * freq * tg
    x = (tg - 0.5 * (ta + tb)) * freq
    cols = [np.sin(w), np.cos(w), np.ones(tg.size), x]
    for h in range(2, FIT_HARMONICS + 1):
        cols += [np.sin(h * w), np.cos(h * w)]
    basis = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(basis, yg, rcond=None)
    resid = yg - basis @ coef
    return float(np.hypot(coef[0], coef[1])), float(np.sqrt(np.mean(resid**2)))


def amplitude(t, y, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD, points=POINTS_PER_PERIOD):
    """Amplitude of y's fundamental at freq, fitted over periods first to last of t."""
    return fit(t, y, freq, first, last, points)[0]


def disturbance(t, y, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD, points=POINTS_PER_PERIOD):
    """sqrt(2) x rms of y less its mean over periods first to last: all that moves."""
    _, yg = resample(t, y, freq, first, last, points)
    return float(np.sqrt(2.0 * np.mean((yg - yg.mean()) ** 2)))


def working_point(t, out, sense_mv, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD):
    """Fails unless OUT's mean over the stretch is within OUT_TOL_V of GAIN x sense_mv."""
    _, yg = resample(t, out, freq, first, last)
    want = GAIN * sense_mv * 1e-3
    if abs(yg.mean() - want) > OUT_TOL_V:
        raise MeasureError(
            f"ripple: OUT sits at {yg.mean():.4g} V, not near {want:.4g} V ({GAIN:g} x {sense_mv:g} mV): "
            "the amplifier is not at its working point")


def rejection(d, tone, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD, sense_mv=VCC_SENSE_MV):
    """(rejection_db, rejection_fund_db, the tone's amplitude) of a table read into d:
    the tone fitted on column tone, against all that moves at v(out), which must sit
    at GAIN x sense_mv."""
    t = d["time"]
    span = (freq, first, last)
    working_point(t, d["v(out)"], sense_mv, *span)
    a_tone, r_tone = fit(t, d[tone], *span)
    if a_tone < MIN_TONE_V:
        raise MeasureError(f"ripple: {tone}'s ripple at {freq:.4g} Hz is {a_tone:.3g} V, no test")
    if r_tone > MAX_TONE_RESIDUAL * a_tone / np.sqrt(2.0):
        raise MeasureError(
            f"ripple: {tone} is no clean tone at {freq:.4g} Hz (what the fit leaves is "
            f"{100 * r_tone * np.sqrt(2.0) / a_tone:.3g} % of it): is that the deck's frequency?")
    a_out = disturbance(t, d["v(out)"], *span)
    a_fund = amplitude(t, d["v(out)"], *span)
    if a_out <= 0 or a_fund <= 0:
        raise MeasureError("ripple: OUT does not move at all")
    return 20.0 * np.log10(a_tone / a_out), 20.0 * np.log10(a_tone / a_fund), a_tone


def measure(path, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD):
    """Return {'rejection_db', 'rejection_fund_db', 'vcc_to_ga_db'} from a VCC ripple table."""
    d = read_table(path, ["time", "v(vcc)", "v(out)", "v(xdut.xtop.xfb.gm)", "v(xdut.xtop.af)"],
                   min_rows=10)
    span = (freq, first, last)
    rej, rej_fund, a_vcc = rejection(d, "v(vcc)", *span)
    a_ga = amplitude(d["time"], d["v(xdut.xtop.xfb.gm)"] - d["v(xdut.xtop.af)"], *span)
    if a_ga <= 0:
        raise MeasureError("ripple: GM - A does not move at all")
    return {"rejection_db": rej, "rejection_fund_db": rej_fund,
            "vcc_to_ga_db": 20.0 * np.log10(a_ga / a_vcc)}


def measure_sense(folder, source, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD):
    """The rejections of a bench that runs 50 and 5 mV sense (source: a key of SOURCES),
    from its two tables in folder: the worse of the two and each one."""
    if source not in SOURCES:
        raise MeasureError(f"ripple: no source {source!r} (one of {', '.join(SOURCES)})")
    tone = SOURCES[source]["tone"]
    each = {}
    for mv in SENSE_MV:
        path = os.path.join(folder, SOURCES[source]["tables"].format(mv=mv))
        d = read_table(path, ["time", tone, "v(out)"], min_rows=10)
        each[mv] = rejection(d, tone, freq, first, last, sense_mv=mv)[:2]
    figs = {"rejection_db": min(rej for rej, _ in each.values())}
    for mv in SENSE_MV:
        figs[f"rejection_{mv}mv_db"] = each[mv][0]
    for mv in SENSE_MV:
        figs[f"rejection_fund_{mv}mv_db"] = each[mv][1]
    return figs


def source_of(argv):
    """(source or None for VCC, the rest of argv) from '--source NAME ...'."""
    if not argv or argv[0] != "--source":
        return None, list(argv)
    if len(argv) < 2 or argv[1] not in SOURCES:
        raise MeasureError(f"ripple: --source needs one of {', '.join(SOURCES)}")
    if len(argv) == 2:
        raise MeasureError(f"ripple: --source {argv[1]} needs the frequency in Hz, the first and the last period")
    return argv[1], list(argv[2:])


def arguments(argv):
    """(freq, first, last) from the command line; the 1 MHz bench's without any."""
    if not argv:
        return FREQ_HZ, FIRST_PERIOD, LAST_PERIOD
    if len(argv) != 3:
        raise MeasureError("ripple: give the frequency in Hz, the first and the last period, or nothing")
    try:
        freq, first, last = float(argv[0]), float(argv[1]), float(argv[2])
    except ValueError:
        first = None
    # a whole number may come written as 2.0 (signoff's --at hands parameters over so)
    if first is None or not all(np.isfinite([first, last])) or first != int(first) or last != int(last):
        raise MeasureError(
            f"ripple: arguments {' '.join(argv)!r} are not a frequency and two whole periods")
    first, last = int(first), int(last)
    if not (np.isfinite(freq) and freq > 0 and 0 <= first < last):
        raise MeasureError(f"ripple: arguments {' '.join(argv)!r}: a positive frequency, first before last")
    return freq, first, last


if __name__ == "__main__":
    try:
        source, rest = source_of(sys.argv[1:])
        span = arguments(rest)
    except MeasureError as exc:
        sys.exit(str(exc))
    if source is None:
        run_post("ripple", lambda path: measure(path, *span), TABLE)
    else:
        # the folder of the run: its two tables are named by SOURCES
        run_post("ripple", lambda folder: measure_sense(folder, source, *span), "")
