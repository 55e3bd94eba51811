#!/usr/bin/env python3
"""Post-processing of the startup bench (files startup_10k.txt and startup_100k.txt in $SIGNOFF_DIR).

Columns: time, V(LINE), time, I(VDDIP). The final values are the means over the last 2 us. Prints
idd_ma, settle_us (10 kOhm run, from 0.9 us when the ramps reach 90%), shift_10k_mv, shift_100k_mv
and settle_100k_us. Exits non-zero when a file is missing or unreadable, or the run never settles.
"""
import os
import sys
from pathlib import Path

import numpy as np

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
T90 = 0.9e-6  # the ramps (1 us from 0) reach 90% here


def read(name):
    path = folder / name
    try:
        data = np.loadtxt(path)
        return data[:, 0], data[:, 1], -data[:, 3]
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"startup.py: can't read {path}: {error}")


def settle(t, line, idd):
    last = t >= t[-1] - 2e-6
    v_end, i_end = line[last].mean(), idd[last].mean()
    bad = (np.abs(line - v_end) > 5e-3) | (np.abs(idd - i_end) > 0.05 * abs(i_end))
    after = np.nonzero(bad & (t >= T90))[0]
    if len(after) and t[after[-1]] > t[-1] - 2e-6:
        sys.exit("startup.py: the line or the supply current is still moving in the last 2 us")
    done = t[after[-1] + 1] if len(after) else T90
    return v_end, i_end, (done - T90) * 1e6


t, line, idd = read("startup_10k.txt")
v10, i10, s10 = settle(t, line, idd)
t, line, idd = read("startup_100k.txt")
v100, _, s100 = settle(t, line, idd)
print(f"idd_ma = {i10 * 1e3:.4f}")
print(f"settle_us = {s10:.3f}")
print(f"settle_100k_us = {s100:.3f}")
print(f"shift_10k_mv = {(v10 - 0.75) * 1e3:.3f}")
print(f"shift_100k_mv = {(v100 - 0.75) * 1e3:.3f}")
