# Mid code at 2 kOhm: attempt 3, both changes with Cn re-centred

Rows: peak_mid_2k (code 4, 2 kOhm, at most 1 dB at every corner) and peak_mid_2k_mismatch (the same
for every mismatch sample at tt). This is attempt 9 of the peaking record (runs/peaking-attempts.md,
section "Third cut").

## 1. Change

Both earlier attempts together: VCII #2's MP1 and MP3 units at 4.25 um by 1 um (half of X2's drain
area), Z1's buffer at 240 uA and VCII #2's sensor at 100 uA. R2 was re-centred from 18.4 to 17.6
units, so that Cn at code 4 returns near the third cut's value and the figures compare at equal Cn.
The lead across R2 stays at 0.1 pF.

## 2. Run

The whole IP as schematics in plain ngspice, benches peak and cancel, on a private copy of the third
cut, 2026-12-24. The corner named "crossing" is ss, 1.32 V, -20 C, rppd bcs, MIM wcs (design review
R25). The reference is attempt 6 of the same record: the third cut as drawn, simulated on the
schematic, with Cn at code 4 of 2.390 pF at tt and 2.719 pF at fast_cold.

## 3. Figures

The figures are given in the following table (schematic).

| corner | Cn at code 4 | top code, 10 kOhm | mid code, 2 kOhm | reference mid code, 2 kOhm |
|---|---|---|---|---|
| tt | 2.375 pF | not run | not run | not run |
| fast_cold | 2.716 pF | 0.30 dB | 1.35 dB | 1.49 dB |
| crossing | not run | 0.76 dB | 1.82 dB | 1.93 dB |

The other locked corners and the 30 mismatch samples were not run. The supply rises by about
100 uA.

## 4. Result

The row is missed: 1.35 dB at fast_cold and 1.82 dB at the crossing on the schematic, against the
0.86 dB that the extracted row needs at fast_cold. At equal Cn the structural levers on C1's path to
X2 take 0.10 to 0.15 dB off the mid-code peak, so the row is out of reach with this canceller's delay
of 1.7 to 2.2 ns and the MIM's +10% (design review R37). The change was not kept.
