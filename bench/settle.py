#!/usr/bin/env python3
# ==========================================================================
# settle.py: settling ratios of the settle bench
# ==========================================================================
"""Reads the settle bench's runs in $SIGNOFF_DIR: for each source (10k, 100k) and each step (up, down),
settle_RS_STEP_op.txt (the operating point at the new pixel level), settle_RS_STEP.txt (the fine run)
and settle_RS_STEP_long.txt (the long run).

A line's final level is its operating point at the new pixel level. Its 1% settling time is the last
moment after the edge that it is more than 1 mV (1% of the step) from that level: in the fine run up
to the fine run's end, in the long run after it. A ratio is bare over cancelled, the worse step. X1's
current is I(CLINE) - I(RS), with I(RS) = -I(VPIX).

Figures:
    t_bare_up_ns, t_up_ns, t_bare_down_ns, t_down_ns, ratio            10 kOhm
    tail_mv (the cancelled line's distance from its final level 2 us after the edge, worse step),
    overshoot_pct, peak_ix1_ua                                         10 kOhm
    t_bare_up_100k_ns, t_up_100k_ns, t_bare_down_100k_ns,
    t_down_100k_ns, ratio_100k, tail_100k_mv (5 us after the edge)    100 kOhm

Exits non-zero when a file is missing or unreadable, when a line is still more than a tenth of the
band from its operating point over the last 2 us of its long run, or when the long run departs from
the fine run by more than a tenth of the band where they meet.
"""
import os
import sys
from pathlib import Path

import numpy as np

from runfiles import columns

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
STEP = 0.1
BAND = 0.01 * STEP
EDGE = 0.2e-6
BEFORE_S = 100e-9
END_S = 2e-6

# (source, figure suffix, fine run's column count)
SOURCES = [("10k", "", 8), ("100k", "_100k", 4)]
STEPS = [("up", +1), ("down", -1)]


def fail(message):
    sys.exit(f"settle.py: {message}")


def op_levels(path):
    """The line's and the bare line's levels in a wrdata file of one operating point."""
    try:
        values = np.loadtxt(path, ndmin=1)
    except (OSError, ValueError) as error:
        fail(f"can't read {path}: {error}")
    if values.shape != (4,) or not np.isfinite(values).all():
        fail(f"{path} is not one operating point of two levels")
    return values[1], values[3]


def settling(what, fine_t, fine_v, long_t, long_v, final):
    """Time from the edge to the last moment V is out of the band around FINAL, over both runs."""
    join = fine_t[-1]
    if abs(np.interp(join, long_t, long_v) - fine_v[-1]) > BAND / 10:
        fail(f"the long run of {what} departs from its fine run by more than {BAND / 10 * 1e3:g} mV at {join * 1e6:g} us")
    end = long_t >= long_t[-1] - END_S
    worst = np.abs(long_v[end] - final).max()
    if worst > BAND / 10:
        fail(f"{what} is still {worst * 1e3:.3f} mV from its operating point over the last {END_S * 1e6:g} us "
             f"of its {long_t[-1] * 1e6:g} us run")
    off_long = np.nonzero((long_t > join) & (np.abs(long_v - final) > BAND))[0]
    if len(off_long):
        return long_t[off_long[-1]] - EDGE
    off = np.nonzero((fine_t >= EDGE) & (np.abs(fine_v - final) > BAND))[0]
    return fine_t[off[-1]] - EDGE if len(off) else 0.0


def main():
    for source, suffix, count in SOURCES:
        ratios, overshoot, peak, tail = [], 0.0, 0.0, 0.0
        tail_at = EDGE + (2e-6 if source == "10k" else 5e-6)
        for step, sign in STEPS:
            name = f"settle_{source}_{step}"
            final_line, final_bare = op_levels(FOLDER / f"{name}_op.txt")
            fine = columns(FOLDER / f"{name}.txt", count, "settle.py")
            long = columns(FOLDER / f"{name}_long.txt", 4, "settle.py")
            t, line, bare = fine[:, 0], fine[:, 1], fine[:, 3]
            where = f"the line at {source}, step {step},"
            t_line = settling(where, t, line, long[:, 0], long[:, 1], final_line)
            t_bare = settling(f"the bare line at {source}, step {step},", t, bare, long[:, 0], long[:, 3], final_bare)
            after = t >= EDGE
            overshoot = max(overshoot, 100 * max(0.0, (sign * (line[after] - final_line)).max()) / STEP)
            tail = max(tail, abs(np.interp(tail_at, t, line) - final_line))
            if count == 8:
                ix1 = fine[:, 7] + fine[:, 5]
                before = ix1[(t >= EDGE - BEFORE_S) & (t < EDGE)].mean()
                peak = max(peak, np.abs(ix1[after] - before).max())
            print(f"t_bare_{step}{suffix}_ns = {t_bare * 1e9:.3f}")
            print(f"t_{step}{suffix}_ns = {t_line * 1e9:.3f}")
            ratios.append(t_bare / t_line if t_line > 0 else float("inf"))
        print(f"ratio{suffix} = {min(ratios):.4f}")
        print(f"tail{suffix}_mv = {tail * 1e3:.4f}")
        if count == 8:
            print(f"overshoot_pct = {overshoot:.3f}")
            print(f"peak_ix1_ua = {peak * 1e6:.3f}")


if __name__ == "__main__":
    main()
