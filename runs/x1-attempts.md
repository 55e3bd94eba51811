# X1's output resistance and offset: recorded attempts

Rows: the line's DC gain at 10 kOhm at least 0.99 at every corner (X1's output resistance at least
990 kOhm), and X1's DC current within +-1.5 uA on each of 30 mismatch samples at tt. Each attempt
below changed a copy of the netlists and ran the whole IP as schematics (kit models, wire-load
estimates) in plain ngspice, 2026-12-24: an operating point and a 1 Hz AC point at 100 kOhm, code 6,
with the pixel at 0.75 V. G100k is the line's DC gain at 100 kOhm (Rx1 = 100 kOhm * G / (1 - G)).
The mismatch runs used the kit's mismatch models at tt, seeds 1 to 30.

## 1. Output resistance

| # | change from the landed second cut | G100k over the five corners | Rx1 | note |
|---|---|---|---|---|
| 0 | landed (MP1C's gate on YL, body on VDD) | 0.609 (slow_hot) to 0.704 (tt) | 156-238 kOhm | |
| 1 | VCII #1's MP1C gate on Z1 | 0.864 tt, 2.67 slow_hot | negative at slow_hot | B1 at 0.88 V puts MP1 near triode: its conductance over-cancels MP3's |
| 2 | 1 with MP1C's body on its source | 0.834-0.887 | 0.50-0.78 MOhm | at tt: MP3 -2.65 uS, MP1's tracked part -2.40 uS, MN3's own +1.57 uS (XC moves 0.037 V/V, MN3's gds 42 uS at 0.27 V) |
| 3 | 2 with MP1 and MP3 at L = 4 um | 0.842-0.897 | 0.53-0.87 MOhm | the PMOS side is not the limit |
| 4 | 2 with both VCIIs' shunts at 4 um / 0.5 um | 0.860-0.901 | 0.61-0.91 MOhm | peaking at fast_cold 1.96 dB (top, 10 kOhm), 2.36 dB (mid, 2 kOhm) |
| 5 | 2 with both VCIIs' shunts at 8 um / 1 um | 0.879-0.918 | 0.73-1.12 MOhm | |
| 6 | 5 with MN1, MN3C and the VBY reference at 4 um / 2 um | 0.910-0.941 | 1.01-1.59 MOhm | peaking at tt 1.43 dB (top, 10 kOhm) |
| 7 | VCII #1 only: shunts 4 um / 1 um, MN1 and MN3C 4 um / 2 um, level shift 114 um, MP1C 20 um; VCII #2 as landed | 0.913-0.930 | 1.05-1.33 MOhm | kept |

In attempt 7 the X1 current at 0.75 V is -0.15 to -0.40 uA over the corners (row dc_current_x1,
+-0.5 uA). The tracking gain is Z1's alpha (0.83-0.85), so about a sixth of MP3's conductance is left,
and MN3's own conductance through its cascode adds about as much again.

## 2. Offset over mismatch (30 samples, tt)

| # | netlist | sigma | least, largest |
|---|---|---|---|
| 0 | landed | 1.72 uA | -2.01, +4.50 uA |
| 4 | as above | 1.15 uA | -1.30, +2.91 uA |
| 6 | as above with MN1 and MN3C 8 um / 2 um | 0.71 uA | -0.73, +1.63 uA |
| 7 | kept core, with the lead and the R2 trim | 0.88 uA | -2.07, +1.94 uA |
| 8 | 7 with VCII #1's shunts at 6 um / 1.5 um | 0.71 uA | -1.90, +1.44 uA |
| 9 | 7 with the VR servo's pair and mirror at 16 times their area | 0.69 uA | -1.32, +1.59 uA |
| 10 | 8 and 9 together | 0.48 uA | -0.95, +1.09 uA |
| 11 | 10 with the level shift's stacks at 4 times their area | 0.47 uA | -1.42, +0.59 uA |

The servo's input offset reaches X1 through R2 (about 0.16 uA a millivolt) and is about 0.5 uA of
the 0.88. Shunts of 6 um / 1.5 um in VCII #1 cost peaking (tt, mid code at 2 kOhm 1.06 against
0.86 dB; fast_cold, top code at 10 kOhm 1.16 against 0.84 dB, schematic).
| 12 | kept core with the VR servo's start-up booster merged | 0.88 uA | -1.89, +1.81 uA |
| 13 | 12 with the servo's pair and mirror (and the booster's copies) at 4 times their area, on the filtered Y1 | 0.75 uA | -1.71, +1.50 uA |
| 14 | 13 with VCII #1's shunts at 4 um / 1.6 um | 0.54 uA | -1.13, +1.09 uA |

On the extracted core (`signoff sim signoff/albanc.toml dcgain --corner tt --samples 30`) the kept
core gave -1.44 to +1.35 uA, -1.60 to +1.35 uA with the booster (12), and -1.42 to +1.31 uA with 13,
which is kept. Attempt 14 put VCII #1's sensor loop at 40.1 degrees at fast_cold, MN1 7 mV out of
saturation at fast_hot, and the top code at 10 kOhm 1.67 dB at fast_cold (extracted): not kept.
