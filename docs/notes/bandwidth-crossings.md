# Code 6's bandwidth ratio under 2.5 at 1.08 V and 85 C with rppd high and the MIM low

**What failed.** The locked corners pair rppd with the MIM, so the points where the canceller cancels
least at the least supply were never judged. On the extracted core before the fix, bw_ratio_code6
read 2.415 at ss, 1.08 V, 85 C, rppd wcs, MIM bcs and 2.393 at ff at the same point (bare line
3.95 MHz; code 6 at 9.54 and 9.45 MHz), against 2.64 at fast_hot (`signoff run
signoff/crossings.toml`, 2026-12-25, the tree of 90f10ce with the configuration added). The same
points with rppd bcs gave 2.73 (ss) and 2.58 (ff), and ss at 1.32 V gave 2.90 (bw bench, `signoff
sim` on a configuration that adds the points as corners).

**Cause.** The Y level is 10 uA through an rppd, so it rises 10% with rppd: 0.281 V at rppd wcs. At
1.08 V and 85 C that takes the room of two devices (model bench at both points: each VCII fitted in
the core; sat bench):
- ss: Z2 is held at Y1's level, and X2 sits one VGS(MN5) above it, at 0.792 V. VCII #2's X source MP3
  keeps 0.29 V against its VDS,sat of 0.25 V, so X2's output resistance falls to 41 kOhm (108 kOhm at
  tt) and shunts R1 (7.9 kOhm at code 6): Cn loses about 10% against tt. The two alpha fall only 0.7%
  and 0.8% against tt there.
- ff: the sensor MN1 of both VCIIs leaves saturation (VDS 0.140 V against VDS,sat 0.149 V: B - Y is
  VGS(MN2) plus the shift, least at ff and hot). Ry1 rises to 234 Ohm and Rz2 to 215 Ohm, and alpha2
  falls to 0.792 (185 Ohm, 165 Ohm and 0.813 at fast_hot).

The architecture's first lever, alpha held flat over temperature, mends less than the ss point needs.
In the core, alpha is gm/(gm + gmb + gds) of the Z follower MN5, and gds is the part that grows hot.
Taking gds out of both followers, with Cn set back at tt, would raise the ss point by 1.2% against
tt, where it needs about 3% (ff: 8%; from the followers' gm, gmb and gds at the schematic's
operating points).

**Attempts** (bw and peak benches; edits to the extracted core, or the bias swapped in, at each point):

| change | ss point | ff point | top 10k, fast_cold (dB) | mid 2k, slow_cold (dB) |
|---|---|---|---|---|
| before | 2.415 | 2.393 | 1.222 | 1.20 |
| VCII #2's MN5 twice as wide (X2 lower) | 2.715 | 2.534 | 1.400 | |
| VCII #2's MN5 four times as wide | 2.840 | 2.614 | 1.594 | |
| VCII #2's MP1, MP3 on PBW's wide units, 17 um | 2.643 | 2.410 | 1.235 | 1.72 |
| Y level 8% lower (XRNY, XRNX1 46 um) | 2.557 | 2.489 | 1.263 | 1.53 |
| Y level 10% lower (45 um) | 2.585 | 2.507 | 1.269 | 1.59 |
| Y level 12% lower (44 um) | 2.609 | 2.523 | 1.273 | 1.65 |
| Y level 15% lower (42.5 um) | 2.640 | 2.543 | 1.275 | 1.73 |

A wider MN5 raises Cn at every corner, fast_cold too: left out. At 44 um VCII #1's long shunt MN2
(its VDS is Y1) leaves saturation at ss, 85 C, 1.08 V with rppd bcs (-0.5 mV; 4.0 mV at 45 um), and
at fast_hot it keeps 3.8 mV (8.4 mV at 45 um). XRNX1 at 43.5 um with XRNY at 45 um held X1's DC
current at -0.13 uA at tt, but it lowered beta1 and the ff point read 2.491: left out.

**Fix.** XRNY and XRNX1 from 50 to 45 um: the Y level is 0.236 V at tt and 0.26 V with rppd high, the
second cut's typical level. `signoff/crossings.toml` judges bw_ratio_code6 at both points on every
CI run: 2.585 (ss) and 2.507 (ff).

**What it costs** (CI run of 385fae4, extracted core, at the five locked corners; the same figures as
the `signoff sim` runs that chose the fix):
- Cn at 1.08 V rises with X2's output resistance, most at slow_cold: mid code at 2 kOhm peaks 1.59 dB
  there (1.20 before) and 1.36 dB at slow_hot (1.07); top code at 10 kOhm 0.36 and 0.16 dB (0.06 and
  0.04). The ss point and slow_hot differ in the MIM alone, so slow_hot's Cn rises with any mend of
  the ss point.
- fast_cold: top code at 10 kOhm 1.269 dB (1.222), mid code 2.123 dB (2.087).
- The worst of the 30 mismatch samples at tt: mid code 1.385 dB (1.372), 11 of 30 over 1 dB as before.
- noise_mid at slow_hot: 413.7 uV (399.7); VCII #1's shunts give 98-101 uV each (96-99).
- X1's DC current moves with the lower level: -0.27 uA at tt (-0.14); the worst of the 30 mismatch
  samples -1.80 uA (-1.67).
- The least saturation margin is VCII #2's MP1C at slow_hot, 2.9 mV (5.0).
- Local loops 46.9 degrees at fast_cold (47.3); main loop gain margin 2.02 dB at fast_cold (2.05).
- Better: function_settle 2.25 at slow_hot (2.15), start-up 15.3 us at slow_cold (16.2), start-up after
  a power-down 18.0 us at slow_cold (18.5), the settle ratio at 100 kOhm 1.10 at slow_hot (0.50).
