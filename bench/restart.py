#!/usr/bin/env python3
# ==========================================================================
# restart.py: start-up times after a short power-down
# ==========================================================================
"""Reads the three runs of bench/restart.spice in $SIGNOFF_DIR.

restart_10k.txt, restart_100k.txt (supply and reference off) and restart_ref_100k.txt (reference
alone off) hold time and value of V(LINE), I(VDDIP) and V(VDDIP). A run's settling time runs from the
return at 90% (71.09 us) until the supply current stays within 5% and the line within 5 mV of their
final values, the means over the run's last 2 us (as startup.py counts).

Figures:
    settle_us                   the worst of the three runs (startup_return)
    settle_10k_us, settle_100k_us, settle_ref_100k_us
    before_10k_mv, before_100k_mv, before_ref_100k_mv
                                the line just before the power-down against its final level

Exits non-zero when a file is missing or unreadable, when a run's line moves 1 mV or more over its
last 2 us, when a run is still outside its bands in its last 2 us, or when the power-down did not
happen: the supply above 2% of its final value between 62 and 71 us, or, with the reference alone
off, the supply current above 10% of its final value between 69 and 71 us.
"""
import os
import sys
from pathlib import Path

import numpy as np

from runfiles import columns
from startup import settle

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
DOWN = 60e-6
RETURN_90 = 71.09e-6

# file, label, what is off: the column read, its window (s) and the largest fraction of its final value
RUNS = {
    "10k": ("restart_10k.txt", "10 kOhm", "supply", 5, (62e-6, 71e-6), 0.02),
    "100k": ("restart_100k.txt", "100 kOhm", "supply", 5, (62e-6, 71e-6), 0.02),
    "ref_100k": ("restart_ref_100k.txt", "100 kOhm, reference alone off", "supply current", 3, (69e-6, 71e-6), 0.10),
}


def main():
    times, before = {}, {}
    for key, (name, label, what, column, window, fraction) in RUNS.items():
        data = columns(FOLDER / name, 6, "restart.py")
        t, line, idd = data[:, 0], data[:, 1], -data[:, 3]
        v_end, i_end, times[key] = settle(label, t, line, idd, RETURN_90, "restart.py")

        off = (t > window[0]) & (t < window[1])
        level = np.abs(data[:, column])
        if not off.any() or level[off].max() > fraction * level[-1]:
            sys.exit(f"restart.py: {label} run: the {what} did not fall under {fraction:.0%} of its final value "
                     f"between {window[0] * 1e6:.0f} and {window[1] * 1e6:.0f} us: the power-down did not happen")
        before[key] = np.interp(DOWN, t, line) - v_end

    print(f"settle_us = {max(times.values()) * 1e6:.3f}")
    for key, time in times.items():
        print(f"settle_{key}_us = {time * 1e6:.3f}")
    for key, shift in before.items():
        print(f"before_{key}_mv = {shift * 1e3:.3f}")


if __name__ == "__main__":
    main()
