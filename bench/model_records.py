#!/usr/bin/env python3
"""model_records: records on the VCII model too long for CI (specification: records too long for CI use
the model): THD against amplitude, and the largest linear step at each code.

For each corner given (default tt and slow_hot, where the thd bench's figure is worst), the model bench
runs through sign-off (`signoff sim signoff/albanc.toml model --corner C`: both VCIIs fitted in the
extracted core at that corner) and its cards drive the model canceller: two model VCIIs (model/vcii.va,
with X's class-A limit ilim) and the kit's passives, in the whole IP with its VR buffer, bias and
follower as transistors, in the canceller's fixture (pixel model, 10 kOhm, 4 pF line, sampling load).

- THD: a 1 MHz sine at the pixel, sized (from the line's gain at 1 MHz, as the thd bench) for 40 to
  800 mVpp at the line, codes 4 and 7; THD of V(LINE) over the last 8 of 12 periods, harmonics 2-9
  (as bench/thd.py).
- Largest linear step: pixel steps of 10 mV (the reference) and 25 to 600 mV, down and up, 1 ns edges,
  at each code; a step is linear while its response, scaled to the reference's size, stays within 1%
  of the step of the reference's over the 2 us after the edge. The largest linear step is the largest
  size at which it and every smaller size are linear, the smaller of the two directions. The model's
  only large-signal term is X's class-A limit (X sources at most its bias): what else bends the line
  (the follower, X1's compliance) is the transistors' own or not in the model, and the records say so.

Writes runs/model-thd.csv (corner, code, amp_mvpp, thd_db), runs/model-step.csv (corner, code,
step_mv) and runs/model-records.md. Generated files. Exits non-zero when a run fails or a figure is
missing.

    python3 bench/model_records.py [--corners tt,slow_hot] [--jobs 2]
"""

import argparse
import csv
import datetime
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import OSDI, fixture, model_circuit, run as model_run  # noqa: E402
from stabmap import WORK, characterise  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
THD_CODES = (4, 7)
THD_MVPP = (40, 80, 160, 320, 480, 640, 800)
STEP_MV = (25, 50, 100, 150, 200, 300, 400, 600)
REF_MV = 10
F0 = 1e6
LINEAR = 0.01  # of the step


def fail(message):
    print(f"model_records: {message}", file=sys.stderr)
    sys.exit(1)


def deck_head(corner, title, source):
    folder = WORK / corner
    netlist = (folder / "cells.spice").read_text()
    return [f"* model_records: {title}", *model_circuit(folder / "header.spice", netlist, folder / "vcii_models.spice"),
            (ROOT / "spice/albanc.spice").read_text(), fixture(), *source]


def run(corner, name, lines):
    return model_run(WORK / corner, name, "\n".join(lines))


def thd_of(path):
    data = np.loadtxt(path)
    t, v = data[:, 0], data[:, 1]
    periods, n = 8, 8192
    if t[-1] - t[0] < 11 / F0:
        fail(f"{path}: the run is shorter than 12 periods")
    grid = np.linspace(t[-1] - periods / F0, t[-1], n, endpoint=False)
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    harmonics = np.array([spectrum[periods * k] for k in range(2, 10)])
    return 20 * np.log10(np.sqrt(np.sum(harmonics ** 2)) / spectrum[periods]), (samples.max() - samples.min()) * 1e3


def thd_job(corner, code):
    folder = WORK / corner
    lines = deck_head(corner, f"THD against amplitude, {corner}, code {code}",
                      [f".param code={code} rs=10k apix=0.02", "VPIX pix 0 dc 0.75 ac 1 sin(0.75 {apix} 1e6)",
                       "VPIXB pixb 0 dc 0.75 ac 1 sin(0.75 {apix} 1e6)"])
    lines += [".control", "set num_threads=1", f"pre_osdi {OSDI}", "ac lin 1 1e6 1e6", "let gain = mag(v(line))"]
    for amp in THD_MVPP:  # the pixel's amplitudes, kept as variables: the vectors go with their plot
        lines += [f"let a{amp} = {amp / 2000:g}/gain", f"set a{amp} = \"$&a{amp}\""]
    for amp in THD_MVPP:
        lines += [f"alterparam apix=$a{amp}", "reset", "tran 1n 12u 0 1n",
                  "linearize v(line)", f"wrdata {folder}/thd_{code}_{amp}.txt v(line)", "destroy all"]
    lines += [".endc", ".end", ""]
    run(corner, f"thd_{code}", lines)
    found = {}
    for amp in THD_MVPP:
        found[amp] = thd_of(folder / f"thd_{code}_{amp}.txt")
    return ("thd", corner, code, found)


def step_job(corner, code, sign):
    folder = WORK / corner
    tag = "down" if sign < 0 else "up"
    lines = deck_head(corner, f"steps, {corner}, code {code}, {tag}",
                      [f".param code={code} rs=10k astep=0.01",
                       "VPIX pix 0 dc 0.75 pwl(0 0.75 0.2u 0.75 0.201u {0.75+astep})",
                       "VPIXB pixb 0 dc 0.75"])
    lines += [".control", "set num_threads=1", f"pre_osdi {OSDI}"]
    for mv in (REF_MV, *STEP_MV):
        lines += [f"alterparam astep={sign * mv / 1000:g}", "reset", "tran 0.2n 2.2u 0 0.2n",
                  "linearize v(line)", f"wrdata {folder}/step_{code}_{tag}_{mv}.txt v(line)", "destroy all"]
    lines += [".endc", ".end", ""]
    run(corner, f"step_{code}_{tag}", lines)

    def response(mv):
        data = np.loadtxt(folder / f"step_{code}_{tag}_{mv}.txt")
        t, v = data[:, 0], data[:, 1]
        keep = t >= 0.2e-6 - 1e-12
        base = np.interp(0.199e-6, t, v)
        return t[keep], (v[keep] - base) / (sign * mv / 1000)

    t_ref, ref = response(REF_MV)
    largest, errors = 0, {}
    for mv in STEP_MV:
        t, r = response(mv)
        err = float(np.max(np.abs(np.interp(t_ref, t, r) - ref)))
        errors[mv] = err
        if err <= LINEAR and largest == [m for m in (0, *STEP_MV) if m < mv][-1]:
            largest = mv
    return ("step", corner, code, (tag, largest, errors))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corners", default="tt,slow_hot")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = [c for c in args.corners.split(",") if c]
    if not OSDI.is_file():
        fail(f"{OSDI.relative_to(ROOT)} is missing: make osdi")
    agreement = {}
    for corner in corners:
        agreement[corner] = characterise(corner)
        print(f"model_records: {corner}: model bench cn_err_pct = {agreement[corner]:.3f}")
    jobs = [(thd_job, (c, code)) for c in corners for code in THD_CODES]
    jobs += [(step_job, (c, code, sign)) for c in corners for code in range(8) for sign in (-1, 1)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: job[0](*job[1]), jobs))
    thd = {(c, code): found for kind, c, code, found in results if kind == "thd"}
    steps = {}
    for kind, c, code, value in results:
        if kind == "step":
            steps.setdefault((c, code), {})[value[0]] = value[1:]

    with open(ROOT / "runs/model-thd.csv", "w", newline="") as handle:
        handle.write("# generated by bench/model_records.py (make model-records): THD of the line on the VCII model\n")
        out = csv.writer(handle)
        out.writerow(["corner", "code", "amp_mvpp", "thd_db"])
        for (c, code), found in sorted(thd.items()):
            for amp, (db, _) in found.items():
                out.writerow([c, code, amp, f"{db:.2f}"])
    with open(ROOT / "runs/model-step.csv", "w", newline="") as handle:
        handle.write("# generated by bench/model_records.py (make model-records): largest linear step on the VCII model\n")
        out = csv.writer(handle)
        out.writerow(["corner", "code", "step_mv"])
        for (c, code), both in sorted(steps.items()):
            out.writerow([c, code, min(both["down"][0], both["up"][0])])

    today = datetime.date.today().isoformat()
    md = ["# Records on the VCII model: THD against amplitude, largest linear step", "",
          f"Generated by `make model-records` (bench/model_records.py), {today}; data in runs/model-thd.csv and "
          "runs/model-step.csv. Model: both VCIIs are model/vcii.va with the parameters that the model bench fits in "
          "the extracted core at each corner; C1, R2, Y2's damping resistor and the R1 bank are the kit's devices; "
          "the VR buffer, bias, follower and logic are transistors (schematics), in the canceller's fixture "
          "(10 kOhm, 4 pF line). The model's only large-signal term is X's class-A limit (X sources at most its "
          "bias, ilim); the follower's own bending is in the runs, X1's voltage compliance is not in the model.", "",
          "Model bench at each corner (cancelled capacitance at 1 MHz, worst of the eight codes against the "
          "transistors): " + ", ".join(f"{c} {agreement[c]:.2f}%" for c in corners) + ".", "",
          "## THD of the line at 1 MHz (dB), against its amplitude", "",
          "| corner | code | " + " | ".join(f"{a} mVpp" for a in THD_MVPP) + " |",
          "|---|---|" + "---|" * len(THD_MVPP)]
    for (c, code), found in sorted(thd.items()):
        md.append(f"| {c} | {code} | " + " | ".join(f"{found[a][0]:.1f}" for a in THD_MVPP) + " |")
    md += ["", "The model's alpha and beta are linear: these figures hold the follower's and the VR buffer's bending "
           "(transistors) and X's class-A limit, which a 1 MHz sine up to 800 mVpp does not reach (X1 carries "
           "Cn w V, about 7 uA at 800 mVpp, against its 40 uA bias). The VCIIs' own distortion is not in the "
           "model: the IP's THD is the thd bench's on the transistors (row thd, 160 mVpp at code 4).",
           "", f"## Largest linear step (mV at the pixel; within {100 * LINEAR:g}% of the {REF_MV} mV step's scaled "
           "response over 2 us)", "", "| corner | code | down | up | largest linear step | worst error at each size, down (% of the step) |",
           "|---|---|---|---|---|---|"]
    for (c, code), both in sorted(steps.items()):
        down, up = both["down"], both["up"]
        errs = ", ".join(f"{mv}: {100 * down[1][mv]:.1f}" for mv in STEP_MV)
        md.append(f"| {c} | {code} | {down[0]} | {up[0]} | {min(down[0], up[0])} | {errs} |")
    md.append("")
    (ROOT / "runs/model-records.md").write_text("\n".join(md))
    print("model_records: runs/model-records.md, runs/model-thd.csv, runs/model-step.csv")


if __name__ == "__main__":
    main()
