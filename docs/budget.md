# Albanc: the second cut's supply budget

The locked row holds the IP to 1.2 mA at tt; the specification's 0.6 mA is a budget (architecture,
second cut, supply). Currents at tt by design (PMOS units of 10 uA on PB; instance parameters of
spice/core.spice), with the reason each is spent. The IP's own supply source reads 0.680 mA
(`signoff run signoff/albanc.toml`, startup bench, idd_ma at tt, extracted core, 2026-12-24).

| block | part | current | why this much |
|---|---|---|---|
| VCII #1 | Y sensor (ny = 4) | 40 uA | Ry1 against R2 (at most 5% of R2 with Ry1 + Rz2); Y1 carries only the canceller's X1 current |
| VCII #1 | X1 (the sensor's copy) | 40 uA | class A: the 100 mV step's peak, 12-16 uA (settle bench, peak_ix1_ua), with margin for 160 mV |
| VCII #1, #2 | level shift of each Y sensor | 2 x 2 uA | puts G 0.08 V under node B, so MN1 and MN2 both stay saturated (sat bench) |
| VCII #1 | Z1 buffer (nz = 16) | 160 uA | drives C1 = 4 pF into Y2: Rz1 * C1 is part of tau2, and C1 doubled (K halved for noise), so Z1's current doubled |
| VCII #2 | Y sensor (ny = 8) | 80 uA | takes C1's current (twice the first cut's for the same line slope) at a low Ry2, the other half of tau2 |
| VCII #2 | X2 (the copy) | 80 uA | conveys C1's current into R1: class A over the same peaks as Y2 |
| VCII #2 | Z2 buffer (nz = 4) | 40 uA | drives R2 = 17 units (5.8 kOhm): a few uA of signal |
| VR buffer | output FVF (MPS) | 70 uA | sinks and sources +-20 uA at <= 100 Ohm (its block bench: 70 Ohm at 1 MHz, 89 Ohm at 50 MHz) |
| VR buffer | level OTA | 0.09 uA | the level loop's unity gain (25 kHz at tt) on a 4 pF MIM hold (design note on the VR level servo) |
| bias | references, followers, PBW | about 60 uA | cascoded mirrors' references, their followers (design note on the bias cascodes) and PBW's 10 uA (IBIAS's own 10 uA is the bench's) |
| follower | sink | 100 uA | the column's source follower into its sampling load |
| total | | about 680 uA | against the row's 1.2 mA |
