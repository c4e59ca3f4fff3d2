"""Test helper: write a table as ngspice's wrdata does (wr_singlescale, wr_vecnames)."""

import numpy as np


def write_table(path, columns):
    """columns: {vector name: values}, first the scale. Returns the path as a string."""
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as f:
        f.write(" " + " ".join(f"{n:<15}" for n in names) + "\n")
        for row in data:
            f.write(" " + " ".join(f"{x:.8e} " for x in row) + "\n")
    return str(path)
