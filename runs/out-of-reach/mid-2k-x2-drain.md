# Mid code at 2 kOhm: attempt 1, half of X2's drain area

Rows: peak_mid_2k (code 4, 2 kOhm, at most 1 dB at every corner) and peak_mid_2k_mismatch (the same
for every mismatch sample at tt). This is attempt 7 of the peaking record (runs/peaking-attempts.md,
section "Third cut").

## 1. Change

VCII #2's MP1 and MP3 units were set to 4.25 um by 1 um (8.5 um by 2 um in the third cut), which
halves the drain area on X2 and so the R1 bank's time constant in C1's path to X2. Every other
device is the third cut's, with the 0.1 pF lead across R2 and R2 at 18.4 units.

## 2. Run

The whole IP as schematics in plain ngspice, benches peak and cancel, on a private copy of the third
cut, 2026-12-24. The corner named "crossing" is ss, 1.32 V, -20 C, rppd bcs, MIM wcs (design review
R25). The reference is attempt 6 of the same record: the third cut as drawn, simulated on the
schematic.

## 3. Figures

The figures are given in the following table (schematic).

| corner | Cn at code 4 | top code, 10 kOhm | mid code, 2 kOhm | reference mid code, 2 kOhm |
|---|---|---|---|---|
| tt | 2.349 pF | not run | not run | not run |
| fast_cold | 2.678 pF | 0.14 dB | 1.23 dB | 1.49 dB |
| crossing | not run | 0.45 dB | 1.67 dB | 1.93 dB |

The other locked corners and the 30 mismatch samples were not run. Cn at tt falls to 2.349 pF, under
the cancel row's floor of 2.38 pF, because Rx2 falls with the shorter sources.

## 4. Result

The row is missed: 1.23 dB at fast_cold and 1.67 dB at the crossing on the schematic, before the
extraction adds 0.3 to 0.4 dB. The change was not kept, because the lower Cn accounts for most of
the gain (about 0.1 dB for each 1% of Cn) and it costs VCII #2's X-path flicker and Rx2.
