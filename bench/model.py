#!/usr/bin/env python3
"""model: the Verilog-A VCII model (model/vcii.va) against the transistors (architecture, section Model;
design review R20).

One command bench, run by sign-off at each corner on the netlist that it gives ($SIGNOFF_NETLIST: the
extracted core, the VR buffer, bias, follower and logic as schematics).

1. Characterisation, where each VCII sits in the core, at this corner. A copy of the extracted core
   (the product netlist is never changed) has each VCII terminal's devices moved behind a 0 V
   ammeter: the schematic devices of XV1 and XV2 on Y, X and Z (found in the extraction by their nets,
   as bench/loops.py finds its breaks) and the wire capacitance on those nets, so a VCII's X carries
   its share of the line's wire (X1's own loading). X's PMOS source (MP3) has an ammeter of its own:
   its DC current is X's class-A limit. The whole IP then runs in the canceller's fixture (pixel
   model, 4 pF line, follower, sampling load) at code 4 with a 10 kOhm source: an operating point
   (the terminals' levels) and eight .ac sweeps, 0.1 MHz to 1 GHz, each driven by one AC source: the
   pixel, or a test current into the line, Y1, Z1, Y2 (behind its damping resistor), X2, Z2 or VR.
   At each frequency, over the eight runs, least squares give each VCII's terminal equations
       V(Y) = Zy * I(Y) + Gyx * V(X)          I(X) = beta * I(Y) + Yx * V(X)            V(Z) = alpha * V(X) + Zz * I(Z)
   (currents into the block): alpha and beta unloaded (Thevenin, Norton), Zy and Zz series, so a
   loaded gain never counts the terminals' loss twice (first-cut study, section 3). From them:
   alpha, beta, ry = Re Zy, rz = Re Zz, gyx = Re Gyx, rx = 1 / Re Yx, cx = Im Yx / w, all at 1 MHz; ly, lz and
   tyx from the slopes of Im Zy, Im Zz and Im Gyx against w between 3 and 100 MHz (Gyx: X's reverse
   reach into Y's level, the line's swing on the shared bias lines; its slower part, the bias lines'
   filters, is left out: fitting tyx at 1 MHz instead brings Cn within 0.3% but overstates the reach
   threefold at 100 MHz and understates the peaking at 1-2 kOhm by 0.3-0.8 dB, runs/stabmap.md); fa, fb: one pole each fitted to alpha(f), beta(f) from 1 to
   300 MHz.
2. The model: a core of the same ports with two model VCIIs (one .model card each, written to
   $SIGNOFF_DIR/vcii_models.spice) and the kit's passives as spice/core.spice has them (C1, Y2's
   damping resistor, R2, the R1 bank with its switches), in the same IP: VR's output impedance is the
   VR buffer's own, X1's own loading is cx of VCII #1.
3. Cancelled capacitance at 1 MHz at each code 0-7, as the codes bench measures it (the line against
   the bare line), on the transistors and on the model: cn_err_pct is the worst |model - transistors|
   over the eight codes, in % of the transistors' figure.

Prints cn_err_pct, code4_model_pf, codeN_cn_pf and codeN_model_pf, and each VCII's alpha, beta, rx,
cx, ry, rz, gyx, tyx, ly, lz, fa, fb, vy, vx, vz, ilim (suffix 1 or 2). Exits non-zero when a run fails, a terminal can't be
found in the extraction, or a fit is not finite.
"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from loops import CORE, CoreMap, MapError, core_schematic, is_flat, subckts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/osdi/vcii.osdi"
# Each VCII's terminals: (instance in the core, {terminal: net of the core}); the nets as the extraction
# names them (ports keep the core's port name, inner nets their schematic name).
VCIIS = (("xv1", {"y": "y1", "x": "line", "z": "z1"}), ("xv2", {"y": "y2", "x": "x2", "z": "z2"}))
SOURCE = "xmp3"  # X's PMOS source: its DC current is X's class-A limit
# The AC experiments: the pixel source, or a 1 A test current into one net of the core.
TESTS = ("pix", "line", "y1", "z1", "y2c", "x2", "z2", "vr")
F_REF = 1e6  # the specification's frequency for the cancelled capacitance


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff")
    return value


def core_block(text):
    """(start, end) of the .subckt albanc_core ... .ends block in TEXT."""
    match = re.search(rf"(?ims)^\.subckt\s+{CORE}\b.*?^\.ends\b[^\n]*\n?", text)
    if not match:
        fail(f"no .subckt {CORE} in the netlist")
    return match.start(), match.end()


def probed_core(netlist):
    """The extracted core's text with each VCII terminal behind an ammeter and test-current sources."""
    cells = subckts(netlist)
    try:
        if not is_flat(cells):
            fail("the core in this netlist is not extracted (signoff sim --schematic?): the model bench "
                 "characterises the drawn core as signoff/albanc.toml simulates it")
        cmap = CoreMap(core_schematic(), netlist)
    except MapError as error:
        fail(f"the extracted core: {error}")
    moves = {}  # extracted element (lower case) -> {terminal position: new net}
    for instance, terminals in VCIIS:
        for terminal, net in terminals.items():
            owners = [d for p, d in cmap.schematic.items() if p.startswith(instance + ".") and net in d.nets
                      and (d.model.startswith("sg13_lv_") or d.model == "cap_cmim")]
            if not owners:
                fail(f"no device of {instance} on its {terminal.upper()} net '{net}' in the schematic view")
            for device in owners:
                try:
                    pieces, _ = cmap.pieces(device.path)
                except MapError as error:
                    fail(f"{instance} {terminal.upper()}: {error}")
                tail = "_p" if device.path == f"{instance}.{SOURCE}" else "_m"
                for piece in pieces:
                    for k, n in enumerate(piece.nets):
                        if n == net:
                            moves.setdefault(piece.path, {})[k] = net + tail
            # the wire capacitance on the terminal's net goes with the block (X1's own loading)
            for device in cmap.extracted.values():
                if device.model == "c":
                    for k, n in enumerate(device.nets[:2]):
                        if n == net:
                            moves.setdefault(device.path, {})[k] = net + "_m"
    start, end = core_block(netlist)
    lines = netlist[start:end].split("\n")
    seen = set()
    for i, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in moves:
            continue
        name = words[0].lower()
        seen.add(name)
        for k, new in moves[name].items():
            if words[1 + k].lower() != new.rsplit("_", 1)[0]:
                fail(f"{words[0]}: terminal {k} is {words[1 + k]}, expected {new.rsplit('_', 1)[0]}")
            words[1 + k] = new
        lines[i] = " ".join(words)
    missing = set(moves) - seen
    if missing:
        fail(f"elements {', '.join(sorted(missing)[:5])} not found in the extracted core's text")
    extra = []
    for instance, terminals in VCIIS:
        for terminal, net in terminals.items():
            extra.append(f"vm_{net} {net} {net}_m dc 0")
        x = terminals["x"]
        extra.append(f"vm_{x}_p {x}_m {x}_p dc 0")
    for test in TESTS[1:]:
        extra.append(f"it_{test} 0 {test} dc 0 ac {{t_{test}}}")
    if len(lines) > 1 and lines[1].startswith("+"):
        fail("the extracted core's .subckt line continues on a '+' line: the probes can't go after it")
    lines[1:1] = extra  # after the .subckt line (it is one line in Magic's netlist)
    return netlist[:start] + "\n".join(lines) + netlist[end:]


def model_core(cards):
    """spice/core.spice's albanc_core with both VCIIs replaced by model instances, its passives kept; its
    wire estimates left out as the drawing leaves them (X1's own loading is in cx of VCII #1)."""
    text = (ROOT / "spice/core.spice").read_text()
    start, end = core_block(text)
    out = []
    for line in text[start:end].split("\n"):
        words = line.split()
        name = words[0].lower() if words else ""
        if name == "xv1":
            out.append(f"N1 {words[1]} {words[2]} {words[3]} VSS {cards[0]}  $ VCII+ #1, the model")
        elif name == "xv2":
            out.append(f"N2 {words[1]} {words[2]} {words[3]} VSS {cards[1]}  $ VCII+ #2, the model")
        elif name.startswith("xcw_") or name.startswith("*"):
            continue
        else:
            out.append(line)
    if not any(line.startswith("N1 ") for line in out) or not any(line.startswith("N2 ") for line in out):
        fail("spice/core.spice's albanc_core has no XV1 and XV2 to replace")
    bank = (ROOT / "spice/r1bank.spice").read_text()
    r2 = re.search(r"(?ims)^\.subckt\s+albanc_r2\b.*?^\.ends\b[^\n]*\n?", text)
    if not r2:
        fail("no .subckt albanc_r2 in spice/core.spice")
    return "\n".join(out) + "\n" + r2[0] + "\n" + bank


def model_circuit(header, netlist, cards_file):
    """Deck lines: the kit, the netlist's cells less the extracted core, the model cards and the model
    core (spice/albanc.spice, the fixture and the sources follow). pre_osdi goes in the deck's .control:
    ngspice runs pre_ commands before it reads the circuit."""
    start, end = core_block(netlist)
    return [f'.include "{header}"', netlist[:start] + netlist[end:], f'.include "{cards_file}"',
            model_core(("vcii1", "vcii2"))]


def card(name, params):
    order = ("alpha", "beta", "rx", "cx", "ry", "rz", "gyx", "tyx", "ly", "lz", "fa", "fb", "vy", "vx", "vz", "ilim")
    return f".model {name} vcii " + " ".join(f"{k}={params[k]:.6e}" for k in order)


def fixture():
    """The canceller's fixture less its .include lines (the netlist brings the cells)."""
    return re.sub(r"(?im)^\.include\s+spice/\S+\s*$", "", (ROOT / "bench/fixture.spice").read_text())


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted|no such vector", log):
        fail(f"ngspice failed on {name}; see {folder}/{name}.log")
    return log


def codes_control(tag):
    """ngspice lines: cancelled capacitance at 1 MHz at each code, as the codes bench measures it."""
    return ["foreach c 0 1 2 3 4 5 6 7", "  alterparam code=$c", "  reset", f"  ac lin 1 {F_REF:g} {F_REF:g}",
            "  let cline = imag(-i(vpix)/v(line))/(2*pi*1e6)", "  let cbare = imag(-i(vpixb)/v(lineb))/(2*pi*1e6)",
            "  let cn = (cbare - cline)*1e12", f"  echo {tag}_cn_$c = $&cn", "end"]


def read_codes(log, tag):
    found = {int(k): float(v) for k, v in re.findall(rf"(?m)^{tag}_cn_(\d) = (\S+)", log)}
    if sorted(found) != list(range(8)):
        fail(f"the {tag} run printed {len(found)} of the eight codes")
    return [found[k] for k in range(8)]


def lstsq(rows, targets):
    coef, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    return coef


def at(freq, values, f0):
    """VALUES at F0, interpolated on log frequency (real and imaginary parts)."""
    x = np.log(freq)
    return complex(np.interp(math.log(f0), x, values.real), np.interp(math.log(f0), x, values.imag))


def pole(freq, gain, g0, lo, hi):
    """The pole f of gain = g0 / (1 + j f / fp), least squares on Im(g0 / gain) = f / fp over LO..HI;
    100 GHz when no lag shows there."""
    band = (freq >= lo) & (freq <= hi)
    lag = (g0 / gain[band]).imag
    slope = float(np.dot(freq[band], lag) / np.dot(freq[band], freq[band]))
    return 1 / slope if slope > 1e-12 else 1e11


def slope(freq, z, lo, hi):
    """Least-squares d(Im Z)/d(w) over LO..HI: an inductance for an impedance, a time for a gain."""
    band = (freq >= lo) & (freq <= hi)
    w = 2 * np.pi * freq[band]
    return float(np.dot(w, z[band].imag) / np.dot(w, w))


def inductance(freq, z, lo, hi):
    return max(slope(freq, z, lo, hi), 0.0)


def main():
    netlist_file = Path(env("SIGNOFF_NETLIST"))
    header = env("SIGNOFF_HEADER")
    folder = Path(env("SIGNOFF_DIR"))
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    if not OSDI.is_file():
        fail(f"{OSDI.relative_to(ROOT)} is missing: build it first (make osdi)")
    netlist = netlist_file.read_text()
    levels = (ROOT / "spice/albanc.spice").read_text()
    probed = probed_core(netlist)
    params = " ".join(f"t_{t}=0" for t in TESTS[1:])
    base = [f'.include "{header}"', levels, fixture(), f".param code=4 rs=10k e_pix=0 {params}",
            "VPIX pix 0 dc 0.75 ac {e_pix}", "VPIXB pixb 0 dc 0.75 ac {e_pix}"]

    # ---- 1. the transistors: levels, eight AC experiments at code 4, and the codes ----
    nodes = []
    for instance, terminals in VCIIS:
        for terminal in "yxz":
            net = terminals[terminal]
            nodes += [f"v(xdut.xcore.{net}_m)", f"i(v.xdut.xcore.vm_{net})"]
    control = [".control", "set num_threads=1", "op"]
    for instance, terminals in VCIIS:
        for terminal in "yxz":
            control += [f"let lv = v(xdut.xcore.{terminals[terminal]}_m)", f"echo level_{instance}_{terminal} = $&lv"]
        control += [f"let lb = i(v.xdut.xcore.vm_{terminals['x']}_p)", f"echo bias_{instance} = $&lb"]
    for test in TESTS:
        control += [f"alterparam {'e_pix' if test == 'pix' else 't_' + test}=1", "reset", "ac dec 20 1e5 1e9",
                    f"wrdata {folder}/exp_{test}.txt {' '.join(nodes)}",
                    f"alterparam {'e_pix' if test == 'pix' else 't_' + test}=0"]
    control += ["alterparam e_pix=1"] + codes_control("transistors") + [".endc", ".end", ""]
    (folder / "probed.spice").write_text(probed)
    log = run(folder, "transistors", "\n".join(["* model: the transistors, the core extracted, VCII terminals on ammeters",
                                                  *base[:1], f'.include "{folder}/probed.spice"', *base[1:], *control]))
    cn_t = read_codes(log, "transistors")

    data = []  # one complex array (frequency x vector of `nodes`) per experiment
    for test in TESTS:
        raw = np.loadtxt(folder / f"exp_{test}.txt")
        if raw.ndim != 2 or raw.shape[1] != 3 * len(nodes):
            fail(f"exp_{test}.txt: expected {3 * len(nodes)} columns")
        freq = raw[:, 0]
        data.append(raw[:, 1::3] + 1j * raw[:, 2::3])
    fits = {}
    for index, (instance, terminals) in enumerate(VCIIS, start=1):
        base_col = 6 * (index - 1)  # V and I at Y, X and Z: six vectors a VCII, in the order of `nodes`
        vy, iy, vx, ix, vz, iz = ([d[:, base_col + c] for d in data] for c in range(6))
        n = len(freq)
        zy, gy, beta, yx, alpha, zz = (np.zeros(n, complex) for _ in range(6))
        for f in range(n):
            zy[f], gy[f] = lstsq([[iy[e][f], vx[e][f]] for e in range(len(TESTS))], [vy[e][f] for e in range(len(TESTS))])
            beta[f], yx[f] = lstsq([[iy[e][f], vx[e][f]] for e in range(len(TESTS))], [ix[e][f] for e in range(len(TESTS))])
            alpha[f], zz[f] = lstsq([[vx[e][f], iz[e][f]] for e in range(len(TESTS))], [vz[e][f] for e in range(len(TESTS))])
        a0, b0, y0 = at(freq, alpha, F_REF), at(freq, beta, F_REF), at(freq, yx, F_REF)
        p = {
            "alpha": a0.real, "beta": b0.real,
            "rx": 1 / y0.real if y0.real > 0 else 1e9, "cx": y0.imag / (2 * math.pi * F_REF),
            "ry": at(freq, zy, F_REF).real, "rz": at(freq, zz, F_REF).real,
            "gyx": at(freq, gy, F_REF).real, "tyx": slope(freq, gy, 3e6, 1e8),
            "ly": inductance(freq, zy, 3e6, 1e8), "lz": inductance(freq, zz, 3e6, 1e8),
            "fa": pole(freq, alpha, a0.real, 1e6, 3e8), "fb": pole(freq, beta, b0.real, 1e6, 3e8),
        }
        for terminal in "yxz":
            match = re.search(rf"(?m)^level_{instance}_{terminal} = (\S+)", log)
            if not match:
                fail(f"no DC level of {instance}'s {terminal.upper()} in the log")
            p["v" + terminal] = float(match[1])
        match = re.search(rf"(?m)^bias_{instance} = (\S+)", log)
        if not match:
            fail(f"no bias current of {instance}'s X source in the log")
        p["ilim"] = abs(float(match[1]))
        if not all(math.isfinite(v) for v in p.values()) or p["cx"] < 0 or p["ry"] <= 0 or p["rz"] <= 0:
            fail(f"VCII #{index}: a fitted parameter is not finite or not physical: {p}")
        fits[index] = p
    (folder / "vcii_models.spice").write_text(
        f"* VCII model cards at {corner}, fitted by bench/model.py in the core (generated file)\n"
        + "\n".join(card(f"vcii{i}", fits[i]) for i in (1, 2)) + "\n")
    (folder / "vcii_models.json").write_text(json.dumps({"corner": corner, "vcii1": fits[1], "vcii2": fits[2]}, indent=1))

    # ---- 2. the model: two model VCIIs and the kit's passives, in the same IP ----
    deck = ["* model: GCM-2 with two model VCIIs (model/vcii.va) and the kit's passives",
            *model_circuit(header, netlist, folder / "vcii_models.spice"), *base[1:],
            ".control", "set num_threads=1", f"pre_osdi {OSDI}", "alterparam e_pix=1",
            *codes_control("model"), ".endc", ".end", ""]
    cn_m = read_codes(run(folder, "model", "\n".join(deck)), "model")

    errors = [100 * abs(m - t) / t for m, t in zip(cn_m, cn_t)]
    for code in range(8):
        print(f"code{code}_cn_pf = {cn_t[code]:.4f}")
        print(f"code{code}_model_pf = {cn_m[code]:.4f}")
    for index in (1, 2):
        for key, value in fits[index].items():
            print(f"{key}{index} = {value:.5g}")
    print(f"code4_model_pf = {cn_m[4]:.4f}")
    print(f"cn_err_pct = {max(errors):.3f}")


if __name__ == "__main__":
    main()
