"""The error budget's arithmetic (model/budget.py) on a typed-in table of figures.

tests/cases/budget_values.csv: G 24.9 / 25.0 / 25.1 V/V at gain 25, 49.8 / 50.0 /
50.2 at gain 50, 99.5 / 100.0 / 100.4 at gain 100 (three corners each), a gain
error of -+0.3 % over the samples, |Vos| systematic 0.05 and 0.1 mV, Vos over the
samples -1.5 to +1.2 mV. So G runs 24.9 x 0.997 to 25.1 x 1.003, 49.8 x 0.997 to
50.2 x 1.003 and 99.5 x 0.997 to 100.4 x 1.003, and Vos -1.6 to +1.3 mV at every
gain. budget_values_reversed.csv holds the same rows in the opposite order.
"""

import os

import numpy as np
import pytest

import budget

CASES = os.path.join(os.path.dirname(__file__), "cases")
OSDI = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "model", "agrix.osdi")
BOTH = ["budget_values.csv", "budget_values_reversed.csv"]


def ends_of(name, gain=25):
    return budget.extremes(budget.read_values(os.path.join(CASES, name)), gain)[0]


@pytest.mark.parametrize("name", BOTH)
def test_extremes_known_answer_either_order(name):
    e = ends_of(name)
    assert e["g_lo"] == pytest.approx(24.9 * 0.997, abs=1e-9)
    assert e["g_hi"] == pytest.approx(25.1 * 1.003, abs=1e-9)
    assert e["vos_lo_mv"] == pytest.approx(-1.6, abs=1e-12)
    assert e["vos_hi_mv"] == pytest.approx(1.3, abs=1e-12)


@pytest.mark.parametrize("name", BOTH)
@pytest.mark.parametrize("gain,g_min,g_max", [(50, 49.8, 50.2), (100, 99.5, 100.4)])
def test_extremes_at_50_and_100_either_order(name, gain, g_min, g_max):
    # G from the gain's own row, the spread and the offset the gain-25 figures
    e = ends_of(name, gain)
    assert e["g_lo"] == pytest.approx(g_min * 0.997, abs=1e-9)
    assert e["g_hi"] == pytest.approx(g_max * 1.003, abs=1e-9)
    assert e["vos_lo_mv"] == pytest.approx(-1.6, abs=1e-12)
    assert e["vos_hi_mv"] == pytest.approx(1.3, abs=1e-12)


def test_sense_points_and_ideal_readings():
    assert budget.sense_points(25) == pytest.approx((5.0, 10.0, 30.0, 50.0), abs=1e-12)
    assert budget.sense_points(50) == pytest.approx((2.5, 5.0, 15.0, 25.0), abs=1e-12)
    assert budget.sense_points(100) == pytest.approx((1.25, 2.5, 7.5, 12.5), abs=1e-12)
    ref = budget.ideal(100, budget.sense_points(100))
    assert ref == pytest.approx([0.125, 0.25, 0.75, 1.25], abs=1e-12)
    with pytest.raises(budget.BudgetError, match="gain 40"):
        budget.sense_points(40)


def test_band_and_error_known_answer():
    e = ends_of("budget_values.csv")
    lo, hi = budget.band_equation(e, [5.0, 50.0])
    assert lo[0] == pytest.approx(24.9 * 0.997 * (0.005 - 0.0016), rel=1e-9)
    assert hi[0] == pytest.approx(25.1 * 1.003 * (0.005 + 0.0013), rel=1e-9)
    err = budget.error_pct(lo, hi, [5.0, 50.0], 25)
    # at 5 mV the low end is 40.6 mV under 125 mV: 32.5 %, not the high end's 26.9 %
    assert err[0] == pytest.approx(100 * (0.125 - lo[0]) / 0.125, rel=1e-9)
    assert 32.0 < err[0] < 33.0
    # at 50 mV: 24.82 x 48.4 mV = 1.2015 V, 3.9 % low; the high end is 1.2887 V, 3.1 % high
    assert 3.8 < err[1] < 4.0


def test_band_at_gain_50_known_answer():
    e = ends_of("budget_values.csv", 50)
    lo, hi = budget.band_equation(e, [2.5, 25.0])
    # 49.6506 x 0.9 mV and 50.3506 x 3.8 mV
    assert lo[0] == pytest.approx(0.0446855, abs=1e-6)
    assert hi[0] == pytest.approx(0.1913323, abs=1e-6)
    # 49.6506 x 23.4 mV and 50.3506 x 26.3 mV
    assert lo[1] == pytest.approx(1.1618240, abs=1e-6)
    assert hi[1] == pytest.approx(1.3242208, abs=1e-6)
    err = budget.error_pct(lo, hi, [2.5, 25.0], 50)
    # against 125 mV and 1.25 V: the low end the farther, 64.25 % and 7.05 %
    assert err[0] == pytest.approx(64.2516, abs=1e-3)
    assert err[1] == pytest.approx(7.0541, abs=1e-3)


def test_band_at_gain_100_floor_known_answer():
    # at 1.25 mV the low end, 99.2 x (1.25 - 1.6) mV, is below zero: OUT 0 V, 100 % low;
    # the high end 100.70 x 2.55 mV = 0.2568 V is 105.4 % high, the farther
    e = ends_of("budget_values.csv", 100)
    sense = budget.sense_points(100)
    lo, hi = budget.band_equation(e, sense)
    assert lo[0] == 0.0
    assert hi[0] == pytest.approx(100.4 * 1.003 * 0.00255, rel=1e-9)
    err = budget.error_pct(lo, hi, sense, 100)
    assert err[0] == pytest.approx(105.4304, abs=1e-3)
    # at 12.5 mV: 99.2015 x 10.9 mV = 1.0813 V, 13.50 % low; 100.70 x 13.8 mV, 11.17 % high
    assert err[3] == pytest.approx(13.4963, abs=1e-3)


def test_error_picks_the_farther_end_in_both_orders():
    a = budget.error_pct([0.120], [0.127], [5.0], 25)
    b = budget.error_pct([0.123], [0.130], [5.0], 25)
    assert a[0] == pytest.approx(4.0)
    assert b[0] == pytest.approx(4.0)
    # at gain 100 the same readings are of 1.25 mV
    c = budget.error_pct([0.120], [0.127], [1.25], 100)
    d = budget.error_pct([0.123], [0.130], [1.25], 100)
    assert c[0] == pytest.approx(4.0)
    assert d[0] == pytest.approx(4.0)


def test_model_deck_selects_the_gain():
    e = ends_of("budget_values.csv", 50)
    deck = budget.model_deck("/x/agrix.osdi", e, [2.5], 50)
    inst = [ln.split() for ln in deck.splitlines() if ln.startswith("Nagx")]
    assert len(inst) == 4
    # ports VCC VSS VDD RSP RSN OUT IBIAS EN SEL25 SEL50 SEL100, model
    assert all(w[8:12] == ["VDD", "SLOW", "VDD", "SLOW"] for w in inst)
    deck = budget.model_deck("/x/agrix.osdi", ends_of("budget_values.csv", 100), [1.25], 100)
    inst = [ln.split() for ln in deck.splitlines() if ln.startswith("Nagx")]
    assert all(w[8:12] == ["VDD", "SLOW", "SLOW", "VDD"] for w in inst)
    # the card's gain is G / 4 with tap100 = 4: 99.2015 / 4
    card = [ln for ln in deck.splitlines() if ln.startswith(".model agx1 ")][0]
    assert "gain=24.800375 " in card and "tap100=4" in card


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


def test_missing_gain_50_row_fails(capsys):
    rows = budget.read_values(os.path.join(CASES, "budget_values_no_g50.csv"))
    with pytest.raises(budget.BudgetError, match="model_gain_g50"):
        budget.extremes(rows, 50)
    # the whole budget fails before any model runs, with a message and exit 1
    assert budget.main(["budget.py", os.path.join(CASES, "budget_values_no_g50.csv"), OSDI]) == 1
    assert "model_gain_g50" in capsys.readouterr().err


def test_another_gains_row_fails():
    # gain 100's figures under model_gain_g50
    rows = budget.read_values(os.path.join(CASES, "budget_values_swapped_gains.csv"))
    with pytest.raises(budget.BudgetError, match="not a gain of 50"):
        budget.extremes(rows, 50)


def test_model_output_gap_fails():
    text = "\n".join(f"out{j}_5 = 0.125" for j in (1, 2, 3)) + "\n"
    with pytest.raises(budget.BudgetError, match="copy 4"):
        budget.parse_model_output(text, [5.0])


def test_model_band_matches_equation():
    # needs `make model` (make test builds it first); without it this fails
    e = ends_of("budget_values.csv")
    outs = budget.run_model(OSDI, e, [5.0, 30.0], 25)
    lo, hi = budget.band_equation(e, [5.0, 30.0])
    assert min(outs[5.0]) == pytest.approx(lo[0], abs=2e-4)
    assert max(outs[30.0]) == pytest.approx(hi[1], abs=2e-4)


@pytest.mark.parametrize("gain", [50, 100])
def test_model_band_matches_equation_at_50_and_100(gain):
    # the select and the card's gain = G / T: a wrong tap would be a factor of 2 off;
    # at gain 100, 1.25 mV, the low end sits on the floor (OUT 0 V)
    e = ends_of("budget_values.csv", gain)
    sense = budget.sense_points(gain)
    outs = budget.run_model(OSDI, e, sense, gain)
    lo, hi = budget.band_equation(e, sense)
    assert np.array([min(outs[v]) for v in sense]) == pytest.approx(lo, abs=2e-4)
    assert np.array([max(outs[v]) for v in sense]) == pytest.approx(hi, abs=2e-4)
