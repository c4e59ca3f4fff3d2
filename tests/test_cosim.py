"""Tests of bench/cosim.py's reading of d_cosim's and the Icarus shim's notes."""

import importlib.util
import os

import pytest

from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("cosim", os.path.join(ROOT, "bench", "cosim.py"))
cosim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cosim)

# as seen at the rising clock edges at 80.12 and 105.12 us
SHIM = "Error: time reversal (8.0119999e-05->8.011800939e-05) in Icarus Shim VPI!\n"
DCOSIM = ("Instance: actrl   Message: XSPICE time is behind vtime:\n"
          "XSPICE 0.0001051192141399946\n"
          "Cosim  0.0001051199999999844\n")


def test_steps_back_are_read_and_taken_out():
    text, backs = cosim.reversals("before\n" + SHIM + "after\n")
    assert backs == [pytest.approx(1.98961e-9, rel=1e-4)]
    assert "reversal" not in text and "before" in text and "after" in text
    text, backs = cosim.reversals("No. of Data Rows : 5\n" + DCOSIM)
    assert backs == [pytest.approx(0.7858600e-9, rel=1e-4)]
    assert "behind" not in text and "Data Rows" in text


def test_a_long_step_back_fails():
    # 20 ns back, twice the bound, in either note
    with pytest.raises(MeasureError, match="20 ns"):
        cosim.reversals("Error: time reversal (0.000150120->0.000150100) in Icarus Shim VPI!\n")
    with pytest.raises(MeasureError, match="20 ns"):
        cosim.reversals("Instance: actrl   Message: XSPICE time is behind vtime:\n"
                        "XSPICE 0.000150100\nCosim  0.000150120\n")


def test_a_step_back_off_a_rising_edge_fails():
    # 2 ns back from 150.11 us, half a period from the edges at 150.10 and 150.12 us
    with pytest.raises(MeasureError, match="off a rising clock edge"):
        cosim.reversals("Error: time reversal (0.00015011->0.000150108) in Icarus Shim VPI!\n")


def test_other_complaints_stay_errors():
    # a garbled reversal note is not taken out, so the run's error check sees it
    text, backs = cosim.reversals("Error: time reversal (0.00015012->x) in Icarus Shim VPI!\n")
    assert backs == [] and cosim.COSIM_ERROR.search(text)
    assert cosim.COSIM_ERROR.search("Icarus shim failed to load VVP library")
    assert cosim.COSIM_ERROR.search("Warning: mismatched XSPICE/co-simulator input counts: 4/5.")
