# Local loops under 45 degrees at the codes that top code does not load

**What failed.** stability_loops was measured at top code 7 with 100 kOhm alone, where every switch of
the R1 bank is open. With every code at 10 kOhm as well, two loops missed 45 degrees (loops bench,
extracted core, other blocks schematic, 2026-12-25, before the fix):

| loop, worst load | tt | slow_cold | slow_hot | fast_hot | fast_cold | crossing |
|---|---|---|---|---|---|---|
| VR buffer's FVF, code 0, 10 kOhm | 43.1 | 45.9 | 44.1 | 40.7 | 44.8 | 45.6 |
| VCII #1's Y sensor, code 7, 10 kOhm | 53.7 | 51.6 | 56.1 | 63.7 | 44.3 | 39.3 |
| VCII #2's Y sensor, worst code | 61.8 | 55.7 | 60.7 | 68.9 | 49.7 | 46.4 |

The crossing is ss, 1.32 V, -20 C, rppd bcs, MIM wcs, run on a configuration that adds it as a corner.

**Cause, VR buffer.** Codes 0, 2, 4 and 6 close the dR switch (XP1 380 um, XN1 47.5 um) at B, which is
VR. Its N3 side then sits on VR undamped: its junctions, 225 fF of extracted wiring, and the 2dR
switch's through N3 when that one is closed too (codes 0 and 4 are the worst). In the FVF, VR carries
the dominant pole (CD through RD) and node D the second. A capacitor at D (50 or 100 fF) or from D to
VR (30 fF) made it worse (36.7, 35.0, 38.1 degrees at fast_hot, code 0). A lower RD made it worse
(170 Ohm: 34.1). A higher RD helped a little (680 Ohm: 44.7).

**Fix, VR buffer.** CD from 36 to 45 um (1.94 to 3.0 pF), so that RD*CD's zero (150 MHz) lies under
the FVF's unity gain with the switches closed. At fast_hot, code 0: 40 um gave 44.5 degrees, 45 um
49.1, 50 um 53.5. The peaking at fast_cold did not move (1.158 dB). On the VR's block bench at tt the
output resistance is 62 Ohm at 1 MHz and 83 Ohm at 50 MHz; the 20 uA step moves VR 4.2 mV, against
4.6 mV before.

**Cause, VCII #1's sensor.** The main loop stays closed while a local loop is measured, and R2's lead
(0.15 pF, Z2 to Y1) brings the main loop's current into Y1 near the sensor's unity gain: the sensor
read 63.8 degrees without the lead (fast_cold, code 7, 10 kOhm). The more the code cancels, the lower
the margin.

**Attempts on that sensor** (fast_cold, code 7, 10 kOhm, edits to the old extracted netlist):
- A resistor in series with the lead at Y1 made it worse: 500 Ohm 43.5, 1 kOhm 42.8, 2 kOhm 41.6.
- MN1 1.5 and 2 times wider: 45.0 and 45.3. At twice the width the cancel row fell to 2.353 pF, under
  its 2.38 floor, and bw_ratio_code6 at fast_hot to 2.39; not kept.
- The level shift's bypass CS (14 um) at 10, 20, 25 and 30 um: 41.8, 45.5, 45.8, 46.0. The peaking at
  fast_cold fell from 1.158 to 1.09 dB. Drawn at 25 um, the extracted core read 45.01.
- The lead's top plate on R2's tap, one unit from Y1 (K unchanged): 46.4; two units 48.2. With two
  units, top code at 10 kOhm peaked 1.34 dB at fast_cold, more than a tenth over 1.16: left out.

**Fix, VCII #1's sensor.** CS at 25 um (0.94 pF), and the lead's top plate on R2's tap one unit and
the trim from Y1 (net Y1L). Drawn and extracted, VCII #1's sensor reads 47.3 degrees at fast_cold and
VCII #2's 52.5. Top code at 10 kOhm peaks 1.22 dB at fast_cold (1.16 before) and 1.86 dB at the
crossing (1.83 before). Mid code at 2 kOhm peaks 2.09 dB at fast_cold (2.07 before). These are
peak bench runs on the same tree.

**After** (loops bench, every code at 10 kOhm and top code at 100 kOhm, extracted core):

| loop | tt | slow_cold | slow_hot | fast_hot | fast_cold | crossing |
|---|---|---|---|---|---|---|
| VR buffer's FVF, code 0 | 51.2 | 52.8 | 52.4 | 49.1 | 51.4 | 53.5 |
| VCII #1's Y sensor, code 7 | 56.6 | 55.0 | 58.8 | 66.6 | 47.3 | **41.8** |
| VCII #2's Y sensor | 64.0 | 58.7 | 62.9 | 70.5 | 52.5 | 48.8 |

**Still open.** At the crossing VCII #1's sensor has 41.8 degrees at top code with 10 kOhm. The same
edits at the crossing gave 40.3 (CS 20 um), 40.7 (CS 30 um) and 42.0 (CS 30 um with MN1 twice as
wide), so none of these levers reaches 45 there. It is listed in signoff/pending.

**What else moved.** The redrawn core renumbers its extracted devices, so its 30 mismatch samples at
tt draw anew: dc_current_x1_mismatch reads -1.67 uA in one sample, with the spread of the core before
(design note on X1's DC current over mismatch). The CI run of f32aafa reads function_settle 2.40 at
fast_cold (3.19 before) and 2.15 at slow_hot (2.18), and the cancel row 2.429 pF at tt (2.437).
