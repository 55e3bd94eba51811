#!/usr/bin/env python3
"""Post-processing of the kick decks (mode_kick, mode_shortline): does a 1 ns kick on LINE decay?

Reads kick.txt (time, V(LINE)) from $SIGNOFF_DIR; the kick starts at 1 us. The reference is the mean
line over the 0.2 us before it. Prints kick_peak_mv (largest |V - reference| after the kick),
amp_200n_uv and amp_2u_uv (largest |V - reference| within +-50 ns of 200 ns and of 2 us after the
kick), tail_uv (the same over the run's last 200 ns), decay_ratio (amp_2u over amp_200n) and
outcome_pass: 1 when amp_2u and tail_uv are both at most a tenth of amp_200n, or below 1 uV (the
solver's floor). With --peak (mode_shortline) the deck's own peak_ok (both peakings within 1 dB),
read from its run.log, joins the outcome: kick_pass is the kick's alone, outcome_pass both.
Exits non-zero on a missing or unreadable file, or, with --peak, a run.log without peak_ok.
"""
import re
import sys

from wave import FOLDER, emit, read, window

t, (line,) = read("kick.txt", 1, "kick.py")
T0 = 1e-6
FLOOR = 1e-6
if t[-1] < T0 + 2.15e-6:
    raise SystemExit(f"kick.py: the run stops at {t[-1] * 1e6:.2f} us, before 3.15 us")
ref = line[window(t, T0 - 0.2e-6, T0)].mean()
dev = abs(line - ref)
peak = dev[t >= T0].max()
a200 = dev[window(t, T0 + 150e-9, T0 + 250e-9)].max()
a2u = dev[window(t, T0 + 1.95e-6, T0 + 2.05e-6)].max()
tail = dev[t >= t[-1] - 200e-9].max()
if peak < 10 * FLOOR:
    raise SystemExit(f"kick.py: the kick moved the line by {peak * 1e6:.3f} uV only: it did not reach LINE")
emit("kick_peak_mv", peak * 1e3, 4)
emit("amp_200n_uv", a200 * 1e6, 4)
emit("amp_2u_uv", a2u * 1e6, 4)
emit("tail_uv", tail * 1e6, 4)
emit("decay_ratio", a2u / max(a200, 1e-12), 5)
bound = max(0.1 * a200, FLOOR)
ok = a2u <= bound and tail <= bound
if "--peak" in sys.argv[1:]:
    try:
        found = re.findall(r"^peak_ok = (\S+)\s*$", (FOLDER / "run.log").read_text(), re.M)
    except OSError as error:
        sys.exit(f"kick.py: can't read the deck's run.log: {error}")
    if len(found) != 1:
        sys.exit(f"kick.py: run.log holds {len(found)} peak_ok lines, not one")
    print(f"kick_pass = {int(ok)}")
    ok = ok and float(found[0]) == 1
print(f"outcome_pass = {int(ok)}")
