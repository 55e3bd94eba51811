#!/usr/bin/env python3
"""loops: return ratios of Albanc's feedback loops under their real loads (design review R1, R3, R6).

Each loop is named in its block's SPICE by a comment `* loop break: NAME, PIN of DEVICE`. For each
loop and each instance of that block, this script copies the netlist that sign-off gives
($SIGNOFF_NETLIST), breaks the loop at that pin in the copy only, with a 0 V probe source and a
current source (Tian's double injection), and runs two .ac sweeps in the whole bench (fixture,
line, follower, load) under each of the real loads that the specification's rows name: every code 0-7
with a 10 kOhm source (RST_N low forces code 0; codes 0, 2, 4 and 6 close the R1 bank's dR switch at
VR) and top code 7 with a 100 kOhm source. The main loop is judged at top code with 100 kOhm only, as
its row says. One deck a loop runs the loads one after another (alterparam). The product netlist is
never changed.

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

On the extracted core (albanc_core listed with its layout in signoff/albanc.toml), the VCIIs' devices
and C1 lose their names: the netlist is flat and its devices are renumbered. The break is then found by
its terminal nets: the block's schematic view (the one that LVS compared, named by the cell's
`schematic` in signoff/albanc.toml) is flattened with the extraction's net names (an inner net n of
instance XV1 is xv1_n, a port keeps its parent's net), and every extracted device of the same model on
the same nets (a MOS's drain and source either way round) is a piece of the schematic device: all the
pieces are broken together, behind one probe. Their total size must be the schematic device's (MOS:
W times m, within 1%; MIM: area), or the break is refused. CoreMap below does this, for sat.py and
noise.py too. The VR buffer's loops stay in its schematic.

Prints, for each local loop, pm_<instance>_<loop>_c<code>_<source>_deg under each load and
pm_<instance>_<loop>_deg, its least over them; pm_10k_min_deg, the least local margin over the codes at
10 kOhm; pm_min_deg, the least over every loop and load; vr_level_ugf_khz (top code, 100 kOhm), main_gm_db
and main_t_max. Exits non-zero when a simulation fails or a loop can't be found or measured.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import configfiles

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
# The loads (code, source): every code at 10 kOhm, then top code at 100 kOhm, where the main loop's row
# and the level loop's unity-gain frequency are read.
LOADS = [(code, "10k") for code in range(8)] + [(7, "100k")]
TOP = (7, "100k")
OHMS = {"10k": 10e3, "100k": 100e3}


def fail(message):
    print(f"loops: {message}", file=sys.stderr)
    sys.exit(1)


def env(name):
    value = os.environ.get(name)
    if not value:
        fail(f"${name} is not set: run this bench through signoff")
    return value


# ---- The drawn core: its schematic devices in the extracted netlist (used by sat.py and noise.py too) ----
CORE = "albanc_core"         # the drawn block, a leaf cell of signoff/albanc.toml
CORE_PATH = "xcore"          # its instance in albanc (spice/albanc.spice)
CONFIG = "signoff/albanc.toml"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIXES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9),
            ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))


class MapError(Exception):
    """A schematic device that is not in the extracted netlist, or not whole."""


class Device:
    """One leaf device: its path (instance names joined by dots, lower case), model, nets and sizes."""

    def __init__(self, path, model, nets, params):
        self.path, self.model, self.nets, self.params = path, model, nets, params

    def key(self):
        """What LVS matches: the model and the nets (a MOS's drain and source either way round)."""
        if self.model in MOS:
            drain, gate, source, body = self.nets
            return (self.model, tuple(sorted((drain, source))), gate, body)
        return (self.model, tuple(self.nets))

    def size(self):
        """Total MOS width (w is over all fingers; m multiplies) or MIM area, in m or m2."""
        need = ("w",) if self.model in MOS else ("w", "l") if self.model == "cap_cmim" else None
        if need is None:
            raise MapError(f"{self.path}: no size rule for model {self.model}")
        if any(k not in self.params for k in need):
            raise MapError(f"{self.path}: no value for {' or '.join(need)} ({self.model})")
        area = self.params["w"] * (self.params["l"] if self.model == "cap_cmim" else 1.0)
        return area * self.params.get("m", 1.0)


def spice_lines(text):
    """Logical lines of a netlist: continuations joined, comment lines and inline comments ($ ;) dropped."""
    out = []
    for raw in text.splitlines():
        line = "" if raw.lstrip().startswith("*") else re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip():
            out.append(line.strip())
    return out


def number(text, params):
    """A SPICE value (1.5u, 10Meg) or a {expression} over PARAMS, as a float."""
    def token(match):
        word = match[0].lower()
        if word[0].isalpha() or word[0] == "_":
            if word not in params:
                raise MapError(f"unknown parameter '{word}' in '{text}'")
            return repr(params[word])
        digits = re.match(r"(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?", word)
        rest = word[digits.end():]
        scale = next((factor for suffix, factor in SUFFIXES if rest.startswith(suffix)), 1.0)
        return repr(float(digits[0]) * scale)

    body = text.strip().strip("{}'")
    expr = re.sub(r"[A-Za-z_]\w*|(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[A-Za-z]*", token, body)
    if re.search(r"[^0-9eE.+\-*/() ]", expr):
        raise MapError(f"can't evaluate '{text}'")
    return float(eval(expr, {"__builtins__": {}}, {}))  # digits and operators only, checked above


def subckts(text):
    """{name: (ports, defaults, [words of each element line])} of every .subckt in TEXT, lower case."""
    found, current = {}, None
    for line in spice_lines(text):
        words = line.lower().replace(" = ", "=").split()
        if words[0] == ".subckt":
            ports = [w for w in words[2:] if "=" not in w and w != "params:"]
            defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = found[words[1]] = (ports, defaults, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(words)
    return found


def flatten(cells, name, nets=None, params=None, prefix="", path=""):
    """Leaf devices below .subckt NAME, with nets named as an extraction names them: a port takes its
    parent's net, an inner net n of instance X1 becomes x1_n (x1/n), nested as x1_x2_n."""
    ports, defaults, body = cells[name]
    scope = {}
    for key, text in defaults.items():
        scope[key] = number(text, scope)
    scope.update(params or {})
    mapping = dict(zip(ports, nets)) if nets else {port: port for port in ports}

    def net(node):
        return mapping.get(node, node if node in ("0", "gnd") else prefix + node)

    for words in body:
        given = {}
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                try:
                    given[key] = number(text, scope)
                except (MapError, ValueError, SyntaxError, ZeroDivisionError):
                    pass  # a string or a model parameter the map has no use for
        nodes = [w for w in words[1:] if "=" not in w]
        if words[0][0] == "x":
            model, nodes = nodes[-1], nodes[:-1]
        else:  # a primitive: R, C, V, ... (the extraction's parasitic capacitors)
            model, nodes = words[0][0], nodes[:2]
        if model in cells:
            yield from flatten(cells, model, [net(n) for n in nodes], given, f"{prefix}{words[0]}_", f"{path}{words[0]}.")
        else:
            yield Device(f"{path}{words[0]}", model, [net(n) for n in nodes], given)


def is_flat(cells):
    """True when the netlist's albanc_core instantiates no subcircuit that the netlist defines."""
    if CORE not in cells:
        raise MapError(f"the netlist that ran has no .subckt {CORE}")
    return not any(words[0][0] == "x" and [w for w in words if "=" not in w][-1] in cells for words in cells[CORE][2])


def core_schematic(root=ROOT):
    """The core's schematic view as LVS compared it: the files of the cell's `schematic` key in CONFIG
    or a file that it includes."""
    try:
        tables = configfiles.parts(CONFIG, root)
    except configfiles.ConfigError as error:
        raise MapError(str(error))
    cells = [cell for _, table in tables for cell in table.get("cell", []) if cell.get("name") == CORE]
    if len(cells) != 1 or not cells[0].get("schematic"):
        raise MapError(f"{CONFIG} and its includes have no single [[cell]] {CORE} with a schematic")
    files = cells[0]["schematic"]
    texts = []
    for name in [files] if isinstance(files, str) else files:
        try:
            texts.append((root / name).read_text())
        except OSError as error:
            raise MapError(f"can't read the core's schematic view {name}: {error} (make layout writes it)")
    return "\n".join(texts)


def netlist_text(folder):
    """The netlist that a deck ran: FOLDER's run.sp and the netlist files it includes (not the kit's)."""
    texts, seen, queue = [], set(), [Path(folder) / "run.sp"]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise MapError(f"can't read the netlist {path}: {error}")
        texts.append(text)
        for name in re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)", text):
            inc = Path(name) if Path(name).is_absolute() else Path(folder) / name
            if inc.suffix in (".spice", ".sp", ".cir") and inc.exists() and "libs.tech" not in str(inc):
                queue.append(inc)
    return "\n".join(texts)


class CoreMap:
    """The core's schematic devices and their pieces in the extracted netlist, matched by model and nets."""

    def __init__(self, schematic_text, extracted_text):
        schematic, extracted = subckts(schematic_text), subckts(extracted_text)
        for cells, view in ((schematic, "schematic view"), (extracted, "extracted netlist")):
            if CORE not in cells:
                raise MapError(f"the {view} has no .subckt {CORE}")
        self.schematic = {d.path: d for d in flatten(schematic, CORE)}
        self.extracted = {d.path: d for d in flatten(extracted, CORE)}
        self.by_key, self.schematic_by_key = {}, {}
        for devices, index in ((self.extracted, self.by_key), (self.schematic, self.schematic_by_key)):
            for device in devices.values():
                if device.model in MOS or device.model == "cap_cmim":
                    index.setdefault(device.key(), []).append(device)

    def device(self, path):
        path = path.lower()
        if path not in self.schematic:
            raise MapError(f"no device {path} in the schematic view of {CORE}")
        return self.schematic[path]

    def pieces(self, path):
        """The extracted devices that make up schematic device PATH, and the schematic devices that
        share its nets (parallel devices, which LVS merges and no net can tell apart)."""
        device = self.device(path)
        key = device.key()
        found, twins = self.by_key.get(key, []), self.schematic_by_key.get(key, [device])
        where = " ".join(device.nets)
        if not found:
            raise MapError(f"{path} ({device.model} on {where}): no extracted device of that model on those nets")
        want, got = sum(d.size() for d in twins), sum(d.size() for d in found)
        if abs(got - want) > 0.01 * want:
            raise MapError(f"{path} ({device.model} on {where}): the extracted pieces {', '.join(d.path for d in found)} "
                           f"add up to {got:.4g} where the schematic has {want:.4g}")
        if device.model in MOS:
            lengths = {round(d.params.get('l', 0) * 1e9) for d in found + twins}
            if len(lengths) != 1:
                raise MapError(f"{path}: its pieces' lengths {sorted(lengths)} nm differ from the schematic's")
        return found, twins

    def owner(self, name):
        """The schematic devices (joined by '+') whose piece extracted device NAME is, or None."""
        device = self.extracted.get(name.lower())
        if device is None:
            return None
        twins = self.schematic_by_key.get(device.key())
        return "+".join(sorted(d.path for d in twins)) if twins else None


def is_dummy(device):
    """A MOS with every terminal on one net: a dummy, which LVS drops and which carries no current."""
    return device.model in MOS and len(set(device.nets)) == 1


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


def locate(cells, cmap, name, instance, pin, device):
    """Where a break goes: (subcircuit to copy, its instance path below XDUT, [(device, terminal
    position)], the net that the break cuts, what is broken, in words)."""
    inside_core = instance == CORE_PATH or instance.startswith(CORE_PATH + ".")
    if cmap is None or not inside_core:
        body = subckt_lines(cells, name)
        for words in body:
            if words[0] == device.lower():
                return name, instance, [(words[0], pin)], words[1 + pin], f"{device} (by name)"
        fail(f"no device {device} in .subckt {name}")
    path = ".".join(instance.split(".")[1:] + [device]).lower()
    try:
        found, twins = cmap.pieces(path)
    except MapError as error:
        fail(f"loop break at {['drain', 'gate', 'source', 'body'][pin] if device.lower().startswith('xm') else 'pin ' + str(pin)} "
             f"of {path} on the extracted core: {error}")
    net = cmap.device(path).nets[pin]
    cuts = []
    for piece in found:
        if piece.model in MOS and pin in (1, 3):
            spots = [pin]
        else:
            spots = [k for k, n in enumerate(piece.nets) if n == net]
        if len(spots) != 1:
            fail(f"loop break at {path}: extracted device {piece.path} has net {net} on {len(spots)} terminals")
        cuts.append((piece.path, spots[0]))
    shared = f", with {', '.join(d.path for d in twins if d.path != path)} on the same nets" if len(twins) > 1 else ""
    return CORE, CORE_PATH, cuts, net, f"{path} as extracted: {', '.join(p for p, _ in cuts)}{shared}"


def subckt_lines(cells, name):
    if name not in cells:
        fail(f"no .subckt {name} in the netlist")
    return cells[name][2]


def probed(body, name, cuts, node):
    """The subcircuit's text renamed NAME_t, each cut device's terminal moved from NODE to NODE_t, and the
    probe (a 0 V source and a current source) between them."""
    lines, todo, first = body.split("\n"), dict(cuts), None
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in todo:
            spot = 1 + todo.pop(words[0].lower())
            if words[spot].lower() != node.lower():
                fail(f"{words[0]} in .subckt {name}: terminal {spot - 1} is {words[spot]}, not {node}")
            words[spot] = node + "_t"
            lines[k] = " ".join(words)
            first = k if first is None else first
    if todo or first is None:
        fail(f"devices {', '.join(todo)} not found in .subckt {name}")
    lines[first + 1:first + 1] = [f"vtian {node}_t {node} dc 0 ac {{1-tian}}", f"itian 0 {node}_t dc 0 ac {{tian}}"]
    return re.sub(rf"(?im)^(\.subckt\s+){name}\b", rf"\1{name}_t", "\n".join(lines))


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
    netlist_file = env("SIGNOFF_NETLIST")
    netlist = Path(netlist_file).read_text()
    header = env("SIGNOFF_HEADER")
    folder = Path(env("SIGNOFF_DIR"))
    cells = subckts(netlist)
    try:
        cmap = CoreMap(core_schematic(), netlist) if is_flat(cells) else None
    except MapError as error:
        fail(f"the extracted core: {error}")
    # The level above the leaf cells; the cells themselves (the core too) come from the netlist.
    levels = (ROOT / "spice/albanc.spice").read_text()
    whole = netlist + "\n" + levels
    cells.update({k: v for k, v in subckts(levels).items() if k not in cells})
    # The level above must fit the cells that ran: a core whose ports changed since it was drawn (its
    # extracted netlist is the drawing's) makes ngspice refuse every deck below with no better word.
    for words in cells["albanc"][2]:
        target = [w for w in words if "=" not in w][-1]
        if words[0][0] == "x" and target in cells and len([w for w in words[1:] if "=" not in w]) - 1 != len(cells[target][0]):
            fail(f"spice/albanc.spice connects {len([w for w in words[1:] if '=' not in w]) - 1} nets to {words[0]} "
                 f"({target}), whose netlist has {len(cells[target][0])} ports: is the drawn core older than its "
                 f"schematic? (make layout)")
    fixture = re.sub(r"(?im)^\.include\s+spice/\S+\s*$", "", (ROOT / "bench/fixture.spice").read_text())
    results, main_gm, main_max, level_ugf = {}, None, None, None
    print(f"loops: the core is {'extracted (breaks found by their nets)' if cmap else 'its schematic (breaks by name)'}")
    for path, name, instances in BLOCKS:
        for loop, pin, device in breaks(path):
            for instance in instances:
                target, owner_path, cuts, node, what = locate(cells, cmap, name, instance, pin, device)
                parts = [probed(subckt(whole, target), target, cuts, node)]
                below, path_up = target, owner_path.split(".")
                while below != "albanc":
                    parent = PARENTS[below]
                    owner = path_up.pop()
                    parts.append(retarget(whole, parent, owner, below))
                    below = parent
                label = f"{instance.replace('xcore.', '').replace('xcore', 'core')}_{loop}".lower()
                probe = ".".join(["xdut", *owner_path.split(".")])
                deck = folder / f"loop_{label}.sp"
                loads = [TOP] if name == "albanc_core" else LOADS
                start = START_HZ.get((name, loop), 10.0)
                runs = []
                for code, rs in loads:
                    tag = f"c{code}_{rs}"
                    runs += [f"alterparam code={code}", f"alterparam rs={OHMS[rs]:g}"]
                    for tian, kind in ((0, "v"), (1, "i")):
                        runs += [f"alterparam tian={tian}", "reset", f"ac dec 40 {start:g} 1e10",
                                 f"wrdata {folder}/loop_{label}_{tag}_{kind}.txt v({probe}.{node}_t) i(v.{probe}.vtian)"]
                deck.write_text("\n".join([
                    f"* loops: {label}, broken at {['drain', 'gate', 'source', 'body'][pin] if device.lower().startswith('xm') else 'pin ' + str(pin)} of {what}",
                    f'.include "{header}"', f'.include "{netlist_file}"', levels, *parts,
                    fixture.replace(" albanc\n", " albanc_t\n"),
                    ".param code=7 rs=100k tian=0",
                    "VPIX pix 0 dc 0.75", "VPIXB pixb 0 dc 0.75",
                    ".control", "set num_threads=1", *runs, ".endc", ".end", ""]))
                print(f"loops: {label} broken at {what}")
                done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=3600)
                (folder / f"loop_{label}.log").write_text(done.stdout + done.stderr)
                if done.returncode or re.search(r"(?m)^(Error|ERROR)|Timestep too small|simulation\(s\) aborted", done.stdout + done.stderr):
                    fail(f"ngspice failed on loop {label}; see {folder}/loop_{label}.log")
                for code, rs in loads:
                    tag = f"c{code}_{rs}"
                    freq, vb1, i1 = read_runs(folder / f"loop_{label}_{tag}_v.txt")
                    _, vb2, i2 = read_runs(folder / f"loop_{label}_{tag}_i.txt")
                    t = 1 / (1 + vb1 + (-i2)) - 1
                    if not np.all(np.isfinite(t)):
                        fail(f"loop {label} ({tag}): the return ratio is not finite")
                    if name == "albanc_core":
                        main_gm = margins(freq, t, positive=True)
                        main_max = float(np.max(np.abs(t)))
                        if main_gm is None:  # the phase never crosses 180 degrees: the margin is set by |T|'s peak
                            main_gm = -20 * math.log10(main_max)
                        print(f"main_t_max = {main_max:.4f}")
                        continue
                    results[(label, code, rs)] = margins(freq, t, positive=False)
                    print(f"pm_{label}_{tag}_deg = {results[(label, code, rs)]:.2f}")
                    if (name, loop) == LEVEL and (code, rs) == TOP:
                        level_ugf = unity_gain(freq, t)
                if name != "albanc_core":
                    least = min((v, k) for k, v in results.items() if k[0] == label)
                    print(f"pm_{label}_deg = {least[0]:.2f}")
                    print(f"loops: {label} has its least margin at code {least[1][1]} with {least[1][2]}Ohm")
    if not results or main_gm is None:
        fail("no loop was measured")
    if level_ugf is None:
        fail(f"no '* loop break: {LEVEL[1]}, ...' in .subckt {LEVEL[0]}: the VR's level loop was not measured")
    at_10k = [v for (label, code, rs), v in results.items() if rs == "10k"]
    if len(at_10k) != sum(rs == "10k" for _, rs in LOADS) * len({k[0] for k in results}):
        fail("not every code was measured at 10 kOhm")
    least = min((v, k) for k, v in results.items())
    print(f"pm_10k_min_deg = {min(at_10k):.2f}")
    print(f"pm_min_deg = {least[0]:.2f}")
    print(f"loops: the least margin is {least[1][0]}'s at code {least[1][1]} with {least[1][2]}Ohm")
    print(f"vr_level_ugf_khz = {level_ugf / 1e3:.4g}")
    print(f"main_gm_db = {main_gm:.3f}")


if __name__ == "__main__":
    main()
