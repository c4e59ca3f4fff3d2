"""Gain changes and a wake driven by agrix_ctrl: bench/gain_change.sp's table.

gain_change.dat holds time, v(out), vsense (the shunt's own voltage), v(en) and
v(sel25), v(sel50), v(sel100) (Agrix's pins, driven by agrix_ctrl's EN_A and selects)
and v(ready) (READY). The logic's high level is the largest value of those five
columns (at least MIN_LOGIC_V); each is high above half of it, and its edges are
the crossings of that level, interpolated.

Events, each with its window from its start to the next event's (a select's fall,
an edge of EN, vsense leaving its level by more than SENSE_MOVE) or the table's end:
  a change   a select falls while EN is high (the old tap opens, t_open) and another
             rises after it (the new tap closes, t_close); a change while EN is low
             (shut down) is not measured.
  a wake     EN rises after it has fallen (its first rise, at power-up, is not one).
In each window, OUT's final value is its mean over the last FINAL_S, where it must
stay within +-BAND of that value (settled) and lie within GAIN_TOL of the selected
gain times vsense there; a change's old level is OUT's mean over INITIAL_S before
t_open, which must lie within GAIN_TOL of the old gain times vsense. READY must rise
exactly once in the window.

For each change (named by its gains and vsense, e.g. 25_to_100_at_10mv):
    ready_NAME_pct      |OUT - final| at READY's rise, in % of |final|
    glitch_NAME_pct     OUT beyond both the old level and the final value, the larger
                        excursion above the higher or below the lower, over the
                        window, in % of the 1.25 V full scale (0 if none)
    settle_NAME_us      from t_close until OUT last leaves +-BAND of the final value
                        (SETTLE_CLKS counts from the new select's rise)
    ready_to_valid_NAME_us  that last exit less READY's rise: above 0, OUT was not
                        yet within 1 % when READY rose
and then:
    gain_change_ready   the worst ready_*_pct
    gain_change_glitch  the worst glitch_*_pct
    settle_max_us, settle_max_clks  the slowest settle_*_us, and in clocks of CLK_S
For the wake (from EN's rise at Agrix's pin, where WAKE_CLKS starts):
    wake_settle_us, wake_settle_clks  until OUT last leaves +-BAND of its final value
    wake_ready_pct      |OUT - final| at READY's rise, in % of |final|
    wake_ready_to_valid_us  the last exit less READY's rise (above 0: READY early)
Fails when the table is missing or garbled, there is no change or no wake, an event
lacks its parts, OUT has not settled or sits at another gain than selected, or READY
does not rise exactly once after an event.
"""

import math
import os
import sys

import numpy as np

from wrdata import MeasureError, crossings, read_table, run_dir, waveform

TABLE = "gain_change.dat"
SELECTS = {"v(sel25)": 25, "v(sel50)": 50, "v(sel100)": 100}
LOGIC = ["v(en)", *SELECTS, "v(ready)"]
FULL_SCALE_V = 1.25
BAND = 0.01          # +-1 % of the final reading
INITIAL_S = 2e-6     # the old level: OUT's mean over this span before the old tap opens
FINAL_S = 5e-6       # the final value: OUT's mean over this span at the window's end
GAIN_TOL = 0.05      # OUT within 5 % of the selected gain times vsense
SENSE_MOVE = 0.5e-3  # vsense leaving its level by this ends a window (V)
MIN_LOGIC_V = 0.5    # the logic's high level must reach this (V)
CLK_S = 20e-9        # agrix_ctrl's clock period, 50 MHz


def _edges(t, y, level):
    """(rise times, fall times) of y about level."""
    times, dirs = crossings(t, y, level)
    return times[dirs > 0], times[dirs < 0]


def _at(t, y, when):
    return float(np.interp(when, t, y))


def _mean(t, y, t_from, t_to, what):
    sel = (t >= t_from) & (t <= t_to)
    if t_from < t[0] or np.count_nonzero(sel) < 2:
        raise MeasureError(f"{what}: less than {1e6 * (t_to - t_from):g} us of run to average")
    return float(y[sel].mean())


def _window_end(t, vsense, start, next_logic):
    """The end of an event's window: the next logic event, vsense leaving its level at
    the start by SENSE_MOVE, or the table's end, whichever comes first."""
    end = min(next_logic, t[-1])
    v0 = _at(t, vsense, start)
    inside = (t > start) & (t < end) & (np.abs(vsense - v0) > SENSE_MOVE)
    if np.any(inside):
        end = float(t[np.nonzero(inside)[0][0]])
    return end


def _settle(t, y, final, t_from, t_to, what):
    """The last time in [t_from, t_to] at which y leaves +-BAND of final (interpolated)."""
    half = BAND * abs(final)
    sel = np.nonzero((t >= t_from) & (t <= t_to))[0]
    err = y[sel] - final
    out = np.nonzero(np.abs(err) > half)[0]
    if out.size == 0:
        raise MeasureError(f"{what}: OUT never leaves +-{100 * BAND:g} % of its final value")
    k = sel[out[-1]]
    if k + 1 >= t.size:
        raise MeasureError(f"{what}: OUT is outside +-{100 * BAND:g} % at the table's end")
    e0, e1 = y[k] - final, y[k + 1] - final
    level = half if e0 > 0 else -half
    return float(t[k] + (level - e0) / (e1 - e0) * (t[k + 1] - t[k]))


def _final(t, out, vsense, end, gain, what):
    """OUT's final value before end, checked settled and at gain x vsense."""
    final = _mean(t, out, end - FINAL_S, end, what)
    fin = (t >= end - FINAL_S) & (t <= end)
    if final == 0 or np.any(np.abs(out[fin] - final) > BAND * abs(final)):
        raise MeasureError(f"{what}: not settled; OUT leaves +-{100 * BAND:g} % of its final value "
                           f"within the last {FINAL_S * 1e6:g} us")
    vs = _mean(t, vsense, end - FINAL_S, end, what)
    if abs(final - gain * vs) > GAIN_TOL * abs(gain * vs):
        raise MeasureError(f"{what}: OUT settles at {final:.4g} V, not near {gain} x {1e3 * vs:.4g} mV")
    return final, vs


def _one_rise(rises, start, end, what):
    found = rises[(rises > start) & (rises <= end)]
    if found.size != 1:
        raise MeasureError(f"{what}: READY rises {found.size} times in the window, once is needed")
    return float(found[0])


def find_events(t, logic):
    """(changes, wakes): changes as (t_open, t_close, old gain, new gain), wakes as
    EN's rise times; and every logic event's start time, sorted, for the windows."""
    level = max(float(np.max(logic[name])) for name in LOGIC)
    if level < MIN_LOGIC_V:
        raise MeasureError(f"the logic's high level is {level:.3g} V (at least {MIN_LOGIC_V:g} V needed)")
    half = level / 2
    en_rise, en_fall = _edges(t, logic["v(en)"], half)
    sel = {name: _edges(t, logic[name], half) for name in SELECTS}
    rises = sorted((tr, name) for name in SELECTS for tr in sel[name][0])
    starts = sorted([*en_rise, *en_fall, *(tf for name in SELECTS for tf in sel[name][1])])
    changes = []
    for name in SELECTS:
        for t_open in sel[name][1]:
            if _at(t, logic["v(en)"], t_open) < half:
                continue   # shut down
            later = [(tr, other) for tr, other in rises if tr > t_open]
            if not later or later[0][1] == name:
                raise MeasureError(f"{name} falls at {1e6 * t_open:.4g} us and no other select rises after it")
            changes.append((float(t_open), float(later[0][0]), SELECTS[name], SELECTS[later[0][1]]))
    changes.sort()
    wakes = [float(tr) for tr in en_rise if np.any(en_fall < tr)]
    return changes, wakes, np.array(starts), half


def _gain_at(t, logic, when, half):
    high = [gain for name, gain in SELECTS.items() if _at(t, logic[name], when) > half]
    if len(high) != 1:
        raise MeasureError(f"{len(high)} selects are high at {1e6 * when:.4g} us, one is needed")
    return high[0]


def _next(starts, after):
    later = starts[starts > after]
    return float(later[0]) if later.size else math.inf


def measure(path):
    """The figures of a gain_change table, in print order, and a line about each event."""
    names = ["time", "v(out)", "vsense", *LOGIC]
    d = read_table(path, names, min_rows=10)
    t, out = waveform(d["time"], d["v(out)"], "gain_change")
    vsense = d["vsense"]
    logic = {name: d[name] for name in LOGIC}
    changes, wakes, starts, half = find_events(t, logic)
    if not changes:
        raise MeasureError("no gain change while EN is high")
    if not wakes:
        raise MeasureError("no wake: EN never rises after a fall")
    ready_rise, _ = _edges(t, logic["v(ready)"], half)
    figs, notes, worst = {}, [], {"ready": [], "glitch": [], "settle": []}
    for t_open, t_close, g_old, g_new in changes:
        end = _window_end(t, vsense, t_open, _next(starts, t_open))
        what = f"the change {g_old} -> {g_new} at {1e6 * t_open:.4g} us"
        if end - FINAL_S <= t_close:
            raise MeasureError(f"{what}: its window ends {1e6 * (end - t_close):.3g} us after the new "
                               f"tap closes, less than {FINAL_S * 1e6:g} us")
        final, vs = _final(t, out, vsense, end, g_new, what)
        old = _mean(t, out, t_open - INITIAL_S, t_open, what)
        vs_old = _mean(t, vsense, t_open - INITIAL_S, t_open, what)
        if abs(old - g_old * vs_old) > GAIN_TOL * abs(g_old * vs_old):
            raise MeasureError(f"{what}: OUT sits at {old:.4g} V before it, not near {g_old} x {1e3 * vs_old:.4g} mV")
        if _at(t, logic["v(ready)"], t_close) > half:
            raise MeasureError(f"{what}: READY is still high when the new tap closes")
        t_ready = _one_rise(ready_rise, t_open, end, what)
        if t_ready < t_close:
            raise MeasureError(f"{what}: READY rises before the new tap closes")
        sel = (t >= t_open) & (t <= end)
        excursion = max(0.0, float(np.max(out[sel])) - max(old, final), min(old, final) - float(np.min(out[sel])))
        t_valid = _settle(t, out, final, t_open, end, what)
        name = f"{g_old}_to_{g_new}_at_{1e3 * vs:.0f}mv"
        if f"ready_{name}_pct" in figs:
            raise MeasureError(f"two changes named {name}")
        ready = 100.0 * abs(_at(t, out, t_ready) - final) / abs(final)
        glitch = 100.0 * excursion / FULL_SCALE_V
        settle = t_valid - t_close
        figs[f"ready_{name}_pct"] = ready
        figs[f"glitch_{name}_pct"] = glitch
        figs[f"settle_{name}_us"] = settle * 1e6
        figs[f"ready_to_valid_{name}_us"] = (t_valid - t_ready) * 1e6
        notes.append(f"change {g_old} -> {g_new} V/V at {1e3 * vs:.3g} mV: taps open at {1e6 * t_open:.4f} us, "
                     f"new tap closed at {1e6 * t_close:.4f} us, OUT {old:.4f} -> {final:.4f} V, "
                     f"READY at {1e6 * t_ready:.4f} us")
        worst["ready"].append(ready)
        worst["glitch"].append(glitch)
        worst["settle"].append(settle)
    figs["gain_change_ready"] = max(worst["ready"])
    figs["gain_change_glitch"] = max(worst["glitch"])
    figs["settle_max_us"] = max(worst["settle"]) * 1e6
    figs["settle_max_clks"] = max(worst["settle"]) / CLK_S
    if len(wakes) != 1:
        raise MeasureError(f"{len(wakes)} wakes, one is needed")
    t_en = wakes[0]
    end = _window_end(t, vsense, t_en, _next(starts, t_en))
    what = f"the wake at {1e6 * t_en:.4g} us"
    if end - FINAL_S <= t_en:
        raise MeasureError(f"{what}: its window is shorter than {FINAL_S * 1e6:g} us")
    gain = _gain_at(t, logic, t_en, half)
    final, vs = _final(t, out, vsense, end, gain, what)
    t_ready = _one_rise(ready_rise, t_en, end, what)
    t_valid = _settle(t, out, final, t_en, end, what)
    figs["wake_settle_us"] = (t_valid - t_en) * 1e6
    figs["wake_settle_clks"] = (t_valid - t_en) / CLK_S
    figs["wake_ready_pct"] = 100.0 * abs(_at(t, out, t_ready) - final) / abs(final)
    figs["wake_ready_to_valid_us"] = (t_valid - t_ready) * 1e6
    notes.append(f"wake at gain {gain} V/V, {1e3 * vs:.3g} mV: EN rises at {1e6 * t_en:.4f} us, OUT to "
                 f"{final:.4f} V, READY at {1e6 * t_ready:.4f} us")
    return figs, notes


def main():
    try:
        figs, notes = measure(os.path.join(run_dir(), TABLE))
        for line in notes:
            print(line)
        for name, value in figs.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name}: no finite value")
            print(f"{name} = {value:.6g}")
    except MeasureError as exc:
        sys.exit(f"gain_change: {exc}")


if __name__ == "__main__":
    main()
