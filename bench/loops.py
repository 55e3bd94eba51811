#!/usr/bin/env python3
"""loops: return ratios of Albanc's feedback loops under their real loads (design review R1, R3, R6).

Each loop is named in its block's SPICE by a comment `* loop break: NAME, PIN of DEVICE`. For each
loop and each instance of that block, this script copies the netlist that sign-off gives
($SIGNOFF_NETLIST), breaks the loop at that pin in the copy only, with a 0 V probe source and a
current source (Tian's double injection), and runs two .ac sweeps in the whole bench (fixture,
line, follower, load) at top code 7 with a 100 kOhm source. The product netlist is never changed.

Return ratio, for a break at a high-impedance pin (a gate or a capacitor plate), with the probe
v(b) - v(a) = Vt (b: the broken pin's side, a: the driving node) and a current It injected into b:
    1 / (1 + T) = 1 + v_b(run Vt = 1) + i_ab(run It = 1)
Local loops: phase margin, the angle between T and -1 at each crossing of |T| = 1, the least of them
(180 degrees where |T| never reaches 1); a loop whose phase passes -180 degrees while |T| > 1 (the Y
sensor of VCII #2, whose Y has no DC load but C1) is judged at its crossings all the same. The main loop
stays closed while a local loop is broken, so a local return ratio carries the main loop too. Main loop (positive feedback, T near -Cn/C_line): gain margin at each crossing
of the negative real axis.

The VR buffer's level loop (break `level` in albanc_vr, design review R16) is slow: tens of kHz in the
first cut, near or below 1 kHz in the second. Its sweep starts at 1 Hz (the others' at 10 Hz, as
before), and its unity-gain frequency is the first fall of |T| through 1 above the sweep's start,
interpolated in log |T| against log f; |T| at or under 1 at 1 Hz, or never falling through 1, is an
error. Its phase margin is judged with the local loops', as before.

Prints pm_<instance>_<loop>_deg, pm_min_deg, vr_level_ugf_khz, main_gm_db and main_t_max.
Exits non-zero when a simulation fails or a loop can't be found or measured.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PINS = {"drain": 0, "gate": 1, "source": 2, "body": 3, "plus": 0, "minus": 1}
# Where each block sits: (file, subcircuit, instance paths of that subcircuit from the bench's XDUT).
BLOCKS = [
    ("spice/vcii.spice", "albanc_vcii", ["xcore.xv1", "xcore.xv2"]),
    ("spice/vr.spice", "albanc_vr", ["xvr"]),
    ("spice/core.spice", "albanc_core", ["xcore"]),
]
PARENTS = {"albanc_vcii": "albanc_core", "albanc_vr": "albanc", "albanc_core": "albanc"}
# The .ac sweep's start, 10 Hz unless the loop is named here (subcircuit, loop name): the VR's level loop.
LEVEL = ("albanc_vr", "level")
START_HZ = {LEVEL: 1.0}


def fail(message):
    print(f"loops: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff")
    return value


def breaks(path):
    """[(loop name, pin, device)] from the block's `* loop break:` comments."""
    found = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"\*\s*loop break:\s*(\w+),\s*(\w+) of (\S+)", line, re.I)
        if match:
            pin = match[2].lower()
            if pin not in PINS:
                fail(f"{path}: unknown pin '{match[2]}' in '{line.strip()}'")
            found.append((match[1], PINS[pin], match[3]))
    if not found:
        fail(f"{path} names no '* loop break:'")
    return found


def subckt(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n?", text)
    if not match:
        fail(f"no .subckt {name} in the netlist")
    return match[0]


def probed(body, name, pin, device):
    """The subcircuit's text renamed NAME_t, with DEVICE's PIN cut from its node and driven by the probe."""
    lines = body.split("\n")
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == device.lower():
            node = words[1 + pin]
            words[1 + pin] = node + "_t"
            lines[k] = " ".join(words)
            lines.insert(k + 1, f"vtian {node}_t {node} dc 0 ac {{1-tian}}")
            lines.insert(k + 2, f"itian 0 {node}_t dc 0 ac {{tian}}")
            text = "\n".join(lines)
            return re.sub(rf"(?im)^(\.subckt\s+){name}\b", rf"\1{name}_t", text), node
    fail(f"no device {device} in .subckt {name}")


def retarget(text, parent, instance, child):
    """Copy of .subckt PARENT as PARENT_t whose INSTANCE uses CHILD_t."""
    body = subckt(text, parent)
    new, count = re.subn(rf"(?im)^({instance}\s.*\s){child}(\s|$)", rf"\1{child}_t\2", body)
    if count != 1:
        fail(f"instance {instance} of {child} not found once in {parent}")
    return re.sub(rf"(?im)^(\.subckt\s+){parent}\b", rf"\1{parent}_t", new)


def read_runs(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6:
        fail(f"{path}: expected 6 columns (frequency, re, im twice)")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def margins(freq, t, positive):
    if positive:
        crossings = [k for k in range(len(t) - 1) if t[k].real < 0 and np.sign(t[k].imag) != np.sign(t[k + 1].imag)]
        values = []
        for k in crossings:
            share = abs(t[k].imag) / (abs(t[k].imag) + abs(t[k + 1].imag) or 1)
            values.append(-20 * math.log10(abs(t[k] + share * (t[k + 1] - t[k]))))
        return min(values) if values else None
    mags = np.abs(t)
    found = []
    for k in range(len(t) - 1):
        if (mags[k] - 1) * (mags[k + 1] - 1) <= 0 and mags[k] != mags[k + 1]:
            share = (mags[k] - 1) / (mags[k] - mags[k + 1])
            at = t[k] + share * (t[k + 1] - t[k])
            # the angle between T and -1 where |T| = 1, whichever way T has turned
            found.append(180 - abs(math.degrees(math.atan2(at.imag, at.real))))
    return min(found) if found else 180.0


def unity_gain(freq, t):
    """The first frequency above the sweep's start where |T| falls through 1 (log-log interpolation)."""
    mags = np.abs(t)
    if mags[0] <= 1:
        fail(f"the level loop's |T| is {mags[0]:.3g} at {freq[0]:g} Hz, not above 1: no unity-gain frequency to find")
    for k in range(len(t) - 1):
        if mags[k] > 1 >= mags[k + 1]:
            share = math.log(mags[k]) / (math.log(mags[k]) - math.log(mags[k + 1]))
            return math.exp(math.log(freq[k]) + share * (math.log(freq[k + 1]) - math.log(freq[k])))
    fail("the level loop's |T| never falls through 1 in the sweep")


def main():
    netlist = Path(env("SIGNOFF_NETLIST")).read_text()
    header = env("SIGNOFF_HEADER")
    folder = Path(env("SIGNOFF_DIR"))
    levels = (ROOT / "spice/core.spice").read_text() + "\n" + (ROOT / "spice/albanc.spice").read_text()
    whole = netlist + "\n" + levels
    fixture = re.sub(r"(?im)^\.include\s+spice/\S+\s*$", "", (ROOT / "bench/fixture.spice").read_text())
    results, main_gm, main_max, level_ugf = {}, None, None, None
    for path, name, instances in BLOCKS:
        for loop, pin, device in breaks(path):
            for instance in instances:
                child, node = probed(subckt(whole, name), name, pin, device)
                parts = [child]
                below, path_up = name, instance.split(".")
                while below != "albanc":
                    parent = PARENTS[below]
                    owner = path_up.pop()
                    parts.append(retarget(whole, parent, owner, below))
                    below = parent
                label = f"{instance.replace('xcore.', '').replace('xcore', 'core')}_{loop}".lower()
                probe = ".".join(["xdut", *instance.split(".")])
                deck = folder / f"loop_{label}.sp"
                deck.write_text("\n".join([
                    f"* loops: {label}, broken at {['drain', 'gate', 'source', 'body'][pin] if device.lower().startswith('xm') else 'pin ' + str(pin)} of {device}",
                    f'.include "{header}"', f'.include "{env("SIGNOFF_NETLIST")}"', levels, *parts,
                    fixture.replace(" albanc\n", " albanc_t\n"),
                    ".param code=7 rs=100k tian=0",
                    "VPIX pix 0 dc 0.75", "VPIXB pixb 0 dc 0.75",
                    ".control", "set num_threads=1",
                    "alterparam tian=0", "reset", f"ac dec 40 {START_HZ.get((name, loop), 10.0):g} 1e10",
                    f"wrdata {folder}/loop_{label}_v.txt v({probe}.{node}_t) i(v.{probe}.vtian)",
                    "alterparam tian=1", "reset", f"ac dec 40 {START_HZ.get((name, loop), 10.0):g} 1e10",
                    f"wrdata {folder}/loop_{label}_i.txt v({probe}.{node}_t) i(v.{probe}.vtian)",
                    ".endc", ".end", ""]))
                done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=600)
                (folder / f"loop_{label}.log").write_text(done.stdout + done.stderr)
                if done.returncode or re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
                    fail(f"ngspice failed on loop {label}; see {folder}/loop_{label}.log")
                freq, vb1, i1 = read_runs(folder / f"loop_{label}_v.txt")
                _, vb2, i2 = read_runs(folder / f"loop_{label}_i.txt")
                t = 1 / (1 + vb1 + (-i2)) - 1
                if not np.all(np.isfinite(t)):
                    fail(f"loop {label}: the return ratio is not finite")
                if name == "albanc_core":
                    main_gm = margins(freq, t, positive=True)
                    main_max = float(np.max(np.abs(t)))
                    if main_gm is None:  # the phase never crosses 180 degrees: the margin is set by |T|'s peak
                        main_gm = -20 * math.log10(main_max)
                    print(f"main_t_max = {main_max:.4f}")
                else:
                    results[label] = margins(freq, t, positive=False)
                    print(f"pm_{label}_deg = {results[label]:.2f}")
                if (name, loop) == LEVEL:
                    level_ugf = unity_gain(freq, t)
    if not results or main_gm is None:
        fail("no loop was measured")
    if level_ugf is None:
        fail(f"no '* loop break: {LEVEL[1]}, ...' in .subckt {LEVEL[0]}: the VR's level loop was not measured")
    print(f"pm_min_deg = {min(results.values()):.2f}")
    print(f"vr_level_ugf_khz = {level_ugf / 1e3:.4g}")
    print(f"main_gm_db = {main_gm:.3f}")


if __name__ == "__main__":
    main()
