# Peaking rows at fast_cold: recorded attempts

Rows: peak_top_10k (code 7, 10 kOhm) and peak_mid_2k (code 4, 2 kOhm), at most 1 dB at every corner
(schematic until the core's extraction runs in signoff/albanc.toml). fast_cold (ff, 1.32 V, -20 C,
MIM and rppd at wcs) cancels most: the MIM's +10% and the VCIIs' gains about +4% over tt. Figures are
from `signoff sim` on the schematic at the corner named, code 4 Cn at tt from the codes bench, the
canceller's delay from the delay bench (blk_tau, tt, code 7, 20 MHz), 2026-12-24.

| # | change | Cn code 4, tt | delay at tt | fast_cold top 10k / mid 2k | other rows |
|---|---|---|---|---|---|
| 0 | first cut | 2.49 pF | 2.20 ns | 1.17 / 2.14 dB | |
| 1 | second cut, first try: R2 17.6 units, 40 Ohm at Y2 (was 100 Ohm with a 4 pF C1) | 2.44 pF | | 1.36 / 1.90 dB | settle at fast_cold 1.59 with 17 units, 3.16 with 17.6 |
| 2 | level-shifted shunts, X1's sources on PBW, R2 18 units | 2.42 pF | 2.39 ns | 1.23 / 1.84 dB | bw_ratio_code6 2.68 at fast_hot |
| 3 | 2 with VCII #2's X cascode MN3C narrowed (8 to 3 um a unit: less X2 capacitance, tau1) and R2 re-centred (16.6 units) | 2.43 pF | 2.10 ns | 1.42 / 1.99 dB | Rx2 fell, so K fell; bw_ratio_code6 2.50 at fast_hot: dropped |
| 4 | 2 with VCII #2's MP1 and MP3 at L = 1 um (half the X2 drain area) | 2.20 pF | 1.88 ns | | Rx2 halved: Cn -10% at tt, worst code error 22%: dropped |

Kept: attempt 2. The delay's largest part is C1's current to V(X2) (d_x2 1.54 ns of 2.39 at tt):
(Rz1 + Ry2) C1 with the doubled C1, and R1 times X2's capacitance. The spread of Cn over the
corners (fast_cold +14%, fast_hot -17% against tt) is the MIM's +-10% and the Z followers' alpha
(body effect, falling at hot corners). Lowering the centre trades fast_cold's peaking against the
code-6 bandwidth ratio at fast_hot (2.68 now, limit 2.5).

## Third cut

Attempts on the third cut's core (X1's cascodes on Z1, VCII #1's long shunts and X cascode, 0.1 pF
lead across R2, R2 18.4 units), 2026-12-24. Schematic rows: the whole IP as schematics in plain
ngspice, bench peak and cancel; "crossing" is the worst crossing of design review R25 (ss, 1.32 V,
-20 C, rppd bcs, MIM wcs). Extracted rows: `signoff sim signoff/albanc.toml peak cancel`.

| # | change | netlist | Cn code 4, tt / fast_cold | top 10k / mid 2k, fast_cold | top 10k / mid 2k, crossing |
|---|---|---|---|---|---|
| 5 | third cut as drawn | extracted | 2.371 / 2.700 pF | 0.99 / 1.86 dB | not run |
| 6 | 5 on the schematic | schematic | 2.390 / 2.719 pF | 0.44 / 1.49 dB | 0.90 / 1.93 dB |
| 7 | 6 with VCII #2's MP1 and MP3 at 4.25 um / 1 um (half X2's drain area) | schematic | 2.349 / 2.678 pF | 0.14 / 1.23 dB | 0.45 / 1.67 dB |
| 8 | 6 with Z1's buffer at 240 uA (24 units) and VCII #2's sensor at 100 uA | schematic | 2.327 / 2.654 pF | 0.25 / 1.21 dB | 0.60 / 1.60 dB |
| 9 | 7 and 8 with R2 re-centred (17.6 units) | schematic | 2.375 / 2.716 pF | 0.30 / 1.35 dB | 0.76 / 1.82 dB |

At equal Cn the structural levers on C1's path to X2 (attempts 7 to 9) take 0.1-0.15 dB off the
mid-code peak at fast_cold, against the 0.86 dB that the row needs on the extracted core, and cost
100 uA of supply (8) and VCII #2's X-path flicker and Rx2 (7, as attempt 4 of the second cut). They
were not kept. The mid-code row at 2 kOhm stays out of reach with this delay.
