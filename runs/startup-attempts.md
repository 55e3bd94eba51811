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

The two rows pull the loop's speed opposite ways: a line step sends a net charge Cn*dV through R2,
which the servo integrates and then undoes at its own time constant (a tail on the line), while the
start-up row needs the servo settled to 0.3 mV within 20 us. The settle row, met since the first cut,
was kept. A way out that keeps both: a level that needs no settling at start-up (the first cut's
replicas gave that, with 2-3 uA of DC error), or a servo that the line's signal does not reach. The
row stays pending with its best figure at the kept design, 48.2 us, and 18.1 us at the cost of the
settle row.
