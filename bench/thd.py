#!/usr/bin/env python3
"""Post-processing of the thd bench: THD of V(LINE) over the last 8 periods of 1 MHz, harmonics 2-9.

Reads thd_line.txt (time, value) from $SIGNOFF_DIR, prints line_db, line_vpp_mv and each of the
first three harmonics in dBc. Exits non-zero when the file is missing or unreadable.
"""
import os
import sys
from pathlib import Path

import numpy as np

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
path = folder / "thd_line.txt"
try:
    data = np.loadtxt(path)
    t, v = data[:, 0], data[:, 1]
except (OSError, ValueError, IndexError) as error:
    sys.exit(f"thd.py: can't read {path}: {error}")
f0, periods = 1e6, 8
keep = t >= t[-1] - periods / f0 - 1e-12
t, v = t[keep], v[keep]
if len(t) < 1000 or t[-1] - t[0] < periods / f0 * 0.999:
    sys.exit(f"thd.py: {path} holds {t[-1] - t[0]:.3g} s of samples; 8 periods are needed")
# Uniform samples over exactly 8 periods: the harmonics fall on bins 8, 16, ...
n = 8192
grid = np.linspace(t[-1] - periods / f0, t[-1], n, endpoint=False)
samples = np.interp(grid, t, v)
spectrum = np.abs(np.fft.rfft(samples - samples.mean())) / n * 2
fundamental = spectrum[periods]
harmonics = np.array([spectrum[periods * k] for k in range(2, 10)])
thd = np.sqrt(np.sum(harmonics ** 2)) / fundamental
print(f"line_vpp_mv = {(samples.max() - samples.min()) * 1e3:.3f}")
print(f"line_db = {20 * np.log10(thd):.3f}")
for k in (2, 3, 4):
    print(f"h{k}_dbc = {20 * np.log10(harmonics[k - 2] / fundamental):.2f}")
