"""Make the datasheet's curves from the benches' own tables (make plots).

Reads what `signoff sim signoff/agrix.toml loop|settle --corner tt` left in
build/signoff/agrix.sim.BENCH/spec/BENCH/tt_vcm_1.6/ and writes
doc/loop_tt.png (loop gain at 5 and 50 mV sense) and doc/settle_tt.png (the 10 to
40 mV step and the step back to 10 mV). The PNGs are generated files: this script is their source.
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "meas"))

from loop import VECS, tian_loop_gain  # noqa: E402
from wrdata import read_table  # noqa: E402


def run_folder(bench):
    return os.path.join(ROOT, "build", "signoff", f"agrix.sim.{bench}", "spec", bench, "tt_vcm_1.6")


def loop_plot(path):
    folder = run_folder("loop")
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for mv in (5, 50):
        v = read_table(os.path.join(folder, f"loop_{mv}mv_v.dat"), ["frequency"], VECS)
        i = read_table(os.path.join(folder, f"loop_{mv}mv_i.dat"), ["frequency"], VECS)
        f = v["frequency"]
        t = tian_loop_gain(v["v(gfb)"], v["i(vx)"], i["v(gfb)"], i["i(vx)"])
        ax1.semilogx(f, 20 * np.log10(np.abs(t)), label=f"{mv} mV sense")
        ax2.semilogx(f, np.degrees(np.unwrap(np.angle(t))), label=f"{mv} mV sense")
    ax1.axhline(0, color="grey", lw=0.5)
    ax2.axhline(-180, color="grey", lw=0.5)
    ax1.set_ylabel("|T| (dB)")
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    ax1.set_xlim(1e2, 1e8)
    ax1.set_ylim(-60, 100)
    ax1.legend()
    ax1.set_title("Agrix loop gain at G, tt, rail 1.6 V (extracted core, bench/loop.sp)")
    fig.tight_layout()
    fig.savefig(path, dpi=80)


def settle_plot(path):
    d = read_table(os.path.join(run_folder("settle"), "settle.dat"), ["time", "v(out)", "vsense"])
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(d["time"] * 1e6, d["v(out)"], label="OUT")
    ax.plot(d["time"] * 1e6, 25 * d["vsense"], "--", label="25 x Vsense")
    ax.set_xlabel("time (us)")
    ax.set_ylabel("V")
    ax.legend()
    ax.set_title("Steps 10 to 40 to 10 mV, tt, rail 1.6 V (extracted core)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    loop_plot(os.path.join(ROOT, "doc", "loop_tt.png"))
    settle_plot(os.path.join(ROOT, "doc", "settle_tt.png"))
