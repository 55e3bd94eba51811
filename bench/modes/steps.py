#!/usr/bin/env python3
"""Post-processing of the mode_steps deck: 100 to 300 mV pixel steps at code 6 (design review R4, R28).

Reads steps_<mV>.txt (time and value of V(LINE), V(LINEB), I(VPIX)) from $SIGNOFF_DIR.
Edges: up at 1 us, down at 3 us (positive excursion), down at 5 us, up at 7 us (negative one), each
with 2 us to settle. For each edge the 1% settling time is the last moment the line is more than 1%
of the step from its final value, here the mean of the window's last 100 ns (the settle bench judges
to the operating point at the new level instead, design review R33).
The current out of the IP's LINE port is -I(VPIX) - CLINE dV(LINE)/dt (the source's current into
the line less the line capacitor's; CLINE = 4 pF as steps.spice sets it). Prints per step:
t_<mV>_<edge>_ns, t_bare_<mV>_<edge>_ns, ratio_<mV> (the worst edge's), overshoot_<mV>_pct (the
largest, in % of the step), peak_ix1_<mV>_ua (the largest change of the port current from its value
before an edge), pass_<mV>, linear_<mV> (every edge settles and ends within 1% of the step of where
the 100 mV step's gains, gain_up and gain_down, put it); then largest_step_mv (the largest step up
to which every step is linear), down_ratio_300 and down_slower_300 (the worse falling edge of the
300 mV step, bare line over cancelled line, and 1 when it is under 1), and outcome_pass.
Exits non-zero on a missing or unreadable file.
"""
import numpy as np

from wave import emit, read, window

EDGES = [("pu", 1e-6, +1), ("pd", 3e-6, -1), ("nd", 5e-6, -1), ("nu", 7e-6, +1)]
SPAN = 2e-6
CLINE = 4e-12  # steps.spice's cline


def settling(t, v, start, band):
    """1% settling time from start, the final value, and whether it settled within the window."""
    span = window(t, start, start + SPAN)
    final = v[window(t, start + SPAN - 100e-9, start + SPAN)].mean()
    off = np.nonzero(span & (np.abs(v - final) > band))[0]
    settled = not (len(off) and t[off[-1]] >= start + SPAN - 100e-9)
    return (t[off[-1]] - start if len(off) else 0.0), final, settled


STEPS = (100, 160, 200, 250, 300)
# where each edge ends, in steps from the line's level at 0.75 V (the up and down gains of the 100 mV step)
TARGET = {"pu": ("up", 1), "pd": (None, 0), "nd": ("down", -1), "nu": (None, 0)}

all_ok = True
gain, largest, linear_so_far = {}, 0, True
for mv in STEPS:
    step = mv * 1e-3
    t, (line, bare, ipix) = read(f"steps_{mv}.txt", 3, "steps.py")
    if t[-1] < 9e-6 - 1e-9:
        raise SystemExit(f"steps.py: the {mv} mV run stops at {t[-1] * 1e6:.2f} us, before 9 us")
    iport = -ipix - CLINE * np.gradient(line, t)
    level = line[window(t, EDGES[0][1] - 100e-9, EDGES[0][1])].mean()
    ratios, overshoot, peak, ok, linear, down = [], 0.0, 0.0, True, True, []
    for name, start, sign in EDGES:
        t_c, final, settled_c = settling(t, line, start, 0.01 * step)
        t_b, _, settled_b = settling(t, bare, start, 0.01 * step)

        # linearity against the 100 mV step
        which, direction = TARGET[name]
        if mv == STEPS[0] and which:
            gain[which] = direction * (final - level) / step
        expected = level + direction * gain.get(which, 0.0) * step
        if not settled_c or abs(final - expected) > 0.01 * step:
            linear = False
        if sign < 0:
            down.append(t_b / t_c if t_c > 0 else 99.0)
        span = window(t, start, start + SPAN)
        overshoot = max(overshoot, 100 * max(0.0, (sign * (line[span] - final)).max()) / step)
        before = iport[window(t, start - 100e-9, start)].mean()
        peak = max(peak, np.abs(iport[span] - before).max())
        emit(f"t_{mv}_{name}_ns", t_c * 1e9, 2)
        emit(f"t_bare_{mv}_{name}_ns", t_b * 1e9, 2)
        ratio = t_b / t_c if t_c > 0 else 99.0
        ratios.append(ratio)
        if not (settled_c and settled_b) or ratio < 2.0:
            ok = False
    emit(f"ratio_{mv}", min(ratios), 4)
    emit(f"overshoot_{mv}_pct", overshoot, 3)
    emit(f"peak_ix1_{mv}_ua", peak * 1e6, 3)
    print(f"pass_{mv} = {int(ok)}")
    print(f"linear_{mv} = {int(linear)}")
    all_ok = all_ok and ok
    linear_so_far = linear_so_far and linear
    if linear_so_far:
        largest = mv
    if mv == 300:
        emit("down_ratio_300", min(down), 4)
        print(f"down_slower_300 = {int(min(down) < 1)}")
emit("gain_up", gain["up"], 4)
emit("gain_down", gain["down"], 4)
print(f"largest_step_mv = {largest}")
print(f"outcome_pass = {int(all_ok)}")
