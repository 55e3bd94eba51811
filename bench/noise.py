#!/usr/bin/env python3
"""Post-processing of the noise bench: each device's share of the noise at the line.

ngspice's noise summary (noise_shares.txt, the plot noise2 printed whole) gives every noise source's
integrated output noise, 1 kHz to 20 MHz, named onoise_total_<device>_<source>. The shares of one
device's sources add in power. Prints the ten largest as share_<device>_uv, with the device's
instance path shortened, and their part of the total in share_top10_pct.

On the extracted core (a flat albanc_core in the netlist that ran, $SIGNOFF_DIR/run.sp and what it
includes) the core's devices are renumbered pieces (xcore.x217, ...). Each MOS or MIM piece is named
by its schematic device as LVS matched them (loops.CoreMap: model and terminal nets), and the pieces
of one device add in power, so share_xcore_xv1_xmn2_uv means the same on both views; what has no
schematic device by nets (rppd units, which LVS merges in series, and the extraction's parasitics)
keeps the name that extraction gives it (share_xcore_x10_uv). The total is ngspice's, untouched.
Exits non-zero when the file is missing or holds no share, or the extracted core can't be mapped.
"""
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from loops import CORE_PATH, CoreMap, MapError, core_schematic, is_flat, netlist_text, subckts

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
path = folder / "noise_shares.txt"
try:
    text = path.read_text()
except OSError as error:
    sys.exit(f"noise.py: can't read {path}: {error}")
total, power = None, defaultdict(float)
for line in text.splitlines():
    match = re.match(r"\s*onoise_total(?:_(\S.*?))?\s*=\s*(\S+)\s*$", line)
    if not match:
        continue
    value = float(match[2])
    if match[1] is None:
        total = value
        continue
    # One device's sources: onoise_total_n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos_idid, ..._flicker, ...
    name = match[1]
    device = re.sub(r"_(idid|ididedge|flicker|igig|igs|igd|ibs|ibd|r\w+)$|_body .*|_end .*", "", name)
    if device == name and not re.search(r"_(idid|flicker)", name):
        continue  # the device's own sum, where ngspice prints one: its sources are counted instead
    power[device] += value ** 2
if total is None or not power:
    sys.exit(f"noise.py: {path} has no onoise_total lines")
try:
    text = netlist_text(folder)
    cmap = CoreMap(core_schematic(), text) if is_flat(subckts(text)) else None
except MapError as error:
    sys.exit(f"noise.py: the extracted core: {error}")
if cmap is not None:  # the core's pieces under their schematic device's name, added in power
    named = defaultdict(float)
    for device, p in power.items():
        match = re.fullmatch(rf"([nr])\.xdut\.{CORE_PATH}\.(x\d+)\.(\S+)", device)
        owner = cmap.owner(match[2]) if match else None
        named[f"{match[1]}.xdut.{CORE_PATH}.{owner.replace('+', '_and_')}.{match[3]}" if owner else device] += p
    power = named
shares = sorted(((math.sqrt(p), d) for d, p in power.items()), reverse=True)
for rms, device in shares[:10]:
    short = re.sub(r"^[nr]\.xdut\.|\.n?sg13_lv_[np]mos$|\.nr1$|^n\.|^r\.", "", device)
    short = re.sub(r"\W+", "_", short).strip("_")
    print(f"share_{short}_uv = {rms * 1e6:.3f}")
print(f"share_top10_pct = {100 * sum(r * r for r, _ in shares[:10]) / total ** 2:.1f}")
