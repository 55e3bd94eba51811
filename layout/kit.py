"""IHP SG13G2 layers and rule values, one table built from the kit's own files.

Layers: the kit's KLayout layer properties (name.purpose -> GDS layer/datatype).
Rules: the technology table of the kit's PCell library (the values its PCells draw with),
in um. Names follow the kit's rule names (M1_b is Metal1 spacing, V1_c1 the Metal1 end
enclosure of Via1, Mn_* and Vn_* hold for Metal2..Metal5 and Via2..Via4).
"""
import json
import os
import re
import sys

PDK = os.environ.get("PDK_ROOT", "")
KLAYOUT = os.path.join(PDK, "ihp-sg13g2", "libs.tech", "klayout")
LYP = os.path.join(KLAYOUT, "tech", "sg13g2.lyp")
TECH = os.path.join(KLAYOUT, "python", "sg13g2_pycell_lib", "sg13g2_tech.json")

GRID = 0.005      # manufacturing grid, um


def _need(path):
    if not os.path.isfile(path):
        sys.exit(f"kit: {path} not found (is PDK_ROOT set to the IHP SG13G2 kit?)")


def read_layers():
    """{'Metal1': (8, 0), 'Metal1.pin': (8, 2), ...}: drawing purpose under the bare name."""
    _need(LYP)
    text = open(LYP).read()
    table = {}
    for name, src in re.findall(r"<name>([^<]+)</name>\s*<source>([^<]+)</source>", text):
        m = re.fullmatch(r"(\d+)/(\d+)(?:@\d+)?", src.strip())
        base = re.sub(r"\s*-\s*\(.*\)$", "", name.strip())
        if not m or "." not in base:
            continue
        layer, purpose = base.split(".", 1)
        ld = (int(m.group(1)), int(m.group(2)))
        table[f"{layer}.{purpose}"] = ld
        if purpose == "drawing":
            table[layer] = ld
    for need in ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3",
                 "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "NWell", "pSD", "MIM"]:
        if need not in table:
            sys.exit(f"kit: layer {need} missing from {LYP}")
    return table


def read_rules():
    _need(TECH)
    return json.load(open(TECH))["techParams"]


LAYERS = read_layers()
RULES = read_rules()

# Metal stack used by the routing: (metal, via above it, metal above)
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4", ("Metal5", "TopMetal1"): "TopVia1"}


def rule(name):
    if name not in RULES:
        sys.exit(f"kit: rule {name} missing from {TECH}")
    return float(RULES[name])


def metal_rules(metal):
    """(min width, min space, end enclosure of a via) of a routing metal."""
    if metal == "Metal1":
        return rule("M1_a"), rule("M1_b"), rule("M1_c1")
    if metal == "TopMetal1":
        return rule("TM1_a"), rule("TM1_b"), rule("TV1_d")
    return rule("Mn_a"), rule("Mn_b"), rule("Mn_c1")


def via_rules(via):
    """(cut size, cut space, side enclosure by the metals, end enclosure by the metals)."""
    if via == "Via1":
        return rule("V1_a"), rule("V1_b"), rule("V1_c"), rule("V1_c1")
    if via == "TopVia1":
        return rule("TV1_a"), rule("TV1_b"), rule("TV1_c"), rule("TV1_c")
    return rule("Vn_a"), rule("Vn_b"), rule("Vn_c"), rule("Vn_c1")


def snap(x):
    """A coordinate on the 5 nm grid."""
    return round(round(x / GRID) * GRID, 4)


def snap_up(x):
    import math
    return round(math.ceil(x / GRID - 1e-6) * GRID, 4)
