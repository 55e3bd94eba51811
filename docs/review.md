# Albanc: the design review's findings, their tests and their state

One row for each finding of *Albanc design review of the plan* (R1 to R12) and of its review of the
first cut (R13 to R20). "Test" names the bench or
run that shows the finding; "State" says what that run showed. Figures are from
`signoff run signoff/albanc.toml` on 2026-12-24 and from `signoff sim` of the block benches at tt, on
the schematic (kit models, estimated wire loads), unless a row says otherwise. The second review's
cases are in *Albanc: cases from the second review of the plan* (doc folder).

| # | finding | test or run that shows it | state |
|---|---|---|---|
| R1 | C1 loads two low-impedance ports | `loops` with C1, R2, bank and line in place; `peak` at slow_hot, code 7; VCII bench (loaded Ry, Rz); delay bench; the model's fitted poles | tested, partly met. Local loops ≥ 47.8° at every corner (Y2's sensor needed 100 Ω of damping at C1, design note on the sensor loop). Peaking at slow_hot, code 7, 10 kΩ: 0.77 dB. Loaded Ry 162 Ω at 1 MHz and 362 Ω at 100 MHz, Rz 141/174 Ω at tt (target 75 Ω: missed). Canceller delay 2.2 ns at tt, code 7, against 0.9 ns (delay bench). Model poles: not built |
| R2 | gain targets spend the spread three times | `codes` at every corner; the model's alpha, beta per corner | marked for the corners issue. `codes` runs at every corner with `signoff sim --corner`; code 4 is 2.49 pF at tt and 2.79 pF at fast_cold (+12%, beyond the MIM's 10%). Model: not built |
| R3 | the main loop's stability was not shown | `loops` main_gm_db (return ratio at C1's input, code 7, 100 kΩ); a 1 ns current kick at slow_hot | tested: gain margin 2.63 dB worst (fast_cold), 3.44 dB tt. The current-kick transient is not built yet (pending, mode runs) |
| R4 | class-A stages clip on larger steps | `settle` both polarities with peak_ix1_ua; mode runs at 160 and 300 mV | tested at 100 mV: X1's current moves 13.2 µA at tt against its 40 µA bias; settling ratio ≥ 3.11 at every corner. 160 and 300 mV runs: not built (pending) |
| R5 | the R1 bank had no VDD and unbudgeted delay | bank bench (.ac at codes 6 and 7, slow_cold); `codes` at tt | tested: VDD port, switches sized by the codes that close them, Ron folded in (R1 law within 0.06% at tt). Delay with X2's 30 fF at code 7: 375 ps tt, 411 ps slow_cold, over the 0.3 ns tau1 (design note on the bank's delay); `codes` at tt met (12.1%) |
| R6 | VR is in the signal path | `loops` (VR's margins), `noise` shares, `settle` both ways; VR bench | tested: VR loops ≥ 53° at tt; VR's OTA pair is 87 µV of the 528 µV at tt; Rout 68 Ω at 1 MHz, 87 Ω at 50 MHz, V(Z2) - V(Y1) = 4.6 mV at tt in its bench (budget 2.5 mV: missed, design note on the VR buffer); settle met both ways |
| R7 | one VCII sizing can't meet every X target | the model's cx and rx per VCII; `startup` shift_100k_mv over 30 samples | partly: X's PMOS source is sized by instance parameters (xwp, xlp), both VCIIs use the unit for now; VCII bench at tt: Cx 52 fF (X2's target 30 fF: missed), Rx 154 kΩ. shift_100k_mv: -129 mV at tt, no mismatch run yet; the model: not built |
| R8 | noise budget under the class-A floor, C1 path missing | `noise` at slow_hot with each device's share | tested: 538 µV against 300 µV, three recorded attempts (attempts under runs/), pending |
| R9 | supply current read the bare line too | `startup` idd_ma against the sum of block currents | tested: 0.568 mA from the IP's own source; blocks: VCIIs 2 × 160 µA by design (16 PMOS units each, at the 10.0 µA a unit that the bias bench measures), VR 103 µA (its bench), bias 41 µA (its bench, reference excluded), follower 101 µA (its bench): 565 µA, within 1% |
| R10 | corners missed over-cancellation | `make corners` record | marked for the corners issue (fast_cold is among the five locked corners and is run; the cross pairings are not) |
| R11 | top code peaks at low source impedance | `make stabmap` record | marked for the model issue |
| R12 | modes on a live line | mode runs: code 0 to 7 to 4, IBIAS = 0, 3.5 pF line at top code | marked for the mode runs; ctrl holds code 0 under reset (bank bench: rst_ok = 1 at every corner run) |

Review of the first cut (R13 to R20). Figures: `signoff run signoff/albanc.toml` on the second cut,
2026-12-24, with the drawn core extracted (bias, VR buffer, follower and logic as schematics).

| # | finding | test or run that shows it | state |
|---|---|---|---|
| R13 | the flipped-voltage-follower shunts sit in triode | `sat` bench (least VDS - VDS,sat of every MOS that must be saturated, on the extracted core's devices too), project row sat_margin at every corner | fixed: least margin 9.5 mV (fast_hot), 22.4 slow_hot, 30.7 slow_cold, 43.1 fast_cold, 49.0 tt: met. Level-shifted shunt gates and a Y level from an rppd (design note on the VCII shunts) |
| R14 | DC current out of X1 shifts the line | `startup` idc_x1_ua and sink_margin_mv at 100 kOhm; project row dc_current_x1 (at most 0.5 uA) | fixed: VR's level is servoed on the core's own Y1 and Z2 (X2's offset nulled with it); VCII #1's cascodes on the Y level so MP1 sees MP3's VDS; -0.09 to 0.31 uA over the corners: met |
| R15 | start-up is judged on the easy case | `startup` settle_us = the worse of its 10 kOhm and 100 kOhm runs, each run long enough to drift under 1 mV over its last 2 us | tested: 20.0-48.2 us, missed at four corners (100 kOhm), pending; the trade against the settle row is in the design note on the VR level servo |
| R16 | the VR buffer's hold capacitor is a MOS in depletion | `loops` prints vr_level_ugf_khz at every corner | fixed: CG is MIM (4 pF, split to VDD and VSS); the level loop's unity gain is 25 kHz at tt (loops bench) and moves with the OTA's gm over the corners |
| R17 | bias cascodes leave saturation hot | `sat` over the bias | fixed: the input and PB references redrawn with followers (design note on the bias cascodes); bias least margin 30.7-59.9 mV over the corners |
| R18 | the noise limit is under the class-A floor of this cut | `noise` with its shares; attempts under runs/ | attempts 4 and 5 recorded: 435 uV at slow_hot (extracted); the shunts still lead; pending with its floor analysis |
| R19 | the canceller's delay is twice its budget | `peak`, `loops`, the delay bench at every corner | partly: shunts saturated, R2 18 units (Ry1 + Rz2 a few % of R2), 20 Ohm at Y2; delay 2.4 ns at tt (delay bench, schematic); peaking met at tt, slow_hot and fast_hot for the top code, missed at fast_cold (1.54 dB) and mid code at 2 kOhm (1.00-2.11 dB); attempts in runs/peaking-attempts.md |
| R20 | the paper's first-order Cn is 13-22% off | the model bench: cn_err_pct at every corner | not built (the model issue) |
