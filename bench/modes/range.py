#!/usr/bin/env python3
# ====================================================================================================
# range.py: X1's saturation edges over the pixel's DC level
# ====================================================================================================
import re
import sys
from pathlib import Path

import numpy as np

from wave import FOLDER, emit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from loops import CORE_PATH, CoreMap, MapError, core_schematic, is_flat, netlist_text, subckts  # noqa: E402
from runfiles import check_op  # noqa: E402

# X1's devices in the core's schematic view: the PMOS source, then the NMOS sink's cascode and copy
SOURCE = ["xv1.xmp3"]
SINK = ["xv1.xmn3c", "xv1.xmn3"]
LEVEL = 0.75


def fail(message):
    sys.exit(f"range.py: {message}")


def read_raw(path):
    try:
        lines = path.read_text().splitlines()
        count = int(next(l for l in lines if l.lower().startswith("no. variables:")).split(":")[1])
        points = int(next(l for l in lines if l.lower().startswith("no. points:")).split(":")[1])
        start = next(k for k, l in enumerate(lines) if l.lower().startswith("variables:"))
        names = [re.sub(r"^v\((@.*)\)$", r"\1", lines[start + 1 + k].split()[1].lower()) for k in range(count)]
        body = next(k for k, l in enumerate(lines) if l.lower().startswith("values:"))
        words = " ".join(lines[body + 1:]).split()
        data = np.array(words, dtype=float).reshape(points, count + 1)[:, 1:]
    except (OSError, StopIteration, ValueError, IndexError) as error:
        fail(f"can't read {path} as an ngspice ASCII raw file: {error}")
    return names, data


def edge(pixel, margin, upward):
    """Pixel level where the margin first falls through zero, going away from LEVEL."""
    order = np.argsort(pixel)
    pixel, margin = pixel[order], margin[order]
    centre = np.searchsorted(pixel, LEVEL)
    steps = range(centre, len(pixel) - 1) if upward else range(centre, 0, -1)
    for k in steps:
        near, far = (k, k + 1) if upward else (k, k - 1)
        if margin[near] >= 0 > margin[far]:
            return pixel[near] + (pixel[far] - pixel[near]) * margin[near] / (margin[near] - margin[far])
    return None


# log check
log = FOLDER / "run.log"
check_op(log, fail, "an operating point")

names, data = read_raw(FOLDER / "range.raw")
if "v(line)" not in names:
    fail("range.raw has no v(line)")
pixel, line = data[:, 0], data[:, names.index("v(line)")]
if pixel.min() > LEVEL - 0.2 or pixel.max() < LEVEL + 0.2:
    fail(f"the sweep covers {pixel.min():.2f} to {pixel.max():.2f} V only")

# schematic devices to saved vectors
try:
    text = netlist_text(FOLDER)
    cmap = CoreMap(core_schematic(), text) if is_flat(subckts(text)) else None
except MapError as error:
    fail(f"the extracted core: {error}")


def margin(device):
    """Least |VDS| - |VDS,sat| over the device's pieces, at every sweep point."""
    if cmap is None:
        paths = [device]
    else:
        try:
            paths = [piece.path for piece in cmap.pieces(device)[0]]
        except MapError as error:
            fail(f"{device}: {error}")
    least = None
    for path in paths:
        stem = f"@n.xdut.{CORE_PATH}.{path}.nsg13_lv_"
        pair = [[n for n in names if n.startswith(stem) and n.endswith(f"[{q}]")] for q in ("vds", "vdss")]
        if any(len(p) != 1 for p in pair):
            fail(f"{CORE_PATH}.{path} ({device}): its [vds] and [vdss] are not in range.raw")
        value = np.abs(data[:, names.index(pair[0][0])]) - np.abs(data[:, names.index(pair[1][0])])
        least = value if least is None else np.minimum(least, value)
    return least


source = np.min([margin(d) for d in SOURCE], axis=0)
sink = np.min([margin(d) for d in SINK], axis=0)
at = np.argmin(np.abs(pixel - LEVEL))
emit("source_margin_mv", source[at] * 1e3, 1)
emit("sink_margin_mv", sink[at] * 1e3, 1)
for name, values, upward in (("top", source, True), ("bottom", sink, False)):
    level = edge(pixel, values, upward)
    if level is None:
        fail(f"X1's {'source' if upward else 'sink'} keeps VDS,sat over the whole sweep, or has lost it at {LEVEL} V")
    emit(f"{name}_pix_v", level, 4)
    emit(f"{name}_line_v", np.interp(level, np.sort(pixel), line[np.argsort(pixel)]), 4)
