#!/usr/bin/env python3
"""Post-processing of the settle bench (settle.txt in $SIGNOFF_DIR).

Columns: time and value, four times: V(LINE), V(LINEB) (bare line), I(VPIX) and the current into the
line's capacitor CLINE. The IP's current into LINE, X1's current (with the IP's own loading of the
line), is the node's balance: I(CLINE) - I(RS), where RS's current from the pixel is -I(VPIX).
For each edge (up at 1 us, down at 3 us) the 1% settling time is the last moment the line is more
than 1% of the step (1 mV) from its final value (the mean of the 100 ns before the next edge).
Prints t_bare_up_ns, t_up_ns, t_bare_down_ns, t_down_ns, ratio (the worse edge), overshoot_pct and
peak_ix1_ua (the largest change of X1's current, the IP's current into the line, from its value before
the edge).
Exits non-zero when the file is missing or unreadable, or a line never settles in its window.
"""
import os
import sys
from pathlib import Path

import numpy as np

path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "settle.txt"
try:
    data = np.loadtxt(path)
    t, line, bare = data[:, 0], data[:, 1], data[:, 3]
    ix1 = data[:, 7] + data[:, 5]  # I(CLINE) - I(RS), I(RS) = -I(VPIX): out of the IP into the line
except (OSError, ValueError, IndexError) as error:
    sys.exit(f"settle.py: can't read {path}: {error}")
STEP = 0.1
EDGES = [(1e-6, 3e-6, +1, "up"), (3e-6, 5e-6, -1, "down")]


def settling(v, start, stop):
    window = (t >= start) & (t < stop)
    final = v[(t >= stop - 100e-9) & (t < stop)].mean()
    off = np.nonzero(window & (np.abs(v - final) > 0.01 * STEP))[0]
    if len(off) and t[off[-1]] >= stop - 100e-9:
        sys.exit(f"settle.py: the line has not settled within {(stop - start) * 1e9:.0f} ns of the edge at {start * 1e6:g} us")
    return (t[off[-1]] - start if len(off) else 0.0), final


ratios, overshoot, peak = [], 0.0, 0.0
for start, stop, sign, name in EDGES:
    t_bare, _ = settling(bare, start, stop)
    t_canc, final = settling(line, start, stop)
    window = (t >= start) & (t < stop)
    beyond = sign * (line[window] - final)
    overshoot = max(overshoot, 100 * max(0.0, beyond.max()) / STEP)
    before = ix1[(t >= start - 100e-9) & (t < start)].mean()
    peak = max(peak, np.abs(ix1[window] - before).max())
    print(f"t_bare_{name}_ns = {t_bare * 1e9:.3f}")
    print(f"t_{name}_ns = {t_canc * 1e9:.3f}")
    ratios.append(t_bare / t_canc if t_canc > 0 else float("inf"))
print(f"ratio = {min(ratios):.4f}")
print(f"overshoot_pct = {overshoot:.3f}")
print(f"peak_ix1_ua = {peak * 1e6:.3f}")
