#!/usr/bin/env python3
"""Post-processing of the sat bench: saturation margins VDS - VDS,sat (design review R13, R17).

Reads, in $SIGNOFF_DIR: sat.raw (ngspice ASCII raw file of the linearised transient: v(line) and the
PSP outputs [vds] and [vdss] of every saved MOS), run.log (ngspice's log) and the netlist that ran
(run.sp and the files it includes). Reads bench/sat.spice for its `* exclude <path> <reason>` lines.

For each MOS saved, the margin is |VDS| - |VDS,sat| at the run's last point. Prints
    margin_<group>_mv   the least margin of each group (xv1, xv2, xvr, xbias, xfol)
    min_margin_mv       the least of them
and, as plain lines that carry no `name = number` figure, every device's VDS, VDS,sat and margin and
the device that sets min_margin_mv.

On the extracted core (a flat albanc_core in the netlist that ran), the core's MOS are the deck's
numbered saves xcore.x<k>; each is named by its schematic device through loops.CoreMap (model and
terminal nets, as LVS matched them; bench/sat.spice says how), judged in that device's group, and
printed with both names. Dummies (every terminal on one net) are left out and counted. A core
exclusion by schematic path takes every piece of that device. The deck's named VCII saves, for the
schematic view, must then be absent, and each must still name a device of the core's schematic.

Stops with a non-zero exit, and says why, when: a file is missing or unreadable; a saved device has
no [vds] or [vdss]; a device that the deck saves is not in the netlist that ran (ngspice drops such a
save without a word); a MOS of a group (from the netlist that ran) is neither saved nor excluded; an
excluded device does not exist; an extracted MOS of the core that is no dummy has no schematic
device, or a schematic device's pieces don't add up to it; the operating point needed ngspice's last
resort (a transient operating point); a margin or the line moved more than 0.5 mV over the last 5 us
(not a steady state).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

from loops import CORE_PATH, CoreMap, MapError, core_schematic, is_dummy, is_flat, subckts as parse_subckts
from loops import netlist_text as loops_netlist_text

ROOT = Path(__file__).resolve().parent.parent
folder = Path(os.environ.get("SIGNOFF_DIR", "."))
DECK = ROOT / "bench" / "sat.spice"
# group name -> instance path below the bench's XDUT
GROUPS = {"xv1": "xcore.xv1", "xv2": "xcore.xv2", "xvr": "xvr", "xbias": "xbias", "xfol": "xfol"}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
DRIFT_V = 0.5e-3     # largest change of a margin or of the line over the last TAIL_S
TAIL_S = 5e-6
FALLBACK = re.compile(r"transient op|timestep too small", re.I)  # ngspice's last resort for the op


def fail(message):
    sys.exit(f"sat.py: {message}")


def read_raw(path):
    """Variable names (lower case) and a (points, variables) array from an ngspice ASCII raw file."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        fail(f"can't read {path}: {error}")
    try:
        nvars = int(next(l for l in lines if l.lower().startswith("no. variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.lower().startswith("no. points:")).split(":")[1])
        start = next(k for k, l in enumerate(lines) if l.lower().startswith("variables:"))
        names = [lines[start + 1 + k].split()[1].lower() for k in range(nvars)]
        body = next(k for k, l in enumerate(lines) if l.lower().startswith("values:"))
        words = " ".join(lines[body + 1:]).split()
    except (StopIteration, ValueError, IndexError) as error:
        fail(f"{path} is not an ngspice ASCII raw file: {error}")
    # each point: its index, then nvars values
    if len(words) != npts * (nvars + 1):
        fail(f"{path}: {len(words)} numbers where {npts} points of {nvars} variables need {npts * (nvars + 1)}")
    data = np.array(words, dtype=float).reshape(npts, nvars + 1)[:, 1:]
    return names, data


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        line = "" if raw.startswith("*") else re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip():
            out.append(line.strip())
    return out


def netlist_text():
    try:
        return loops_netlist_text(folder)
    except MapError as error:
        fail(str(error))


def netlist_subckts(text):
    """{subckt name: [(instance name, model or subckt name)]} from the netlist that ran."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0].lower() == "x":
            target = [w for w in words[1:] if "=" not in w][-1].lower()
            subckts[current].append((words[0].lower(), target))
    return subckts


def mos_below(subckts, cell, prefix):
    """Paths of every kit MOS below an instance of CELL whose path is PREFIX."""
    found = []
    for inst, target in subckts.get(cell, []):
        if target in MOS:
            found.append(f"{prefix}.{inst}")
        elif target in subckts:
            found += mos_below(subckts, target, f"{prefix}.{inst}")
    return found


def group_cell(subckts, path):
    """The subcircuit that the instance path (below albanc) instantiates."""
    cell = "albanc"
    for inst in path.split("."):
        match = [t for i, t in subckts.get(cell, []) if i == inst]
        if len(match) != 1:
            fail(f"instance {inst} of {path} not found in .subckt {cell} of the netlist that ran")
        cell = match[0]
    return cell


def main():
    log = folder / "run.log"
    try:
        log_text = log.read_text()
    except OSError as error:
        fail(f"can't read {log}: {error}")
    bad = FALLBACK.search(log_text)
    if bad:
        fail(f"the operating point did not converge on its own ('{bad[0]}' in {log})")

    excluded, listed = {}, set()
    for line in DECK.read_text().splitlines():
        match = re.match(r"\*\s*exclude\s+(\S+)\s+(.+)", line)
        if match:
            excluded[match[1].lower()] = match[2].strip()
        if line.lower().startswith("save ") and "{$" not in line:  # the numbered loop is checked below
            listed |= set(re.findall(r"@n\.xdut\.(\S+?)\.nsg13_lv_[np]mos\[vdss?\]", line.lower()))

    names, data = read_raw(folder / "sat.raw")
    if "time" not in names or "v(line)" not in names:
        fail("sat.raw has no time or v(line)")
    time = data[:, names.index("time")]
    if time[-1] - time[0] < 2 * TAIL_S:
        fail(f"the run is {time[-1] * 1e6:.1f} us long, too short for the steady-state check")
    tail = time >= time[-1] - TAIL_S

    saved = {}
    for k, name in enumerate(names):
        match = re.fullmatch(r"(?:v\()?@n\.xdut\.(.+)\.nsg13_lv_[np]mos\[(vds|vdss)\]\)?", name)
        if match:
            saved.setdefault(match[1], {})[match[2]] = data[:, k]
    for path, vectors in saved.items():
        if set(vectors) != {"vds", "vdss"}:
            fail(f"{path}: [vds] and [vdss] are not both in sat.raw")

    text = netlist_text()
    subckts = netlist_subckts(text)
    try:
        cmap = CoreMap(core_schematic(ROOT), text) if is_flat(parse_subckts(text)) else None
    except MapError as error:
        fail(f"the extracted core: {error}")
    core = CORE_PATH + "."
    every, schematic_name, outside = {}, {}, set()
    for group, path in GROUPS.items():
        if cmap is None or not path.startswith(core):
            for device in mos_below(subckts, group_cell(subckts, path), path):
                every[device] = group
    if cmap is not None:
        # the extracted core: each MOS by its schematic device; dummies and the bank's switches are outside
        dummies = 0
        for piece in cmap.extracted.values():
            if piece.model not in MOS:
                continue
            device = core + piece.path
            owner = cmap.owner(piece.path)
            if owner is None:
                if not is_dummy(piece):
                    fail(f"extracted MOS {device} (on {' '.join(piece.nets)}) is no piece of any schematic device of the core")
                dummies += 1
                outside.add(device)
                continue
            schematic_name[device] = " + ".join(core + o for o in owner.split("+"))
            groups = {g for o in owner.split("+") for g, p in GROUPS.items() if (core + o).startswith(p + ".")}
            if len(groups) > 1:
                fail(f"extracted MOS {device} is a piece of {owner}, in more than one group")
            if groups:
                every[device] = groups.pop()
            else:
                outside.add(device)
        for path in sorted(excluded):
            if path.startswith(core):
                try:
                    pieces, _ = cmap.pieces(path[len(core):])
                except MapError as error:
                    fail(f"'* exclude {path}': {error}")
                reason = excluded.pop(path)
                for piece in pieces:
                    excluded[core + piece.path] = f"{reason} ({path})"
                    saved.pop(core + piece.path, None)  # the numbered saves take every piece; judge none of these
        for path in sorted(p for p in listed if p.startswith(core)):
            try:
                cmap.device(path[len(core):])
            except MapError as error:
                fail(f"saved in bench/sat.spice for the schematic view: {error}")
        listed = {p for p in listed if not p.startswith(core)}
        print(f"the core is extracted: {sum(d.model in MOS for d in cmap.extracted.values())} MOS, "
              f"{dummies} of them dummies (left out), {len(outside) - dummies} in the R1 bank's switches (no group)")
    # ngspice drops a `save` of a device that does not exist without a word: check the list here
    gone = sorted(listed - set(saved))
    if gone:
        fail("saved in bench/sat.spice but not in sat.raw (no such device in the netlist that ran): " + ", ".join(gone))
    for device in saved:
        if device not in every and device not in outside:
            fail(f"{device} is saved but is not a MOS of any group ({', '.join(GROUPS.values())})")
    for device in excluded:
        if device not in every:
            fail(f"'* exclude {device}' names no MOS of a group in the netlist that ran")
    missing = sorted(set(every) - set(saved) - set(excluded))
    if missing:
        more = (" (the extracted core's device numbers may run past the numbered saves' bound in bench/sat.spice)"
                if cmap is not None and any(m.startswith(core) for m in missing) else "")
        fail("MOS neither saved nor excluded in bench/sat.spice: " + ", ".join(missing) + more)
    both = sorted(set(saved) & set(excluded))
    if both:
        fail("MOS both saved and excluded in bench/sat.spice: " + ", ".join(both))
    saved = {d: v for d, v in saved.items() if d in every}

    line = data[:, names.index("v(line)")]
    drift = np.ptp(line[tail])
    if drift > DRIFT_V:
        fail(f"the line moved {drift * 1e3:.2f} mV over the last {TAIL_S * 1e6:.0f} us: not a steady state")

    margins, least = {}, {}
    print(f"{'device':28} {'VDS':>7} {'VDS,sat':>8} {'margin':>8}  (V, V, mV; at the run's end; the schematic device of an extracted one)")
    def order(device):  # by group, then schematic device, then piece number
        number = re.search(r"(\d+)$", device)
        return (list(GROUPS).index(every[device]), schematic_name.get(device, device), int(number[1]) if number else 0, device)

    for device in sorted(saved, key=order):
        vds, vdss = np.abs(saved[device]["vds"]), np.abs(saved[device]["vdss"])
        margin = vds - vdss
        if np.ptp(margin[tail]) > DRIFT_V:
            fail(f"{device}: its margin moved {np.ptp(margin[tail]) * 1e3:.2f} mV over the last "
                 f"{TAIL_S * 1e6:.0f} us: not a steady state")
        margins[device] = margin[-1]
        print(f"{device:28} {vds[-1]:7.3f} {vdss[-1]:8.3f} {margin[-1] * 1e3:8.1f}  {schematic_name.get(device, '')}")
        group = every[device]
        if group not in least or margin[-1] < margins[least[group]]:
            least[group] = device
    for group in GROUPS:
        if group not in least:
            fail(f"group {group} has no saved device")
    worst = min(margins, key=margins.get)
    named = f", a piece of {schematic_name[worst]}" if worst in schematic_name else ""
    print(f"least margin at xdut.{worst} ({margins[worst] * 1e3:.1f} mV{named})")
    for group in GROUPS:
        print(f"margin_{group}_mv = {margins[least[group]] * 1e3:.1f}")
    print(f"min_margin_mv = {margins[worst] * 1e3:.1f}")


if __name__ == "__main__":
    main()
