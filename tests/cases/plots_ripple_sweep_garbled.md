# VCC ripple rejection, 100 kHz to 10 MHz

A test input for tests/test_plots.py.

Run: 2026-01-02, corners tt; bench ripple_sweep (bench/ripple_sweep.sp):

Commit: abc1234 (the tree the runs simulated, read before the first run).

Netlists at tt: extracted agrix_core (capacitance), schematics of agrix_ea, agrix_fb, agrix_bias.

| corner | rail (V) | frequency (Hz) | periods | rejection_db | rejection_fund_db |
|---|---|---|---|---|---|
| tt | 1.6 | 100000 | 2 to 6 | 40.5 | 40.6 |
| tt | 1.6 | 200000 | 2 to 6 | 35 | 35.1 |
| tt | 1.6 | 500000 | 5 to 15 | 28 | 28.1 |
| tt | 1.6 | 1000000 | 10 to 20 | 24 | 24.1 |
| tt | 1.6 | 2000000 | 20 to 40 | 22.5.1 | 22.6 |
| tt | 1.6 | 5000000 | 25 to 50 | 25 | 25.1 |
| tt | 1.6 | 10000000 | 50 to 70 | 28 | 28.1 |
| tt | 2.5 | 100000 | 2 to 6 | 41.5 | 41.6 |
| tt | 2.5 | 200000 | 2 to 6 | 36 | 36.1 |
| tt | 2.5 | 500000 | 5 to 15 | 28.5 | 28.6 |
| tt | 2.5 | 1000000 | 10 to 20 | 23.5 | 23.6 |
| tt | 2.5 | 2000000 | 20 to 40 | 21 | 21.1 |
| tt | 2.5 | 5000000 | 25 to 50 | 24.5 | 24.6 |
| tt | 2.5 | 10000000 | 50 to 70 | 27.5 | 27.6 |
