# The line's last millivolt after a step: Y1 moves with the line

**What failed.** The settle bench took each line's final value as the mean of the last 100 ns of its
2 µs window (5 µs at 100 kΩ). By then the cancelled line still had part of a slow tail to go, so the
bench read 2.34 at slow_hot at 10 kΩ. Judged to the line's operating point with the pixel at the new
level (the settle bench from this change on: each step from a line at rest, a fine run and a long
run of 40 µs at 10 kΩ and 60 µs at 100 kΩ), function_settle read 1.45 at slow_hot against at least
2. The cancelled line left the 1 mV band 121-128 ns after the edge, against 186 ns for the bare
line. The figures are in the following table (`signoff sim signoff/albanc.toml settle`, extracted
core, other blocks schematic, 2026-12-25). The tail is the line's distance from its final level 2 µs
after the edge (5 µs at 100 kΩ), the worse step.

| corner | function_settle | tail at 10 kΩ, mV | settle_100k | tail at 100 kΩ, mV |
|---|---|---|---|---|
| tt | 2.51 | 0.003 | 0.293 | 1.08 |
| slow_cold | 2.30 | 0.33 | 0.479 | 0.46 |
| slow_hot | 1.45 | 0.59 | 0.130 | 3.45 |
| fast_hot | 2.85 | 0.10 | 0.359 | 1.03 |
| fast_cold | 3.05 | 0.16 | 0.177 | 2.59 |

**Cause.** VCII #1's sensor carries the current that cancels X1's output conductance: MP1's current
follows the line through MP1C and passes MN1, so Y1 = VBY − VGS(MN1) moves with the line (design
review R34). The VR servo holds V(Z2) at V(Y1), so its null moves too. Between the operating points
with the pixel at 0.75 and 0.85 V (10 kΩ, code 6), Y1 moves 0.15 to 0.63 mV and G must rise 0.19 to
0.88 mV, most at slow_hot. The line step itself does not move G: on a copy of the bench at slow_hot
(40 µs, 1 ns steps, internal nodes saved), G was still where it started 100 ns after the edge. Until
the loop gets G there, with a time constant of about 6.5 µs at slow_hot, Y1's move drives about 0.1
µA through R2 and X1. The line therefore stood 1.1 mV above its final level 100 ns after the edge
and came down over tens of microseconds. The servo also integrates the step's charge through R2,
which moves G the same way over the first microseconds, at the fast corners further than the null
needs.

| corner | Y1's move, mV | G's move, mV | G's move a volt of the line, mV |
|---|---|---|---|
| tt | 0.246 | 0.308 | 3.1 |
| slow_cold | 0.446 | 0.619 | 6.3 |
| slow_hot | 0.626 | 0.879 | 8.9 |
| fast_hot | 0.153 | 0.193 | 1.9 |
| fast_cold | 0.169 | 0.209 | 2.1 |

**Fix.** CFF, a MIM in the VR buffer from OUT (the follower's copy of the line, DC gain 0.85 at tt)
to G, moves G with the line: about 4.9 mV a volt of the line at tt (the copy of the bench), between
the 1.9 and 8.9 mV a volt that the null needs over the corners. The loop finishes the rest. A sweep
with an ideal capacitor on copies of the bench (step up only, 3 µs, judged to the operating point)
gave the ratios in the following table.

| capacitor | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| none | 2.51 | 2.58 | 1.53 | 2.86 | 3.13 |
| 20 fF from LINE | 2.86 | 2.84 | 2.24 | 2.55 | 3.21 |
| 25 fF from LINE | 2.93 | not run | 2.31 | 2.45 | 3.24 |
| 35 fF from LINE | 3.10 | 2.98 | 2.41 | 0.07 | 2.34 |
| 20 fF from OUT | 2.80 | not run | 2.20 | 2.66 | 3.21 |
| 24 fF from OUT | 2.86 | not run | 2.25 | 2.62 | 3.24 |

At 35 fF fast_hot is over-corrected: its line stays about 1 mV under its final level for
microseconds. A larger capacitor over-corrects the fast corners further, which costs at 100 kΩ and
at code 0 (below), so CFF stays near the smallest value that holds slow_hot.

**A first cut on the line.** CFF first hung on LINE itself (20 fF, 3.6 µm by 3.6 µm). The settle row
held (2.18 to 3.17), but the line carried CFF's own 20 fF, so every code cancelled about 20 fF less:
the cancel row read 2.417 pF at tt against 2.435 pF before, the model's code-4 row 2.382 pF against
its floor of 2.38, and the codes row's worst error rose from 13.6 to 14.2% (clean-clone CI run of
that commit). From OUT the line does not see it: cancel 2.437 pF, the model's code 4 2.402 pF, codes
13.6% (`signoff sim` cancel, model and codes at tt). The first cut's lower peaking came from the
same lost cancellation: top code at 10 kΩ read 1.04 dB at fast_cold, and from OUT it reads 1.16 dB
against 1.18 dB before CFF. On the first cut the peak bench also lost mismatch sample 5 at tt, whose
operating point failed every method of ngspice; from OUT all 30 samples converge as before.

With CFF a cap_cmim of 3.95 µm by 3.95 µm (24 fF) from OUT, the settle bench gives the figures in
the following table (`signoff sim signoff/albanc.toml settle`, extracted core, 2026-12-25).

| corner | function_settle | tail at 10 kΩ, mV | settle_100k | tail at 100 kΩ, mV |
|---|---|---|---|---|
| tt | 2.85 | 0.51 | 0.158 | 3.60 |
| slow_cold | 2.87 | 0.16 | 0.158 | 2.22 |
| slow_hot | 2.18 | 0.16 | 0.504 | 0.65 |
| fast_hot | 2.64 | 0.57 | 0.170 | 3.22 |
| fast_cold | 3.19 | 0.63 | 0.165 | 4.70 |

**What is left.** One capacitor can't follow Y1's move, which varies fourfold over the corners,
mostly with the supply (MP1's VDS at 1.08 V). At 10 kΩ what is left stays inside the band. At 100 kΩ
it is ten times larger: settle_100k is worse at four corners and better at slow_hot, and its worst
corner moves from 0.130 (slow_hot) to 0.158 (tt and slow_cold). It stays pending. The plan's levers
for it are not built: Y1 held at MN1 (the tracked current kept off MN1, or MN1's gm several times
higher), then a charge-matched capacitor into the servo's Y1 input. MN1 carries all of MP1's 40 µA,
and MP1's change is what cancels X1's conductance, so that current has to reach MN2 by a path of its
own.

Codes 0 and 7 were run on copies of the bench (10 kΩ, both steps, 3 µs, judged to the operating
point, CFF from OUT). Code 7 gave 2.16 to 3.27 at slow_hot, fast_hot and fast_cold. Code 0 gave 2.14
at tt, 2.31 at slow_hot, 2.42 at fast_cold and 1.66 at fast_hot. At fast_hot code 0 reads 1.84
without CFF (step up only), also under 2: code 0 cancels least, and the slow part is its own
response in the first 100 ns.
