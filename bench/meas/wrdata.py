"""Read the tables that the benches write with ngspice's wrdata.

The decks set wr_singlescale and wr_vecnames, so a table is one header line of
names (the scale first) and rows of numbers. A complex vector (an .ac result)
takes two columns under the same name, real then imaginary.

Anything unexpected raises MeasureError: a missing file, a missing or repeated
name, a line that is not numbers, a row of the wrong length, too few rows. A
measurement that cannot read its input fails; it never returns a zero.
"""

import os

import numpy as np


class MeasureError(Exception):
    """A bench's output could not be read or measured."""


def run_dir():
    """The folder of the current run: $SIGNOFF_DIR, else the working folder."""
    return os.environ.get("SIGNOFF_DIR", os.getcwd())


def read_table(path, names, complex_names=(), min_rows=2):
    """Return {name: array} for the scale and each name asked for.

    names: the real vectors wanted (the scale, 'time' or 'frequency', included).
    complex_names: vectors written as a real and an imaginary column.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (did the simulation run?)")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    try:
        data = np.array([[float(x) for x in r] for r in rows])
    except ValueError as exc:
        raise MeasureError(f"{path}: a row is not numbers ({exc})") from None
    except Exception as exc:  # ragged rows
        raise MeasureError(f"{path}: rows of unequal length ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    out = {}
    for name in names:
        cols = [i for i, h in enumerate(header) if h == name]
        if len(cols) != 1:
            raise MeasureError(f"{path}: real vector {name!r} found {len(cols)} times")
        out[name] = data[:, cols[0]]
    for name in complex_names:
        cols = [i for i, h in enumerate(header) if h == name]
        if len(cols) != 2 or cols[1] != cols[0] + 1:
            raise MeasureError(f"{path}: complex vector {name!r} needs two adjacent columns")
        out[name] = data[:, cols[0]] + 1j * data[:, cols[1]]
    return out


def waveform(t, y, label):
    """t and y as float arrays, checked: equal 1-D lengths of 3 or more, t rising."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.size != y.size or t.size < 3:
        raise MeasureError(f"{label}: time and signal must be equal 1-D arrays of 3 or more points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{label}: time must rise strictly")
    return t, y


def emit(name, value, fmt="{:.6g}"):
    """Print a figure as signoff reads it: 'name = number'."""
    if value is None or not np.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = " + fmt.format(float(value)))


def run_post(label, measure, table):
    """A post script's body: measure the run's table, print each figure, and exit
    non-zero with the reason on a MeasureError."""
    import sys

    try:
        figs = measure(os.path.join(run_dir(), table))
        for name, value in figs.items():
            emit(name, value)
    except MeasureError as exc:
        sys.exit(f"{label}: {exc}")


def crossings(t, y, level):
    """Every time at which y crosses level, interpolated, and its direction (+1 up)."""
    above = y >= level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    times = t[idx] + (level - y[idx]) / (y[idx + 1] - y[idx]) * (t[idx + 1] - t[idx])
    return times, np.where(above[idx + 1], 1, -1)
