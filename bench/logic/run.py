#!/usr/bin/env python3
"""logic: the code logic's bench (architecture, section Logic; design review R12), one command bench.

1. Icarus: bench/logic/tb_albanc_ctrl.sv around rtl/albanc_ctrl.sv and the R1 bank's model
   (bench/logic/r1bank_model.sv): the 16 combinations of CODE[2:0] and RST_N against the reference,
   the code law and its monotonic rise, then the reset test with CODE driven 0, 1, X and Z. It prints
   failures and reset_unknown and writes the RTL's truth table (truth.txt).
2. ngspice: the transistor-level ctrl (spice/ctrl.spice, kit standard cells, as $SIGNOFF_NETLIST
   gives it) stepped through the same 16 combinations and back to reset, with 100 ps edges on its
   pins and each output loaded as in the R1 bank (the PMOS gates on S0, S1, S2: 0.65, 0.36, 0.28 pF;
   the NMOS gates on S0_B, S1_B, S2_B: 80, 45, 35 fF; header of ctrl.spice). Each output's level is
   read 18 ns after the step's edge and compared with the RTL's truth table: an output that is not
   within 10% of the rail that the table gives counts one failure.

Prints `failures = N` (Icarus's failed checks plus ngspice's) and `reset_unknown = N` (Icarus's
reset test). Exits non-zero when a tool is missing, a run fails, or an expected line or value is not
found. One corner only: a logic simulation has no analog corner, and the ngspice run is a function
check of the cells (the flow times the logic at its slow and fast corners).
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = ["rtl/albanc_ctrl.sv", "bench/logic/r1bank_model.sv", "bench/logic/tb_albanc_ctrl.sv"]
INPUTS = ["RST_N", "CODE2", "CODE1", "CODE0"]        # the truth table's input columns, in its order
OUTPUTS = ["S2", "S1", "S0", "S2_B", "S1_B", "S0_B"]   # its output columns
LOADS = {"S0": "0.65p", "S1": "0.36p", "S2": "0.28p", "S0_B": "80f", "S1_B": "45f", "S2_B": "35f"}
STEP_NS = 20.0     # each input combination held this long
EDGE_NS = 0.1      # input rise and fall
SAMPLE_NS = 18.0   # where each output is read, after the step's edge (inv_8 into 0.65 pF: about 1 ns)
RAIL_SHARE = 0.10  # an output must sit within 10% of VDD of its rail


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff")
    return value


def run(args, folder, log):
    """Run a tool in the run folder, its output kept in log; a missing tool or a non-zero end fails."""
    if shutil.which(args[0]) is None:
        fail(f"{args[0]} is not on PATH")
    done = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / log).write_text(text)
    if done.returncode:
        fail(f"{args[0]} ended with code {done.returncode}; see {folder / log}")
    return text


def figure(text, name, tool):
    """The one integer that a tool printed as `name = N`."""
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(found) != 1:
        fail(f"{tool} printed {len(found)} lines '{name} = N', expected one")
    return int(found[0])


def icarus(folder):
    """Compile and run the Icarus bench; its two figures and the RTL's truth table."""
    text = run(["iverilog", "-g2012", "-Wall", "-o", "tb.vvp", *[str(ROOT / s) for s in SOURCES]],
               folder, "iverilog.log")
    if text.strip():  # -Wall is clean on this RTL and bench: a warning is a slip to read, not to pass
        fail(f"iverilog -Wall warned; see {folder / 'iverilog.log'}")
    text = run(["vvp", "-n", "tb.vvp", "+table=truth.txt"], folder, "icarus.log")
    for line in text.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(f"logic: icarus: {line}", file=sys.stderr)
    failures = figure(text, "failures", "the Icarus bench")
    unknown = figure(text, "reset_unknown", "the Icarus bench")
    summary = re.search(r"(?m)^tb_albanc_ctrl: .*$", text)
    print(f"logic: icarus: {summary.group(0) if summary else 'no summary line'}")
    return failures, unknown, truth_table(folder / "truth.txt")


def truth_table(path):
    """The RTL's truth table: {(rst_n, code2, code1, code0): (s2, s1, s0, s2_b, s1_b, s0_b)}, 16 rows."""
    if not path.is_file():
        fail(f"the Icarus bench wrote no truth table ({path})")
    table = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != len(INPUTS) + len(OUTPUTS) or any(w not in "01xz" or len(w) != 1 for w in words):
            fail(f"{path}: unparsed line '{line}'")
        key = tuple(int(w) for w in words[:len(INPUTS)] if w in "01")
        if len(key) != len(INPUTS) or key in table:
            fail(f"{path}: line '{line}' has unknown or repeated inputs")
        table[key] = tuple(words[len(INPUTS):])
    if len(table) != 16:
        fail(f"{path}: {len(table)} input combinations, expected 16")
    return table


def steps():
    """The input sequence: the 16 combinations in counting order, then back to reset at code 0."""
    sequence = [tuple((i >> (3 - b)) & 1 for b in range(4)) for i in range(16)]
    return sequence + [sequence[0]]


def pwl(bits, vdd):
    """A PWL source text for one input over the sequence, 100 ps edges at each step's start."""
    points = [f"0 {bits[0] * vdd:g}"]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = k * STEP_NS
            points += [f"{t:g}n {bits[k - 1] * vdd:g}", f"{t + EDGE_NS:g}n {bits[k] * vdd:g}"]
    return f"pwl({' '.join(points)})"


def ngspice(folder, table):
    """The kit-cell ctrl through the sequence; one failure per output per step off its expected rail."""
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    try:
        vdd = float(env("SIGNOFF_VDD"))
    except ValueError:
        fail(f"$SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']}")
    sequence = steps()
    sources = [f"V{pin} {pin.lower()} 0 {pwl([s[i] for s in sequence], vdd)}" for i, pin in enumerate(INPUTS)]
    loads = [f"C{pin} {pin.lower()} 0 {c}" for pin, c in LOADS.items()]
    stop = len(sequence) * STEP_NS
    deck = folder / "ctrl.sp"
    deck.write_text("\n".join([
        "* logic: albanc_ctrl (kit standard cells) through the 16 combinations of CODE and RST_N",
        f'.include "{header}"', f'.include "{netlist}"',
        f"VDD vdd 0 {vdd:g}",
        "XDUT code0 code1 code2 rst_n s0 s1 s2 s0_b s1_b s2_b vdd 0 albanc_ctrl",
        *sources, "* loads: the R1 bank's switch gates (header of spice/ctrl.spice)", *loads,
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 10p {stop:g}n",
        f"wrdata {folder}/ctrl.txt v(vdd) {' '.join(f'v({p.lower()})' for p in OUTPUTS)}",
        ".endc", ".end", ""]))
    text = run(["ngspice", "-b", str(deck)], folder, "ctrl.log")
    if re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", text):
        fail(f"ngspice failed on the ctrl deck; see {folder / 'ctrl.log'}")
    try:
        data = np.loadtxt(folder / "ctrl.txt", skiprows=1)
    except (OSError, ValueError) as error:
        fail(f"cannot read {folder / 'ctrl.txt'}: {error}")
    if data.ndim != 2 or data.shape[1] != 2 + len(OUTPUTS) or data[-1, 0] < stop * 1e-9 * 0.999:
        fail(f"{folder / 'ctrl.txt'}: not the {2 + len(OUTPUTS)} columns to {stop:g} ns expected")
    time = data[:, 0]
    failures = 0
    for k, inputs in enumerate(sequence):
        at = (k * STEP_NS + SAMPLE_NS) * 1e-9
        rail = float(np.interp(at, time, data[:, 1]))
        for j, pin in enumerate(OUTPUTS):
            want = table[inputs][j]
            level = float(np.interp(at, time, data[:, 2 + j]))
            ok = (want == "0" and level < RAIL_SHARE * rail) or (want == "1" and level > (1 - RAIL_SHARE) * rail)
            if not ok:
                failures += 1
                print(f"logic: ngspice: step {k}, RST_N CODE[2:0] {inputs[0]} {inputs[1:]}: {pin} at "
                      f"{level:.3f} V, the RTL gives {want} (VDD {rail:.3f} V)", file=sys.stderr)
    print(f"logic: ngspice: {len(sequence)} steps x {len(OUTPUTS)} outputs of the kit-cell ctrl, "
          f"{failures} off the RTL's level")
    return failures


def main():
    folder = Path(env("SIGNOFF_DIR"))
    if not folder.is_dir():
        fail(f"$SIGNOFF_DIR {folder} is not a folder")
    failures, unknown, table = icarus(folder)
    failures += ngspice(folder, table)
    print(f"failures = {failures}")
    print(f"reset_unknown = {unknown}")


if __name__ == "__main__":
    main()
