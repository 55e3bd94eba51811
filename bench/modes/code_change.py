#!/usr/bin/env python3
"""Post-processing of the mode_code deck: a live code change 0 -> 7 -> 4 (design review R12).

Reads code_change.txt (time, V(LINE)) from $SIGNOFF_DIR. Each change has a 10 us window up to the
next event; the settled value is the mean of the window's last 0.5 us. Prints, for the changes 0-7
and 7-4: glitch_*_mv (largest |V - settled|), dcstep_*_mv (settled less the mean of the 0.2 us before
the change), recover_*_us (last time |V - settled| > 1 mV, from the change), tailpp_*_mv (peak to
peak of the window's last 1 us), and outcome_pass: 1 when every change recovers and its tail is
within 1 mV peak to peak. Exits non-zero on a missing or unreadable file.
"""
import numpy as np

from wave import emit, read, window

t, (line,) = read("code_change.txt", 1, "code_change.py")
CHANGES = [("0_7", 1e-6, 11e-6), ("7_4", 11e-6, 21e-6)]
BAND = 1e-3
ok = True
if t[-1] < CHANGES[-1][2] - 1e-9:
    raise SystemExit(f"code_change.py: the run stops at {t[-1] * 1e6:.2f} us, before 21 us")
for name, start, stop in CHANGES:
    before = line[window(t, start - 0.2e-6, start)].mean()
    span = window(t, start, stop)
    settled = line[window(t, stop - 0.5e-6, stop)].mean()
    tail = line[window(t, stop - 1e-6, stop)]
    off = np.nonzero(span & (np.abs(line - settled) > BAND))[0]
    recover = t[off[-1]] - start if len(off) else 0.0
    tailpp = tail.max() - tail.min()
    emit(f"glitch_{name}_mv", np.abs(line[span] - settled).max() * 1e3, 3)
    emit(f"dcstep_{name}_mv", (settled - before) * 1e3, 3)
    emit(f"recover_{name}_us", recover * 1e6, 3)
    emit(f"tailpp_{name}_mv", tailpp * 1e3, 4)
    if recover > (stop - start) - 1e-6 or tailpp > BAND:
        ok = False
emit("line_v", line[-1], 4)
print(f"outcome_pass = {int(ok)}")
