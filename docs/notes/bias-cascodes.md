# Bias cascodes out of saturation at the hot corners, and no hold without a reference

**What failed.** The design review of the first cut (R17) and the sat bench (schematic, kit PSP
models, the landed second cut 45a8758) found the bias's cascodes out of saturation. Least margin
VDS − VDS,sat of the bias, mV:

| corner | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| first cut | 14.1 (MNC0) | 37.5 (MN4) | −79.5 (MNC1; MN4 −46.5, MNC0 −19.0, MP3 0.0) | −111.7 (MNC0) | 35.5 (MNC0) |
| now | 49.9 (MN0) | 39.3 (MN1) | 40.0 (MN4) | 59.9 (MN0) | 43.1 (MN0) |

And with IBIAS open (the mode run "IBIAS = 0" of the design review, R12) the IP drew 9.3 µA at
fast_hot and 3.4 µA at fast_cold, and the line moved −33 mV at 100 kΩ: NB floated at 0.12 V and PB
sat 0.2 V under VDD, so every unit leaked about 0.1 µA.

**Cause.** Three budgets that no sizing closes:
- *Input* (MNC0). A low-voltage cascode diode (the unit's gate on its own cascode's drain) needs
  VGS(unit) ≥ VDS(unit) + VDS,sat(cascode). At fast_hot the NMOS unit's VGS is 0.43 V and its
  VDS,sat 0.27 V: 0.16 V is left for a cascode that needs 0.17-0.19 V (the sizing script prints
  −42 mV for the sum). Lowering NBC's triode level, the review's suggested way, trades the unit's
  margin for the cascode's, and both cannot be positive there.
- *PB branch* (MNC1). The NMOS copy and its cascode sat under the PMOS diode's node, VDD − VSG(PMOS
  unit) = 0.46 V at slow_hot (1.08 V), against 0.28 + 0.17 V of VDS,sat: zero left.
- *PBC branch* (MN4). PBC itself is VDD − VSD(PMOS unit) − VSG(PMOS cascode) = 0.22 V at slow_hot,
  under a unit's VDS,sat (0.28 V): any NMOS on NB at that current density is in triode there.
- *No reference.* NB and PB had no path to the rails when IBIAS carries nothing. The VR's MOS
  resistor (gate on VDD) injects about 0.1 µA of gate current into NB at fast_hot; through the NB
  filter it fed the input diode, and every copy ran at a hundredth of its current.

**Fix** (albanc_bias, second cut).
- The input unit MN0 stays cascoded (so the cascoded copies keep its VDS), but its gate NBI comes
  from the IBIAS pin through a source follower (MNF, w = 10 µm, L = 2 µm, 1.4 µA): the pin rises to
  NBI + 0.15-0.32 V and MNC0 gets 0.25 V at fast_hot. The pin now sits at 0.58 V (fast_hot) to
  0.84 V (slow_cold), so the source of IBIAS needs 0.24 V of compliance at 1.08 V (0.48 V before).
- The PB reference is a PMOS unit MP2 without a cascode, its gate PBI driven from its drain q by a
  second follower (MNFP): q = PBI + VGS(MNFP) is 0.7-1.05 V, so the NMOS copy and its cascode have
  room, and VSD(MP2) = VSG − VGS(MNFP) = 0.26-0.37 V stays near the cascoded PMOS units' 0.26-0.36 V
  because the follower's VGS follows the PMOS unit's VSG over process and temperature.
- PBC's sink MN4 is four units at a quarter of a unit's current density (gate G4 from a unit diode
  fed by a quarter unit: four PMOS units in series): VDS,sat 0.18 V at slow_hot.
- The NMOS cascode convention becomes w = 4.5 µm, L = 1 µm (same gm/ID as the first cut's
  2.5/0.5 µm): less DIBL, so the input's cascode and the PB branch's, whose drains differ by
  0.1-0.4 V, leave their units within 15 mV of each other. NBC's triode MNB3 is w = 1.4 µm (from 1 µm): the
  cascoded NMOS units sit at VDS,sat + 40-60 mV at every corner.
- Each follower closes a two-pole loop; a capacitor at the high node makes it one-pole: a MOS gate
  at the pin, a 1 pF MIM at q. A MOS gate at q (0.7-1.05 V) leaked 0.15 µA at fast_hot into MP2's
  current and set every PMOS unit 1.5% high: the MIM does not leak. Return ratio (voltage injection
  at each follower's gate, schematic, the five corners): input loop 5.6-7.9 MHz, 84-85°; PB loop
  7.5-9.4 MHz, 68-71°. blk_bias's 1 µA step on IBIAS overshoots NBI and PBI by under 0.6%.
- Without a reference a leaker (long PMOS, gate on VSS) lifts a detector node that clamps NBI to
  VSS, and a second leaker holds PBI at VDD; the reference's first copy pulls the detector low, and
  the follower MNF overpowers the clamp at power-up. The first cut's start-up device MS is kept and
  still starts the block.

**Figures** (schematic, kit PSP models; blk_bias alone, and the IP benches on the landed second
cut with this bias block, `signoff sim` at each corner):

| figure | tt | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| cascoded NMOS unit copy, µA (blk_bias) | 9.97 | 9.96 | 9.97 | 9.96 | 9.95 |
| cascoded PMOS unit copy, µA (first cut) | 9.99 (10.01) | 9.91 (9.97) | 9.93 (9.96) | 10.06 (10.08) | 10.06 (10.02) |
| Y level under VBY, mV (the VCII's MN1 unit) | 263 | 278 | 286 | 249 | 289 |
| block supply with IBIAS, µA (first cut) | 60.4 (50.7) | 58.7 (50.1) | 58.6 (49.2) | 61.7 (51.2) | 62.4 (51.6) |
| start-up, NB within 1%, µs; IBIAS 5 µs late | 2.70; 2.64 | 3.44; 3.36 | 2.86; 2.80 | 2.05; 2.00 | 3.63; 3.54 |
| IP supply with IBIAS open, µA (mode_noibias; first cut) | 0.04 (1.07) | 0.003 (0.20) | 0.06 (0.48) | 0.83 (9.3) | 0.09 (3.4) |
| line shift with IBIAS open, 100 kΩ, mV (first cut) | −0.03 (−3.6) | −0.01 (−0.01) | −0.01 (−1.9) | −0.56 (−33.3) | −0.05 (−9.4) |
| startup bench idd_ma (first cut) | 0.667 (0.658) | | | | |
| startup bench settle_us (first cut) | 26.2 (25.8) | 30.5 (29.9) | 41.4 (40.7) | 24.5 (24.1) | 19.97 (19.43) |

mode_noibias now passes at all five corners. The start-up row is set by the VR's level loop; the
bias adds 0.3-0.7 µs to it (fast_cold stays under 20 µs by 0.03 µs).

**Left open.** The 200 kΩ noise filters turn nanoamperes of gate current on the lines (the core's
PMOS gates, the VR's MOS resistor into NB) into 0.5-1.6 mV between the block's nodes and the lines
at fast_hot, about 1% of a unit's current; a smaller filter resistor with a larger capacitor would
halve it.
