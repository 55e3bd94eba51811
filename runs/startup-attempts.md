# Start-up row: recorded attempts

Row: start-up at most 20 us, from the supply and reference reaching 90% until the supply current is
within 5% and the line within 5 mV of their final values, the worse of the 10 kOhm and 100 kOhm
runs (design review R15). At 100 kOhm the 5 mV band is 50 nA out of X1, about 0.3 mV of
V(Z2) - V(Y1) across R2: the VR buffer's level servo has to settle that far. Figures from the startup
and settle benches, 2026-12-24; the level loop's unity gain from the loops bench at tt.

| # | VR level loop | netlist | start-up, worst corner | settle row (at least 2), worst corner | kept |
|---|---|---|---|---|---|
| 1 | 70 kHz (0.09 uA tail, 2.4 pF MIM, no degeneration) | schematic, tt | 18.1 us (tt) | 0.34 (tt): the servo's tail after a step | no |
| 2 | 31 kHz (rhigh degeneration of the pair) | schematic, tt | 27.7 us (tt) | 2.81 (tt) | no: 7.7 mV OTA offset |
| 3 | 41 kHz (long-L pair, CG split to VDD for start-up) | schematic, five corners | 43 us (slow_hot) | 2.67-3.09 on the schematic; 1.14 (fast_hot) and 1.44 (fast_cold) on the extracted core | no |
| 4 | 25 kHz (CG 4 pF) | extracted core, five corners (signoff run signoff/albanc.toml) | 48.2 us (slow_hot); fast_cold 19.96 us | 2.63-2.98 | yes |
| 5 | 25 kHz, NB filter XMRF 80 to 16 µm (0.45-1.82 µs) | extracted core, five corners (signoff sim startup, four runs each) | 38.6 µs (slow_hot), 25.9 µs (slow_cold), 19.3 µs (tt) | ratio 2.63 (tt); ratio_100k 0.84 (fast_cold) to 1.91 (slow_hot) at four corners | NB filter kept |
| 6 | OTA tail 3.8-6.8 nA on 8 pF, start-up window | extracted core, operating point | not run: V(Z2) − V(Y1) −10.2 mV (tt), −37.4 mV (slow_hot); at fast_hot the mirror output leaks 5.7 nA and G falls to 35 mV | | no |
| 7 | 25 kHz, tail four times larger during a window (20 nA into 0.63 pF) | extracted core, 100 kΩ run | 31.9 µs (tt), 39.2 µs (slow_hot): the boosted loop nulls at 0 mV, the plain one at −2.1 mV | | no |
| 8 | booster of three OTAs (widths tripled) switched onto G, window 0.4 pF | extracted core, 100 kΩ run | 35.1 µs (slow_hot): the wider copies null elsewhere | | no |
| 9 | booster of exact copies (m = 3) | extracted core, 100 kΩ run | 35.5 µs (slow_hot): the window closed at 13 µs, before the boosted loop had settled | | no |
| 10 | window 0.8 pF, booster's tail switched off | extracted core, 100 kΩ run | 40.6 µs (slow_hot): the tail's switch-off kicked G by 4 mV | | no |
| 11 | booster always on, T-switch with its middle node on VR | extracted core, 100 kΩ run | 20.4 µs (slow_hot): 0.4 mV kick from the switch's channel charge | | no |
| 12 | minimum-size T-switch | extracted core, 100 kΩ run | 13.2 µs (slow_hot), 12.3 µs (tt), 9.0 µs (fast_hot), 22.8 µs (fast_cold) | | no |
| 13 | window 1.2 pF | extracted core, 100 kΩ run | 25.4 µs (fast_cold): the boosted loop rings (50° with the 160 kHz Z2 filter) | | no |
| 14 | Z2 filter shortened to 0.25 MΩ during the window | extracted core, five corners (signoff sim startup) | 15.1 µs (fast_cold), 13.2 µs (slow_hot), 11.0 µs (tt) | | no: the booster's gates took 8° from VCII #1's sensor loop |
| 15 | the booster's Y1 input through 0.25 MΩ | extracted core, five corners (signoff sim startup, four runs each) | 14.9 µs (slow_cold), 14.7 µs (fast_cold), 13.0 µs (slow_hot), 10.6 µs (tt), 6.7 µs (fast_hot) | ratio 2.63-2.99; ratio_100k 0.76 (fast_cold) to 1.85 (slow_hot) | yes |

Attempts 7 to 15 come from the startup fixture's 100 kΩ run with RST_N high, unless the row names
the startup bench. In attempts 14 and 15 the runs with RST_N released at 6 µs settle within 0.03 µs of the runs with
RST_N high, because the code change from 0 to 4 falls inside the start-up window. The settle
figures in the table are to each line's level 2 µs (10 kOhm) and 5 µs (100 kOhm) after the step, as
the settle bench of that day judged them. Judged to the line's final level, a 100 kOhm step settles
slower than on the bare line at four corners and 1.10 times as fast at slow_hot (fails;
`signoff/pending`).

The settle row and the start-up row pull a plain loop's speed opposite ways: a line step sends a
net charge Cn·ΔV through R2, which the servo integrates and then undoes at its own time constant,
while start-up needs the servo within 0.3 mV in 20 µs. A boost on the error's size cannot serve
both, since a step's error holds as much charge as 0.3 mV held for 6 µs. The kept design boosts the
loop for a window timed from the bias, with a booster that nulls where the plain loop does. The row
is met at every corner with attempt 15. The 100 kΩ settle row (settle_100k) needs a loop under
about 500 Hz, which stays pending.
