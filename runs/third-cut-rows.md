# Third-cut rows and mode runs on the second-cut core: single runs

These runs show the new rows and mode runs on the landed second cut, before the third cut's core
changes. Each is one `signoff sim` call on 2026-12-24, with the core extracted from its drawing
(Magic's capacitance) and the bias, VR buffer, follower and logic as schematics. The full mode
record (`make modes`) is rerun on the final circuit.

## 1. Line DC gain and X1's DC current (bench dcgain)

The gains are taken between operating points with the pixel at 0.70 and 0.80 V, code 4. The DC
current is taken at 100 kOhm with the pixel at 0.75 V, positive out of X1 into the line. The results
of `signoff sim signoff/albanc.toml dcgain --samples 0` at the five locked corners are listed in the
following table.

| corner | gain_10k | gain_100k | rx1_kohm | idc_x1_ua |
|---|---|---|---|---|
| tt | 0.9595 | 0.7039 | 237.1 | -0.0015 |
| slow_cold | 0.9445 | 0.6091 | 170.2 | 0.3201 |
| slow_hot | 0.9442 | 0.6062 | 169.3 | 0.2681 |
| fast_hot | 0.9663 | 0.7425 | 286.9 | -0.0861 |
| fast_cold | 0.9652 | 0.7339 | 277.2 | 0.0802 |

Row line_dc_gain_10k (at least 0.99) is missed at every corner. The DC currents agree with the
startup bench's idc_x1_ua of the sign-off run (0.31 uA at slow_cold).

Over 30 mismatch samples at tt (`--corner tt --samples 30`), idc_x1_ua has a mean of 0.061 uA and a
sigma of 1.519 uA, and ranges from -2.549 to +2.680 uA (sample 18). 13 samples lie outside ±1.5 uA,
so row dc_current_x1_mismatch is missed. gain_10k stays between 0.9574 and 0.9608 over the samples,
while gain_100k falls to 0.301 in sample 18, where the line sits at 1.018 V.

## 2. Worst crossing for peaking (benches peak and codes)

The crossing (ss, 1.32 V, -20 C, rppd bcs, MIM wcs) was run as a corner of a private copy of the
configuration that includes signoff/albanc.toml, with fast_cold run beside it. Its figures are
listed in the following table.

| point | top_10k_db | mid_2k_db | top_100k_db | code4_pf | code7_pf |
|---|---|---|---|---|---|
| crossing | 2.038 | 2.492 | 0.159 | 2.852 | 3.292 |
| fast_cold | 1.538 | 2.110 | 0.132 | 2.757 | 3.196 |

## 3. Mode runs at tt

The code change (mode_code) and the release of RST_N to code 6 (mode_reset) are judged to the pixel's
level with a band of 1 mV. The re-null time is counted from the change. The results at tt are
listed in the following table.

| change | Rs | largest excursion, mV | line less pixel at the window's end, mV | re-null, us |
|---|---|---|---|---|
| code 0 to 7 | 10 kOhm | 21.1 | -0.032 | 0.041 |
| code 7 to 4 | 10 kOhm | 25.4 | -0.020 | 0.053 |
| code 0 to 7 | 100 kOhm | 31.6 | -0.236 | 10.85 |
| code 7 to 4 | 100 kOhm | 34.7 | -0.146 | 3.71 |
| RST_N release to 6 | 10 kOhm | 11.0 | -0.028 | 0.043 |
| RST_N release to 6 | 100 kOhm | 16.1 | -0.206 | 10.15 |

At 10 kOhm only the switching glitch leaves the band. At 100 kOhm the line returns with the level
servo (25 kHz at tt).

The steps at code 6 and 10 kOhm (mode_steps) settle with a ratio of 2.43 to 2.54 over the bare line
for every step from 100 to 300 mV, and the 300 mV falling edges are 2.52 times faster than the bare
line. The 100 mV step's gains are 0.953 up and 0.958 down. The largest linear step is 200 mV. The
250 mV up step ends 3.5 mV (1.4% of the step) under its linear level, and the 300 mV up step ends
9.2 mV under it.

## 4. The line's DC range (mode_range, every locked corner)

The range counts X1's devices alone: it is taken at code 6 and 10 kOhm, with the pixel swept by
operating points from 0.30 to 1.20 V, and its edges are the levels where X1's PMOS source MP3, or its
NMOS sink MN3C over MN3, reaches VDS = VDS,sat. They are listed in the following table. The other
blocks' devices are not counted: above 0.75 V VCII #1's Z buffer input MN5 runs out of drain room
and the canceller cancels less, so at fast_hot the bandwidth row fails with the pixel at 0.83 V
(Albanc datasheet, section 1, operating range).

| corner | MP3 margin at 0.75 V, mV | sink margin at 0.75 V, mV | top edge: pixel, line (V) | bottom edge: pixel, line (V) |
|---|---|---|---|---|
| tt | 271.6 | 124.4 | 1.043, 1.022 | 0.366, 0.380 |
| slow_cold | 165.6 | 161.0 | 0.934, 0.921 | 0.358, 0.379 |
| slow_hot | 122.5 | 132.4 | 0.885, 0.877 | 0.405, 0.423 |
| fast_hot | 371.3 | 85.7 | 1.144, 1.120 | 0.372, 0.384 |
| fast_cold | 410.9 | 166.2 | 1.189, 1.162 | 0.379, 0.392 |

At slow_hot the line's top edge (0.877 V) is 127 mV above the 0.75 V level, so a 160 mV up step
there runs past it.

## 4. Code change and RST_N release on the third cut (partial `make modes`)

`make modes` was started on the third cut (commit 5678dde, extracted core) and stopped after its
first two benches had run at the five corners; `runs/modes.md` is still the second cut's record. The
post-processing judges each change to the pixel's level within 1 mV and fails every corner, because
the line's own DC shift (X1's offset times Rs, -1.5 to +1.5 mV at 10 kOhm and -14 to +14 mV at
100 kOhm) is larger than that band before any change. Judged to the line's level before the change,
the figures of mode_code and mode_reset are listed in the following table (mV, line less pixel).

| corner | before, 10 kOhm | after 0 to 7 / 7 to 4 / release to 6, 10 kOhm | before, 100 kOhm | after 0 to 7 / 7 to 4 / release to 6, 100 kOhm |
|---|---|---|---|---|
| tt | -1.534 | -1.526 / -1.530 / -1.527 | -14.27 | -14.19 / -14.22 / -14.20 |
| slow_cold | -1.273 | -1.156 / -1.206 / -1.173 | -11.83 | -10.74 / -11.21 / -10.90 |
| slow_hot | 1.540 | 1.715 / 1.636 / 1.690 | 14.37 | 16.00 / 15.27 / 15.76 |
| fast_hot | -0.498 | -0.501 / -0.499 / -0.500 | -4.62 | -4.65 / -4.64 / -4.65 |
| fast_cold | -1.327 | -1.382 / -1.358 / -1.374 | -12.34 | -12.85 / -12.63 / -12.78 |

At the window's end (60 us) the line is within 0.2 mV of its earlier level at 10 kOhm at every corner,
and within 1.6 mV at 100 kOhm (slow_hot): the code's new R1 carries X2's offset and the level servo,
whose DC gain is about 31, nulls it to a slightly different point. The glitch at the change is 12-24
mV at 10 kOhm and 21-44 mV at 100 kOhm at tt. The other mode benches (the large steps and the line's
linear range among them) were not rerun on the third cut.
