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
    for bench, (points, post) in seeded.BENCHES.items():
        labels = [label for label, _ in points]
        assert len(set(labels)) == len(labels), bench
        assert os.path.isfile(os.path.join(ROOT, "bench", bench + ".sp")), bench
        assert post is None or post.startswith("python3 bench/meas/"), bench


# ------------------------------------------------------- pass 1's held sources

@pytest.mark.parametrize("line, held", [
    ("Vrail RAIL 0 PWL(0 {vcm+0.01*iload} 10u {vcm} 10.1u 2.5)", "Vrail RAIL 0 {vcm+0.01*iload}"),
    ("Iload LOAD 0 pwl(0 0 10u 0 10.1u {istep} 110u {istep})", "Iload LOAD 0 0"),
    ("Vsup VSUP 0 SIN({vdd} {ar} {fr} 0 0 0)", "Vsup VSUP 0 {vdd}"),
    ("Vb 0 BOARD SIN(0.5 {ab} {fr})", "Vb 0 BOARD 0.5"),
    ("Vsg SG 0 PULSE(0 {vdd} 100n 3n 3n 297n {per})", "Vsg SG 0 0"),
    ("V25 S 0 PWL(0 {gain == 25 ? vddl : 0} 1u 0)", "V25 S 0 {gain == 25 ? vddl : 0}"),
    ("Vx A 0 PWL(0 {max(1, (2))} 1u 0) ac 1", "Vx A 0 {max(1, (2))} ac 1"),
    ("Vrail RAIL 0 {vcm}", "Vrail RAIL 0 {vcm}"),                 # no function
    ("R1 A B PWL(1)", "R1 A B PWL(1)"),                          # not a source
])
def test_held_line(line, held):
    assert seeded.held_line(line) == held


@pytest.mark.parametrize("line, why", [
    ("Vrail RAIL 0 PWL(0 1 10u 2", "no closing parenthesis"),
    ("Vrail RAIL 0 PWL(0)", "has 1 values"),
    ("Vsup VSUP 0 SIN(3.3 0.1 1meg 0 0 90)", "has a phase"),
    ("Vrail RAIL 0 PWL(0 {vcm 1u 2)", "no closing parenthesis"),
])
def test_held_line_refuses(line, why):
    with pytest.raises(MeasureError, match=why):
        seeded.held_line(line)


def test_hold_sources_joins_continuations():
    circuit = ["Vrail RAIL 0 PWL(0 {vlo} 10u {vlo}", "+ 30u {vhi} 50u {vhi})", "Rl RAIL 0 1k"]
    assert seeded.hold_sources(circuit) == ["Vrail RAIL 0 {vlo}", "Rl RAIL 0 1k"]


# ------------------------------------------------------------ pass 1's table

def seed_table(tmp_path, rows, names="time out a time v1#branch"):
    path = tmp_path / "x_seed.dat"
    path.write_text(" " + names + "\n" + "".join(" " + " ".join(r) + "\n" for r in rows))
    return str(path)


def test_seed_text_takes_the_last_row(tmp_path):
    path = seed_table(tmp_path, [["2.9e-04", "1.2490e+00", "3.0", "2.9e-04", "-1e-6"],
                                 ["3.0e-04", "1.2495e+00", "3.1", "3.0e-04", "-2e-6"]])
    text, move = seeded.seed_text(path)
    assert text == "out = 1.2495e+00\na = 3.1\nv1#branch = -2e-6\n"
    assert move == pytest.approx(0.5e-3)


def test_seed_text_move_in_both_orders(tmp_path):
    # the largest move from the last row, below it first and then above it, and the other way
    a = seed_table(tmp_path, [["0", "1.1", "0", "0", "0"], ["1", "1.25", "0", "1", "0"], ["2", "1.2", "0", "2", "0"]])
    assert seeded.seed_text(a)[1] == pytest.approx(0.1)
    b = seed_table(tmp_path, [["0", "1.25", "0", "0", "0"], ["1", "1.1", "0", "1", "0"], ["2", "1.2", "0", "2", "0"]])
    assert seeded.seed_text(b)[1] == pytest.approx(0.1)


@pytest.mark.parametrize("rows, names, why", [
    ([], "time out a", "no rows"),
    ([["0", "1.0"]], "time out a", "a row of 2 values under 3 names"),
    ([["0", "1.x", "2"]], "time out a", "not all numbers"),
    ([["0", "1.0", "2"]], "time in a", "OUT is not in the table"),
])
def test_seed_text_refuses(tmp_path, rows, names, why):
    with pytest.raises(MeasureError, match=why):
        seeded.seed_text(seed_table(tmp_path, rows, names))


def test_seed_text_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        seeded.seed_text(str(tmp_path / "none_seed.dat"))


def test_newton_after_each_reset():
    control = ["alterparam a = 1", "reset", "tran 1n 1u", "  reset  ", "tran 1n 1u"]
    out = seeded.newton_after_resets(control)
    assert out == ["alterparam a = 1", "reset", seeded.NEWTON_OPTRAN, "tran 1n 1u", "  reset  ",
                   seeded.NEWTON_OPTRAN, "tran 1n 1u"]


def test_row_params(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* run at tt\n.lib x.lib mos_tt\n.temp 27\n.param vdd=3.3\n.PARAM gain=50.0\n")
    assert seeded.row_params(str(header)) == [".param vdd=3.3", ".PARAM gain=50.0"]
    with pytest.raises(MeasureError, match="no such file"):
        seeded.row_params(str(tmp_path / "none.sp"))


def test_two_passes_on_a_small_circuit(tmp_path):
    """ngspice itself: pass 1 writes the operating point, pass 2 starts Newton from it
    and reads the same divider (1 V over 1k and 3k: 0.75 V at the middle)."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt half IN MID\nR1 IN MID 1k\nR2 MID 0 3k\n.ends half\n")
    out, _ = seeded.two_pass(str(tmp_path), "div", "div: a divider", [
        f".include {netlist}", "V1 IN 0 PWL(0 1 1u 2)", "xh IN OUT half"], ["op", "print v(out)"],
        [str(netlist)])
    seed = (tmp_path / "div_seed.sp").read_text()
    assert "V1 IN 0 1\n" in seed and "uic" in seed          # pass 1: the source held at 1 V
    deck = (tmp_path / "div.sp").read_text()
    assert ".nodeset v(out)=7.50000000e-01" in deck
    assert ".nodeset v(in)=1.00000000e+00" in deck
    assert "optran 1 1 1 100n 200u 0" in deck
    assert "v(out) = 7.5" in out


def test_two_passes_fail_when_pass_one_has_not_settled(tmp_path):
    """OUT through 1k onto 1 uF (1 ms) from zero: still rising by about 7 mV over the
    last 10 us of pass 1's 300 us."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    with pytest.raises(MeasureError, match="not settled"):
        seeded.two_pass(str(tmp_path), "rc", "rc: a slow RC", ["V1 IN 0 1", "R1 IN OUT 1k", "C1 OUT 0 1u"],
                        ["op"], [str(netlist)])


def test_script_fails_outside_signoff():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    r = subprocess.run([sys.executable, SCRIPT, "railac"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "SIGNOFF_DIR" in r.stderr


def test_script_refuses_an_unknown_bench(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n")
    r = subprocess.run([sys.executable, SCRIPT, "nokit"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert r.returncode != 0 and "no bench 'nokit'" in r.stderr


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


@pytest.mark.parametrize("line, out", [
    ("Vsup VSUP 0 {vdd}", "Vsup VSUP 0 PWL(0 0 1u {vdd})"),
    ("Vsup VSUP BOARD dc 3.3", "Vsup VSUP BOARD PWL(0 0 1u 3.3)"),
    ("Vrail RAIL 0 {vcm}", "Vrail RAIL 0 {vcm}"),
    ("Vsup VSUP 0 {vdd} ac 1", "Vsup VSUP 0 {vdd} ac 1"),
])
def test_rise_supply(line, out):
    assert seeded.rise_supply(line) == out


def test_hold_sources_raises_vcc_only():
    circuit = ["Vsup VSUP 0 PWL(0 0 10u {vdd})", "Vrail RAIL 0 PWL(0 1.6 5u 2.5)"]
    assert seeded.hold_sources(circuit) == ["Vsup VSUP 0 PWL(0 0 1u 0)", "Vrail RAIL 0 1.6"]


def test_pass_two_from_another_points_seed(tmp_path):
    """The divider seeded at 1 V in; pass 2 at 2 V in starts from that seed and reads
    its own answer (1.5 V), not the seed's (0.75 V)."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt half IN MID\nR1 IN MID 1k\nR2 MID 0 3k\n.ends half\n")
    circuit = [f".include {netlist}", ".param vin=1", "V1 IN 0 {vin}", "xh IN OUT half"]
    seed = seeded.pass_one(str(tmp_path), "div_1v", "div: a divider", circuit)
    assert seed == "div_1v_seed.txt"
    out, _ = seeded.pass_two(str(tmp_path), "div_2v", "div: a divider", seeded.set_params(circuit, {"vin": "2"}),
                             ["op", "print v(out)"], [str(netlist)], seed)
    assert ".nodeset v(out)=7.50000000e-01" in (tmp_path / "div_2v.sp").read_text()
    assert "v(out) = 1.5" in out


def _fake_bench(tmp_path, monkeypatch, fail_from_shared):
    """run_bench on a made-up bench 'nokit' with three points and a shared seed at the
    middle one; pass_one, pass_two and two_pass record their calls."""
    (tmp_path / "nokit.sp").write_text("nokit: a test deck\n.param mv=30\nV1 A 0 {mv}\n.control\nop\n.endc\n.end\n")
    (tmp_path / "h.spice").write_text(".param vdd=3.3\n")
    monkeypatch.setattr(seeded, "HERE", str(tmp_path))
    monkeypatch.setitem(seeded.BENCHES, "nokit", ([(f"{m}mv", {"mv": str(m)}) for m in (5, 30, 50)], None))
    monkeypatch.setitem(seeded.SHARED_SEED, "nokit", ("30mv", {"mv": "30"}))
    for k, v in (("SIGNOFF_DIR", tmp_path), ("SIGNOFF_HEADER", tmp_path / "h.spice"),
                 ("SIGNOFF_NETLIST", tmp_path / "h.spice")):
        monkeypatch.setenv(k, str(v))
    calls = []

    def pass_one(folder, name, title, circuit):
        calls.append(("one", name))
        return name + "_seed.txt"

    def pass_two(folder, name, title, circuit, control, netlists, seed):
        calls.append(("two", name, seed))
        if name in fail_from_shared and seed != name + "_seed.txt":
            raise MeasureError("no convergence")
        (tmp_path / (name + ".sp")).write_text("deck\n")
        return f"x_{name} = 1\n", ""

    def two_pass(folder, name, title, circuit, control, netlists):
        return pass_two(folder, name, title, circuit, control, netlists, pass_one(folder, name, title, circuit))

    monkeypatch.setattr(seeded, "pass_one", pass_one)
    monkeypatch.setattr(seeded, "pass_two", pass_two)
    monkeypatch.setattr(seeded, "two_pass", two_pass)
    seeded.run_bench("nokit")
    return calls


def test_shared_seed_runs_pass_one_once(tmp_path, monkeypatch, capsys):
    calls = _fake_bench(tmp_path, monkeypatch, fail_from_shared=())
    assert [c for c in calls if c[0] == "one"] == [("one", "nokit_30mv")]
    assert [c[1:] for c in calls if c[0] == "two"] == [
        ("nokit_5mv", "nokit_30mv_seed.txt"), ("nokit_30mv", "nokit_30mv_seed.txt"),
        ("nokit_50mv", "nokit_30mv_seed.txt")]
    assert capsys.readouterr().out == "x_nokit_5mv = 1\nx_nokit_30mv = 1\nx_nokit_50mv = 1\n"


def test_shared_seed_falls_back_to_the_points_own_pass_one(tmp_path, monkeypatch, capsys):
    calls = _fake_bench(tmp_path, monkeypatch, fail_from_shared=("nokit_50mv",))
    assert [c for c in calls if c[0] == "one"] == [("one", "nokit_30mv"), ("one", "nokit_50mv")]
    assert ("two", "nokit_50mv", "nokit_50mv_seed.txt") in calls
    assert "nokit_50mv: from its own pass 1" in (tmp_path / "run.log").read_text()
    assert "x_nokit_50mv = 1" in capsys.readouterr().out
