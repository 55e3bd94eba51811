"""Reads the core's SPICE subcircuits and flattens albanc_core into kit devices.

Every size that the layout draws comes from here (kind, w, l, ng, m and nets), parsed from
spice/*.spice as they stand: nothing is retyped in the layout script. Sizes are returned in um.

Conventions of the netlist that the layout keeps:
- `m` is a number of separate units: each is drawn as its own device, wired in parallel;
- `ng` is the number of gate fingers of one device (its `w` is the total over the fingers);
- MOS terminals are d g s b, rppd r1 r2 bn, cap_cmim plus (top plate) minus (bottom plate);
- cparasitic instances are the schematic's wire-load estimates: the drawn core has real wires
  in their place, so they are reported and dropped.
"""
import os
import re
import sys

SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
      "p": 1e-12, "f": 1e-15, "a": 1e-18}

# kit models -> (layout kind, terminal names in netlist order)
MODELS = {
    "sg13_lv_nmos": ("nmos", ["d", "g", "s", "b"]),
    "sg13_lv_pmos": ("pmos", ["d", "g", "s", "b"]),
    "rppd": ("rppd", ["r1", "r2", "bn"]),
    "cap_cmim": ("cmim", ["plus", "minus"]),
}
DROPPED = {"cparasitic"}


class NetlistError(Exception):
    pass


def value(text, params):
    """A SPICE number or a {parameter} of the enclosing subcircuit, in SI units."""
    t = text.strip().lower()
    if t.startswith("{") and t.endswith("}"):
        return expression(t[1:-1], params)
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", t)
    if not m:
        raise NetlistError(f"cannot read the number '{text}'")
    return float(m.group(1)) * SI.get(m.group(2) or "", 1.0)


def expression(text, params):
    """A {...} expression: numbers (with SI suffixes), parameters, + - * / and brackets."""
    import ast

    def num(m):
        return repr(value(m.group(0), {}))
    src = re.sub(r"(?<![a-z_])[0-9.]+(?:e[-+]?[0-9]+)?(?:meg|[tgkmunpfa])?(?![a-z_0-9])", num, text.strip())
    tree = ast.parse(src, mode="eval")

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id not in params:
                raise NetlistError(f"parameter {n.id} has no value")
            return params[n.id]
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
            v = ev(n.operand)
            return -v if isinstance(n.op, ast.USub) else v
        if isinstance(n, ast.BinOp) and isinstance(n.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            a, b = ev(n.left), ev(n.right)
            return {ast.Add: a + b, ast.Sub: a - b, ast.Mult: a * b,
                    ast.Div: a / b if b else float("nan")}[type(n.op)]
        raise NetlistError(f"cannot evaluate '{text}'")
    return ev(tree)


def logical_lines(path):
    """Lines with continuations joined, comments ('*' lines, '$' and ';' tails) removed."""
    out = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            s = line.strip()
            if not s or s.startswith("*"):
                continue
            s = re.split(r"\s[$;]|^[$;]", s)[0].strip()
            if not s:
                continue
            if s.startswith("+"):
                if not out:
                    raise NetlistError(f"{path}: continuation with nothing before it")
                out[-1] += " " + s[1:].strip()
            else:
                out.append(s)
    return out


class Subckt:
    def __init__(self, name, ports, defaults):
        self.name, self.ports, self.defaults, self.lines = name, ports, defaults, []


def read_subckts(paths):
    subs = {}
    for path in paths:
        cur = None
        for s in logical_lines(path):
            low = s.lower()
            if low.startswith(".subckt"):
                words = s.split()
                ports, defaults = [], {}
                for w in words[2:]:
                    if "=" in w:
                        k, v = w.split("=", 1)
                        defaults[k.lower()] = value(v, {})
                    elif w.lower() != "params:":
                        ports.append(w)
                cur = Subckt(words[1].lower(), ports, defaults)
                subs[cur.name] = cur
            elif low.startswith(".ends"):
                cur = None
            elif cur is not None and not low.startswith("."):
                cur.lines.append(s)
    return subs


class Device:
    """One kit device of the flattened core (one unit of its `m`)."""

    def __init__(self, path, kind, nets, w, l, ng, unit, m):
        self.path = path          # e.g. XV1.XMP1
        self.kind = kind          # nmos pmos rppd cmim
        self.nets = nets          # terminal name -> flat net
        self.w, self.l, self.ng = w, l, ng
        self.unit, self.m = unit, m   # unit index 0..m-1 of m separate units

    @property
    def name(self):
        return self.path.split(".")[-1]

    @property
    def owner(self):
        return ".".join(self.path.split(".")[:-1])

    def __repr__(self):
        return f"{self.path}[{self.unit}] {self.kind} w={self.w:g} l={self.l:g} ng={self.ng} {self.nets}"


def flatten(subs, top):
    """Devices of subcircuit `top`, with nets named as at its ports (inner nets as PATH.NET)."""
    if top not in subs:
        raise NetlistError(f"subcircuit {top} not found")
    devices, dropped = [], []

    def walk(sub, prefix, netmap, params):
        def net(n):
            if n in netmap:
                return netmap[n]
            if n in ("0", "gnd"):
                raise NetlistError(f"{sub.name}: global node {n} inside the core")
            return (prefix + "." if prefix else "") + n

        for s in sub.lines:
            words = s.split()
            inst = words[0]
            if inst[0].upper() != "X":
                raise NetlistError(f"{sub.name}: '{inst}' is not a subcircuit instance (kit devices only)")
            args = [w for w in words[1:] if "=" not in w]
            kv = {}
            for w in words[1:]:
                if "=" in w:
                    k, v = w.split("=", 1)
                    kv[k.lower()] = v
            model = args[-1].lower()
            nodes = args[:-1]
            path = (prefix + "." if prefix else "") + inst
            if model in DROPPED:
                dropped.append(path)
                continue
            if model in MODELS:
                kind, terms = MODELS[model]
                if len(nodes) != len(terms):
                    raise NetlistError(f"{path}: {model} needs {len(terms)} nodes, has {len(nodes)}")
                w = value(kv.get("w", "0"), params) * 1e6
                l = value(kv.get("l", "0"), params) * 1e6
                ng = int(round(value(kv.get("ng", "1"), params)))
                m = int(round(value(kv.get("m", "1"), params)))
                if w <= 0 or l <= 0:
                    raise NetlistError(f"{path}: w and l must be given")
                nets = {t: net(n) for t, n in zip(terms, nodes)}
                for u in range(m):
                    devices.append(Device(path, kind, nets, w, l, ng, u, m))
                continue
            if model not in subs:
                raise NetlistError(f"{path}: unknown model or subcircuit {model}")
            child = subs[model]
            if len(nodes) != len(child.ports):
                raise NetlistError(f"{path}: {model} has {len(child.ports)} ports, given {len(nodes)}")
            cparams = dict(child.defaults)
            for k, v in kv.items():
                if k == "m":
                    raise NetlistError(f"{path}: m on a subcircuit instance is not drawn")
                cparams[k] = value(v, params)
            cmap = {p: net(n) for p, n in zip(child.ports, nodes)}
            walk(child, path, cmap, cparams)

    t = subs[top]
    walk(t, "", {p: p for p in t.ports}, dict(t.defaults))
    return t.ports, devices, dropped


def without_estimates(paths, out):
    """The schematic view that LVS compares with the drawing: the given files unchanged but for
    their cparasitic lines (the wire-load estimates, which the drawing replaces with wires)."""
    lines = ["* Schematic view of the drawn core for LVS, written by layout/core.py: the files below,",
             "* their cparasitic wire-load estimates left out. Generated; not committed.", ""]
    for path in paths:
        lines.append(f"* ---- {os.path.relpath(path)} ----")
        dropped = 0
        with open(path) as f:
            raw = f.read().split("\n")
        i = 0
        while i < len(raw):
            line = raw[i]
            block = [line]
            while i + 1 < len(raw) and raw[i + 1].lstrip().startswith("+"):
                i += 1
                block.append(raw[i])
            i += 1
            words = re.split(r"\s[$;]", " ".join(b.lstrip("+") for b in block))[0].split()
            if words and words[0][0].upper() == "X" and any(w.lower() in DROPPED for w in words[1:]
                                                            if "=" not in w):
                dropped += 1
                continue
            lines += block
        lines.append(f"* ({dropped} wire-load estimates left out of {os.path.relpath(path)})")
    with open(out, "w") as f:
        f.write("\n".join(lines) + "\n")


def load(paths, top="albanc_core"):
    return flatten(read_subckts(paths), top)


if __name__ == "__main__":
    files = sys.argv[1:] or ["spice/core.spice", "spice/vcii.spice", "spice/r1bank.spice"]
    try:
        ports, devs, dropped = load(files)
    except (NetlistError, OSError) as e:
        print(f"netlist: {e}", file=sys.stderr)
        sys.exit(1)
    print("ports:", " ".join(ports))
    for d in devs:
        print(d)
    print("dropped (wire-load estimates):", " ".join(dropped))
