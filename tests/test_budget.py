"""The error budget's arithmetic (model/budget.py) on a typed-in table of figures.

tests/cases/budget_values.csv: G 24.9 / 25.0 / 25.1 V/V at three corners, a
gain error of -+0.3 % over the samples, |Vos| systematic 0.05 and 0.1 mV, Vos
over the samples -1.5 to +1.2 mV. So G runs 24.9 x 0.997 to 25.1 x 1.003 and
Vos -1.6 to +1.3 mV.
"""

import os

import numpy as np
import pytest

import budget

CASES = os.path.join(os.path.dirname(__file__), "cases")
OSDI = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "model", "agrix.osdi")


def ends_of(name):
    return budget.extremes(budget.read_values(os.path.join(CASES, name)))[0]


@pytest.mark.parametrize("name", ["budget_values.csv", "budget_values_reversed.csv"])
def test_extremes_known_answer_either_order(name):
    e = ends_of(name)
    assert e["g_lo"] == pytest.approx(24.9 * 0.997, abs=1e-9)
    assert e["g_hi"] == pytest.approx(25.1 * 1.003, abs=1e-9)
    assert e["vos_lo_mv"] == pytest.approx(-1.6, abs=1e-12)
    assert e["vos_hi_mv"] == pytest.approx(1.3, abs=1e-12)


def test_band_and_error_known_answer():
    e = ends_of("budget_values.csv")
    lo, hi = budget.band_equation(e, [5.0, 50.0])
    assert lo[0] == pytest.approx(24.9 * 0.997 * (0.005 - 0.0016), rel=1e-9)
    assert hi[0] == pytest.approx(25.1 * 1.003 * (0.005 + 0.0013), rel=1e-9)
    err = budget.error_pct(lo, hi, [5.0, 50.0])
    # at 5 mV the low end is 40.6 mV under 125 mV: 32.5 %, not the high end's 26.9 %
    assert err[0] == pytest.approx(100 * (0.125 - lo[0]) / 0.125, rel=1e-9)
    assert 32.0 < err[0] < 33.0
    # at 50 mV: 24.82 x 48.4 mV = 1.2015 V, 3.9 % low; the high end is 1.2887 V, 3.1 % high
    assert 3.8 < err[1] < 4.0


def test_error_picks_the_farther_end_in_both_orders():
    a = budget.error_pct([0.120], [0.127], [5.0])
    b = budget.error_pct([0.123], [0.130], [5.0])
    assert a[0] == pytest.approx(4.0)
    assert b[0] == pytest.approx(4.0)


def test_missing_file_fails():
    with pytest.raises(budget.BudgetError, match="no such file"):
        budget.read_values(os.path.join(CASES, "no_such_values.csv"))


def test_garbled_value_fails():
    with pytest.raises(budget.BudgetError, match="not a number"):
        budget.read_values(os.path.join(CASES, "budget_values_garbled.csv"))


def test_missing_row_fails(tmp_path):
    src = open(os.path.join(CASES, "budget_values.csv")).read().splitlines()
    p = tmp_path / "v.csv"
    p.write_text("\n".join(ln for ln in src if not ln.startswith("offset_3sigma")) + "\n")
    with pytest.raises(budget.BudgetError, match="offset_3sigma"):
        budget.extremes(budget.read_values(str(p)))


def test_model_output_gap_fails():
    text = "\n".join(f"out{j}_5 = 0.125" for j in (1, 2, 3)) + "\n"
    with pytest.raises(budget.BudgetError, match="copy 4"):
        budget.parse_model_output(text, [5.0])


def test_model_band_matches_equation():
    # needs `make model` (make test builds it first); without it this fails
    e = ends_of("budget_values.csv")
    outs = budget.run_model(OSDI, e, [5.0, 30.0])
    lo, hi = budget.band_equation(e, [5.0, 30.0])
    assert min(outs[5.0]) == pytest.approx(lo[0], abs=2e-4)
    assert max(outs[30.0]) == pytest.approx(hi[1], abs=2e-4)
