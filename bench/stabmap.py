#!/usr/bin/env python3
"""stabmap: the canceller's stability map on the VCII model (design review R11), recorded in runs/.

For each corner given (default tt and the two that peak most on the transistors, fast_cold and
slow_cold: runs/corners.md), this script
1. runs the model bench through sign-off (`signoff sim signoff/albanc.toml model --corner C`), which
   characterises both VCIIs in the extracted core at that corner and writes their model cards, and
   keeps what that run used (the kit's header, the netlist, the cards) under build/stabmap/C/;
2. sweeps the model canceller (two model VCIIs and the kit's passives, in the whole IP with its VR
   buffer, bias and follower as transistors, in the canceller's fixture) over codes 0-7 and sources
   1 kOhm to 1 MOhm on lines of 3.5, 4 and 5 pF: peaking (max |H| over |H(1 kHz)|, H = V(LINE)/V(PIX),
   1 kHz to 5 GHz, as the peak bench) and bandwidth ratio (-3 dB point against the bare line's, as the
   bw bench);
3. reruns a few points on the transistors (the extracted core) and states the model's difference.

Writes runs/stabmap.csv (corner, cline_pf, code, rs_ohm, peak_db, bw_ratio; a generated file) and
runs/stabmap.md (the tables, every point over 1 dB, the transistor checks, the safe region of code and
source). Exits non-zero when a run fails or a figure is missing.

    python3 bench/stabmap.py [--corners tt,fast_cold,slow_cold] [--jobs 2]
"""

import argparse
import csv
import datetime
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import OSDI, fixture, model_circuit, run as model_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build/stabmap"
LINES_PF = (3.5, 4.0, 5.0)
SOURCES = (1e3, 2e3, 5e3, 1e4, 2e4, 5e4, 1e5, 2e5, 5e5, 1e6)
CODES = range(8)
# Transistor checks: (code, source) on the 4 pF line, the specification's three peaking cases and the
# map's corners (top code at the least source, code 0 at the largest).
CHECKS = ((7, 1e3), (7, 1e4), (7, 1e5), (4, 2e3), (0, 1e6))
LIMIT_DB = 1.0


def fail(message):
    print(f"stabmap: {message}", file=sys.stderr)
    sys.exit(1)


def characterise(corner):
    """Run the model bench at CORNER; keep its header, netlist and model cards in build/stabmap/CORNER."""
    done = subprocess.run(["signoff", "sim", "signoff/albanc.toml", "model", "--corner", corner],
                          cwd=ROOT, capture_output=True, text=True, timeout=3600)
    src = ROOT / f"build/signoff/albanc.sim.model/spec/model/{corner}"
    log = (src / "command.log").read_text() if (src / "command.log").exists() else ""
    err = re.search(r"(?m)^cn_err_pct = (\S+)", log)
    # signoff sim ends 1 when a row is missed at this corner (model_code4 is judged at tt only): only a
    # bench that did not run, or printed no figure, stops the record
    if done.returncode not in (0, 1) or not err or re.search(r"runs failed|gave no value|exited with", done.stdout):
        fail(f"the model bench failed at {corner}:\n{done.stdout}{done.stderr}")
    dest = WORK / corner
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for name in ("header.spice", "cells.spice", "vcii_models.spice", "vcii_models.json", "command.log"):
        if not (src / name).exists():
            fail(f"the model bench at {corner} left no {name}")
        shutil.copy(src / name, dest / name)
    # sign-off's ngspice start-up file (the kit's compiled device models), read from the run folder
    init = ROOT / "build/signoff/albanc.sim.model/spice/.spiceinit"
    if not init.exists():
        fail(f"sign-off left no {init.relative_to(ROOT)}: the kit's device models can't be loaded")
    shutil.copy(init, dest / ".spiceinit")
    return float(err[1])


def sweep_control(points, folder, tag):
    """ngspice lines: for each (code, rs), peaking and bandwidth ratio, echoed as `pt code rs peak ratio`."""
    lines = [".control", "set num_threads=1"]
    if tag == "model":
        lines.append(f"pre_osdi {OSDI}")
    for code, rs in points:
        lines += [f"alterparam code={code}", f"alterparam rs={rs:g}", "reset", "ac dec 20 1e3 5e9",
                  "let hc = db(v(line))", "let hb = db(v(lineb))", "let pk = vecmax(hc) - hc[0]",
                  "let tc = hc[0] - 3", "let tb = hb[0] - 3",
                  "meas ac fc when hc=$&tc fall=1", "meas ac fb when hb=$&tb fall=1",
                  "let ratio = fc/fb", f"echo pt {code} {rs:g} $&pk $&ratio"]
    return lines + [".endc", ".end", ""]


def simulate(corner, cline, points, tag):
    """Run POINTS at CORNER on a CLINE pF line, on the model or the transistors: {(code, rs): (peak, ratio)}."""
    folder = WORK / corner
    netlist = (folder / "cells.spice").read_text()
    header = folder / "header.spice"
    levels = (ROOT / "spice/albanc.spice").read_text()
    if tag == "model":
        circuit = model_circuit(header, netlist, folder / "vcii_models.spice")
    else:
        circuit = [f'.include "{header}"', f'.include "{folder / "cells.spice"}"']
    name = f"{tag}_{cline:g}pF"
    log = model_run(folder, name, "\n".join([f"* stabmap: {tag}, {corner}, {cline:g} pF line", *circuit, levels, fixture(),
                                             f".param code=0 rs=10k cline={cline:g}p", "VPIX pix 0 dc 0.75 ac 1",
                                             "VPIXB pixb 0 dc 0.75 ac 1", *sweep_control(points, folder, tag)]))
    found = {}
    for code, rs, peak, ratio in re.findall(r"(?m)^pt (\d) (\S+) (\S+) (\S+)$", log):
        found[(int(code), float(rs))] = (float(peak), float(ratio))
    if len(found) != len(points):
        fail(f"{folder}/{name}.log: {len(found)} of {len(points)} points measured")
    return found


def safe_source(results, corner, cline, code):
    """The least source from which every larger source keeps peaking within the limit, or None."""
    least = None
    for rs in reversed(SOURCES):
        if results[(corner, cline, code, rs)][0] > LIMIT_DB:
            break
        least = rs
    return least


def ohms(value):
    return f"{value / 1e6:g} MOhm" if value >= 1e6 else f"{value / 1e3:g} kOhm"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default="tt,fast_cold,slow_cold")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = [c for c in args.corners.split(",") if c]
    if not OSDI.is_file():
        fail(f"{OSDI.relative_to(ROOT)} is missing: make osdi")
    WORK.mkdir(parents=True, exist_ok=True)
    agreement = {}
    for corner in corners:  # one sign-off run at a time: they share sign-off's run folder
        agreement[corner] = characterise(corner)
        print(f"stabmap: {corner}: model bench cn_err_pct = {agreement[corner]:.3f}")
    points = [(code, rs) for code in CODES for rs in SOURCES]
    jobs = [(corner, cline, points, "model") for corner in corners for cline in LINES_PF]
    jobs += [(corner, 4.0, CHECKS, "transistors") for corner in corners]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outputs = list(pool.map(lambda job: (job, simulate(*job)), jobs))
    results, checks = {}, {}
    for (corner, cline, _, tag), found in outputs:
        for (code, rs), value in found.items():
            (results if tag == "model" else checks)[(corner, cline, code, rs)] = value

    with open(ROOT / "runs/stabmap.csv", "w", newline="") as handle:
        handle.write("# generated by bench/stabmap.py (make stabmap): the stability map on the VCII model\n")
        out = csv.writer(handle)
        out.writerow(["corner", "cline_pf", "code", "rs_ohm", "peak_db", "bw_ratio"])
        for (corner, cline, code, rs), (peak, ratio) in sorted(results.items()):
            out.writerow([corner, f"{cline:g}", code, f"{rs:g}", f"{peak:.3f}", f"{ratio:.3f}"])

    today = datetime.date.today().isoformat()
    md = ["# Stability map of the canceller, on the VCII model (design review R11)", "",
          f"Generated by `make stabmap` (bench/stabmap.py), {today}; its data are in runs/stabmap.csv. Model: both "
          "VCIIs are model/vcii.va with the parameters that the model bench fits in the extracted core at each "
          "corner; C1, Y2's damping resistor, R2 and the R1 bank are the kit's devices as spice/core.spice has "
          "them; the VR buffer, bias, follower and logic are transistors (schematics), in the canceller's fixture. "
          "Peaking: max |H| over |H(1 kHz)|, H = V(LINE)/V(PIX), 1 kHz to 5 GHz; bandwidth ratio: the -3 dB "
          "point over the bare line's (same source and line).", "",
          "Model bench at each corner (cancelled capacitance at 1 MHz, worst of the eight codes against the "
          "transistors): " + ", ".join(f"{c} {agreement[c]:.2f}%" for c in corners) + ".", ""]
    over = []
    for corner in corners:
        for cline in LINES_PF:
            md += [f"## {corner}, {cline:g} pF line: peaking (dB), ** over {LIMIT_DB:g} dB", "",
                   "| code | " + " | ".join(ohms(rs) for rs in SOURCES) + " |",
                   "|---|" + "---|" * len(SOURCES)]
            for code in CODES:
                cells = []
                for rs in SOURCES:
                    peak = results[(corner, cline, code, rs)][0]
                    cells.append(f"**{peak:.2f}**" if peak > LIMIT_DB else f"{peak:.2f}")
                    if peak > LIMIT_DB:
                        over.append((corner, cline, code, rs, peak))
                md.append(f"| {code} | " + " | ".join(cells) + " |")
            md.append("")
        md += [f"Bandwidth ratio at {corner}, 4 pF line:", "",
               "| code | " + " | ".join(ohms(rs) for rs in SOURCES) + " |", "|---|" + "---|" * len(SOURCES)]
        for code in CODES:
            md.append(f"| {code} | " + " | ".join(f"{results[(corner, 4.0, code, rs)][1]:.2f}" for rs in SOURCES) + " |")
        md.append("")
    md += [f"## Every point over {LIMIT_DB:g} dB ({len(over)})", ""]
    md += [f"- {c}, {l:g} pF, code {k}, {ohms(r)}: {p:.2f} dB" for c, l, k, r, p in over] or ["- none"]
    md += ["", "## The model against the transistors (extracted core, 4 pF line)", "",
           "| corner | code | source | peaking model / transistors (dB) | difference (dB) | bw ratio model / transistors | difference |",
           "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for code, rs in CHECKS:
            pm, rm = results[(corner, 4.0, code, rs)]
            pt, rt = checks[(corner, 4.0, code, rs)]
            md.append(f"| {corner} | {code} | {ohms(rs)} | {pm:.2f} / {pt:.2f} | {pm - pt:+.2f} | {rm:.2f} / {rt:.2f} | "
                      f"{100 * (rm - rt) / rt:+.1f}% |")
    md += ["", f"## Safe region: the least source at which peaking stays within {LIMIT_DB:g} dB for it and every "
           "larger source", "", "| code | " + " | ".join(f"{c}, {l:g} pF" for c in corners for l in LINES_PF) + " | every corner, 4 pF |",
           "|---|" + "---|" * (len(corners) * len(LINES_PF) + 1)]
    for code in CODES:
        cells, worst = [], 0.0
        for corner in corners:
            for cline in LINES_PF:
                least = safe_source(results, corner, cline, code)
                cells.append(ohms(least) if least else "none")
                if cline == 4.0:
                    worst = max(worst, least or float("inf"))
        md.append(f"| {code} | " + " | ".join(cells) + f" | {ohms(worst) if worst != float('inf') else 'none'} |")
    md.append("")
    (ROOT / "runs/stabmap.md").write_text("\n".join(md))
    print(f"stabmap: {len(results)} model points, {len(over)} over {LIMIT_DB:g} dB; runs/stabmap.md, runs/stabmap.csv")


if __name__ == "__main__":
    main()
