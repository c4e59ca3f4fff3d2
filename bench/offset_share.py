"""Each MOS device's share of the input offset's variance (outside CI).

    signoff sim signoff/agrix.toml offset_share --corner tt --samples 0 --schematic -j 2

A command bench (signoff/agrix.toml, no row): signoff runs it with $SIGNOFF_HEADER,
$SIGNOFF_NETLIST (--schematic: the blocks' own device names) and $SIGNOFF_DIR.
bench/offset_share.sp holds the circuit (Agrix at 30 mV sense through the fixture).
It runs through bench/seeded.py's two passes (a transient from zero, then Newton from
node sets), its control block extended, for each MOS device of each block instance,
by 'alter' of the kit's own mismatch parameters on the device's PSP instance, one at
a time, each followed by an 'op' and set back: delvto = 1 mV (its threshold moved by
1 mV, as a 1 mV source in series with its gate), then factuo = 1.01 (its current
factor 1 % up). The kit's nominal corners hold delvto = 0 and factuo = 1.

For each device instance:
  sens      the input-referred offset per mV of delvto: (OUT - OUT0) / gain
  sigma_vt  the kit's one-sigma VT mismatch, delvto_mm / sqrt(m W L / um2), with
            delvto_mm from the kit's sg13g2_moshv_mismatch.lib (hv_nmos, hv_pmos)
  sd        |sens| x sigma_vt, its VT part of the offset's sigma (mV)
  share     sd^2 over the sum of every device's sd^2
  beta      likewise the current factor's part (per % of factuo, times the kit's
            factuo_mm / sqrt(m W L)), printed beside it, outside the share
The sum's root is the offset's sigma from VT mismatch (sigma_vt_mv); with the
current-factor terms, sigma_all_mv. Prints the table as comment lines (also written
to offset_share.md in the run's folder), then those two and share_<group>_pct for
the groups of the design review (pair, sinks, loads, rest).

Fails (a message, non-zero exit) when ngspice fails, Newton does not converge from the
node sets, an operating point's OUT is missing, the kit's figures cannot be read, or
a device's W or L cannot be read.
"""

import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "meas"))
import seeded  # noqa: E402
from noise import hierarchy  # noqa: E402
from wrdata import MeasureError  # noqa: E402

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
KIT_MISMATCH = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
SHIFT_V = 1e-3          # delvto step (V)
SHIFT_B = 0.01          # factuo step (relative)
OUT_LINE = re.compile(r"^\s*share_out\s+(\d+)\s*=\s*(\S+)\s*$", re.M)
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
# the design review's groups: block and device names (a prefix ends in '*')
GROUPS = {
    "pair": ("agrix_core", ("xmn1a", "xmn1b", "xmn2a", "xmn2b")),
    "sinks": ("agrix_ea", ("xmnbs", "xmnbs*", "xmnbt", "xmnbt*")),
    "loads": ("agrix_ea", ("xmp1", "xmp2")),
}


def kit_figures(pdk_root):
    """{'nmos': (delvto V um, factuo um), 'pmos': ...}: the kit's mismatch figures."""
    path = os.path.join(pdk_root, "ihp-sg13g2", KIT_MISMATCH)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file (the kit's mismatch figures)")
    with open(path) as f:
        text = f.read()
    out = {}
    for kind in ("nmos", "pmos"):
        got = []
        for par in ("delvto", "factuo"):
            m = re.search(rf"^\s*\.param\s+sg13g2_hv_{kind}_{par}_mm\s*=\s*([0-9.eE+-]+)", text, re.M)
            if not m:
                raise MeasureError(f"{path}: no sg13g2_hv_{kind}_{par}_mm")
            got.append(float(m.group(1)))
        out[kind] = tuple(got)
    return out


def value(word):
    """A SPICE number with an optional scale letter (m, u, n, p)."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?\d+)?)([munp]?)", word.lower())
    if not m:
        raise MeasureError(f"{word!r} is not a number")
    return float(m.group(1)) * SCALE[m.group(2)]


def devices_of(lines):
    """(subckt, device, model, W, L, m) for every MOS device of the netlist's subckts."""
    found, current = [], None
    for ln in seeded.logical_lines(lines):
        low = ln.lower().split()
        if not low:
            continue
        if low[0] == ".subckt":
            current = low[1]
        elif low[0] == ".ends":
            current = None
        plain = [w for w in low if "=" not in w]
        if current and low[0].startswith("x") and len(plain) == 6 and plain[-1] in MOS:
            params = dict(w.split("=", 1) for w in low if "=" in w)
            for k in ("w", "l"):
                if k not in params:
                    raise MeasureError(f"device {low[0]} of {current}: no {k}=")
            found.append((current, low[0], plain[-1], value(params["w"]), value(params["l"]),
                          value(params.get("m", "1"))))
    if not found:
        raise MeasureError("the netlist holds no MOS device")
    return found


def read_outs(text, count):
    found = {}
    for m in OUT_LINE.finditer(text):
        k = int(m.group(1))
        if k in found:
            raise MeasureError(f"OUT of point {k} printed twice")
        try:
            found[k] = float(m.group(2))
        except ValueError:
            raise MeasureError(f"OUT of point {k} is {m.group(2)!r}, not a number") from None
    missing = [k for k in range(count + 1) if k not in found]
    if missing:
        raise MeasureError(f"{len(missing)} operating points printed no OUT (first: {missing[0]})")
    return found


def group_of(block, device):
    for name, (blk, devs) in GROUPS.items():
        if block == blk and any(device == d or (d.endswith("*") and device.startswith(d[:-1])
                                                and device[len(d) - 1:].isdigit()) for d in devs):
            return name
    return "rest"


def table(rows, total):
    lines = ["| device | W x L x m (um) | sigma VT (mV) | sens (mV/mV) | VT part (mV) | share (%) "
             "| beta part (mV) |",
             "|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: -r["sd"]):
        lines.append(f"| {r['name']} | {r['w'] * 1e6:g} x {r['l'] * 1e6:g} x {r['m']:g} | {r['svt']:.3f} "
                     f"| {r['sens']:+.4f} | {r['sd']:.4f} | {100 * r['sd'] ** 2 / total:.2f} | {r['sdb']:.4f} |")
    return lines


def shares(points):
    """(VT variance, VT and current-factor variance, {group: VT share %})."""
    total = sum(p["sd"] ** 2 for p in points)
    if total <= 0:
        raise MeasureError("no device moves OUT: the alterations reach nothing")
    share = {g: 0.0 for g in (*GROUPS, "rest")}
    for p in points:
        share[group_of(p["block"], p["dev"])] += p["sd"] ** 2
    return total, total + sum(p["sdb"] ** 2 for p in points), {g: 100 * v / total for g, v in share.items()}


def main():
    folder = seeded.needs_env("SIGNOFF_DIR")
    header, netlist = seeded.needs_env("SIGNOFF_HEADER"), seeded.needs_env("SIGNOFF_NETLIST")
    coef = kit_figures(os.environ.get("PDK_ROOT", "/opt/pdk"))
    with open(netlist) as f:
        devices = devices_of(f.read().splitlines())
    with open(os.path.join(HERE, "offset_share.sp")) as f:
        title, circuit, control = seeded.split_deck(f.read())
    params = seeded.row_params(header)
    circuit = [f".include {header}", f".include {netlist}", *circuit,
               "* the row's parameters, after the deck's own (the last line wins)", *params]
    gain = 25.0
    for ln in params:
        m = re.match(r"\s*\.param\s+gain\s*=\s*(\S+)", ln, re.I)
        if m:
            gain = float(m.group(1))
    # every instance of each block: the dotted paths from the top
    probe = os.path.join(folder, "offset_share_probe.sp")
    with open(probe, "w") as f:
        f.write("\n".join(circuit) + "\n")
    top, subckts = hierarchy([probe, netlist])
    paths = {}

    def walk(instances, prefix, depth):
        if depth > 20:
            raise MeasureError("the netlist's hierarchy is deeper than 20")
        for name, _, model in instances:
            if model in subckts:
                paths.setdefault(model, []).append(prefix + name.lower())
                walk(subckts[model][1], prefix + name.lower() + ".", depth + 1)

    walk(top, "", 0)
    points, extra, k = [], [], 0
    for block, dev, model, w, l, m in devices:
        for path in paths.get(block, []):
            inst = f"@n.{path}.{dev}.n{model}"
            for par, step, back in (("delvto", SHIFT_V, 0), ("factuo", 1 + SHIFT_B, 1)):
                k += 1
                extra += [f"alter {inst}[{par}] = {step:g}", "op", "let o = v(out)",
                          f'echo "share_out {k} = $&o"', f"alter {inst}[{par}] = {back:g}"]
            points.append({"name": f"{path.split('.')[-1]}.{dev}", "block": block, "dev": dev,
                           "kind": "nmos" if model.endswith("nmos") else "pmos", "w": w, "l": l, "m": m,
                           "k": k - 1})
    out, notes = seeded.two_pass(folder, "offset_share", title, circuit, control + extra, [netlist])
    with open(os.path.join(folder, "run.log"), "w") as f:
        f.write(out + "\n" + notes)
    outs = read_outs(out, k)
    for p in points:
        a_vt, a_b = coef[p["kind"]]
        root_area = math.sqrt(p["m"] * p["w"] * p["l"] * 1e12)
        p["sens"] = 1e3 * (outs[p["k"]] - outs[0]) / gain / (1e3 * SHIFT_V)
        p["svt"] = 1e3 * a_vt / root_area
        p["sd"] = abs(p["sens"]) * p["svt"]
        per_pct = 1e3 * (outs[p["k"] + 1] - outs[0]) / gain / (100 * SHIFT_B)
        p["sdb"] = abs(per_pct) * 100 * a_b / root_area
    total, total_all, share = shares(points)
    lines = table(points, total)
    with open(os.path.join(folder, "offset_share.md"), "w") as f:
        f.write("\n".join(lines) + "\n")
    sys.stdout.write("".join(f"# {ln}\n" for ln in lines if not ln.startswith("|---")))
    print(f"sigma_vt_mv = {math.sqrt(total):.4g}")
    print(f"sigma_all_mv = {math.sqrt(total_all):.4g}")
    for g, v in share.items():
        print(f"share_{g}_pct = {v:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        sys.exit(f"offset_share: {exc}")
