"""Tests of bench/meas/noise.py: integration, input referral, the shares of R1 and MNSW,
and inputs that must fail."""

import os
import subprocess
import sys

import numpy as np
import pytest

import noise
from wrdata import MeasureError
from tables import write_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "bench", "meas", "noise.py")

K = 1.380649e-23
T27 = 300.15
F = np.logspace(1, 8, 141)          # the deck's sweep: 10 Hz to 100 MHz, 20 a decade
FP = 600e3                          # OUT's closed-loop pole in these signals
W, FL = 30e-9, 48e-9                # input-referred: white 30 nV, 1/f 48 nV at 1 kHz
R1_NV, MNSW_NV = 9.1e-9, 0.05e-9    # the shares, white, input-referred


def h_of(f, gain=25.0, fp=FP):
    return gain / (1 + 1j * f / fp)


def in_density(f):
    return np.sqrt(W ** 2 + FL ** 2 * 1e3 / f)


def out_rms(lo, hi, gain=25.0, fp=FP):
    """sqrt of the integral of (W^2 + FL^2 1k/f) |H|^2 from lo to hi, in closed form."""
    white = W ** 2 * fp * (np.arctan(hi / fp) - np.arctan(lo / fp))
    g = lambda f: np.log(f) - 0.5 * np.log(1 + (f / fp) ** 2)  # noqa: E731
    flick = FL ** 2 * 1e3 * (g(hi) - g(lo))
    return gain * np.sqrt(white + flick)


# --- a run folder like the deck's --------------------------------------------------

RUN_SP = """* run at tt, 3.3 V, 27 C
.option seed=1
.include cells.spice
.subckt agrix VCC GND RSP RSN OUT IBIAS
xtop VCC GND RSP RSN OUT IBIAS G G agrix_open
.ends agrix
.subckt agrix_open VCC GND RSP RSN OUT IBIAS GEA GFB
xcore  RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B TAIL X1 X2 D1 D2 MID OUT GND agrix_core
xea    VCC GND X1 X2 D1 D2 MID GEA VCAS VCP IBIAS NBC B agrix_ea
xfb    GND A GFB OUT LS PGOOD PG2 agrix_fb
.ends agrix_open
.subckt fixture RAIL LOAD VSUP VCC RSP RSN OUT IBIAS
Rsh RTOP LOAD 10m
.ends fixture
xfix RAIL LOAD VSUP VCC RSP RSN OUT IBIAS fixture
xdut VCC 0 RSP RSN OUT IBIAS agrix
XMSWC SWD SWG SWS 0 sg13_hv_nmos w=20u l=0.5u ng=2 m=1
"""

# the extracted core's way: numbered units, R1 a string RSP - TA4 - TA2 - TA1 (a
# series pair, then two units in parallel, then one), R2 the same to TB1, a ROUT
# chain, a dummy, the pair (its gate on A, joined to a tap outside the core)
CELLS = """* agrix_core, extracted by Magic
.subckt agrix_core RSP RSN TA4 TA2 TA1 TB4 TB2 TB1 A B TAIL X1 X2 D1 D2 MID OUT GND
X0 n33 n30 GND rppd l=38.4u w=2u b=0
X2 n33 n36 GND rppd l=38.4u w=2u b=0
X5 RSP n39 GND rppd l=38.4u w=2u b=0
X8 RSN n42 GND rppd l=38.4u w=2u b=0
X10 TA4 n39 GND rppd l=38.4u w=2u b=0
X11 TB4 TB2 GND rppd l=38.4u w=2u b=0
X13 GND GND GND rppd l=38.4u w=2u b=0
X14 TB4 n42 GND rppd l=38.4u w=2u b=0
X15 TA4
+ TA2 GND rppd l=38.4u w=2u b=0
X17 TB2 TB1 GND rppd l=38.4u w=2u b=0
X19 TA4 TA2 GND rppd l=38.4u w=2u b=0
X21 TA2 TA1 GND rppd l=38.4u w=2u b=0
X20 X1 A TAIL GND sg13_hv_nmos w=15u l=4u
X30 OUT n30 GND rppd l=38.4u w=2u b=0
X31 n36 GND GND rppd l=38.4u w=2u b=0
.ends agrix_core

* agrix_fb
.subckt agrix_fb GND A G OUT LS PGOOD PG2
XMNSW G SWG GM GND sg13_hv_nmos w=20u l=0.5u ng=2 m=1
XMP0 OUT GM AS A sg13_hv_pmos w=100u l=0.5u ng=8 m=1
XRd A AS GND rppd w=1u l=38u b=0 m=1
.ends agrix_fb

* agrix_ea
.subckt agrix_ea VCC GND X1 X2 D1 D2 MID G VCAS VCP NB2 NBC B
XMP1 D1 MID VCC VCC sg13_hv_pmos w=24u l=6u ng=2 m=1
.ends agrix_ea
"""

R1_UNITS = ("x5", "x10", "x15", "x19", "x21")
PMOS_SOURCES = ("flicker", "idid", "igig")


def write_raw(path, names, data, binary=True):
    """An ngspice rawfile of one real plot."""
    npts, nvar = data.shape
    head = ["Title: * run at tt", "Date: today", "Plotname: Noise Spectral Density Curves",
            "Flags: real", f"No. Variables: {nvar}", f"No. Points: {npts}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'frequency' if i == 0 else 'voltage-density'}" for i, n in enumerate(names)]
    with open(path, "wb") as f:
        if binary:
            f.write(("\n".join(head) + "\nBinary:\n").encode())
            f.write(np.ascontiguousarray(data, dtype="<f8").tobytes())
        else:
            lines = head + ["Values:"]
            for p in range(npts):
                lines.append(f" {p}\t{data[p, 0]:.15e}")
                lines += [f"\t{x:.15e}" for x in data[p, 1:]]
            f.write(("\n".join(lines) + "\n").encode())
    return str(path)


def contributions(f, h, r1=R1_NV, sw=MNSW_NV, negative=None):
    """(names, columns) of the noise1 plot: R1's units (two sources each and a
    device total), MNSW (one source and a total), one PMOS for the rest, a fixture
    resistor of one source."""
    a = np.abs(h)
    rest = np.sqrt(in_density(f) ** 2 - r1 ** 2 - sw ** 2) * a
    names, cols = [], []

    def add(name, col):
        names.append(name)
        cols.append(col)

    for u in R1_UNITS:
        unit = r1 * a / np.sqrt(len(R1_UNITS))
        add(f"onoise_n.xdut.xtop.xcore.{u}.nr1", unit)
        add(f"onoise_n.xdut.xtop.xcore.{u}.nr1_body thermal noise", 0.8 * unit)
        add(f"onoise_n.xdut.xtop.xcore.{u}.nr1_end 1 resistance thermal noise", 0.6 * unit)
    add("onoise_n.xdut.xtop.xfb.xmnsw.nsg13_hv_nmos", sw * a)
    add("onoise_n.xdut.xtop.xfb.xmnsw.nsg13_hv_nmos_idid", sw * a)
    dev = "onoise_n.xdut.xtop.xea.xmp1.nsg13_hv_pmos"
    split = {"flicker": FL * np.sqrt(1e3 / f) * a, "idid": None, "igig": 1e-12 * a}
    split["idid"] = np.sqrt(np.clip(rest ** 2 - split["flicker"] ** 2 - split["igig"] ** 2 - (1e-12 * a) ** 2, 0, None))
    add(dev, np.sqrt(sum(v ** 2 for v in split.values())))
    for s in PMOS_SOURCES:
        add(f"{dev}_{s}", split[s])
    add("onoise_r.xfix.rsh", 1e-12 * a)
    if negative:
        cols[names.index(negative)] = -cols[names.index(negative)]
    return names, cols


def write_point(folder, mv, gain=25.0, r1=R1_NV, negative=None, binary=True, drop_device=None):
    h = h_of(F, gain)
    names, cols = contributions(F, h, r1, negative=negative)
    if drop_device:
        keep = [i for i, n in enumerate(names) if drop_device not in n]
        names, cols = [names[i] for i in keep], [cols[i] for i in keep]
    out = in_density(F) * np.abs(h)
    allnames = ["frequency", "inoise_spectrum"] + names + ["onoise_spectrum"]
    data = np.column_stack([F, out / np.abs(h) / 0.01] + cols + [out])
    write_raw(os.path.join(folder, f"noise_{mv}mv.raw"), allnames, data, binary)
    vsense = np.full(F.size, 0.01 + 0j)
    write_table(os.path.join(folder, f"ac_{mv}mv.dat"),
                {"frequency": F, "v(out)": h.real * 0.01, "v(out) ": h.imag * 0.01,
                 "vsense": vsense.real, "vsense ": vsense.imag})
    fix_complex_header(os.path.join(folder, f"ac_{mv}mv.dat"))


def fix_complex_header(path):
    """wrdata names both columns of a complex vector alike."""
    with open(path) as f:
        lines = f.readlines()
    lines[0] = " " + " ".join(f"{n:<15}" for n in lines[0].split()) + "\n"
    with open(path, "w") as f:
        f.writelines(lines)


def write_log(folder, r1_ohm=5000.0, vout=(1.2506, 0.12578), totals=None, extra=""):
    totals = totals or (out_rms(10, 1e8), out_rms(10, 1e8))
    lines = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    for mv, vo, tot in zip((50, 5), vout, totals):
        lines += [f"op_vout_{mv}mv_v = {vo}", f"op_vsense_{mv}mv_v = {mv / 1000}",
                  f"op_r1_{mv}mv_ohm = {r1_ohm}", f"onoise_total_{mv}mv_v = {tot:.10g}"]
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write("\n".join(lines) + "\n" + extra)


def write_copy(folder, ohm=117.0, ratio=1.0, temp_k=T27):
    f = np.logspace(2, 5, 31)
    on = np.full(f.size, np.sqrt(4 * K * temp_k * ohm * ratio))
    write_table(os.path.join(folder, "mnsw_copy.dat"),
                {"frequency": f, "onoise_spectrum": on, "inoise_spectrum": on / ohm})


def write_run(folder, cells=CELLS, **kw):
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(RUN_SP)
    with open(os.path.join(folder, "cells.spice"), "w") as f:
        f.write(cells)
    for mv in (50, 5):
        write_point(folder, mv, **kw)
    write_log(folder)
    write_copy(folder)


def run_script(folder, temp="27"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=env, capture_output=True, text=True)


# --- integration and interpolation -------------------------------------------------

def test_white_density_over_a_known_band():
    # 1 uV/rtHz from 10 Hz to 10 MHz: sqrt(1e7 - 10) uV = 3.1623 mV
    s = np.full(F.size, 1e-12)
    assert np.sqrt(noise.integrate(F, s, 10, 10e6)) == pytest.approx(1e-6 * np.sqrt(1e7 - 10), rel=1e-12)


def test_one_over_f_and_a_band_inside_the_points():
    # K / f from 31.6 Hz to 3.3 MHz: K ln(f2 / f1), ends between points
    s = 4e-15 / F
    assert noise.integrate(F, s, 31.6, 3.3e6) == pytest.approx(4e-15 * np.log(3.3e6 / 31.6), rel=1e-9)


def test_single_pole_to_its_noise_bandwidth():
    # S0 / (1 + (f / fp)^2) over all frequencies: S0 fp pi / 2
    f = np.logspace(-2, 12, 281)
    s = 1e-12 / (1 + (f / 1e5) ** 2)
    assert noise.integrate(f, s, f[0], f[-1]) == pytest.approx(1e-12 * 1e5 * np.pi / 2, rel=2e-3)


def test_interpolation_on_a_power_law():
    y = 3e-8 * (F / 1e3) ** -0.5
    assert noise.interp_loglog(F, y, 1e3) == pytest.approx(3e-8, rel=1e-12)
    assert noise.interp_loglog(F, y, 123.4) == pytest.approx(3e-8 * (0.1234) ** -0.5, rel=1e-12)
    with pytest.raises(MeasureError, match="outside the sweep"):
        noise.interp_loglog(F, y, 1.0)


def test_integration_outside_the_sweep_or_negative_fails():
    with pytest.raises(MeasureError, match="not inside the sweep"):
        noise.integrate(F, np.ones(F.size), 1.0, 1e3)
    s = np.ones(F.size)
    s[5] = -1.0
    with pytest.raises(MeasureError, match="negative"):
        noise.integrate(F, s, 10, 1e3)


# --- the netlist ------------------------------------------------------------------------

def test_r1_units_found_in_the_extracted_core(tmp_path):
    write_run(tmp_path)
    r1, sw = noise.locate(str(tmp_path))
    assert r1 == [f"xdut.xtop.xcore.{u}" for u in sorted(R1_UNITS)]
    assert sw == "xdut.xtop.xfb.xmnsw"


@pytest.mark.parametrize("order", [1, -1])
def test_r1_units_of_the_schematic_in_either_order(order):
    lines = ["xr1a rsp r1m1 gnd rppd", "xr1b r1m1 a gnd rppd", "xr1c rsp r1m2 gnd rppd",
             "xr1d r1m2 a gnd rppd", "xr2a rsn r2m1 gnd rppd", "xr2b r2m1 b gnd rppd",
             "xro01 out ro01 gnd rppd", "xro02 ro01 gnd gnd rppd", "xr3a d1 r3m gnd rhigh",
             "xr3b r3m mid gnd rhigh", "xrd1 gnd gnd gnd rppd", "xrx rsp a gnd rppd"]
    inst = []
    for ln in lines[::order]:
        w = ln.split()
        inst.append((w[0], w[1:-1], w[-1]))
    ports = ["rsp", "rsn", "a", "b", "tail", "x1", "x2", "d1", "d2", "mid", "out", "gnd"]
    assert noise.resistor_between(ports, inst, ("rsp", "a")) == ["xr1a", "xr1b", "xr1c", "xr1d", "xrx"]
    assert noise.resistor_between(ports, inst, ("a", "rsp")) == ["xr1a", "xr1b", "xr1c", "xr1d", "xrx"]
    assert noise.resistor_between(ports, inst, ("out", "gnd")) == ["xro01", "xro02"]


def test_no_r1_or_no_mnsw_fails(tmp_path):
    write_run(tmp_path, cells=CELLS.replace("X21 TA2 TA1", "X21 TA2 TB1"))
    with pytest.raises(MeasureError, match="no resistor between ta2 and ta1"):
        noise.locate(str(tmp_path))
    write_run(tmp_path, cells=CELLS.replace("XMNSW", "XMNS2"))
    with pytest.raises(MeasureError, match="no instance xmnsw"):
        noise.locate(str(tmp_path))


# --- the figures ----------------------------------------------------------------------

def expected_point(mv, gain=25.0):
    h = np.abs(h_of(np.array([1e3, 1e5]), gain))
    return {
        f"in_1khz_{mv}mv_nv": 1e9 * in_density(1e3),              # 56.57 nV
        f"in_100khz_{mv}mv_nv": 1e9 * in_density(1e5),            # 30.38 nV
        f"out_rms_{mv}mv_mv": 1e3 * out_rms(10, 1e7, gain),
        f"out_rms_100meg_{mv}mv_mv": 1e3 * out_rms(10, 1e8, gain),
        f"gain_100khz_{mv}mv_vv": h[1],
        f"r1_100khz_{mv}mv_nv": 9.1,
        f"r1_1khz_{mv}mv_nv": 9.1,
        f"r1_4ktr_{mv}mv_nv": 1e9 * np.sqrt(4 * K * T27 * 5000.0),  # 9.104 nV
        f"mnsw_100khz_{mv}mv_nv": 0.05,
    }


@pytest.mark.parametrize("binary", [True, False])
def test_known_figures(tmp_path, binary):
    write_run(tmp_path, binary=binary)
    figs = noise.measure(str(tmp_path), T27)
    for mv in (50, 5):
        for name, value in expected_point(mv).items():
            assert figs[name] == pytest.approx(value, rel=2e-3), name
    assert figs["mnsw_copy_ohm"] == pytest.approx(117.0, rel=1e-6)
    assert figs["mnsw_copy_4kt_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_input_referral_divides_by_the_closed_loop_response(tmp_path):
    # at 100 kHz |H| is 24.57 V/V: OUT's 746 nV over it, not over 25
    write_run(tmp_path)
    figs = noise.measure(str(tmp_path), T27)
    out_100k = in_density(1e5) * np.abs(h_of(1e5))
    assert figs["in_100khz_50mv_nv"] == pytest.approx(1e9 * out_100k / np.abs(h_of(1e5)), rel=1e-3)
    assert figs["in_100khz_50mv_nv"] > 1e9 * out_100k / 25 * 1.01


def test_copy_with_half_its_noise_reads_half(tmp_path):
    write_run(tmp_path)
    write_copy(tmp_path, ohm=499.0, ratio=0.5)
    z, ratio = noise.copy_check(str(tmp_path), T27)
    assert z == pytest.approx(499.0, rel=1e-6) and ratio == pytest.approx(0.5, rel=1e-6)


def test_hot_corner_temperature_moves_4ktr(tmp_path):
    write_run(tmp_path)
    figs = noise.measure(str(tmp_path), 378.15)
    assert figs["r1_4ktr_50mv_nv"] == pytest.approx(1e9 * np.sqrt(4 * K * 378.15 * 5000.0), rel=1e-9)


# --- inputs that must fail ------------------------------------------------------------

def test_negative_contribution_fails(tmp_path):
    write_run(tmp_path, negative="onoise_n.xdut.xtop.xfb.xmnsw.nsg13_hv_nmos_idid")
    with pytest.raises(MeasureError, match="negative or not finite: .*xmnsw"):
        noise.measure(str(tmp_path), T27)


def test_contributions_short_of_the_total_fail(tmp_path):
    # the PMOS's sources gone: the rest no longer adds up to onoise_spectrum
    write_run(tmp_path, drop_device="xmp1")
    with pytest.raises(MeasureError, match="do not add up"):
        noise.measure(str(tmp_path), T27)


def test_gain_not_25_fails(tmp_path):
    write_run(tmp_path, gain=12.5)
    with pytest.raises(MeasureError, match="not 25 V/V"):
        noise.measure(str(tmp_path), T27)


def test_transient_operating_point_fails(tmp_path):
    write_run(tmp_path)
    write_log(tmp_path, extra="Note: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(MeasureError, match="transient fallback"):
        noise.measure(str(tmp_path), T27)


def test_operating_point_off_the_working_point_fails(tmp_path):
    write_run(tmp_path)
    write_log(tmp_path, vout=(1.2506, 0.0))
    with pytest.raises(MeasureError, match="op at 5 mV.*not the working point"):
        noise.measure(str(tmp_path), T27)


def test_total_disagreeing_with_ngspice_fails(tmp_path):
    write_run(tmp_path)
    write_log(tmp_path, totals=(out_rms(10, 1e8), 2 * out_rms(10, 1e8)))
    with pytest.raises(MeasureError, match="5 mV: .*disagrees with ngspice"):
        noise.measure(str(tmp_path), T27)


def test_missing_figure_in_the_log_fails(tmp_path):
    write_run(tmp_path)
    with open(tmp_path / "run.log") as f:
        text = f.read()
    (tmp_path / "run.log").write_text(text.replace("op_r1_5mv_ohm", "op_r1_5mv"))
    with pytest.raises(MeasureError, match="no line for op_r1_5mv_ohm"):
        noise.measure(str(tmp_path), T27)


def test_truncated_binary_rawfile_fails(tmp_path):
    write_run(tmp_path)
    path = tmp_path / "noise_5mv.raw"
    blob = path.read_bytes()
    path.write_bytes(blob[:-8])
    with pytest.raises(MeasureError, match="bytes of values"):
        noise.measure(str(tmp_path), T27)


# An ASCII raw file of three points whose second point holds a garbled number
# (2.2748481294519e-0.7), written by the test itself.
GARBLED_RAW = """Title: garbled noise table
Date: Wed Dec 23 00:00:00  2026
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 3
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tcurrent-density
\t2\tonoise_n.xdut.xtop.xcore.x5.nr1_body thermal noise\tvoltage-density
\t3\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000000000000e+01
\t5.408985203317428e-05
\t2.274848129451932e-07
\t1.428596620013622e-06
 1\t1.122018454301963e+01
\t5.398145101946427e-05
\t2.2748481294519e-0.7
\t1.425733975396551e-06
 2\t1.258925411794167e+01
\t5.389468203145628e-05
\t2.274848129451932e-07
\t1.423442350811214e-06
"""


def test_garbled_rawfile_fails(tmp_path):
    path = tmp_path / "noise_garbled.raw"
    path.write_text(GARBLED_RAW)
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_raw(str(path))


def test_missing_files_fail(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "ac_50mv.dat")
    with pytest.raises(MeasureError, match="ac_50mv.dat: no such file"):
        noise.measure(str(tmp_path), T27)
    os.remove(tmp_path / "noise_50mv.raw")
    with pytest.raises(MeasureError, match="noise_50mv.raw: no such file"):
        noise.measure(str(tmp_path), T27)


def test_script_prints_and_fails(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and "no such file" in r.stderr
    write_run(tmp_path)
    r = run_script(tmp_path, temp=None)
    assert r.returncode != 0 and "SIGNOFF_TEMP" in r.stderr
    r = run_script(tmp_path)
    assert r.returncode == 0, r.stderr
    figs = dict(line.split(" = ") for line in r.stdout.splitlines())
    assert float(figs["in_1khz_50mv_nv"]) == pytest.approx(1e9 * in_density(1e3), rel=2e-3)
    assert float(figs["r1_100khz_5mv_nv"]) == pytest.approx(9.1, rel=2e-3)
    assert float(figs["mnsw_copy_4kt_ratio"]) == pytest.approx(1.0, rel=1e-6)
