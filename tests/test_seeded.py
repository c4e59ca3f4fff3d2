"""Tests of bench/seeded.py (the two passes: node sets from a transient operating
point, then Newton) and of bench/meas/cmrr.py (the rejection from its three rails)."""

import importlib.util
import os
import subprocess
import sys

import pytest

import cmrr
from wrdata import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "bench", "seeded.py")
CMRR = os.path.join(ROOT, "bench", "meas", "cmrr.py")
_spec = importlib.util.spec_from_file_location("seeded", SCRIPT)
seeded = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(seeded)


def case(name):
    return os.path.join(CASES, name)


def instances():
    return seeded.project_instances([case("seeded_deck.sp"), case("seeded_netlist.spice")])


# ------------------------------------------------------------------ node sets

def test_instances_are_the_projects_subcircuits():
    assert instances() == {"xfix", "xdut", "xdut.xtop", "xdut.xtop.xcore", "xdut.xtop.xea"}


def test_nodesets_keep_the_circuits_nodes_with_their_printed_values():
    with open(case("seeded_printall.txt")) as f:
        lines = seeded.nodesets(f.read(), instances())
    assert lines == [
        ".nodeset v(out)=1.2463578804e+00",
        ".nodeset v(rail)=1.6500000000e+00",
        ".nodeset v(xdut.g)=8.3115675171e-01",
        ".nodeset v(xdut.xtop.a)=1.5501404113e+00",
        ".nodeset v(xdut.xtop.xea.gz)=9.7806485746e-01",
        ".nodeset v(xfix.rtop)=1.5999999002e+00",
    ]


@pytest.mark.parametrize("name", [
    "l.xfix.ltp#branch", "vrail#branch",            # branch currents
    "n.xdut.xtop.xea.xm1.nnokit#bi",                # a device's inner node
    "xdut.xtop.xcore.x2.dt", "xdut.xtop.xea.xcb3.1", "xmswc.di",   # inside the kit's devices
    "xdut.xtop.xcore.net_33_38_4",                  # the extracted core's own net
])
def test_nodesets_drop(name):
    with open(case("seeded_printall.txt")) as f:
        text = f.read()
    assert name in text
    assert not any(f"v({name})" in ln for ln in seeded.nodesets(text, instances()))


def test_nodesets_refuse_a_garbled_line():
    with pytest.raises(MeasureError, match="is not 'name = number'"):
        seeded.read_seed(case("seeded_printall_garbled.txt"), instances())


@pytest.mark.parametrize("text, why", [
    ("out = 1.2\nrail = abc\n", "is not a number"),
    ("out = 1.2\nout = 1.3\n", "twice"),
    ("out = nan\n", "not finite"),
    ("vrail#branch = 1e-3\n", "no node to set"),
    ("", "no node to set"),
])
def test_nodesets_refuse(text, why):
    with pytest.raises(MeasureError, match=why):
        seeded.nodesets(text, instances())


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        seeded.read_seed(str(tmp_path / "nothing_seed.txt"), instances())


# ------------------------------------------------------------- the fallback

def test_transient_fallback_fails():
    log = "Doing analysis at TEMP = 27.000000\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(MeasureError, match="fell back on a transient operating point"):
        seeded.newton_only(log, "loop_5mv.sp")


def test_newton_passes():
    seeded.newton_only("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 275\n", "loop_5mv.sp")


# -------------------------------------------------------------------- decks

def test_split_deck_inlines_the_projects_includes():
    with open(case("seeded_deck.sp")) as f:
        title, circuit, control = seeded.split_deck(f.read(), root=CASES)
    assert title == "seeded deck: a test deck for tests/test_seeded.py"
    assert ".subckt open RSP OUT VSS G" in circuit
    assert not any(ln.startswith(".include") for ln in circuit)
    assert control == ["op"]


@pytest.mark.parametrize("text", [
    "t\nR1 a 0 1\n.end\n",                                          # no control
    "t\nR1 a 0 1\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n",  # two
    "t\nR1 a 0 1\n.control\nop\n.endc\nR2 a 0 1\n.end\n",           # circuit after it
])
def test_split_deck_refuses(text):
    with pytest.raises(MeasureError):
        seeded.split_deck(text, root=CASES)


def test_set_params():
    lines = [".param mv=5", "Vrail RAIL 0 {1.6+0.001*mv}", ".param rail={vcm}"]
    assert seeded.set_params(lines, {"mv": "50"}) == [".param mv=50", lines[1], lines[2]]
    assert seeded.set_params(lines, {"rail": "2.5"})[2] == ".param rail=2.5"
    with pytest.raises(MeasureError, match="0 lines '.param iload"):
        seeded.set_params(lines, {"iload": "3"})


def test_points_have_distinct_labels():
    for bench, points in seeded.POINTS.items():
        labels = [label for label, _ in points]
        assert len(set(labels)) == len(labels), bench
        assert bench in seeded.POSTS


def test_two_passes_on_a_small_circuit(tmp_path):
    """ngspice itself: pass 1 writes the operating point, pass 2 starts Newton from it
    and reads the same divider (1 V over 1k and 3k: 0.75 V at the middle)."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt half IN MID\nR1 IN MID 1k\nR2 MID 0 3k\n.ends half\n")
    out, _ = seeded.two_pass(str(tmp_path), "div", "div: a divider", [
        f".include {netlist}", "V1 IN 0 1", "xh IN MID half"], ["op", "print v(mid)"], [str(netlist)])
    deck = (tmp_path / "div.sp").read_text()
    assert ".nodeset v(mid)=7.5000000000e-01" in deck
    assert ".nodeset v(in)=1.0000000000e+00" in deck
    assert "optran 1 1 1 100n 200u 0" in deck
    assert "v(mid) = 7.5" in out


def test_script_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, SCRIPT, "railac"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


def test_script_refuses_an_unknown_bench(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n")
    r = subprocess.run([sys.executable, SCRIPT, "ripple"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "no bench 'ripple'" in r.stderr


# --------------------------------------------------------------------- cmrr

def cmrr_log(points):
    lines = []
    for rail, err in points:
        lines += ["Doing analysis at TEMP = 27.000000", f"cmrr_point_rail_v = {rail!r}",
                  f"cmrr_point_err_uv = {err!r}"]
    return "\n".join(lines) + "\n"


def test_cmrr_known_answer():
    # 9 uV over the 0.9 V span: 1e-5, 100 dB; the worst pair is 1.6 and 2.5 V
    figs = cmrr.measure(cmrr_log([(1.8, -140.0), (1.6, -143.0), (2.5, -134.0)]))
    assert figs["cmrr_db"] == pytest.approx(100.0)
    assert figs["cmrr_err_uv_span"] == pytest.approx(9.0)
    assert (figs["cmrr_err_vcm_uv"], figs["cmrr_err_1v6_uv"], figs["cmrr_err_2v5_uv"]) == (-140.0, -143.0, -134.0)


def test_cmrr_span_in_both_orders():
    a = cmrr.measure(cmrr_log([(1.8, -140.0), (1.6, -143.0), (2.5, -134.0)]))
    b = cmrr.measure(cmrr_log([(1.8, -140.0), (1.6, -134.0), (2.5, -143.0)]))
    assert a["cmrr_db"] == pytest.approx(b["cmrr_db"])
    assert b["cmrr_err_1v6_uv"] == -134.0 and b["cmrr_err_2v5_uv"] == -143.0
    # the span from the run's own rail, both signs
    c = cmrr.measure(cmrr_log([(1.8, -152.0), (1.6, -143.0), (2.5, -143.5)]))
    d = cmrr.measure(cmrr_log([(1.8, -134.0), (1.6, -143.0), (2.5, -142.5)]))
    assert c["cmrr_err_uv_span"] == pytest.approx(9.0) and d["cmrr_err_uv_span"] == pytest.approx(9.0)


@pytest.mark.parametrize("text, why", [
    (cmrr_log([(1.8, -140.0), (1.6, -143.0)]), "cmrr_point_"),                     # a point missing
    (cmrr_log([(1.8, -140.0), (2.5, -134.0), (1.6, -143.0)]), "rail 2.5 V where 1.6"),  # out of order
    (cmrr_log([(1.8, -140.0), (1.6, -143.0), (2.5, -134.0)]).replace("-134.0", "nan"), "not finite"),
    (cmrr_log([(1.8, -140.0), (1.6, -143.0), (2.5, -134.0)]).replace("-134.0", "-13x"), "not a number"),
    (cmrr_log([(1.8, -140.0), (1.6, -140.0), (2.5, -140.0)]), "same at every rail"),
    ("Note: Transient op started\n" + cmrr_log([(1.8, -140.0), (1.6, -143.0), (2.5, -134.0)]), "transient"),
])
def test_cmrr_refuses(text, why):
    with pytest.raises(MeasureError, match=why):
        cmrr.measure(text)


def test_cmrr_script(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, CMRR], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "no such file" in r.stderr
    (tmp_path / "run.log").write_text(cmrr_log([(1.8, -140.0), (1.6, -143.0), (2.5, -134.0)]))
    r = subprocess.run([sys.executable, CMRR], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode == 0
    assert r.stdout.splitlines()[0] == "cmrr_db = 100"
