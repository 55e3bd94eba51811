#!/usr/bin/env python3
"""gm/ID tables for IHP SG13G2 sg13_lv_nmos and sg13_lv_pmos.

Writes an ngspice deck into build/tables/, runs ngspice once per device and
saves build/tables/<device>[_<corner>_<temp>].npz with arrays over (L, VDS, VGS).

Sweep: W = 10 um, ng = 1, VSB = 0, L in LS, |VDS| in VDS, |VGS| 0..1.2 V by 10 mV.
Every (L, VDS) pair is its own instance with its own drain source, so one DC
sweep of the shared gate source gives the whole table.

The operating point comes from the PSP OSDI instance inside the kit's subcircuit
(@n.xm<k>.nsg13_lv_nmos[...]), not from finite differences.  The PSP figures
cgg, cgs and cdd leave out the overlap (cgsol, cgdol) and junction (cjd) parts,
so the stored capacitances are the totals an .ac sees:
    cgg_t = cgg + cgsol + cgdol      (gate, checked against .ac)
    cgs_t = cgs + cgsol
    cdd_t = cdd + cgdol + cjd        (drain, checked against .ac)
Junction areas come from the kit's subcircuit itself (as/ad left out).

Stored arrays (SI units, magnitudes for the PMOS):
    L, VDS, VGS, W                   axes and the swept width
    id, gm, gds, gmb, cgg, cgs, cdd, vth, vdsat     raw, shape (nL, nVDS, nVGS)
    gmid, gm_gds, ft, id_w, cgg_w, cgs_w, cdd_w      derived
After the sweep, a plain DC run at a few points (current read from the drain
source, gm by a +-1 mV difference) is compared with the table; a mismatch over
1% stops the script with a non-zero exit.

Usage: python3 design/tables.py --all   (make tables: every corner the sizing scripts read)
       python3 design/tables.py [--corner tt|ss|ff] [--temp 27] [--device nmos|pmos|both]
                                [--width 10]   (another W: file tag _w<W>)
"""
import argparse
import os
import shutil
import subprocess
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "tables")

LS = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]   # um
VDS = [0.1, 0.2, 0.3, 0.45, 0.6, 0.9]                               # V (magnitude)
VGS_STEP = 0.01
VGS_MAX = 1.2
W_UM = 10.0

# raw PSP operating-point figures saved from each instance
OPVARS = ["ids", "gm", "gds", "gmb", "cgg", "cgs", "cdd", "cgsol", "cgdol", "cjd",
          "vth", "vdss"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not os.path.isdir(os.path.join(root, "ihp-sg13g2")):
        sys.exit("tables.py: PDK_ROOT is not set or has no ihp-sg13g2 (export PDK_ROOT=...)")
    return root


def write_spiceinit(folder):
    """The kit's own .spiceinit lines (sourcepath and the four OSDI models)."""
    text = """* written by design/tables.py: the kit's .spiceinit lines
setcs sourcepath = (  $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice )
setcs sourcepath = (  $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice )
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/mosvar.osdi'
"""
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write(text)


def run_ngspice(folder, deck):
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    res = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                         capture_output=True, text=True)
    log = os.path.join(folder, deck + ".log")
    with open(log, "w") as f:
        f.write(res.stdout)
        f.write(res.stderr)
    bad = [l for l in (res.stdout + res.stderr).splitlines() if l.lstrip().startswith("Error")]
    if res.returncode != 0 or bad:
        sys.exit(f"tables.py: ngspice failed on {deck} (see {log})")
    return log


def inst(kind, k):
    return f"n.xm{k}.nsg13_lv_{kind}"


def sweep_deck(kind, corner, temp, name, w_um):
    sgn = 1 if kind == "nmos" else -1
    lines = [f"gm/ID sweep of sg13_lv_{kind}, {corner} {temp} C (design/tables.py)",
             f".lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}",
             f".temp {temp}",
             f"vg g 0 0"]
    k = 0
    pairs = []
    for il, l in enumerate(LS):
        for iv, vds in enumerate(VDS):
            lines.append(f"vd{k} d{k} 0 {sgn * vds}")
            lines.append(f"xm{k} d{k} g 0 0 sg13_lv_{kind} w={w_um}u l={l}u ng=1")
            pairs.append((il, iv, k))
            k += 1
    saves = []
    for (_, _, k) in pairs:
        saves += [f"@{inst(kind, k)}[{v}]" for v in OPVARS]
    lines.append(".control")
    lines.append("set num_threads=1")
    # save in chunks (long lines are fine, but keep them readable)
    for i in range(0, len(saves), 12):
        lines.append("save " + " ".join(saves[i:i + 12]))
    lines.append(f"dc vg 0 {sgn * VGS_MAX} {sgn * VGS_STEP}")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("option numdgt=10")
    for (_, _, k) in pairs:
        vecs = " ".join(f"@{inst(kind, k)}[{v}]" for v in OPVARS)
        lines.append(f"wrdata {name}_{k}.dat {vecs}")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", pairs


def read_dat(path):
    with open(path) as f:
        head = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return head, data


def build(kind, corner, temp, tag, w_um):
    folder = OUT
    name = f"sg13_lv_{kind}{tag}"
    deck, pairs = sweep_deck(kind, corner, temp, name, w_um)
    dname = f"{name}.sp"
    with open(os.path.join(folder, dname), "w") as f:
        f.write(deck)
    t0 = time.time()
    run_ngspice(folder, dname)
    nl, nv = len(LS), len(VDS)
    vgs = None
    raw = {v: None for v in OPVARS}
    for (il, iv, k) in pairs:
        path = os.path.join(folder, f"{name}_{k}.dat")
        if not os.path.exists(path):
            sys.exit(f"tables.py: ngspice wrote no {path} (see {dname}.log)")
        head, data = read_dat(path)
        if vgs is None:
            vgs = np.abs(data[:, 0])
            for v in OPVARS:
                raw[v] = np.zeros((nl, nv, len(vgs)))
        for j, v in enumerate(OPVARS):
            raw[v][il, iv, :] = data[:, 1 + j]
        os.remove(path)
    w = w_um * 1e-6
    idd = np.abs(raw["ids"])
    gm = np.abs(raw["gm"])
    gds = np.abs(raw["gds"])
    gmb = np.abs(raw["gmb"])
    cgg = raw["cgg"] + raw["cgsol"] + raw["cgdol"]
    cgs = raw["cgs"] + raw["cgsol"]
    cdd = raw["cdd"] + raw["cgdol"] + raw["cjd"]
    vth = np.abs(raw["vth"])
    vdsat = np.abs(raw["vdss"])
    tiny = 1e-30
    out = dict(L=np.array(LS) * 1e-6, VDS=np.array(VDS), VGS=vgs, W=np.array(w),
               kind=np.array(kind), corner=np.array(corner), temp=np.array(float(temp)),
               id=idd, gm=gm, gds=gds, gmb=gmb, cgg=cgg, cgs=cgs, cdd=cdd, vth=vth,
               vdsat=vdsat,
               gmid=gm / np.maximum(idd, tiny), gm_gds=gm / np.maximum(gds, tiny),
               ft=gm / (2 * np.pi * np.maximum(cgg, tiny)),
               id_w=idd / w, cgg_w=cgg / w, cgs_w=cgs / w, cdd_w=cdd / w)
    path = os.path.join(folder, f"{name}.npz")
    np.savez(path, **out)
    print(f"{path}: {nl} L x {nv} VDS x {len(vgs)} VGS, ngspice {time.time() - t0:.1f} s")
    return out


def check(kind, corner, temp, tag, tab, w_um):
    """Plain DC run: drain-source current and a +-1 mV gm at a few points."""
    sgn = 1 if kind == "nmos" else -1
    pts = [(1, 4, 0.50), (8, 2, 0.45), (10, 1, 0.60), (4, 5, 0.80)]   # (iL, iVDS, VGS)
    lines = [f"plain DC check of sg13_lv_{kind} (design/tables.py)",
             f".lib {pdk_root()}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{corner}",
             f".temp {temp}"]
    for n, (il, iv, vg) in enumerate(pts):
        lines += [f"vg{n} g{n} 0 {sgn * vg}", f"vd{n} d{n} 0 {sgn * VDS[iv]}",
                  f"xc{n} d{n} g{n} 0 0 sg13_lv_{kind} w={w_um}u l={LS[il]}u ng=1"]
    lines += [".control", "set num_threads=1"]
    for n, (il, iv, vg) in enumerate(pts):
        for tagn, dv in (("a", -0.001), ("b", 0.0), ("c", 0.001)):
            lines.append(f"alter vg{n} dc = {sgn * (vg + dv)}")
            lines.append("op")
            lines.append(f"echo chk {n} {tagn} $&i(vd{n})")
        lines.append(f"alter vg{n} dc = {sgn * vg}")
    lines += [".endc", ".end"]
    dname = f"check_{kind}{tag}.sp"
    with open(os.path.join(OUT, dname), "w") as f:
        f.write("\n".join(lines) + "\n")
    log = run_ngspice(OUT, dname)
    vals = {}
    for line in open(log):
        p = line.split()
        if len(p) == 4 and p[0] == "chk":
            vals[(int(p[1]), p[2])] = abs(float(p[3]))
    worst = 0.0
    for n, (il, iv, vg) in enumerate(pts):
        try:
            i0 = vals[(n, "b")]
            gmfd = (vals[(n, "c")] - vals[(n, "a")]) / 0.002
        except KeyError:
            sys.exit(f"tables.py: DC check gave no value (see {dname}.log)")
        j = int(round(vg / VGS_STEP))
        it, gt = tab["id"][il, iv, j], tab["gm"][il, iv, j]
        ei, eg = abs(it / i0 - 1), abs(gt / gmfd - 1)
        worst = max(worst, ei, eg)
        print(f"  check {kind} L={LS[il]}u VDS={VDS[iv]} VGS={vg}: "
              f"id table {it:.4e} dc {i0:.4e} ({100 * ei:.3f}%), "
              f"gm table {gt:.4e} dc-diff {gmfd:.4e} ({100 * eg:.3f}%)")
    if worst > 0.01:
        sys.exit(f"tables.py: table and plain DC differ by {100 * worst:.2f}% (> 1%)")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--device", default="both", choices=["nmos", "pmos", "both"])
    ap.add_argument("--all", action="store_true",
                    help="the project's set (make tables): both devices at tt 27, ss -20, ss 85, "
                         "ff 85, ff -20, and the NMOS unit's width (2 um) at the same corners")
    ap.add_argument("--width", type=float, default=W_UM,
                    help="swept W in um (default 10); another width is saved with a _w<W> tag, "
                         "for narrow devices whose VT differs (narrow-width effect)")
    a = ap.parse_args()
    if shutil.which("ngspice") is None:
        sys.exit("tables.py: ngspice is not on PATH")
    pdk_root()
    os.makedirs(OUT, exist_ok=True)
    write_spiceinit(OUT)
    if a.all:
        runs = []
        for corner, temp in (("tt", 27), ("ss", -20), ("ss", 85), ("ff", 85), ("ff", -20)):
            runs.append((corner, temp, W_UM, ["nmos", "pmos"]))
            runs.append((corner, temp, 2.0, ["nmos"]))
    else:
        temp = a.temp if a.temp != int(a.temp) else int(a.temp)
        runs = [(a.corner, temp, a.width, ["nmos", "pmos"] if a.device == "both" else [a.device])]
    for corner, temp, w_um, kinds in runs:
        tag = "" if (corner == "tt" and temp == 27) else f"_{corner}_{temp}".replace("-", "m")
        if w_um != W_UM:
            tag += f"_w{w_um:g}".replace(".", "p")
        for kind in kinds:
            tab = build(kind, corner, temp, tag, w_um)
            check(kind, corner, temp, tag, tab, w_um)


if __name__ == "__main__":
    main()
