"""Rejection of a VCC ripple at Agrix's output: the whole disturbance at OUT.

The ripple benches put a sine on the supply source at 50 mV sense and write
ripple.dat with the columns time, v(vcc) (VCC at the DUT's pin), v(out),
v(xdut.xtop.xfb.gm) (MP0's gate) and v(xdut.xtop.a) (MP0's source):

    bench/ripple.sp        1 MHz, periods 10 to 20 (the defaults)
    bench/ripple_100k.sp   100 kHz:  python3 bench/meas/ripple.py 100e3 2 6
    bench/ripple_10m.sp    10 MHz:   python3 bench/meas/ripple.py 10e6 50 70

Arguments: the tone's frequency in Hz, the first and the last period of the
measured stretch (a whole number of periods, counted from t = 0, after the
loop has settled on the sine's start; 2.0 reads as 2). Without arguments: 1 MHz, 10, 20.

Every signal is resampled (linear interpolation) onto POINTS_PER_PERIOD points
a period over that stretch.

The tone on VCC: its amplitude at the frequency, fitted by least squares with
sin and cos at the frequency and its harmonics up to FIT_HARMONICS, a constant
and a linear drift (the root of the sum of the squared sin and cos coefficients
of the fundamental). What the fit leaves of VCC must be small
(MAX_VCC_RESIDUAL of the tone's rms), or the frequency is not the deck's and
the measurement fails.

The disturbance at OUT: everything at OUT over the stretch that is not its
mean, the tone, every harmonic, a drift and any other content alike, as the
amplitude of the sine of the same power: sqrt(2) x rms(OUT - mean(OUT)). A run
that has not settled reads worse, never better.

Prints:
    rejection_db        20 log10(|VCC tone| / OUT's disturbance) (positive:
                        OUT's disturbance is smaller than VCC's tone)
    rejection_fund_db   the same with OUT's fitted fundamental alone, for the
                        record (never below rejection_db)
    vcc_to_ga_db        20 log10(|GM - A| / |VCC|) at the fundamental: the
                        ripple across MP0's gate and source, relative to VCC's
"""

import sys

import numpy as np

from wrdata import MeasureError, read_table, run_post, waveform

TABLE = "ripple.dat"
FREQ_HZ = 1e6
FIRST_PERIOD = 10
LAST_PERIOD = 20
POINTS_PER_PERIOD = 200
MIN_VCC_RIPPLE_V = 1e-3   # a VCC ripple below this is no test
MAX_VCC_RESIDUAL = 0.05   # VCC less its fitted tone, rms, against the tone's rms
FIT_HARMONICS = 5         # the fit's harmonics, so that they do not lean on the fundamental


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


def measure(path, freq=FREQ_HZ, first=FIRST_PERIOD, last=LAST_PERIOD):
    """Return {'rejection_db', 'rejection_fund_db', 'vcc_to_ga_db'} from a ripple table."""
    d = read_table(path, ["time", "v(vcc)", "v(out)", "v(xdut.xtop.xfb.gm)", "v(xdut.xtop.a)"],
                   min_rows=10)
    t = d["time"]
    span = (freq, first, last)
    a_vcc, r_vcc = fit(t, d["v(vcc)"], *span)
    if a_vcc < MIN_VCC_RIPPLE_V:
        raise MeasureError(f"ripple: VCC's ripple at {freq:.4g} Hz is {a_vcc:.3g} V, no test")
    if r_vcc > MAX_VCC_RESIDUAL * a_vcc / np.sqrt(2.0):
        raise MeasureError(
            f"ripple: VCC is no clean tone at {freq:.4g} Hz (what the fit leaves is "
            f"{100 * r_vcc * np.sqrt(2.0) / a_vcc:.3g} % of it): is that the deck's frequency?")
    a_out = disturbance(t, d["v(out)"], *span)
    a_fund = amplitude(t, d["v(out)"], *span)
    a_ga = amplitude(t, d["v(xdut.xtop.xfb.gm)"] - d["v(xdut.xtop.a)"], *span)
    if a_out <= 0 or a_fund <= 0 or a_ga <= 0:
        raise MeasureError("ripple: OUT or GM - A does not move at all")
    return {"rejection_db": 20.0 * np.log10(a_vcc / a_out),
            "rejection_fund_db": 20.0 * np.log10(a_vcc / a_fund),
            "vcc_to_ga_db": 20.0 * np.log10(a_ga / a_vcc)}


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
        span = arguments(sys.argv[1:])
    except MeasureError as exc:
        sys.exit(str(exc))
    run_post("ripple", lambda path: measure(path, *span), TABLE)
