# Albanc: the design review's findings, their tests and their state

One row for each finding of *Albanc design review of the plan* (R1 to R12) and of its review of the
first cut (R13 to R20), of its review of the second cut (R21 to R28), of the third cut's plan (P1 to
P5), R29, R31 and R34 of its review of the third cut, Q4 of its review of the fourth-cut plan, and D1,
a review of the documents.
"Test" names the bench or run that shows the finding; "State" says what that run showed. Figures are from
`signoff run signoff/albanc.toml` on 2026-12-24 and from `signoff sim` of the block benches at tt, on
the schematic (kit models, estimated wire loads), unless a row says otherwise. The second review's
cases are in *Albanc: cases from the second review of the plan* (doc folder).

| # | finding | test or run that shows it | state |
|---|---|---|---|
| R1 | C1 loads two low-impedance ports | `loops` with C1, R2, bank and line in place; `peak` at slow_hot, code 7; VCII bench (loaded Ry, Rz); delay bench; the model's fitted poles | tested, partly met. Local loops ≥ 47.3° at every corner, code and named source (loops bench, extracted core, 2026-12-25; Y2's sensor needed 100 Ω of damping at C1, design note on the sensor loop). Peaking at slow_hot, code 7, 10 kΩ: 0.77 dB. Loaded Ry 162 Ω at 1 MHz and 362 Ω at 100 MHz, Rz 141/174 Ω at tt (target 75 Ω: missed). Canceller delay 2.2 ns at tt, code 7, against 0.9 ns (delay bench). Model poles (model bench, extracted core): beta's 315-414 MHz over the corners, alpha's above 5 GHz; Ry1 and Rz2 at 1 MHz 76-129 and 99-165 Ohm |
| R2 | gain targets spend the spread three times | `codes` at every corner; the model's alpha, beta per corner | marked for the corners issue. `codes` runs at every corner with `signoff sim --corner`; code 4 is 2.49 pF at tt and 2.79 pF at fast_cold (+12%, beyond the MIM's 10%). Model bench (extracted core): alpha1 alpha2 beta1 beta2 = 0.651 at tt, 0.600 fast_hot to 0.683 slow_cold (-7.8% to +5.0%, against the architecture's ±2%: missed; alpha, the followers' body effect, moves most) |
| R3 | the main loop's stability was not shown | `loops` main_gm_db (return ratio at C1's input, code 7, 100 kΩ); a 1 ns current kick at slow_hot | tested: gain margin 2.63 dB worst (fast_cold), 3.44 dB tt. The current-kick transient is not built yet (pending, mode runs) |
| R4 | class-A stages clip on larger steps | `settle` both polarities with peak_ix1_ua; mode runs at 160 and 300 mV | tested at 100 mV: X1's current moves 11.7 µA at tt against its 40 µA bias (settle bench, extracted core, 2026-12-25); settling ratio 2.18 to 3.19 over the corners, judged to the operating point. 160 and 300 mV runs: not rerun on the third cut (pending) |
| R5 | the R1 bank had no VDD and unbudgeted delay | bank bench (.ac at codes 6 and 7, slow_cold); `codes` at tt | tested: VDD port, switches sized by the codes that close them, Ron folded in (R1 law within 0.06% at tt). Delay with X2's 30 fF at code 7: 375 ps tt, 411 ps slow_cold, over the 0.3 ns tau1 (design note on the bank's delay); `codes` at tt met (12.1%) |
| R6 | VR is in the signal path | `loops` (VR's margins), `noise` shares, `settle` both ways; VR bench | tested: VR loops ≥ 51° at tt at every code, code 0 the least (loops bench, 2026-12-25); VR's OTA pair is 87 µV of the 528 µV at tt; Rout 62 Ω at 1 MHz, 83 Ω at 50 MHz, V(Z2) - V(Y1) = -2.3 mV at tt in its bench (VR bench, 2026-12-25; budget 2.5 mV); settle met both ways |
| R7 | one VCII sizing can't meet every X target | the model's cx and rx per VCII; `startup` shift_100k_mv over 30 samples | partly: X's PMOS source is sized by instance parameters (xwp, xlp), both VCIIs use the unit for now; VCII bench at tt: Cx 52 fF (X2's target 30 fF: missed), Rx 154 kΩ. shift_100k_mv: -129 mV at tt, no mismatch run yet. Model bench (extracted core, wire on X included): Cx1 155-168 fF, Cx2 175-211 fF (target 30 fF: missed, most of it the bank's wiring on X2); Rx1 167-271 kOhm; Rx2 117 kOhm at tt, 37-41 kOhm at the slow corners (target 500 kOhm: missed; R1 || Rx2 loses up to 14% of R1 there) |
| R8 | noise budget under the class-A floor, C1 path missing | `noise` at slow_hot with each device's share | tested: 538 µV against 300 µV, three recorded attempts (attempts under runs/), pending |
| R9 | supply current read the bare line too | `startup` idd_ma against the sum of block currents | tested: 0.568 mA from the IP's own source; blocks: VCIIs 2 × 160 µA by design (16 PMOS units each, at the 10.0 µA a unit that the bias bench measures), VR 103 µA (its bench), bias 41 µA (its bench, reference excluded), follower 101 µA (its bench): 565 µA, within 1% |
| R10 | corners missed over-cancellation | `make corners` record | marked for the corners issue (fast_cold is among the five locked corners and is run; the cross pairings are not) |
| R11 | top code peaks at low source impedance | `make stabmap` record (runs/stabmap.md): the model over codes 0-7, sources 1 kOhm to 1 MOhm, 3.5, 4 and 5 pF lines at tt, fast_cold and slow_cold, fifteen points rerun on the transistors | recorded: 111 of 720 points over 1 dB; on the 4 pF line the least safe source over the three corners is 2 kOhm at codes 0-2, 5 kOhm at codes 3-4, 10 kOhm at codes 5-6 and 20 kOhm at code 7 (fast_cold binds); on a 3.5 pF line at fast_cold, top code needs 200 kOhm; the model is within 0.16 dB of the transistors' peaking at the checked points. The datasheet gives the safe region |
| R12 | modes on a live line | mode runs (runs/modes.md): code 0 to 7 to 4 on a driven line, IBIAS = 0, 3.5 pF line at top code, 160 and 300 mV steps, a current kick; the logic bench's reset test (rtl/albanc_ctrl.sv, Icarus) | tested: code change, IBIAS = 0 and the kick pass at every corner; the 3.5 pF line at top code fails as the documented limit; the large steps fail at slow_cold and fast_hot. ctrl holds code 0 under reset with every output known for CODE at 0, 1, X or Z (logic bench: reset_unknown 0, failures 0); the datasheet states the least line per code from the stability map |

Review of the first cut (R13 to R20). Figures: `signoff run signoff/albanc.toml` on the second cut,
2026-12-24, with the drawn core extracted (bias, VR buffer, follower and logic as schematics).

| # | finding | test or run that shows it | state |
|---|---|---|---|
| R13 | the flipped-voltage-follower shunts sit in triode | `sat` bench (least VDS - VDS,sat of every MOS that must be saturated, on the extracted core's devices too), project row sat_margin at every corner | fixed: least margin 2.9 mV (slow_hot, VCII #2's MP1C), 8.4 fast_hot, 30.7 slow_cold, 43.1 fast_cold, 49.0 tt (CI run of 385fae4, extracted core): met. Level-shifted shunt gates and a Y level from an rppd (design note on the VCII shunts) |
| R14 | DC current out of X1 shifts the line | `startup` idc_x1_ua and sink_margin_mv at 100 kOhm; project row dc_current_x1 (at most 0.5 uA) | fixed: VR's level is servoed on the core's own Y1 and Z2 (X2's offset nulled with it); VCII #1's cascodes on the Y level so MP1 sees MP3's VDS; -0.27 to 0.01 uA over the corners (CI run of 385fae4): met |
| R15 | start-up is judged on the easy case | `startup` settle_us = the worse of its 10 kOhm and 100 kOhm runs, each run long enough to drift under 1 mV over its last 2 us | tested: 20.0-48.2 us, missed at four corners (100 kOhm), pending; the trade against the settle row is in the design note on the VR level servo |
| R16 | the VR buffer's hold capacitor is a MOS in depletion | `loops` prints vr_level_ugf_khz at every corner | fixed: CG is MIM (4 pF, split to VDD and VSS); the level loop's unity gain is 25 kHz at tt (loops bench) and moves with the OTA's gm over the corners |
| R17 | bias cascodes leave saturation hot | `sat` over the bias | fixed: the input and PB references redrawn with followers (design note on the bias cascodes); bias least margin 30.7-59.9 mV over the corners |
| R18 | the noise limit is under the class-A floor of this cut | `noise` with its shares; attempts under runs/ | attempts 4 and 5 recorded: 435 uV at slow_hot (extracted); the shunts still lead; pending with its floor analysis |
| R19 | the canceller's delay is twice its budget | `peak`, `loops`, the delay bench at every corner | partly: shunts saturated, R2 18 units (Ry1 + Rz2 a few % of R2), 20 Ohm at Y2; delay 2.4 ns at tt (delay bench, schematic); peaking met at tt, slow_hot and fast_hot for the top code, missed at fast_cold (1.54 dB) and mid code at 2 kOhm (1.00-2.11 dB); attempts in runs/peaking-attempts.md |
| R20 | the paper's first-order Cn is 13-22% off | the model bench (bench/model.py): both VCIIs characterised in the extracted core at each corner, GCM-2 from two model VCIIs and the kit's C1, R1 bank and R2 in the IP (VR's own output impedance, X1's own loading in cx1): cn_err_pct at every corner; project row model_code4 | met: worst over the eight codes 1.19% at tt, 0.87% slow_cold, 1.22% slow_hot, 1.86% fast_hot, 0.78% fast_cold (row model_agreement, at most 10%). Y1's level moves with the line through the shared bias lines: the model carries it (design note on the model's reverse reach); without it the model was 1.0-1.3% low |

Review of the second cut (R21 to R28) and of the third cut's plan (P1 to P5). Figures: `signoff sim
signoff/albanc.toml` on the third cut, 2026-12-24, the drawn core extracted (bias, VR buffer,
follower and logic as schematics); attempts on the schematic are in runs/.

| # | finding | test or run that shows it | state |
|---|---|---|---|
| R21 | the line never reaches the pixel's level (DC gain 0.955 at 10 kOhm) | `dcgain` (two operating points, pixel 0.70 and 0.80 V, code 4), project row line_dc_gain_10k (at least 0.99, every corner) | met: 0.9913-0.9919 over the corners (X1's output resistance 1.14-1.23 MOhm); 0.919-0.923 at 100 kOhm, printed. VCII #1's cascodes MP1C follow Z1 with their body on their source, so MP1 sees X1's VDS change; VCII #1's long shunts and X cascode on its own VBX1 line cut MN3's share (design note on X1's output resistance; runs/x1-attempts.md) |
| R22 | the level servo makes a 100 kOhm line slower than the bare line | `settle` 100 kOhm case judged to the operating point at the new level, project row settle_100k (at least 2, every corner) | missed at every corner: 0.151 (slow_cold) to 1.10 (slow_hot), the line 0.3 to 4.7 mV from its final level 5 µs after the edge (settle bench, extracted core, CI run of 385fae4, 2026-12-25). Y1's move (R34) is matched by CFF only between the corners, and the servo gives back the step's charge through R2 (design note on the line's last millivolt). Pending |
| R23 | start-up waits on the VR's NB filter | `startup` | met: the NB filter is 0.45-1.82 us (XMRF 16 um long); start-up 8.9-16.0 us over the corners (48.2 us before), the worst of four runs (10 and 100 kOhm, RST_N high and RST_N released at 6 us) |
| R24 | X1's offset current under mismatch | `dcgain` over 30 samples at tt, project row dc_current_x1_mismatch (within +-1.5 uA) | missed: -1.80 uA in sample 29 of 30 (CI run of 385fae4, 2026-12-25; -1.67 before the Y level was set 10% lower); sigma 0.79 uA over 100 seeds, mean -0.24 uA; sigma 0.74 on the core before the redrawing of f32aafa, whose 30 samples read -1.42 to +1.31 uA (1.52 uA of sigma on the second cut). VCII #1's shunts at 2.5 um / 1 um (5 times the area), its X cascode 5 um / 2 um, the VR servo's pair and mirror at 4 times their area (their offset reaches X1 through R2); shunts of 4 um / 1.6 um took sigma to 0.54 uA on the schematic but VCII #1's sensor to 40 degrees at fast_cold (runs/x1-attempts.md) |
| R25 | the worst peaking lies between the locked corners | `make corners` (its own section), listed in signoff/pending under corners:worst_crossing_peak | listed: the crossing peaks 1.84 dB (top, 10 kOhm) and 2.55 dB (mid, 2 kOhm), against 1.27 and 2.12 dB at fast_cold (peak bench on a configuration that adds the crossing as a corner, extracted core, the tree of 385fae4); make corners has not been rerun on the third cut |
| R26 | a lead across R2 mends top code and not mid code | `peak` and `loops` at every corner | lead 0.15 pF: top code at 10 kOhm 1.27 dB at fast_cold (1.54 without it), at most 0.36 dB elsewhere (CI run of 385fae4); least local margin 46.9 degrees (VCII #1's Y sensor, fast_cold, top code at 10 kOhm, with the lead's top plate on R2's tap one unit from Y1; loops bench, CI run of 385fae4); 0.2 pF took fast_cold's top code to 0.93 dB but both Y sensors under 45 degrees (38.3). Mid code at 2 kOhm 2.12 dB at fast_cold; the structural attempts on C1's path to X2 took 0.10-0.15 dB off it (runs/peaking-attempts.md, attempts 7 to 9) |
| R27 | the noise row may lie under this architecture's floor | `noise` at slow_hot with its shares | 414 uV against 300 (CI run of 385fae4; 400 before the Y level was set 10% lower, 435 on the second cut; 394 before the VR's start-up booster and larger servo pair): VCII #1's shunts fell from 160-174 to 98-101 uV each, VCII #2's short shunts lead at 174 uV each (runs/noise-attempts.md, attempt 6) |
| R28 | large steps | `make modes` (mode_steps, mode_range) | the mode benches print the line's linear range and the largest linear step; `make modes` was not rerun on the third cut, so these stand at the second cut's record |
| R29 | start-up after a lost reference or a power-down | `restart`, project row startup_return | met: a detector on PB holds the window's node at VSS while PB is off; 9.7 to 18.3 µs over the corners (extracted core) |
| R31 | local loops at other codes and sources | `loops` at every code, 10 kOhm; row stability_loops_10k | met at every corner, 46.9° worst (CI run of 385fae4): a 3.0 pF VR decoupler, VCII #1's 25 µm bypass, the lead on R2's tap; crossing 41.7°, listed |
| R34 | Y1 moves with the line; the servo's null follows | `settle`, to the operating point | met at 10 kΩ: CFF (24 fF, OUT to G) moves G with the line; 2.18-3.19 over corners (1.45 at slow_hot before). Y1 still moves |
| Q4 | bandwidth least at 1.08 V, 85 °C, rppd high, MIM low | `signoff/crossings.toml`, ss and ff | met: 2.585 and 2.507 (2.415, 2.393 before); a 10% lower Y level gives X2's source and MN1 room; slow_cold mid-code peaking 1.59 dB |
| D1 | documents overstated 100 kΩ settling, LINE's range, the line model | `settle` to the final level (CI of 385fae4); others unrecorded | stated: 100 kΩ settling fails; bandwidth fails at fast_hot at 0.83 V; 2 kΩ wire breaks peaking |
| P1 | power-up with RST_N high and a servo fast only under reset | `startup` with RST_N high and with RST_N low for its first part | met: a start-up window timed from the bias (a PMOS on PB charging 1.2 pF, closing 18-29 us after power-up) switches three exact copies of the servo's OTA onto G, so the loop is 61-125 kHz while the IP starts and nulls where the plain loop does; RST_N plays no part, and the runs with RST_N released settle within 0.4 us of those with RST_N high |
| P2 | code change or RST_N release with a slow servo | `mode_code` and `mode_reset`, judged to the pixel's level | judged to the pixel's level the runs fail, because the line's own DC shift (up to 14 mV at 100 kOhm) exceeds the 1 mV band; against the line's level before the change the line is back within 0.2 mV at 10 kOhm and 1.6 mV at 100 kOhm 60 us later (partial mode run, runs/third-cut-rows.md) |
| P3 | the 100 kOhm tail with the servo twenty times slower | `settle` at 100 kOhm; `loops` vr_level_ugf_khz | not met: the loop's unity gain is 16-30 kHz (loops bench), so the 100 kOhm tail stays (R22, R34) |
| P4 | settling judged to the pixel's level with a DC gain of 0.99 | `settle` (each line to its operating point at the new pixel level) and `dcgain` | as planned: settling is judged to each line's own final level, its operating point, and the DC gain is its own row |
| P5 | MP1C's gate driven from the line | `dcgain` rx1_kohm at every corner | MP1C's gate on Z1 (tracking gain alpha, 0.84) with its body on B1; the NMOS side's own conductance was the larger remainder and was cut instead of adding a PMOS follower (runs/x1-attempts.md) |

