#!/usr/bin/env python3
"""Post-processing of the noise bench: each device's share of the noise at the line.

ngspice's noise summary (noise_shares.txt, the plot noise2 printed whole) gives every noise source's
integrated output noise, 1 kHz to 20 MHz, named onoise_total_<device>_<source>. The shares of one
device's sources add in power. Prints the ten largest as share_<device>_uv, with the device's
instance path shortened, and their part of the total in share_top10_pct.
Exits non-zero when the file is missing or holds no share.
"""
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_shares.txt"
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
shares = sorted(((math.sqrt(p), d) for d, p in power.items()), reverse=True)
for rms, device in shares[:10]:
    short = re.sub(r"^[nr]\.xdut\.|\.n?sg13_lv_[np]mos$|\.nr1$|^n\.|^r\.", "", device)
    short = re.sub(r"\W+", "_", short).strip("_")
    print(f"share_{short}_uv = {rms * 1e6:.3f}")
print(f"share_top10_pct = {100 * sum(r * r for r, _ in shares[:10]) / total ** 2:.1f}")
