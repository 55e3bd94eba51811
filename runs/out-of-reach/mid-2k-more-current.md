# Mid code at 2 kOhm: attempt 2, more current in Z1's buffer and VCII #2's sensor

Rows: peak_mid_2k (code 4, 2 kOhm, at most 1 dB at every corner) and peak_mid_2k_mismatch (the same
for every mismatch sample at tt). This is attempt 8 of the peaking record (runs/peaking-attempts.md,
section "Third cut").

## 1. Change

Z1's buffer was set to 240 uA (24 units of 10 uA, 160 uA in the third cut) and VCII #2's sensor to
100 uA (80 uA), which lowers Rz1 and Ry2 and so the (Rz1 + Ry2)·C1 part of C1's path to X2. Every
other device is the third cut's, with the 0.1 pF lead across R2 and R2 at 18.4 units.

## 2. Run

The whole IP as schematics in plain ngspice, benches peak and cancel, on a private copy of the third
cut, 2026-12-24. The corner named "crossing" is ss, 1.32 V, -20 C, rppd bcs, MIM wcs (design review
R25). The reference is attempt 6 of the same record: the third cut as drawn, simulated on the
schematic.

## 3. Figures

The figures are given in the following table (schematic).

| corner | Cn at code 4 | top code, 10 kOhm | mid code, 2 kOhm | reference mid code, 2 kOhm |
|---|---|---|---|---|
| tt | 2.327 pF | not run | not run | not run |
| fast_cold | 2.654 pF | 0.25 dB | 1.21 dB | 1.49 dB |
| crossing | not run | 0.60 dB | 1.60 dB | 1.93 dB |

The other locked corners and the 30 mismatch samples were not run. The supply rises by about
100 uA. Cn at tt falls to 2.327 pF, under the cancel row's floor of 2.38 pF.

## 4. Result

The row is missed: 1.21 dB at fast_cold and 1.60 dB at the crossing on the schematic, before the
extraction adds 0.3 to 0.4 dB. The change was not kept, because most of its gain comes from the
lower Cn and it costs 100 uA of supply.
