"""What a sampling ADC's 1 pF holds after 300 ns on OUT, against 25 x Vsense.

bench/adc_sample.sp writes adc_1mhz.dat and adc_10khz.dat with the columns time,
v(out), v(cs) (the sampling capacitor), v(sg) (the sample switch's gate), v(rg)
(the reset switch's gate) and vsense (the shunt's own voltage).

The samples are found in v(sg): each stretch where the gate stands at its top
(within TOP of its largest value) is one; the sample ends at the stretch's last
point (the gate starts to fall there, and the deck's pulse puts a time point
on it), and starts at the last point before the stretch where the gate was
still low (within LOW of zero). A stretch that reaches the end of the run fails.

For each sample k: error_k = (v(cs) at its end - 25 x vsense) / (25 x vsense),
in %; Cs must have been emptied before it (v(cs) at its start within RESET of
25 x vsense of zero); droop_k = (v(out) at its start - 25 x vsense) /
(25 x vsense), in %: OUT's own level before the ADC draws on it.

The last KEEP[rate] samples are judged, after at least one that is not: their
errors must lie within SETTLED of each other (percentage points), or the
average draw has not settled and the measurement fails. The worst is the one of
largest |error|; the earlier one wins a tie.

Prints, for each rate (1mhz, 10khz):
    err_<rate>_pct      the worst sample's error, in % (negative: Cs holds too little)
    err_<rate>_sample   which sample it is, counted from 1 at the run's start
    droop_<rate>_pct    OUT's droop before that sample, in %
"""

import os

import numpy as np

from wrdata import MeasureError, read_table, run_post, waveform

GAIN = 25.0
RATES = (("1mhz", "adc_1mhz.dat", 10), ("10khz", "adc_10khz.dat", 3))
COLUMNS = ["time", "v(out)", "v(cs)", "v(sg)", "v(rg)", "vsense"]
TOP = 1e-3       # the gate's top: within 0.1 % of its largest value
LOW = 1e-2       # the gate's low: within 1 % of its largest value of zero
RESET = 1e-2     # Cs emptied: within 1 % of 25 x vsense of zero
SETTLED = 0.05   # the judged samples' errors lie within 0.05 percentage points


def windows(t, sg):
    """[(start index, end index)] of each sample in the gate's waveform."""
    top = float(np.max(sg))
    if not top > 0:
        raise MeasureError("v(sg): the sample switch's gate never rises")
    high = sg >= top * (1 - TOP)
    low = sg <= top * LOW
    edges = np.diff(high.astype(int))
    starts = np.nonzero(edges == 1)[0] + 1
    ends = np.nonzero(edges == -1)[0]
    if high[0]:
        raise MeasureError("v(sg): the run starts inside a sample")
    if high[-1]:
        raise MeasureError("v(sg): the run ends inside a sample")
    out = []
    for s, e in zip(starts, ends):
        before = np.nonzero(low[:s])[0]
        if before.size == 0:
            raise MeasureError(f"v(sg): no low gate before the sample at {t[s] * 1e6:.4g} us")
        out.append((int(before[-1]), int(e)))
    if not out:
        raise MeasureError("v(sg): no sample")
    return out


def samples(d):
    """(errors %, droops %) of every sample of one table."""
    t = d["time"]
    waveform(t, d["v(out)"], "adc_sample")
    ideal = GAIN * d["vsense"]
    if np.any(ideal <= 0):
        raise MeasureError("vsense is not positive")
    errs, droops = [], []
    for k, (s, e) in enumerate(windows(t, d["v(sg)"])):
        if abs(d["v(cs)"][s]) > RESET * ideal[s]:
            raise MeasureError(f"sample {k + 1}: Cs holds {d['v(cs)'][s]:.4g} V as it starts; "
                               "the reset did not empty it")
        errs.append(100.0 * (d["v(cs)"][e] - ideal[e]) / ideal[e])
        droops.append(100.0 * (d["v(out)"][s] - ideal[s]) / ideal[s])
    return np.array(errs), np.array(droops)


def worst(errs, droops, keep):
    """(error %, sample number from 1, droop %) of the worst of the last keep samples."""
    if errs.size < keep + 1:
        raise MeasureError(f"{errs.size} samples; the last {keep} are judged after at least one more")
    judged = errs[-keep:]
    spread = float(np.max(judged) - np.min(judged))
    if spread > SETTLED:
        raise MeasureError(f"the last {keep} samples spread over {spread:.3g} % of 25 x Vsense: "
                           "the average draw has not settled")
    k = errs.size - keep + int(np.argmax(np.abs(judged)))
    return float(errs[k]), k + 1, float(droops[k])


def measure(folder):
    """The figures of an adc_sample run's folder, in print order."""
    out = {}
    for rate, table, keep in RATES:
        d = read_table(os.path.join(folder, table), COLUMNS, min_rows=10)
        try:
            err, which, droop = worst(*samples(d), keep)
        except MeasureError as exc:
            raise MeasureError(f"{table}: {exc}") from None
        out[f"err_{rate}_pct"] = err
        out[f"err_{rate}_sample"] = which
        out[f"droop_{rate}_pct"] = droop
    return out


if __name__ == "__main__":
    run_post("adc_sample", measure, ".")
