"""doc/results.py: the results table spliced into README.md and the datasheet."""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))
import results  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def make_root(tmp_path, table="results_table.md", values="results_values.csv"):
    spec = tmp_path / "build" / "signoff" / "agrix" / "spec"
    spec.mkdir(parents=True)
    if table:
        shutil.copy(os.path.join(CASES, table), spec / "table.md")
    if values:
        shutil.copy(os.path.join(CASES, values), spec / "values.csv")
    (tmp_path / "signoff").mkdir()
    shutil.copy(os.path.join(CASES, "results_limits.toml"), tmp_path / "signoff" / "agrix.limits.toml")
    shutil.copy(os.path.join(CASES, "results_own.toml"), tmp_path / "signoff" / "agrix.toml")
    (tmp_path / "doc").mkdir()
    for doc in ("README.md", "doc/datasheet.md"):
        shutil.copy(os.path.join(CASES, "results_doc.md"), tmp_path / doc)
    return tmp_path


def test_table_known_answer(tmp_path):
    root = make_root(tmp_path)
    assert results.main(["--root", str(root), "--run", "test run"]) == 0
    text = (root / "README.md").read_text()
    assert text == (root / "doc" / "datasheet.md").read_text()
    assert text.startswith("# A document\n\nText before.\n\n<!-- results")
    assert text.endswith("<!-- end of results -->\n\nText after.\n")
    assert "old table" not in text
    assert "test run" in text
    # typical figures in the run's order, the worst where the sign-off put it
    assert "| function: Transfer error, every corner and rail | at most 51.25 mV | 0.796 / 0.74 mV | " \
           "0.369 mV | 1.43 mV | fast_hot, rail 1.6 V | met on the schematic |" in text
    assert "| ripple: Output ripple below a 1 MHz VCC ripple | at least 20 dB | 24.7 / 23.6 dB |" in text
    assert "| offset_3sigma: Offset, 3 sigma | at least -1, at most 1 mV |  | -1.8 mV | 1.47 mV | " \
           "tt, 3sigma of 30 samples | missed on the schematic (stretch) |" in text
    # two rows with one about text keep their own names, in order
    assert "| limit_low: I_S with OUT held at GND | at least 13 uA | 15.8 uA |" in text
    assert "| limit_high: I_S with OUT held at GND | at most 20 uA | 15.8 uA |" in text
    # a pipe escaped in the sign-off's table stays escaped, and the row keeps its name
    assert "| final: \\|OUT - 25 x Vsense\\| after an overdrive | at most 51.25 mV |  | 0.369 mV | 1.28 mV |" in text
    # and --check now agrees
    assert results.main(["--root", str(root), "--run", "test run", "--check"]) == 0
    assert results.main(["--root", str(root), "--run", "another run", "--check"]) == 1


def test_missing_table_fails(tmp_path):
    root = make_root(tmp_path, table=None)
    assert results.main(["--root", str(root), "--run", "x"]) == 1
    assert "old table" in (root / "README.md").read_text()


def test_garbled_values_fail(tmp_path):
    root = make_root(tmp_path)
    p = root / "build" / "signoff" / "agrix" / "spec" / "values.csv"
    p.write_text(p.read_text().replace("0.796009", "0.79x"))
    with pytest.raises(results.ResultsError, match="not a number"):
        results.build(str(root), "x")


def test_unknown_row_fails(tmp_path):
    root = make_root(tmp_path)
    p = root / "build" / "signoff" / "agrix" / "spec" / "table.md"
    p.write_text(p.read_text().replace("Output ripple below", "Ripple under"))
    with pytest.raises(results.ResultsError, match="no \\[\\[spec\\]\\] about"):
        results.build(str(root), "x")


def test_a_table_row_too_many_fails(tmp_path):
    root = make_root(tmp_path)
    p = root / "build" / "signoff" / "agrix" / "spec" / "table.md"
    p.write_text(p.read_text() + p.read_text().splitlines()[-1] + "\n")
    with pytest.raises(results.ResultsError, match="more rows carry it"):
        results.build(str(root), "x")


def test_where_text():
    assert results.where_text("fast_hot vcm=2.5 vdd=3.0") == "fast_hot, rail 2.5 V, VCC 3 V"
    assert results.where_text("tt ibias=1.3e-06 vcm=1.6") == "tt, IBIAS 1.3 uA, rail 1.6 V"
    assert results.where_text("tt, 3sigma of 30 samples") == "tt, 3sigma of 30 samples"


def test_header_names_the_drawn_cells(tmp_path):
    root = make_root(tmp_path)
    assert results.main(["--root", str(root), "--run", "test run"]) == 0
    text = (root / "README.md").read_text() if (root / "README.md").exists() else ""
    text += (root / "doc" / "datasheet.md").read_text()
    assert "agrix_core and agrix_ea extracted from their drawn layouts" in text


def test_no_drawn_cell_fails(tmp_path):
    root = make_root(tmp_path)
    p = root / "signoff" / "agrix.toml"
    p.write_text(p.read_text().replace("layout = ", "# layout = "))
    with pytest.raises(results.ResultsError, match="no \\[\\[cell\\]\\] with a layout"):
        results.build(str(root), "test run")
