"""The rail's small-signal path to OUT: |v(out) / v(rail)| from bench/railac.sp.

bench/railac.sp puts the only AC source on the rail source (Vrail) at 50 mV sense
and writes railac.dat with the columns frequency, v(out) and v(rail) (complex: a
real and an imaginary column each), out_dc and vsense_dc (OUT and the shunt's
voltage at the operating point, the same on every row).

The operating point must be the working one: |out_dc - 25 x vsense_dc| at most
MAX_OP_ERROR_V, or the transfer is of a circuit that is not working and the
measurement fails. The sweep must hold a point within FREQ_TOL of each of
100 kHz, 1 MHz and 10 MHz (the deck's 10 points a decade land on them).

Prints:
    rail_to_out_100k_db  20 log10 |v(out) / v(rail)| at 100 kHz (negative: OUT
    rail_to_out_1m_db    moves less than the rail)
    rail_to_out_10m_db
    out_dc_v             OUT at the operating point
"""

import numpy as np

from wrdata import MeasureError, read_table, run_post

TABLE = "railac.dat"
GAIN = 25.0
MAX_OP_ERROR_V = 0.1      # OUT this far from 25 x Vsense: not the working point
FREQ_TOL = 1e-3           # relative distance of a sweep point to 100 kHz, 1 MHz, 10 MHz
POINTS = (("rail_to_out_100k_db", 100e3), ("rail_to_out_1m_db", 1e6), ("rail_to_out_10m_db", 10e6))


def read(path):
    """(frequency, v(out) / v(rail), out_dc, vsense_dc) of a railac table, checked."""
    d = read_table(path, ["frequency", "out_dc", "vsense_dc"], complex_names=["v(out)", "v(rail)"],
                   min_rows=3)
    f = d["frequency"]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError(f"{path}: the frequencies must be positive and rise")
    if np.any(np.abs(d["v(rail)"]) == 0):
        raise MeasureError(f"{path}: v(rail) is zero somewhere: no AC source on the rail")
    out_dc, vs_dc = d["out_dc"], d["vsense_dc"]
    if np.ptp(out_dc) != 0 or np.ptp(vs_dc) != 0:
        raise MeasureError(f"{path}: out_dc or vsense_dc differs between rows")
    return f, d["v(out)"] / d["v(rail)"], float(out_dc[0]), float(vs_dc[0])


def at(f, h, freq):
    """h at the sweep point within FREQ_TOL of freq."""
    k = int(np.argmin(np.abs(f / freq - 1)))
    if abs(f[k] / freq - 1) > FREQ_TOL:
        raise MeasureError(f"railac: no sweep point at {freq:.4g} Hz (nearest {f[k]:.4g} Hz)")
    return h[k]


def measure(path):
    """{'rail_to_out_100k_db', 'rail_to_out_1m_db', 'rail_to_out_10m_db', 'out_dc_v'}."""
    f, h, out_dc, vs_dc = read(path)
    if abs(out_dc - GAIN * vs_dc) > MAX_OP_ERROR_V:
        raise MeasureError(f"railac: OUT is {out_dc:.4g} V at the operating point, against "
                           f"25 x {vs_dc * 1e3:.4g} mV: not the working point")
    figs = {}
    for name, freq in POINTS:
        mag = abs(at(f, h, freq))
        if mag == 0:
            raise MeasureError(f"railac: OUT does not move at {freq:.4g} Hz")
        figs[name] = 20.0 * np.log10(mag)
    figs["out_dc_v"] = out_dc
    return figs


if __name__ == "__main__":
    run_post("railac", measure, TABLE)
