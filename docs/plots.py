#!/usr/bin/env python3
"""Generator of the datasheet's plots in docs/ (the PNG files are generated; rerun after `make typ`).

Reads the runs that `make typ` leaves (schematic, tt):
  build/signoff/albanc.sim.bw/spec/bw/tt/bw_code6.txt   line response at code 6 and the bare line's
  build/typ.codes.log                                   cancelled capacitance at each code
Writes docs/line_response_tt.png and docs/codes_tt.png. Exits non-zero when an input is missing.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

root = Path(__file__).resolve().parent.parent
response = root / "build/signoff/albanc.sim.bw/spec/bw/tt/bw_code6.txt"
codes_log = root / "build/typ.codes.log"
for path in (response, codes_log):
    if not path.is_file():
        sys.exit(f"plots.py: {path} is missing: run make typ first")

data = np.loadtxt(response)
f, canc, bare = data[:, 0], data[:, 1], data[:, 3]
fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
ax.semilogx(f, bare - bare[0], label="bare line")
ax.semilogx(f, canc - canc[0], label="with Albanc, code 6")
ax.axhline(-3, color="grey", lw=0.5)
ax.set_xlim(1e5, 1e9)
ax.set_ylim(-30, 3)
ax.set_xlabel("frequency (Hz)")
ax.set_ylabel("V(LINE)/V(pixel) (dB)")
ax.set_title("Line response, 10 kOhm, 4 pF, tt (schematic)", fontsize=9)
ax.legend(fontsize=8)
ax.grid(True, which="both", lw=0.3)
fig.tight_layout()
fig.savefig(root / "docs/line_response_tt.png")

text = codes_log.read_text()
values = [float(re.search(rf"code{n}_pf=([-0-9.e]+)", text)[1]) for n in range(8)]
n = np.arange(8)
fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
target = 2.2 + 0.15 * n
ax.fill_between(n, 0.85 * target, 1.15 * target, color="0.9", label="2.2 + 0.15 n pF, +-15%")
ax.plot(n, target, "k--", lw=0.8)
ax.plot(n, values, "o-", label="cancelled at 1 MHz")
ax.set_xlabel("code n")
ax.set_ylabel("cancelled capacitance (pF)")
ax.set_title("Codes, tt (schematic)", fontsize=9)
ax.legend(fontsize=8)
ax.grid(True, lw=0.3)
fig.tight_layout()
fig.savefig(root / "docs/codes_tt.png")
print("wrote docs/line_response_tt.png and docs/codes_tt.png")
