#!/usr/bin/env python3
# ==========================================================================
# startup.py: start-up times and DC levels of the startup bench
# ==========================================================================
"""Reads the four runs of bench/startup.spice in $SIGNOFF_DIR.

startup_10k.txt and startup_100k.txt (RST_N high) hold time and value of V(LINE), I(VDDIP), and VDS
and VDS,sat of the follower's sink; startup_rst_10k.txt and startup_rst_100k.txt (RST_N released at
6 us) hold V(LINE) and I(VDDIP). A run's final values are its means over the last 2 us. Its settling
time runs from 0.9 us (both ramps at 90%) until the supply current stays within 5% and the line
within 5 mV of their final values.

Figures:
    idd_ma                  supply current at the end of the 10 kOhm run, RST_N high
    settle_us               the worst of the four runs (design review R15 and P1)
    settle_10k_us, settle_100k_us, settle_rst_10k_us, settle_rst_100k_us
    shift_10k_mv, shift_100k_mv
                            the line's DC against the pixel's 0.75 V, RST_N high
    idc_x1_ua               DC current out of X1 into the line at 100 kOhm, (V(LINE) - 0.75 V) / 100 kOhm:
                            at DC the line's other loads (CLINE, the follower's gate) take none
    sink_margin_mv          the follower sink's VDS - VDS,sat at the end of the 100 kOhm run

Exits non-zero when a file is missing or unreadable, when a run's line moves 1 mV or more over its
last 2 us, or when a run is still outside its bands in its last 2 us.
"""
import os
import sys
from pathlib import Path

import numpy as np

from runfiles import columns

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
T90 = 0.9e-6
TAIL = 2e-6
DRIFT = 1e-3
LINE_BAND = 5e-3
SUPPLY_BAND = 0.05
V_PIX = 0.75
RS_HIGH = 100e3

# (file, column count, label)
RUNS = {
    "10k": ("startup_10k.txt", 8, "10 kOhm"),
    "100k": ("startup_100k.txt", 8, "100 kOhm"),
    "rst_10k": ("startup_rst_10k.txt", 4, "10 kOhm, RST_N released"),
    "rst_100k": ("startup_rst_100k.txt", 4, "100 kOhm, RST_N released"),
}


def settle(label, t, line, idd, start=T90, program="startup.py"):
    """Final line level, final supply current and settling time (s) from START of one run; PROGRAM
    names the script in its errors."""
    last = t >= t[-1] - TAIL
    drift = np.ptp(line[last])
    if drift >= DRIFT:
        sys.exit(f"{program}: {label} run: the line moved {drift * 1e3:.2f} mV over the last 2 us of the "
                 f"{t[-1] * 1e6:.0f} us run (at most {DRIFT * 1e3:.0f} mV): not settled, lengthen the run")
    v_end, i_end = line[last].mean(), idd[last].mean()
    bad = (np.abs(line - v_end) > LINE_BAND) | (np.abs(idd - i_end) > SUPPLY_BAND * abs(i_end))
    after = np.nonzero(bad & (t >= start))[0]
    if len(after) and t[after[-1]] > t[-1] - TAIL:
        sys.exit(f"{program}: {label} run: the line or the supply current is still moving in the last 2 us")
    done = t[after[-1] + 1] if len(after) else start
    return v_end, i_end, done - start


def main():
    results, sink = {}, None
    for key, (name, count, label) in RUNS.items():
        data = columns(FOLDER / name, count, "startup.py")
        t, line, idd = data[:, 0], data[:, 1], -data[:, 3]
        results[key] = settle(label, t, line, idd)
        if key == "100k":
            sink = abs(data[-1, 5]) - abs(data[-1, 7])

    print(f"idd_ma = {results['10k'][1] * 1e3:.4f}")
    print(f"settle_us = {max(r[2] for r in results.values()) * 1e6:.3f}")
    for key, (_, _, time) in results.items():
        print(f"settle_{key}_us = {time * 1e6:.3f}")
    print(f"shift_10k_mv = {(results['10k'][0] - V_PIX) * 1e3:.3f}")
    print(f"shift_100k_mv = {(results['100k'][0] - V_PIX) * 1e3:.3f}")
    print(f"idc_x1_ua = {(results['100k'][0] - V_PIX) / RS_HIGH * 1e6:.4f}")
    print(f"sink_margin_mv = {sink * 1e3:.1f}")


if __name__ == "__main__":
    main()
