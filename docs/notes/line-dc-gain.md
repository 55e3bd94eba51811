# The line's DC gain from the pixel at large sources (X1's output resistance)

**What was found.** The datasheet's levels run (bench ds_levels: the pixel swept 0.70 to 0.80 V at
code 4, extracted core) gives a DC gain from the pixel to the line of 0.960 at 10 kOhm and 0.704 at
100 kOhm at tt (0.606 at slow_hot, 0.743 at fast_hot): the IP loads the line at DC like 154-287
kOhm to about 0.75 V over the corners. The rows did not see it: dc_current_x1 and the DC shift are
taken with the pixel at 0.75 V only, and the settle bench measures each line to its own final value
(at tt, code 6, the cancelled line settles to 95.3 mV of a 100 mV step, the bare line to 100 mV).

**Cause.** There is no DC feedback on the line (C1 blocks DC), so at DC the canceller is its X1
output resistance and nothing else: the model bench fits rx1 = 227 kOhm at tt and 168 kOhm at
slow_hot, the equivalent loads that the levels run measures. X1's NMOS side is cascoded (MN3C), its
PMOS source MP3 (W = 17 um, L = 2 um, 40 uA) is not: rx1 is MP3's ro.

**State.** The project row line_dc_gain_10k asks at least 0.99 at 10 kOhm at every corner, which
needs X1's output resistance above 990 kOhm. The dcgain bench takes the gain between two operating
points, with the pixel at 0.70 and 0.80 V and code 4 (`signoff sim signoff/albanc.toml dcgain`,
extracted core, 2026-12-24). Its figures are listed in the following table.

| corner | gain at 10 kOhm | gain at 100 kOhm | rx1 (from 10 kOhm), kOhm |
|---|---|---|---|
| tt | 0.9595 | 0.704 | 237 |
| slow_cold | 0.9445 | 0.609 | 170 |
| slow_hot | 0.9442 | 0.606 | 169 |
| fast_hot | 0.9663 | 0.742 | 287 |
| fast_cold | 0.9652 | 0.734 | 277 |

**Fix.** The third cut raises X1's output resistance above 1.1 MOhm at every corner (design note on
X1's output resistance). The dcgain bench on the third cut's drawn core (`signoff sim
signoff/albanc.toml dcgain`, extracted, 2026-12-24) gives the figures in the following table.

| corner | gain at 10 kOhm | gain at 100 kOhm | rx1, kOhm | X1's DC current, uA |
|---|---|---|---|---|
| tt | 0.9915 | 0.922 | 1166 | -0.158 |
| slow_cold | 0.9913 | 0.922 | 1145 | -0.172 |
| slow_hot | 0.9919 | 0.923 | 1227 | 0.111 |
| fast_hot | 0.9913 | 0.919 | 1137 | 0.005 |
| fast_cold | 0.9915 | 0.922 | 1172 | -0.096 |

The row is met at every corner, with 1.3 to 1.9 thousandths of margin. Over the 30 mismatch samples
at tt the gain at 10 kOhm stays between 0.9908 and 0.9920.
