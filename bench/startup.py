#!/usr/bin/env python3
"""Post-processing of the startup bench (files startup_10k.txt and startup_100k.txt in $SIGNOFF_DIR).

Columns: time, V(LINE), time, I(VDDIP), time, VDS and time, VDS,sat of the follower's sink (PSP
outputs of xdut.xfol.xms). The final values are the means over the last 2 us of each run.

Prints
    idd_ma          the IP's supply current at the end of the 10 kOhm run
    settle_us       the worse of settle_10k_us and settle_100k_us (design review R15)
    settle_10k_us, settle_100k_us
                    from 0.9 us (both ramps at 90%) until the supply current is within 5% and the
                    line within 5 mV of their final values, for good
    shift_10k_mv, shift_100k_mv
                    the line's DC against the pixel's 0.75 V
    idc_x1_ua       DC current out of X1 into the line at 100 kOhm (design review R14):
                    (V(LINE) - 0.75 V) / 100 kOhm, since at DC the line's only other paths are the
                    4 pF line and the follower's gate, which take none. Positive: X1 sources current
                    into the line and lifts it above the pixel's level; negative: X1 sinks it.
    sink_margin_mv  the follower sink's VDS - VDS,sat at the end of the 100 kOhm run
Exits non-zero, and says why, when a file is missing or unreadable, when either run's line moves
1 mV or more over its last 2 us (not settled: the run is too short), or when it never settles.
"""
import os
import sys
from pathlib import Path

import numpy as np

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
T90 = 0.9e-6      # the ramps (1 us from 0) reach 90% here
TAIL = 2e-6       # the final values are the means over the last 2 us
DRIFT = 1e-3      # the line must move less than this over the last 2 us
V_PIX = 0.75      # the pixel's DC level (bench/startup.spice)
RS_HIGH = 100e3   # the second run's source resistance


def read(name):
    path = folder / name
    try:
        data = np.loadtxt(path)
        return data[:, 0], data[:, 1], -data[:, 3], data[:, 5], data[:, 7]
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"startup.py: can't read {path}: {error}")


def settle(label, t, line, idd):
    last = t >= t[-1] - TAIL
    drift = np.ptp(line[last])
    if drift >= DRIFT:
        sys.exit(f"startup.py: {label} run: the line moved {drift * 1e3:.2f} mV over the last 2 us of "
                 f"the {t[-1] * 1e6:.0f} us run (at most {DRIFT * 1e3:.0f} mV): not settled, lengthen the run")
    v_end, i_end = line[last].mean(), idd[last].mean()
    bad = (np.abs(line - v_end) > 5e-3) | (np.abs(idd - i_end) > 0.05 * abs(i_end))
    after = np.nonzero(bad & (t >= T90))[0]
    if len(after) and t[after[-1]] > t[-1] - TAIL:
        sys.exit(f"startup.py: {label} run: the line or the supply current is still moving in the last 2 us")
    done = t[after[-1] + 1] if len(after) else T90
    return v_end, i_end, (done - T90) * 1e6


t, line, idd, _, _ = read("startup_10k.txt")
v10, i10, s10 = settle("10 kOhm", t, line, idd)
t, line, idd, vds, vdss = read("startup_100k.txt")
v100, _, s100 = settle("100 kOhm", t, line, idd)
sink = abs(vds[-1]) - abs(vdss[-1])
print(f"idd_ma = {i10 * 1e3:.4f}")
print(f"settle_us = {max(s10, s100):.3f}")
print(f"settle_10k_us = {s10:.3f}")
print(f"settle_100k_us = {s100:.3f}")
print(f"shift_10k_mv = {(v10 - V_PIX) * 1e3:.3f}")
print(f"shift_100k_mv = {(v100 - V_PIX) * 1e3:.3f}")
print(f"idc_x1_ua = {(v100 - V_PIX) / RS_HIGH * 1e6:.4f}")
print(f"sink_margin_mv = {sink * 1e3:.1f}")
