# noise_mid: recorded attempts

Row: added noise at the line, mid code 4, 10 kOhm source noiseless, 1 kHz to 20 MHz, at most 300 uV at
slow_hot (schematic). Each figure is from `signoff sim signoff/albanc.toml noise --corner C` on the
circuit as it stood (schematic, kit models).

| # | change | circuit state | result | side effects |
|---|---|---|---|---|
| 0 | none | first cut: bias lines unfiltered, an ideal stand-in for the VR level (private copy of the tree), R2 = 7.5 units, C1 = 2 pF | 630 uV at tt | the bias block held about half the noise power |
| 1 | RC filters on NB, PB, VBY (200 kOhm rhigh, 2 pF MOS) | as 0 | 513 uV at tt; with the real VR and R2 = 8.5 units, 457 uV at slow_hot | start-up 10-17 us (row: 20 us) |
| 2 | C1 3 pF, R2 13 units (K 1.5 times lower) | as 1 | 358 uV at slow_hot | mid-code 2 kOhm peaking 2.6 dB at slow_hot, loops 38.7 degrees |
| 3 | C1 4 pF, R2 17 units (K 2 times lower) | as 1 | 324 uV at slow_hot | top-code 10 kOhm peaking 2.0 dB, mid-code 2 kOhm 3.3 dB, loops 35.7 degrees |
| 4 | second cut: C1 4 pF, R2 17 units with VCII #2's Y sensor and X at 80 uA and Z1's buffer at 160 uA (tau2 held), shunts at L = 0.13 um (saturated), VR servo without replicas | second cut | 500 uV at slow_hot (499.7; tt 520.6, fast_cold 530.0) | peaking near the first cut's; the short shunts' flicker took the place of K's share |
| 5 | shunts MN2, MN3 at L = 0.25 um behind a level shift (design note on the VCII shunts), X1's sources on the wide PBW units, R2 18 units | second cut as landed | 435 uV at slow_hot on the extracted core (signoff run signoff/albanc.toml); 445 uV on the schematic | MN2 and MN3 still 157-174 uV each: moderate inversion at 0.5 um2 |

Kept: attempt 1 with C1 = 2 pF. The circuit of the first landing (short sensor devices, R2 = 7 units,
100 Ohm at Y2) reads 538 uV at slow_hot and 528 uV at tt.

Shares (tt, landing circuit): VCII #2's MN3, MN2, MP1, MP3 about 170-200 uV each (X2's current noise
reaches the line multiplied by K = R1/R2, about 2.7 at code 4); VCII #1's MP1, MN3, MN2, MP3 100-150 uV
each; the VR buffer's OTA pair about 90 uV. Every current source in the X path adds its full current
noise (an FVF sensor passes its top source's and its shunt's noise to X with gain 1). The architecture's
budget of 3 pA/rtHz per X needs degenerated sources (no headroom for X's PMOS source at 1.08 V) or a
lower K with a faster Y2 (attempts 2 and 3 traded the noise for peaking). Out of reach for this cut.

## Attempt 4: the second cut's shares and the floor

Run: `signoff sim signoff/albanc.toml noise --corner C --samples 0` for the five corners on the second
cut (schematic, kit models, estimated wire loads), 2026-12-24. Shares at slow_hot (uV): VCII #1's MN3
213, MN2 209; VCII #2's MN3 199, MN2 198 (times K = R1/R2 = 19/17 at code 4, no longer 2.7); VCII #1's
MP1 115, VCII #2's MP1 102, MP3 102, VCII #1's MP3 100; the VR's OTA pair about 85 each.

What moved: K fell from 2.7 to 1.1, so VCII #2's X-path share fell from 376 to about 290 uV even with
its current doubled; the VR's replicas are gone. What rose: the shunts MN2 and MN3 are now short
(L = 0.13 um, for the threshold that keeps them saturated, design note on the VCII shunts) and small,
and their flicker noise, which passes to X with gain 1, is the largest share of both VCIIs.

Floor, from the shares: the four shunts alone give about 410 uV; without them the rest is about
300 uV. Meeting 300 uV needs the shunts long (flicker) and in strong inversion (thermal), which the
saturation row forbids without a level-shifted shunt gate (the review's other way for R13), and the
X paths' own sources at lower gm/ID. The row stays pending with its best figure, 324 uV (attempt 3,
at 2-3 dB of peaking), and the second cut's 500 uV with all other rows as they stand.

## Attempt 5: the landed second cut's shares

Run: `signoff run signoff/albanc.toml`, 2026-12-24, on the drawn core extracted (bias, VR buffer and
follower as schematics). Shares at slow_hot (uV): VCII #1's MN3 174, MN2 171; VCII #2's MN3 157, MN2
157; VCII #1's MP1 126, MP3 111; VCII #2's MP1 96, MP3 96; the bias's MP2 54 and MN1 52. The four
shunts still give about 330 of the 435 uV in power. Longer shunts (L = 1 um, five times the area)
would take them under 50 uV each (estimate from the flicker's 1/WL), but G falls with their
threshold and MN1 and the level shift's sink left saturation at fast_hot (sat, -48 and -60 mV,
private run): the Y level and the shift would have to move with them. Three further attempts are
recorded above (1-3) and two on the second cut (4, 5): the row stays pending with its best figure.

## Attempt 6: the third cut's long shunts in VCII #1

Run: `signoff sim signoff/albanc.toml noise --corner slow_hot`, 2026-12-24, on the third cut's drawn
core extracted (VCII #1's shunts MN2 and MN3 at 2.5 um / 1 um, five times their area, with the level
shift re-set; VCII #2's at 2 um / 0.25 um; lead 0.15 pF). Added noise 394 uV against 435 uV. Shares
(uV): VCII #2's MN3 162, MN2 162; VCII #1's MP1 127, MP3 114, MN3 99, MN2 96; VCII #2's MP1 97, MP3
97; the bias's MP2 54 and MP5 54. VCII #1's shunts fell from 171-174 to 96-99 uV. Taking VCII #2's
shunts to the same area would take each to about 90 uV (from 1/WL), about 330 uV in all, and add
gate capacitance on C1's path, whose delay already sets the mid-code peaking (runs/peaking-attempts.md,
attempt 4 of the second cut and 7 to 9 of the third): not done in this cut. The row stays pending.
