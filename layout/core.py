#!/usr/bin/env python3
"""albanc_core drawn: both VCIIs (with their level shifts and bypass MIMs), C1, R2 and its lead, the
R1 bank and Y2's damping resistor, on IHP SG13G2.

    python3 layout/core.py [--out build/layout] [--png docs/layout.png]

Reads spice/core.spice, spice/vcii.spice and spice/r1bank.spice (layout/netlist.py: every
kind, w, l, ng, m and net comes from there), makes each distinct device with the kit's PCells
(layout/pcells.py under $PYTHON_EXE), and places and wires them with gdstk into
build/layout/albanc_core.gds, top cell albanc_core. No router or generator library: rows of
devices, one routing channel under each row, hand-written paths.

Floor plan, top to bottom (the ROWS table below): C1, then VCII #1 (sensor PMOS, cascodes and
the level shift's PMOS stack, sensor NMOS, the level shift's resistor and NMOS stack, Z buffer
NMOS, Z buffer PMOS), VCII #2 with its level-shift rows first and the rest in mirror order (so that
VCII #2's rows that hold X2, buffer NMOS, sensor NMOS and PMOS, sit together right over the
resistors that X2 feeds), the resistor rows (R1 and R2 units interleaved) and the R1 bank's
switches. A row wider than ROW_MAX_W wraps; a matched cluster then wraps as pieces that are each
common-centroid (pieces of a pair hold both devices' units evenly, and pieces with an odd count of
each are mirrored row by row); a series stack is never cut. A MOS finger wider than FINGER_W_MAX is
folded into an even number of fingers (reported). Each VCII's bypass MIM (CS, B to G) sits on
Metal5 and TopMetal1 over its own sensor NMOS rows, where B and G are; R2's lead (XCL, from
R2's tap Y1L, one unit from Y1, to Z2) sits the same way over the R1 and R2 strings, where R2's
ends are. Every port of the .subckt line but the side ports (SIDE_PORTS: LINE) comes out as a
Metal4 trunk to the bottom edge, labelled there on Metal4 in the top cell; a side port leaves on its
Metal3 track at the nearer side edge, labelled there on Metal3.

The schematic's wire-load estimates (cparasitic XCW_*) are not drawn: LVS refuses them as ideal
elements, so core.py also writes build/layout/albanc_core.schematic.spice, the core's files less
those lines, which signoff/core.toml compares the drawing with.

Wiring, the same everywhere:
- Metal1 stays in the devices: source and drain strips run down to a pad and a Via1 under the
  active; gate fingers are joined by a GatPoly strap over the active, contacted at its left end;
- Metal2 stubs run straight down from each pin into the channel under its row;
- Metal3 tracks run along the channel, one per net, packed by the left-edge rule;
- Metal4 trunks run up and down, one per net that leaves its row, joining its tracks;
- C1 sits on Metal5 (bottom plate, Z1) and TopMetal1 (top plate, Y2C), reached by Via4 and
  TopVia1 tabs at its lower edge, above the trunks of Z1 and Y2C;
- a MIM over the rows (MIM_ROWS) lands its bottom plate (G, Z2) by a Via4 on that net's trunk,
  which runs under the plate; its top plate (B, Y1L) reaches out by a TopMetal1 tab to a Metal5
  island beside the plate, on its own trunk. No other Via4 stands under a plate (checked). A
  bypass plate may cover any other trunk; the lead's nets are quiet, so no other trunk runs
  under its plate (kept out when the trunks are placed, checked on the drawing);
- an rppd longer than RPPD_SEG_MAX (the level shift's 76 um) is drawn as straight series
  segments side by side (LVS merges them by length; each joint adds two heads, +2.5% on the
  level shift's 38.7 kOhm at tt).
Wells and taps (kit notes): one NWell over each PMOS row and its ntap1 on WELL_NET (VDD), ptap1
at the ends of every substrate row on the NMOS bodies' net, all joined by metal. A PMOS with its
body on another net (MP1C on B1) gets an NWell of its own in its row, with its own ntap1 and
dummies on that net, ISLAND_GAP from its neighbours; PMOS rows one over the other whose wells
differ in net are set apart to the same rules. Taps stand closer in rows of tall actives, so that
the far end of every active stays within LU.a's and LU.b's 20 um of a tie.
"""
import argparse
import json
import os
import subprocess
import sys
import tempfile

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import kit  # noqa: E402
import netlist  # noqa: E402
from kit import LAYERS, rule, snap  # noqa: E402

TOP = "albanc_core"
SCHEMATIC = ["spice/core.spice", "spice/vcii.spice", "spice/r1bank.spice"]

# ---- Dimensions (um, on the 5 nm grid) ----
CUT1 = rule("V1_a")                       # Via1 and Via2..Via4 cuts (0.19)
VIA_PAD = snap(CUT1 + 2 * rule("V1_c1"))  # square metal pad around a cut: end enclosure all round (0.29)
STUB_W = rule("Mn_a")                     # Metal2 stub width (0.20)
CONT = rule("Cnt_a")                      # contact (0.16)
STRAP_H = snap(CONT + 2 * rule("Cnt_d"))  # GatPoly strap: a contact and its poly enclosure (0.30)
STRAP_LAP = 0.05                          # strap overlaps the fingers' ends
GATE_X = -0.38                            # gate contact centre, left of the active (its pad clears strip 0 by M1_b)
GATE_CLEAR = 0.05                         # element outline past the gate pad
STRIP_W = rule("M1_a")                    # source/drain strip extension, the PCell's strip width (0.16)
STRIP_LAP = 0.10                          # the extension overlaps the strip inside the active
SD_PITCH = rule("Cnt_a") + 2 * rule("Cnt_f")  # strip pitch less the gate length (0.38)
RPPD_NEAR, RPPD_FAR = 0.25, 0.75          # rppd pins across the head (fraction of w): stubs 0.5 w apart
RPPD_PIN_SPAN = 1.0                       # ...of at least this w: a narrower head's pads overhang it (Metal2 space)
RPPD_SEG_MAX = 10.0                       # a longer rppd is drawn as series segments (about a MOS row's height)
SD_PAD_Y = -0.55                          # source/drain Via1 centre under the active (below the fingers' 0.18 end)
ELEM_GAP = 0.70                           # between neighbouring elements' outlines in a row
ROW_MAX_W = 57.0                          # a row wraps past this width (C1 is about 53 um wide; 62 left two rows 63 um wide)
CHAN_TOP = 1.10                           # row baseline to the first track's centre
TRACK_W = 0.30                            # Metal3 track, under the wide-metal width (Mn_e_w 0.39)
TRACK_PITCH = 0.60                        # track width + Metal3 space (0.21) with margin
TRACK_END = 0.20                          # a track runs past its outermost cut
TRACK_MIN = 2 * TRACK_END + kit.snap_up(rule("Mn_d") / TRACK_W)  # least track length (Metal3 area, Mn.d)
TRUNK_W = 0.30                            # Metal4 trunk
TRUNK_PITCH = 0.70
TRUNK_EDGE = 0.50                         # trunks keep this far inside the outline
TRACK_SPACE_MARGIN = 0.10                 # tracks sharing a row of the channel: Metal3 space plus this
ROW_GAP = 1.20                            # last track of a channel to the next row's outline
TAP_W = 1.0                               # ntap1 1 um wide (NBL.a); ptap1 the same
TAP_EVERY = 30.0                          # taps at most this far apart along a row (LU.a: 20 um to a tie)
TAP_REACH = 19.5                          # a tie's reach over its row's actives, less a margin (LU.a, LU.b 20 um)
SPLIT_W = 22.0                            # a wider MOS is drawn as parallel pieces with taps between
FINGER_W_MAX = 18.0                       # a wider finger is folded: its far end keeps within the taps' reach
NWELL_MARGIN = 0.50                       # NWell past the PMOS actives and ntap1 (NW.c 0.31)
NWELL_END = 0.20                          # NWell past the end elements' outlines (the ntap1 wells)
# wells on different nets, side by side in a row: the ntap1's nBuLay (its outline) apart (NBL.c),
# their NWells apart (NW.b1) and each nBuLay from the other NWell (NBL.d)
ISLAND_GAP = snap(max(rule("NBL_c"), rule("NW_b1") + 2 * NWELL_END, rule("NBL_d") + NWELL_END) + 0.1)
C1_GAP = 4.0                              # top row's outline to C1's Metal5 edge (room for the tabs)
C1_TAB = 3.0                              # plate tabs below C1's Metal5 edge
BOTTOM_MARGIN = 1.0                       # last channel to the bottom edge, where the ports are
PIN_L = 1.0                               # port pin (Metal4.pin) at the bottom end of its trunk
C1_TAB_CORNER = 2.0                       # C1's tabs keep this far from its corners
C1_TABS_APART = 4.0                       # least distance between the two tabs
BOT_TAB_W = 1.0                           # bottom-plate (Metal5) tab
TOP_TAB_W = 2.0                           # top-plate (TopMetal1) tab, over TM1_a
TOP_TAB_LAP = 1.0                         # the top tab overlaps the top plate
ISLAND_W, ISLAND_H = 1.4, 1.6             # Metal5 island under the top tab: TopVia1 over, Via4 under
TAB_VIA_Y = 0.30                          # Via4 centre above the tabs' lower end
CS_VIA_IN = 1.0                           # a bypass MIM's bottom-plate Via4 inside the plate's right Metal5 edge
CS_ISLAND_GAP = 0.6                       # the plate's Metal5 to its top-plate island (Metal5 space 0.21)
CS_TRUNKS_APART = snap(CS_VIA_IN + CS_ISLAND_GAP + ISLAND_W / 2)  # G's trunk to B's (2.0)
# MIMs over the rows, by name, and the group of their owner's rows that each sits over: each VCII's
# bypass (XCS, B to G) over its sensor NMOS, which holds B and G; R2's lead (XCL, Y1L to Z2) over the
# R1 and R2 strings, at R2's ends. The core's one other MIM is C1, above the rows.
MIM_ROWS = {"XCS": "sensor_n", "XCL": "strings"}
TOPVIA_Y = 1.10                           # TopVia1 centre above the tabs' lower end

# ---- Placement: clusters of units in rows (each a reason, as the netlist gives one per device) ----
# A cluster is placed as one unit sequence. "pair": the two devices' units interdigitated in
# common-centroid order (ABBA...), one dummy unit at each end on the row's rail. Names are the
# devices of albanc_vcii (per VCII) or the core's paths. A device that no cluster names is
# placed at the end of its owner's first row of its kind (and reported), so a new device slots in.
VCII_CLUSTERS = {
    "zbuf_p": [
        ("XMP5",), "buffer sources: one row of equal units, dummies at the ends",
    ],
    "sensor_p": [
        ("XMP1", "XMP3"), "sensor source and X source interdigitated: X's class-A bias copies the sensor's (X offset)",
    ],
    "cascode_p": [
        ("XMP1C",), "sensor cascodes, one row from the sources they sit on, in B1's own well (bodies on B1)",
        ("XMPS1", "XMPS2", "XMPS3", "XMPS4", "XMPS5"),
        "level shift's source into B: a series stack, its units together and in order, B to VDD",
    ],
    "sensor_n": [
        ("XMN2", "XMN3"), "shunt and its copy into X interdigitated: beta and X's offset",
        ("XMN1", "XMN3C"), "common gate and X's cascode replica interdigitated: MN3's drain at Y's level",
    ],
    "shift_n": [
        ("XRS",), "level shift from B to G: its series segments side by side, in order from B",
        ("XMNK1", "XMNK2", "XMNK3", "XMNK4", "XMNK5"),
        "level shift's sink from G: a series stack, its units together and in order, G to VSS",
    ],
    "zbuf_n": [
        ("XMN5", "XMN6"), "follower and FVF shunt units interleaved: Z's level, V(Z) - V(Y) against the other VCII",
    ],
}
# Rows top to bottom: (owner, group, kind). VCII #2's buffer and sensor rows mirror VCII #1's about
# the middle, so that the rows of the two that set V(Z2) - V(Y1) sit at like distances from it, and
# VCII #2's rows that hold X2 (buffer NMOS, sensor NMOS and PMOS) sit together right over the
# resistor row that X2 feeds (X2's node short); its level-shift rows (shift_n, cascode_p: B, G and
# the cascodes' sources, none of them X2) go above its buffer, out of X2's way.
ROWS = [
    ("XV1", "sensor_p", "p"), ("XV1", "cascode_p", "p"), ("XV1", "sensor_n", "n"), ("XV1", "shift_n", "n"),
    ("XV1", "zbuf_n", "n"), ("XV1", "zbuf_p", "p"),
    ("XV2", "shift_n", "n"), ("XV2", "cascode_p", "p"), ("XV2", "zbuf_p", "p"), ("XV2", "zbuf_n", "n"),
    ("XV2", "sensor_n", "n"), ("XV2", "sensor_p", "p"),
    ("", "strings", "n"),      # R1 and R2 units interleaved, R1's string from X2 (left) to VR
    ("XB", "switch_p", "p"),   # the bank's PMOS switches in the netlist's order: 4dR, 2dR, dR (next to VR)
    ("XB", "switch_n", "n"),   # their NMOS halves, in the same order under them
]
# The signal path's nodes (core.spice): the VCIIs' Y and Z, X2 and C1's top plate. Their tracks and
# trunks keep an empty pitch on either side: X2's wire is the bank's tau1 (Cx2 <= 30 fF, wires
# 5-7 fF in the schematic's estimate), Y2, Y2C and Z1 load C1's path, Y1 and Z2 R2's ends, Y1L its lead.
QUIET = {"X2", "Y2", "Y2C", "Z1", "Z2", "Y1", "Y1L"}
# Ports that leave at the side, on a Metal3 track in the channel under the lowest row that they
# reach, instead of on a trunk down to the bottom edge: the line (X1) sits in VCII #1's rows at the
# top, and a trunk down the whole core put 100 fF of wire on it (25 fF of it beside PB's trunk),
# against the schematic's 20 fF estimate.
SIDE_PORTS = {"LINE"}
# The shared NWells' net. A PMOS with its body on any other net (a cascode or follower with its body
# on its source) is placed in a well of its own on that net, with its own ntap1, in the same row.
WELL_NET = "VDD"
R1_OWNER = "XB"      # R1's units: the rppd of the bank
R2_OWNER = "XR2"     # R2's units
CORE_CLUSTERS = {
    ("XV2", "sensor_n"): [("XRY2",), "Y2's damping resistor, next to VCII #2's sensor (Y2) and under C1's trunk"],
}


class LayoutError(Exception):
    pass


# ------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        ld = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"empty {layer} rectangle at {x0},{y0}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ld[0], datatype=ld[1]))

    def box(self, layer, cx, cy, w, h):
        self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def via(self, lower, upper, x, y):
        """One cut between two metals with a square pad on each (end enclosure all round)."""
        v = kit.VIAS[(lower, upper)]
        a = kit.via_rules(v)[0]
        pad = snap(a + 2 * kit.via_rules(v)[3])
        self.box(v, x, y, a, a)
        # Metal1 pads stand alone (gate contacts): tall enough for Metal1's least area (M1.d)
        tall = 2 * kit.snap_up(max(pad, rule("M1_d") / pad) / 2) if lower == "Metal1" else pad
        self.box(lower, x, y, pad, tall)
        self.box(upper, x, y, pad, pad)

    def label(self, layer, text, x, y):
        ld = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=ld[0], texttype=ld[1]))


# ------------------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------------------
def fmt_um(v):
    return f"{v:.4f}".rstrip("0").rstrip(".") + "u"


def cell_name(kind, w, l, ng):
    s = f"{kind}_w{w:.3f}_l{l:.3f}".replace(".", "p")
    return s + (f"_ng{ng}" if kind in ("nmos", "pmos") else "")


def make_device_cells(devices, build):
    """Runs the kit's PCells for every distinct device; returns {name: gdstk cell}."""
    want = {}
    for d in devices:
        name = cell_name(d.kind, d.w, d.l, d.ng)
        if d.kind in ("nmos", "pmos"):
            params = {"w": fmt_um(d.w), "l": fmt_um(d.l), "ng": d.ng}
        elif d.kind in ("rppd", "cmim"):
            params = {"w": fmt_um(d.w), "l": fmt_um(d.l)}
        else:
            raise LayoutError(f"{d.path}: no PCell for kind {d.kind}")
        want[name] = {"name": name, "pcell": d.kind, "params": params}
    for tap in ("ntap1", "ptap1"):
        want[tap] = {"name": tap, "pcell": tap, "params": {"w": fmt_um(TAP_W), "l": fmt_um(TAP_W)}}
    lst = os.path.join(build, "devices.json")
    gds = os.path.join(build, "devices.gds")
    with open(lst, "w") as f:
        json.dump(sorted(want.values(), key=lambda c: c["name"]), f, indent=1)
    py = os.environ.get("PYTHON_EXE")
    if not py:
        raise LayoutError("PYTHON_EXE (the kit's KLayout Python) is not set")
    # The kit's PCell library writes a preprocessed module to its temporary folder under a fixed name
    # and removes it: two builds at once (planted faults are built side by side) race on that file.
    # Each run gets a temporary folder of its own.
    with tempfile.TemporaryDirectory(prefix="albanc-pcells-") as tmp:
        r = subprocess.run([py, os.path.join(HERE, "pcells.py"), lst, gds], env=dict(os.environ, TMPDIR=tmp))
    if r.returncode != 0:
        raise LayoutError("the kit's PCells failed (layout/pcells.py)")
    lib = gdstk.read_gds(gds)
    cells = {c.name: c for c in lib.cells}
    missing = set(want) - set(cells)
    if missing:
        raise LayoutError(f"PCells missing from {gds}: {sorted(missing)}")
    return cells


def boxes(cell, layer):
    ld = LAYERS[layer]
    out = set()
    for p in cell.polygons:
        if (p.layer, p.datatype) == ld:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.add((round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)))
    return sorted(out)


class Geometry:
    """What the wiring needs of a device cell, read from the PCell's own shapes."""

    def __init__(self, cell, kind):
        self.cell, self.kind = cell, kind
        (self.bx0, self.by0), (self.bx1, self.by1) = cell.bounding_box()
        if kind in ("nmos", "pmos"):
            act = max(boxes(cell, "Activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            self.act = act
            self.strips = sorted({(b[0] + b[2]) / 2 for b in boxes(cell, "Metal1")
                                  if b[1] >= act[1] - 1e-6 and b[3] <= act[3] + 1e-6})
            self.fingers = sorted({(b[0], b[2]) for b in boxes(cell, "GatPoly")})
            self.finger_top = max(b[3] for b in boxes(cell, "GatPoly"))
            if len(self.strips) != len(self.fingers) + 1:
                raise LayoutError(f"{cell.name}: {len(self.strips)} strips for {len(self.fingers)} fingers")
        elif kind == "rppd":
            heads = boxes(cell, "Metal1")
            if len(heads) != 2:
                raise LayoutError(f"{cell.name}: rppd with {len(heads)} Metal1 heads")
            self.heads = sorted(heads, key=lambda b: b[1])
            self.body = boxes(cell, "PolyRes")[0]
        elif kind in ("ntap1", "ptap1"):
            m1 = boxes(cell, "Metal1")
            self.m1 = (min(b[0] for b in m1), min(b[1] for b in m1), max(b[2] for b in m1), max(b[3] for b in m1))
        elif kind == "cmim":
            self.mim = boxes(cell, "MIM")[0]
            self.m5 = boxes(cell, "Metal5")[0]
            self.tm1 = boxes(cell, "TopMetal1")[0]


# ------------------------------------------------------------------------------------------
# Row elements: a device unit, a dummy or a tap, with its pins (x, via y, net)
# ------------------------------------------------------------------------------------------
class Element:
    def __init__(self, geo, nets, label):
        self.geo, self.nets, self.label = geo, nets, label
        self.x = 0.0
        self.well = None          # the net of the well or substrate that it sits in
        g = geo
        if g.kind in ("nmos", "pmos"):
            self.x0 = min(g.bx0, GATE_X - VIA_PAD / 2 - GATE_CLEAR)
            self.x1 = g.bx1
            self.top = max(g.by1, self.strap_y0() + STRAP_H)
        else:
            self.x0, self.x1, self.top = g.bx0, g.bx1, g.by1

    def strap_y0(self):
        return self.geo.finger_top - STRAP_LAP

    def width(self):
        return self.x1 - self.x0

    def pins(self):
        """(x, y of the Via1, net) in row coordinates; the stub runs down from there."""
        g, x, out = self.geo, self.x, []
        if g.kind in ("nmos", "pmos"):
            # strips alternate: even ones are the source, odd ones the drain (inner strips of
            # an even ng are drains, as the bank's netlist asks)
            for i, cx in enumerate(g.strips):
                out.append((x + cx, SD_PAD_Y, self.nets["s" if i % 2 == 0 else "d"]))
            out.append((x + GATE_X, self.strap_y0() + STRAP_H / 2, self.nets["g"]))
        elif g.kind == "rppd":
            (b0, b1) = g.heads
            w = max(g.body[2] - g.body[0], RPPD_PIN_SPAN)
            x0 = (g.body[0] + g.body[2] - w) / 2
            out.append((x + x0 + RPPD_NEAR * w, (b0[1] + b0[3]) / 2, self.nets["r1"]))
            out.append((x + x0 + RPPD_FAR * w, (b1[1] + b1[3]) / 2, self.nets["r2"]))
        else:
            m = g.m1
            out.append((x + (m[0] + m[2]) / 2, (m[1] + m[3]) / 2, self.nets["tap"]))
        return out

    def draw(self, cv, lib_top, y):
        g, x = self.geo, self.x
        lib_top.add(gdstk.Reference(g.cell, (snap(x), snap(y))))
        if g.kind in ("nmos", "pmos"):
            a = g.act
            # source/drain strips down to their Via1 pads
            for cx in g.strips:
                cv.rect("Metal1", x + cx - STRIP_W / 2, y + SD_PAD_Y, x + cx + STRIP_W / 2, y + a[1] + STRIP_LAP)
                cv.via("Metal1", "Metal2", x + cx, y + SD_PAD_Y)
            # gate fingers joined by a GatPoly strap over the active, contacted left of it
            sy0 = self.strap_y0()
            cv.rect("GatPoly", x + GATE_X - STRAP_H / 2, y + sy0, x + g.fingers[-1][1], y + sy0 + STRAP_H)
            gy = sy0 + STRAP_H / 2
            cv.box("Cont", x + GATE_X, y + gy, CONT, CONT)
            cv.via("Metal1", "Metal2", x + GATE_X, y + gy)
        elif g.kind == "rppd":
            for px, py, _ in self.pins():
                cv.via("Metal1", "Metal2", px, y + py)
        else:
            for px, py, _ in self.pins():
                cv.via("Metal1", "Metal2", px, y + py)


class Row:
    def __init__(self, name, kind):
        self.name, self.kind = name, kind      # kind: "p" (NWell) or "n" (substrate)
        self.elems = []
        self.y = 0.0

    def width(self):
        return (self.elems[-1].x + self.elems[-1].x1) - (self.elems[0].x + self.elems[0].x0) if self.elems else 0

    def top(self):
        return max(e.top for e in self.elems)

    def pins(self):
        return [p for e in self.elems for p in e.pins()]

    def islands(self):
        """Runs of neighbouring elements on one well net: [(net, elements)]."""
        out = []
        for e in self.elems:
            if out and out[-1][0] == e.well:
                out[-1][1].append(e)
            else:
                out.append((e.well, [e]))
        return out

    def well_top(self):
        """NWell's top edge above the row's baseline."""
        ytop = max((e.geo.act[3] for e in self.elems if e.geo.kind == "pmos"), default=0.0)
        return max(ytop, TAP_W) + NWELL_MARGIN


# ------------------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------------------
def interdigitate(a, b):
    """Units of two devices in common-centroid order: A B B A A B B A ... (unequal counts spread)."""
    if len(a) == len(b):
        out = []
        for i in range(len(a)):
            out += (a[i], b[i]) if i % 2 == 0 else (b[i], a[i])
        return out
    return spread(a, b)


def spread(a, b):
    """Two devices' units merged evenly by their fractional positions (R1 and R2 strings)."""
    keyed = [((i + 0.5) / len(a), 0, u) for i, u in enumerate(a)] + \
            [((k + 0.5) / len(b), 1, u) for k, u in enumerate(b)]
    return [u for _, _, u in sorted(keyed, key=lambda t: (t[0], t[1]))]


class Cluster:
    """Units of one or two devices placed as one sequence. `seqs`: each device's units; two are
    mixed by `mix` (common centroid for MOS pairs, evenly spread for the resistor strings).
    `dummies`: a dummy unit on the row's rail at each end of every piece. A cluster wider than a
    row is cut into pieces, each device's units shared evenly, each piece mixed on its own."""

    def __init__(self, seqs, mix, dummies, why):
        self.seqs, self.mix, self.dummies, self.why = [s for s in seqs if s], mix, dummies, why

    def pieces(self, n):
        out = []
        for k in range(n):
            parts = [s[len(s) * k // n: len(s) * (k + 1) // n] for s in self.seqs]
            parts = [p for p in parts if p]
            piece = self.mix(*parts) if len(parts) == 2 else [e for p in parts for e in p]
            # A pair piece with an odd count of each device (A B B A A B) is not common-centroid
            # in itself: every other piece is mirrored, so that the rows together are.
            if self.mix is interdigitate and len(parts) == 2 and len(parts[0]) % 2 and k % 2:
                piece = piece[::-1]
            out.append(piece)
        return [p for p in out if p]

    def width(self, elems):
        w = sum(e.width() + ELEM_GAP for e in elems)
        return w + (2 * (Element(elems[0].finger, {}, "").width() + ELEM_GAP) if self.dummies else 0)

    def count(self, room):
        """The fewest pieces that each fit in `room`. A pair is cut only where both devices' units
        share out evenly, so that the two stay matched piece by piece; None if nothing fits."""
        even = [n for n in range(1, 65) if all(len(s) % n == 0 for s in self.seqs)]
        for ns in ((even if self.mix is interdigitate and len(self.seqs) == 2 else []), range(1, 65)):
            for n in ns:
                if max(self.width(p) for p in self.pieces(n)) <= room:
                    return n
        return None


def split_long(d):
    """An rppd longer than RPPD_SEG_MAX (the level shift's 76 um) is drawn as equal straight
    segments in series, side by side in its row, joined through the channel; LVS merges series
    resistors and compares the total length. Each joint adds two heads (about 140 Ohm at
    w = 0.5 um), which the extracted netlist carries."""
    k = -(-int(round(d.l * 1000)) // int(round(RPPD_SEG_MAX * 1000)))
    seg = d.l / k
    if abs(snap(seg) - seg) > 1e-9:
        raise LayoutError(f"{d.path}: l = {d.l:g} um in {k} segments is off the 5 nm grid")
    ends = [d.nets["r1"]] + [f"{d.path}.seg{j}" for j in range(1, k)] + [d.nets["r2"]]
    out = []
    for j in range(k):
        p = netlist.Device(d.path, d.kind, {"r1": ends[j], "r2": ends[j + 1], "bn": d.nets["bn"]},
                           d.w, seg, d.ng, d.unit, d.m)
        p.piece = j
        out.append(p)
    return out


def fold(d):
    """Finger count for a MOS whose fingers are wider than FINGER_W_MAX: the least even count
    whose finger width is on the grid. LVS compares the total width only, so the drawing may
    fold a device that the netlist gives in fewer fingers."""
    if d.kind not in ("nmos", "pmos") or d.w / d.ng <= FINGER_W_MAX + 1e-9:
        return d.ng
    for ng in range(2, 201, 2):
        finger = d.w / ng
        if finger <= FINGER_W_MAX + 1e-9 and abs(snap(finger) - finger) < 1e-9:
            return ng
    raise LayoutError(f"{d.path}: w = {d.w:g} um folds into no finger width on the grid")


def shares(total, k, step):
    """`total` shared out as evenly as possible over k pieces, in multiples of `step`."""
    q, r = divmod(total // step, k)
    return [(q + (1 if i < r else 0)) * step for i in range(k)]


def split_wide(devices):
    """A MOS longer than SPLIT_W (whole um) is drawn as parallel pieces of equal (or near equal,
    even where it can) finger counts, so that well and substrate taps can sit between them
    (latch-up, LU.a); LVS merges parallel devices and compares the total width. Fingers wider
    than FINGER_W_MAX are folded first (fold). A long rppd is drawn in series segments
    (split_long). Returns the drawn devices and a note for each folded one."""
    out, notes = [], {}
    for d in devices:
        if d.kind == "rppd" and d.l > RPPD_SEG_MAX + 1e-9:
            out += split_long(d)
            continue
        if d.kind not in ("nmos", "pmos"):
            out.append(d)
            continue
        ng = fold(d)
        if ng != d.ng:
            notes[d.path] = (f"{d.path}: w = {d.w:g} um drawn in {ng} fingers of {d.w / ng:g} um "
                             f"(netlist ng = {d.ng}); give ng = {ng} in the netlist so that the schematic "
                             f"has the drawn junctions")
        k = min(ng, max(1, -(-int(ng * (d.l + SD_PITCH)) // int(SPLIT_W))))
        counts = shares(ng, k, 2 if ng % 2 == 0 and ng >= 2 * k else 1)
        if k == 1:
            if ng != d.ng:
                d = netlist.Device(d.path, d.kind, d.nets, d.w, d.l, ng, d.unit, d.m)
            out.append(d)
            continue
        for j, n in enumerate(counts):
            p = netlist.Device(d.path, d.kind, d.nets, d.w * n / ng, d.l, n, d.unit, d.m)
            p.piece = j
            out.append(p)
    return out, list(notes.values())


def plan_rows(devices, geos, sub_net, well_net):
    by_owner_name = {}
    for d in devices:
        by_owner_name.setdefault((d.owner, d.name), []).append(d)
    used = set()
    rows = []

    def unit(d):
        e = Element(geos[cell_name(d.kind, d.w, d.l, d.ng)], d.nets, f"{d.path}[{d.unit}]")
        e.finger = geos[cell_name(d.kind, d.w / d.ng, d.l, 1)] if d.kind in ("nmos", "pmos") else e.geo
        return e

    def take(owner, name):
        ds = by_owner_name.get((owner, name), [])
        for d in ds:
            used.add(id(d))
        return ds

    def cluster(owner, names, why):
        seqs = [s for s in (take(owner, n) for n in names) if s]
        if not seqs:
            return None
        mos = seqs[0][0].kind in ("nmos", "pmos")
        n = sum(len(q) for q in seqs)
        cl = Cluster([[unit(d) for d in q] for q in seqs], interdigitate, mos and (len(seqs) == 2 or n > 2), why)
        # a series stack (more than two devices) or a segmented rppd stays whole and in order
        cl.series = len(seqs) > 2 or any(hasattr(d, "piece") and d.kind == "rppd" for q in seqs for d in q)
        return cl

    for owner, group, kind in ROWS:
        clusters = []
        specs = []
        if group in VCII_CLUSTERS:
            specs += [(owner, n, w) for n, w in zip(VCII_CLUSTERS[group][0::2], VCII_CLUSTERS[group][1::2])]
        if (owner, group) in CORE_CLUSTERS:
            cc = CORE_CLUSTERS[(owner, group)]
            specs += [("", n, w) for n, w in zip(cc[0::2], cc[1::2])]
        for o, names, why in specs:
            clusters.append(cluster(o, names, why))
        if group == "strings":
            r1 = [d for d in devices if d.owner == R1_OWNER and d.kind == "rppd"]
            r2 = [d for d in devices if d.owner == R2_OWNER and d.kind == "rppd"]
            for d in r1 + r2:
                used.add(id(d))
            clusters.append(Cluster([[unit(d) for d in r1], [unit(d) for d in r2]], spread, False,
                                    "R1 and R2 units interleaved, one rppd unit for both: K = R1/R2 holds"))
        if group in ("switch_p", "switch_n"):
            k = "pmos" if group == "switch_p" else "nmos"
            sw = [d for d in devices if d.owner == owner and d.kind == k and id(d) not in used]
            for d in sw:
                used.add(id(d))
            for d in sw:
                clusters.append(Cluster([[unit(d)]], None, False, "bank switch, in the bank's order from X2 to VR"))
        rows.append((owner, group, kind, [c for c in clusters if c]))

    # devices that no cluster names: their owner's first row of their kind, in a cluster of their own
    notes = []
    for d in devices:
        if id(d) in used or d.kind == "cmim":
            continue
        kind = "p" if d.kind == "pmos" else "n"
        for owner, group, k, cl in rows:
            if k == kind and (owner == d.owner or (owner == "" and not d.owner.startswith("XV"))):
                cl.append(Cluster([[unit(d)]], None, False, "not named in the placement table"))
                notes.append(f"{d.path}[{d.unit}] placed by default in row {owner}/{group}")
                break
        else:
            raise LayoutError(f"{d.path}: no row takes a {d.kind}")
        used.add(id(d))

    # fill rows: clusters in order, taps at both ends and at least every TAP_EVERY um (less in a
    # row of tall actives); in a PMOS row each body net off WELL_NET opens a well of its own
    def well_of(cl, kind):
        if kind == "n":
            return sub_net
        nets = {e.nets["b"] for q in cl.seqs for e in q}
        if len(nets) != 1:
            raise LayoutError(f"a cluster ({cl.why}) has its PMOS bodies on {sorted(nets)}")
        return nets.pop()

    out = []
    for owner, group, kind, clusters in rows:
        tap_geo = geos["ntap1" if kind == "p" else "ptap1"]
        name = f"{owner or 'core'}/{group}"
        tall = max((e.geo.act[3] for cl in clusters for q in cl.seqs for e in q
                    if e.geo.kind in ("nmos", "pmos")), default=0.0)
        reach = (max(TAP_REACH ** 2 - max(tall - TAP_W, 0.0) ** 2, 1.0)) ** 0.5
        every = min(TAP_EVERY, 2 * reach)
        wells = [well_of(cl, kind) for cl in clusters]
        st = {"row": None, "x": 0.0, "tap": 0.0, "well": wells[0] if wells else (sub_net if kind == "n" else well_net)}

        def new_row():
            st["row"] = Row(name + ("+" * sum(1 for r in out if r.name.startswith(name))), kind)
            out.append(st["row"])
            st["x"] = 0.0
            tap()

        def put(e):
            e.x = st["x"] - e.x0
            e.well = st["well"]
            st["row"].elems.append(e)
            st["x"] = e.x + e.x1 + ELEM_GAP

        def tap():
            r = st["row"]
            if r.elems and r.elems[-1].geo.kind in ("ntap1", "ptap1") and r.elems[-1].well == st["well"]:
                return
            put(Element(tap_geo, {"tap": st["well"]}, f"tap {st['well']}"))
            st["tap"] = st["x"]

        def island(well):
            """Closes the well in hand with its tap and opens one on `well`, ISLAND_GAP apart."""
            if well == st["well"]:
                return
            r = st["row"]
            if len(r.elems) == 1:          # only the row's opening tap: it changes net
                r.elems.clear()
                st["x"], st["well"] = 0.0, well
                tap()
                return
            tap()
            st["x"] += ISLAND_GAP - ELEM_GAP
            st["well"] = well
            tap()

        def dummy(e):
            """One finger of the unit beside it, on the well's net: its outer finger sees the same edge."""
            rail = st["well"]
            return Element(e.finger, {"d": rail, "g": rail, "s": rail, "b": rail}, f"dummy beside {e.label}")

        def place(cl, elems):
            """One piece: dummies at its ends, taps inside it if it is wider than the taps' spacing."""
            w = cl.width(elems)
            if st["x"] - st["tap"] + w > every and len(st["row"].elems) > 1:
                tap()
            seq = list(elems)
            cuts = -(-int(w * 1000) // int(every * 1000))
            for c in range(cuts - 1, 0, -1):
                seq.insert(len(elems) * c // cuts, None)
            if cl.dummies:
                put(dummy(elems[0]))
            for e in seq:
                if e is None:
                    tap()
                else:
                    put(e)
            if cl.dummies:
                put(dummy(elems[-1]))

        tap_w = tap_geo.bx1 - tap_geo.bx0
        room = ROW_MAX_W - 2 * (tap_w + ELEM_GAP)
        new_row()
        for cl, well in zip(clusters, wells):
            whole = cl.pieces(1)[0]
            extra = 0.0 if well == st["well"] else 2 * (tap_w + ELEM_GAP) + ISLAND_GAP - ELEM_GAP
            if st["x"] + extra + cl.width(whole) + tap_w <= ROW_MAX_W:
                island(well)
                place(cl, whole)
                continue
            n = cl.count(room)
            if n is None:
                raise LayoutError(f"a unit of a cluster ({cl.why}) is wider than a row")
            if n > 1 and getattr(cl, "series", False):
                raise LayoutError(f"a series cluster ({cl.why}) is wider than a row")
            if cl.mix is interdigitate and any(len(q) % n for q in cl.seqs):
                notes.append(f"{name}: a pair ({cl.why}) cut into {n} uneven pieces")
            for p in cl.pieces(n):
                if len(st["row"].elems) > 1:
                    tap()
                    st["well"] = well
                    new_row()
                else:
                    island(well)
                place(cl, p)
        tap()
    return out, notes


# ------------------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------------------
def left_edge(intervals, gap, quiet=()):
    """Packs (lo, hi, net) intervals onto tracks: {net: track index}, number of tracks.
    Quiet nets come first, nearest the row, each alone on its track with an empty track on
    either side (less coupling, less capacitance on the signal path); the rest are packed."""
    where, n = {}, 0
    for lo, hi, net in sorted(intervals):
        if net in quiet:
            where[net] = n
            n += 2
    tracks = []      # right end of each packed track
    for lo, hi, net in sorted(intervals):
        if net in quiet:
            continue
        for i, end in enumerate(tracks):
            if lo >= end + gap:
                tracks[i] = hi
                where[net] = n + i
                break
        else:
            tracks.append(hi)
            where[net] = n + len(tracks) - 1
    return where, n + len(tracks)


def plate_reach(rows, k, height):
    """The stretch of rows that a plate `height` tall, centred on row k's body, may cover, as
    (first, last) positions: row k's body is 2k, the channel under it 2k + 1. Channels are taken
    at their least height, so the stretch is never short."""
    least = CHAN_TOP + TRACK_W / 2 + ROW_GAP
    ends = []
    for step in (-1, 1):
        rem, j, pos = height / 2 - rows[k].top() / 2, k, 2 * k
        while rem > 0:
            c = j if step > 0 else j - 1          # the channel next to body j, on this side
            if c < 0:
                break
            pos, rem = 2 * c + 1, rem - least
            j += step
            if rem <= 0 or not 0 <= j < len(rows):
                break
            pos, rem = 2 * j, rem - rows[j].top()
        ends.append(pos)
    return tuple(ends)


def blocks(zone, span, x):
    """Whether a trunk at x over channels span = (a, b) runs under a keep-out zone (x0, x1, first, last)."""
    x0, x1, first, last = zone[:4]
    a, b = span
    return 2 * a + 1 <= last and 2 * b + 1 >= first and x0 - 1e-6 <= x <= x1 + 1e-6


def assign_trunks(spans, preferred, fixed, x_lo, x_hi, quiet=(), keepout=()):
    """Metal4 trunk x for each net; spans are (first, last) channel indices (C1 = -1). A quiet
    net keeps two pitches from its neighbours; no net runs under a keep-out zone but its own
    (zone, nets)."""
    placed = []
    xs = {}

    def free(x, a, b, q, net=None):
        for x2, a2, b2, q2 in placed:
            if a <= b2 and a2 <= b and abs(x - x2) < TRUNK_PITCH * (2 if q or q2 else 1) - 1e-6:
                return False
        return all(net in z[4] or not blocks(z, (a, b), x) for z in keepout)

    for net, x in fixed.items():
        a, b = spans[net]
        if not free(x, a, b, net in quiet, net):
            raise LayoutError(f"fixed trunk of {net} collides")
        placed.append((x, a, b, net in quiet))
        xs[net] = x
    order = sorted((n for n in spans if n not in fixed), key=lambda n: (n not in quiet, -(spans[n][1] - spans[n][0])))
    for net in order:
        a, b = spans[net]
        p = snap(min(max(preferred[net], x_lo), x_hi))
        for k in range(0, 4000):
            for s in ((1,) if k == 0 else (1, -1)):
                x = snap(p + s * k * TRUNK_PITCH / 2)
                if x_lo <= x <= x_hi and free(x, a, b, net in quiet, net):
                    break
            else:
                continue
            break
        else:
            raise LayoutError(f"no room for the trunk of {net}")
        placed.append((x, a, b, net in quiet))
        xs[net] = x
    return xs


# ------------------------------------------------------------------------------------------
def build(out_dir, png):
    os.makedirs(out_dir, exist_ok=True)
    paths = [os.path.join(ROOT, p) for p in SCHEMATIC]
    ports, devices, dropped = netlist.load(paths, TOP)
    netlist.without_estimates(paths, os.path.join(out_dir, f"{TOP}.schematic.spice"))

    # wells and substrate: every NMOS body and rppd body on one net (the substrate; the drawn
    # core has no isolated p-wells), PMOS bodies on WELL_NET or each in a well of its own
    nb = {d.nets["b"] for d in devices if d.kind == "nmos"} | {d.nets["bn"] for d in devices if d.kind == "rppd"}
    if len(nb) != 1:
        raise LayoutError(f"NMOS and rppd bodies on more than one net: {sorted(nb)}")
    if WELL_NET not in ports:
        raise LayoutError(f"the shared NWells' net {WELL_NET} is no port")
    sub_net, well_net = nb.pop(), WELL_NET

    drawn, folded = split_wide(devices)
    fingers = [netlist.Device(d.path, d.kind, d.nets, d.w / d.ng, d.l, 1, d.unit, d.m)
               for d in drawn if d.kind in ("nmos", "pmos") and d.ng > 1]
    cells = make_device_cells(drawn + fingers, out_dir)
    geos = {}
    for name, c in cells.items():
        kind = name.split("_")[0] if not name.endswith("tap1") else name
        geos[name] = Geometry(c, kind)
    # MIMs: C1 (the core's own, not in MIM_ROWS) above the rows; the others over their rows
    over = [d for d in devices if d.kind == "cmim" and d.name in MIM_ROWS]
    c1s = [d for d in devices if d.kind == "cmim" and d.name not in MIM_ROWS]
    if len(c1s) != 1 or c1s[0].owner:
        raise LayoutError(f"cap_cmim not named in MIM_ROWS: {[d.path for d in c1s]}; the floor plan "
                          f"draws one of the core's own (C1) above the rows")
    c1 = c1s[0]
    c1_geo = geos[cell_name("cmim", c1.w, c1.l, c1.ng)]

    rows, notes = plan_rows([d for d in drawn if d.kind != "cmim"], geos, sub_net, well_net)
    notes = folded + notes

    # rows centred under C1 (on the grid)
    x_lo = 0.0
    width = max(max(r.width() for r in rows), c1_geo.bx1 - c1_geo.bx0)
    for r in rows:
        shift = snap(width / 2 - (r.elems[0].x + r.elems[0].x0 + r.width() / 2))
        for e in r.elems:
            e.x = snap(e.x + shift)

    # ---- nets: rows they touch, trunks ----
    row_pins = [r.pins() for r in rows]
    net_rows = {}
    for i, pins in enumerate(row_pins):
        for _, _, n in pins:
            net_rows.setdefault(n, set()).add(i)
    top_net, bot_net = c1.nets["plus"], c1.nets["minus"]
    for n in ports:
        if n not in net_rows:
            raise LayoutError(f"port {n} reaches no device")
    # each MIM's anchor over the rows: the first row of its group, which its plates' Via4 reach
    anchor = {}
    for d in over:
        name = f"{d.owner or 'core'}/{MIM_ROWS[d.name]}"
        ks = [i for i, r in enumerate(rows) if r.name == name]
        if not ks:
            raise LayoutError(f"{d.path}: row {name} not found")
        anchor[d.path] = ks[0]
        for t in ("plus", "minus"):
            if d.nets[t] not in net_rows:
                raise LayoutError(f"{d.path}: its net {d.nets[t]} reaches no other device")
    spans, preferred = {}, {}
    for n, rs in net_rows.items():
        a, b = min(rs), max(rs)
        if n in (top_net, bot_net):
            a = -1
        if n in ports and n not in SIDE_PORTS:
            b = len(rows)
        for d in over:
            if n in (d.nets["plus"], d.nets["minus"]):
                k = anchor[d.path]
                a, b = min(a, k - 1), max(b, k)
        if a != b:
            spans[n] = (a, b)
            xs = [x for pins in row_pins for x, _, m in pins if m == n]
            preferred[n] = sum(xs) / len(xs)
    # C1 centred over the rows; its tabs above its nets' pins
    c1_x = snap(x_lo + (width - (c1_geo.bx1 - c1_geo.bx0)) / 2 - c1_geo.bx0)
    m5 = c1_geo.m5
    tab_lo, tab_hi = c1_x + m5[0] + C1_TAB_CORNER, c1_x + m5[2] - C1_TAB_CORNER
    xb = snap(min(max(preferred[bot_net], tab_lo), tab_hi))
    xt = snap(min(max(preferred[top_net], tab_lo), tab_hi))
    if abs(xt - xb) < C1_TABS_APART:
        xt = snap(xb + C1_TABS_APART if xb + C1_TABS_APART <= tab_hi else xb - C1_TABS_APART)
    fixed = {bot_net: xb, top_net: xt}
    # each MIM over the rows: its bottom plate over its Via4 on the bottom plate's trunk, 1 um
    # inside the plate's right edge; its top plate by a TopMetal1 tab to a Metal5 island right of
    # the plate, on the top plate's trunk; both trunks near their pins, clear of the trunks already
    # fixed. A plate whose nets are both quiet (R2's lead) keeps every other trunk from under it,
    # over each row and channel that it may reach (keepout).
    mim_at, keepout = {}, []
    for d in over:
        g = geos[cell_name("cmim", d.w, d.l, d.ng)]
        upper, lower = d.nets["plus"], d.nets["minus"]
        plate_w = g.m5[2] - g.m5[0]
        lo = x_lo + plate_w - CS_VIA_IN        # the plate stays inside the outline
        hi = x_lo + width - TRUNK_EDGE - CS_TRUNKS_APART
        want = snap(min(max((preferred[upper] + preferred[lower]) / 2, lo), hi))
        quiet = upper in QUIET and lower in QUIET
        reach = plate_reach(rows, anchor[d.path], g.m5[3] - g.m5[1])

        def clear(x, n):
            a, b = spans[n]
            for m, x2 in fixed.items():
                a2, b2 = spans[m]
                if a <= b2 and a2 <= b and abs(x - x2) < TRUNK_PITCH * (2 if {m, n} & QUIET else 1) - 1e-6:
                    return False
            return True

        def zone(x):
            return (snap(x + CS_VIA_IN - plate_w - TRUNK_PITCH), snap(x + CS_VIA_IN + TRUNK_PITCH)) + reach

        def out_of_way(x):
            z = zone(x)
            return not quiet or all(m in (upper, lower) or not blocks(z, spans[m], x2) for m, x2 in fixed.items())
        for k in range(0, 400):
            xg = snap(want + (k // 2 + 1) * TRUNK_PITCH / 2 * (1 if k % 2 else -1)) if k else want
            if lo <= xg <= hi and clear(xg, lower) and clear(xg + CS_TRUNKS_APART, upper) and out_of_way(xg):
                break
        else:
            raise LayoutError(f"{d.path}: no room for its plates' trunks")
        fixed[lower], fixed[upper] = xg, snap(xg + CS_TRUNKS_APART)
        mim_at[d.path] = (g, xg)
        if quiet:
            keepout.append(zone(xg) + ({upper, lower},))
    trunks = assign_trunks(spans, preferred, fixed, x_lo + TRUNK_EDGE, x_lo + width - TRUNK_EDGE, QUIET, keepout)
    # side ports: out of the channel under their lowest row, toward the nearer edge
    side = {}
    for n in SIDE_PORTS & set(ports):
        x = trunks.get(n, sum(x for pins in row_pins for x, _, m in pins if m == n) /
                       sum(1 for pins in row_pins for _, _, m in pins if m == n))
        side[n] = (max(net_rows[n]), x_lo if x < x_lo + width / 2 else x_lo + width)

    # ---- tracks in each channel ----
    chan = []
    for i, pins in enumerate(row_pins):
        iv = {}
        for x, _, n in pins:
            lo, hi = iv.get(n, (x, x))
            iv[n] = (min(lo, x), max(hi, x))
        for n in iv:
            if n in trunks and spans[n][0] <= i <= spans[n][1]:
                lo, hi = iv[n]
                iv[n] = (min(lo, trunks[n]), max(hi, trunks[n]))
        ints = []
        for n, (lo, hi) in iv.items():
            lo, hi = lo - TRACK_END, hi + TRACK_END
            short = TRACK_MIN - (hi - lo)      # Metal3's least area (Mn.d)
            if short > 0:
                lo, hi = lo - short / 2, hi + short / 2
            if n in side and side[n][0] == i:  # the side port's track runs out to the edge
                lo, hi = (side[n][1], hi) if side[n][1] == x_lo else (lo, side[n][1])
            ints.append((snap(lo), snap(hi), n))
        where, ntr = left_edge(ints, rule("Mn_b") + TRACK_SPACE_MARGIN, QUIET)
        chan.append((where, ntr, {n: (lo, hi) for lo, hi, n in ints}))

    # ---- rows from the top down ----
    # PMOS rows one over the other with wells on different nets: their NWells and the ntap1s'
    # nBuLay apart (NW.b1, NBL.c, NBL.d)
    nbl = -geos["ntap1"].by0
    y = 0.0
    for i, r in enumerate(rows):
        r.y = snap(y - r.top())
        if i and r.kind == "p" and rows[i - 1].kind == "p" and \
                len({e.well for e in r.elems} | {e.well for e in rows[i - 1].elems}) > 1:
            need = max(NWELL_MARGIN + rule("NW_b1") + r.well_top(), nbl + rule("NBL_d") + r.well_top(),
                       NWELL_MARGIN + rule("NBL_d") + TAP_W + nbl, 2 * nbl + rule("NBL_c") + TAP_W)
            r.y = min(r.y, snap(rows[i - 1].y - need - 0.003))
        y = r.y - CHAN_TOP - (chan[i][1] - 1) * TRACK_PITCH - TRACK_W / 2 - ROW_GAP
    y_bottom = snap(y + ROW_GAP - BOTTOM_MARGIN)

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    top = lib.new_cell(TOP)
    cv = Canvas(top)

    def track_y(i, n):
        return snap(rows[i].y - CHAN_TOP - chan[i][0][n] * TRACK_PITCH)

    for i, r in enumerate(rows):
        for e in r.elems:
            e.draw(cv, top, r.y)
        # Metal2 stubs, Via2 on their tracks
        for x, py, n in row_pins[i]:
            ty = track_y(i, n)
            cv.rect("Metal2", x - STUB_W / 2, ty - VIA_PAD / 2, x + STUB_W / 2, r.y + py)
            cv.via("Metal2", "Metal3", x, ty)
        for n, (lo, hi) in chan[i][2].items():
            ty = track_y(i, n)
            cv.rect("Metal3", lo, ty - TRACK_W / 2, hi, ty + TRACK_W / 2)
        if r.kind == "p":
            for _, es in r.islands():
                xs0 = min(e.x + e.x0 for e in es)
                xs1 = max(e.x + e.x1 for e in es)
                cv.rect("NWell", xs0 - NWELL_END, r.y - NWELL_MARGIN, xs1 + NWELL_END, r.y + r.well_top())

    # ---- C1 and its tabs ----
    c1_y = snap(rows[0].y + rows[0].top() + C1_GAP - m5[1])
    top.add(gdstk.Reference(c1_geo.cell, (c1_x, c1_y)))
    m5_bot = c1_y + m5[1]
    tab_y = snap(m5_bot - C1_TAB)
    # bottom plate (Metal5) tab on Z1's trunk
    cv.rect("Metal5", xb - BOT_TAB_W / 2, tab_y, xb + BOT_TAB_W / 2, m5_bot)
    cv.via("Metal4", "Metal5", xb, tab_y + TAB_VIA_Y)
    # top plate (TopMetal1) tab down to a Metal5 island on Y2C's trunk
    tm = c1_geo.tm1
    tw = max(rule("TM1_a"), TOP_TAB_W)
    cv.rect("TopMetal1", xt - tw / 2, tab_y, xt + tw / 2, c1_y + tm[1] + TOP_TAB_LAP)
    cv.rect("Metal5", xt - ISLAND_W / 2, tab_y, xt + ISLAND_W / 2, tab_y + ISLAND_H)
    tv = rule("TV1_a")
    cv.box("TopVia1", xt, tab_y + TOPVIA_Y, tv, tv)
    cv.via("Metal4", "Metal5", xt, tab_y + TAB_VIA_Y)

    # ---- MIMs over the rows: bypasses over their VCIIs' sensor rows, R2's lead over the strings ----
    attach = {bot_net: [tab_y + TAB_VIA_Y], top_net: [tab_y + TAB_VIA_Y]}
    plates = [(c1_x + m5[0], c1_y + m5[1], c1_x + m5[2], c1_y + m5[3], c1.path)]
    for d in over:
        g, xg = mim_at[d.path]
        bnet, gnet = d.nets["plus"], d.nets["minus"]
        xb_ = snap(xg + CS_TRUNKS_APART)
        r = rows[anchor[d.path]]
        yv = snap(r.y + r.top() / 2)                 # both Via4 in the anchor row's body
        cx = snap(xg + CS_VIA_IN - g.m5[2])          # plate's right Metal5 edge CS_VIA_IN right of its via
        cy = snap(yv - (g.m5[1] + g.m5[3]) / 2)      # plate centred on the vias' height
        top.add(gdstk.Reference(g.cell, (cx, cy)))
        plates.append((cx + g.m5[0], cy + g.m5[1], cx + g.m5[2], cy + g.m5[3], d.path))
        cv.via("Metal4", "Metal5", xg, yv)           # bottom plate straight down to its trunk
        iy = snap(yv - TAB_VIA_Y)                    # island under the top tab, Via4 at yv
        if xb_ - ISLAND_W / 2 - (cx + g.m5[2]) < CS_ISLAND_GAP - 1e-6:
            raise LayoutError(f"{d.path}: its island is too near its plate")
        cv.rect("Metal5", xb_ - ISLAND_W / 2, iy, xb_ + ISLAND_W / 2, iy + ISLAND_H)
        cv.via("Metal4", "Metal5", xb_, yv)
        tv = rule("TV1_a")
        cv.box("TopVia1", xb_, iy + TOPVIA_Y, tv, tv)
        tw = max(rule("TM1_a"), TOP_TAB_W)
        cv.rect("TopMetal1", cx + g.tm1[2] - TOP_TAB_LAP, iy + TOPVIA_Y - tw / 2, xb_ + tw / 2, iy + TOPVIA_Y + tw / 2)
        attach.setdefault(gnet, []).append(yv)
        attach.setdefault(bnet, []).append(yv)
    for i, p in enumerate(plates):
        for q in plates[i + 1:]:
            if p[0] < q[2] + CS_ISLAND_GAP and q[0] < p[2] + CS_ISLAND_GAP and p[1] < q[3] + CS_ISLAND_GAP and q[1] < p[3] + CS_ISLAND_GAP:
                raise LayoutError(f"MIMs {p[4]} and {q[4]} overlap")
        if p[0] < x_lo - 1e-6 or p[2] > x_lo + width + 1e-6:
            raise LayoutError(f"{p[4]}: its plate leaves the rows' width")
    for n in ports:
        if n not in side:
            attach.setdefault(n, []).append(y_bottom + VIA_PAD / 2)

    # ---- trunks: from their highest to their lowest attachment (tracks, MIM vias, port pins) ----
    trunk_at = {}
    for n, x in trunks.items():
        ys = list(attach.get(n, []))
        for i in range(max(spans[n][0], 0), min(spans[n][1], len(rows) - 1) + 1):
            if n in chan[i][0]:
                ys.append(track_y(i, n))
                cv.via("Metal3", "Metal4", x, track_y(i, n))
        if len(ys) < 2:
            raise LayoutError(f"trunk of {n} joins {len(ys)} point")
        cv.rect("Metal4", x - TRUNK_W / 2, min(ys) - VIA_PAD / 2, x + TRUNK_W / 2, max(ys) + VIA_PAD / 2)
        trunk_at[n] = (x, min(ys) - VIA_PAD / 2, max(ys) + VIA_PAD / 2)
    # no trunk but its own under a plate with quiet nets (the keep-out, checked on the drawing)
    for p in plates[1:]:
        d = next(q for q in over if q.path == p[4])
        mine = {d.nets["plus"], d.nets["minus"]}
        if not mine <= QUIET:
            continue
        for n, (x, y0, y1) in trunk_at.items():
            if n not in mine and p[0] - TRUNK_W / 2 < x < p[2] + TRUNK_W / 2 and y0 < p[3] and p[1] < y1:
                raise LayoutError(f"{d.path}: the trunk of {n} runs under its plate")
    # no Via4 but a plate's own under a plate over the rows
    v4 = LAYERS["Via4"]
    for p in plates[1:]:
        d = next(q for q in over if q.path == p[4])
        for poly in top.polygons:
            if (poly.layer, poly.datatype) != v4:
                continue
            (vx0, vy0), (vx1, vy1) = poly.bounding_box()
            vx, vy = (vx0 + vx1) / 2, (vy0 + vy1) / 2
            if p[0] <= vx <= p[2] and p[1] <= vy <= p[3] and abs(vx - trunks[d.nets["minus"]]) > 1e-6:
                raise LayoutError(f"{d.path}: a Via4 of another net under its plate at {vx:.2f}, {vy:.2f}")
    # ---- port labels at the bottom ends of their trunks, on Metal4 ----
    for n in ports:
        if n in side:
            i, xe = side[n]
            ty = track_y(i, n)
            x0 = xe if xe == x_lo else xe - PIN_L
            cv.rect("Metal3.pin", x0, ty - TRACK_W / 2, x0 + PIN_L, ty + TRACK_W / 2)
            cv.label("Metal3", n, x0 + PIN_L / 2, ty)
            continue
        x = trunks[n]
        cv.rect("Metal4.pin", x - TRUNK_W / 2, y_bottom, x + TRUNK_W / 2, y_bottom + PIN_L)
        cv.label("Metal4", n, x, y_bottom + PIN_L / 2)

    gds = os.path.join(out_dir, f"{TOP}.gds")
    # only the cells in use (one-finger dummies are made for every multi-finger MOS)
    lib.add(*top.dependencies(True))
    lib.write_gds(gds)
    (bx0, by0), (bx1, by1) = top.bounding_box()
    report = {
        "gds": gds, "width_um": round(bx1 - bx0, 2), "height_um": round(by1 - by0, 2),
        "area_um2": round((bx1 - bx0) * (by1 - by0), 1), "rows": len(rows),
        "devices": len(devices), "dropped": dropped, "notes": notes,
        "placement": {r.name: [e.label for e in r.elems] for r in rows},
    }
    with open(os.path.join(out_dir, "layout.json"), "w") as f:
        json.dump(report, f, indent=1)
    print(f"core.py: {gds}: {report['width_um']} x {report['height_um']} um "
          f"({report['area_um2']} um2), {len(devices)} device units in {len(rows)} rows")
    print(f"core.py: wire-load estimates left out of the drawing: {' '.join(dropped)}")
    for n in notes:
        print("core.py: note:", n)
    if png:
        plot(top, png)
    return report


def plot(top, png):
    """The drawing turned a quarter: C1 on the left, the bank on the right (distances from the top)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection
    show = [("NWell", "#efe2a8", 0.5), ("Activ", "#3a9a3a", 0.7), ("PolyRes", "#8a5a2b", 0.8),
            ("GatPoly", "#c0392b", 0.6), ("Metal1", "#2e64c8", 0.45), ("Metal3", "#9b59b6", 0.6),
            ("Metal4", "#16a085", 0.8), ("TopMetal1", "#d4a017", 0.35)]
    (x0, y0), (x1, y1) = top.bounding_box()
    fig, ax = plt.subplots(figsize=(11, 2.9), dpi=110)
    for layer, colour, alpha in show:
        ld = LAYERS[layer]
        polys = [[(y1 - py, px) for px, py in p.points] for p in top.get_polygons(layer=ld[0], datatype=ld[1])]
        ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none", alpha=alpha))
    ax.set_xlim(-1, y1 - y0 + 1)
    ax.set_ylim(x0 - 1, x1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("um from the top edge", fontsize=7)
    ax.set_ylabel("um", fontsize=7)
    ax.tick_params(labelsize=6)
    ax.set_title(f"albanc_core as drawn (make layout: layout/core.py, the GDS before extraction), "
                 f"{x1 - x0:.1f} x {y1 - y0:.1f} um: C1, VCII #1, VCII #2 (bypass MIMs over their sensors), "
                 f"R1 and R2 (R2's lead over them), the bank's switches",
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    print(f"core.py: {png}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "layout"))
    ap.add_argument("--png", default="")
    a = ap.parse_args()
    try:
        build(a.out, a.png)
    except (LayoutError, netlist.NetlistError) as e:
        print(f"core.py: {e}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
