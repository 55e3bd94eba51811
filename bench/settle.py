#!/usr/bin/env python3
# ==========================================================================
# settle.py: settling ratios of the settle bench
# ==========================================================================
"""Reads settle.txt (10 kOhm) and settle_100k.txt (100 kOhm) in $SIGNOFF_DIR.

Each edge's 1% settling time is the last moment its line is more than 1 mV (1% of the step) from its
own final value, the mean of the 100 ns before the next edge. A ratio is bare over cancelled, the
worse edge. X1's current is I(CLINE) - I(RS), with I(RS) = -I(VPIX).

Figures:
    t_bare_up_ns, t_up_ns, t_bare_down_ns, t_down_ns, ratio            10 kOhm
    overshoot_pct, peak_ix1_ua                                         10 kOhm
    t_bare_up_100k_ns, t_up_100k_ns, t_bare_down_100k_ns,
    t_down_100k_ns, ratio_100k                                         100 kOhm

Exits non-zero when a file is missing or unreadable or a line has not settled in its window.
"""
import os
import sys
from pathlib import Path

import numpy as np

from runfiles import columns

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
STEP = 0.1
BAND = 0.01 * STEP
FINAL_S = 100e-9

# (file, column count, edges as (start, stop, sign, name), figure suffix)
RUNS = [
    ("settle.txt", 8, [(1e-6, 3e-6, +1, "up"), (3e-6, 5e-6, -1, "down")], ""),
    ("settle_100k.txt", 4, [(1e-6, 6e-6, +1, "up"), (6e-6, 11e-6, -1, "down")], "_100k"),
]


def settling(t, v, start, stop):
    """Time from START until V stays within the band of its final value, and that final value."""
    window = (t >= start) & (t < stop)
    final = v[(t >= stop - FINAL_S) & (t < stop)].mean()
    off = np.nonzero(window & (np.abs(v - final) > BAND))[0]
    if len(off) and t[off[-1]] >= stop - FINAL_S:
        sys.exit(f"settle.py: a line has not settled within {(stop - start) * 1e9:.0f} ns of the edge at {start * 1e6:g} us")
    return (t[off[-1]] - start if len(off) else 0.0), final


def main():
    for name, count, edges, suffix in RUNS:
        data = columns(FOLDER / name, count, "settle.py")
        t, line, bare = data[:, 0], data[:, 1], data[:, 3]
        ix1 = data[:, 7] + data[:, 5] if count == 8 else None
        ratios, overshoot, peak = [], 0.0, 0.0
        for start, stop, sign, edge in edges:
            t_bare, _ = settling(t, bare, start, stop)
            t_line, final = settling(t, line, start, stop)
            window = (t >= start) & (t < stop)
            overshoot = max(overshoot, 100 * max(0.0, (sign * (line[window] - final)).max()) / STEP)
            if ix1 is not None:
                before = ix1[(t >= start - FINAL_S) & (t < start)].mean()
                peak = max(peak, np.abs(ix1[window] - before).max())
            print(f"t_bare_{edge}{suffix}_ns = {t_bare * 1e9:.3f}")
            print(f"t_{edge}{suffix}_ns = {t_line * 1e9:.3f}")
            ratios.append(t_bare / t_line if t_line > 0 else float("inf"))
        print(f"ratio{suffix} = {min(ratios):.4f}")
        if ix1 is not None:
            print(f"overshoot_pct = {overshoot:.3f}")
            print(f"peak_ix1_ua = {peak * 1e6:.3f}")


if __name__ == "__main__":
    main()
