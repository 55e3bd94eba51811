# The drawn core: DRC, LVS and extraction failures on the way

Runs: `make layout`, then `signoff run signoff/core.toml --only drc,lvs` (signoff 1.6c, the kit's
KLayout deck, Magic and netgen), and `signoff extract signoff/core.toml` for the extracted
capacitances. Each entry: what failed, its cause, the fix.

**LVS refused the schematic.** `the schematic holds ideal elements, which can't be drawn:
XB/XCW_A, XB/XCW_N1, XB/XCW_N2, XB/XCW_N3, XCW_LINE and 6 more`. Cause: the core's netlists carry
their wire-load estimates (cparasitic) until the core is drawn, and LVS counts them as ideal
elements. Fix: layout/core.py writes the schematic view that LVS compares,
build/layout/albanc_core.schematic.spice: the core's files less their cparasitic lines, and
signoff/core.toml points at it. The schematic benches of signoff/albanc.toml keep the estimates.

**Metal1 area (M1.d, 154 places, then 3).** Gate contacts stood on 0.29 × 0.29 um pads
(0.084 um² against 0.09). Fix: Metal1 pads 0.29 × 0.32 um; a first try at 0.315 um came out
0.31 um once both edges of the centred pad were put on the 5 nm grid.

**Metal3 area (M3.d, 5 places).** A net with one pin in a row, or pins at one x, got a track
0.4 um long. Fix: a track is at least TRACK_MIN long (0.144 um² at 0.3 um wide).

**Latch-up (LU.a, 1 place).** `Max. space from any portion of P+Activ inside NWell to an
nSD-NWell tie = 20.00` in the bank's dR switch: 379.9 um in one PCell of 76 fingers, 39 um long,
with ties only at its ends. Fix: a MOS longer than SPLIT_W (22 um) is drawn as parallel pieces of
even finger counts with a tie between them; LVS merges them and compares the total width.

**nBuLay notch (NBL.b, 1 place).** Two ntap1 side by side at a row's wrap (their nBuLay 1.5 um
rule). Fix: no tie is placed right after another.

**Port pins (Pin.f_M4, 16 places).** Each port's Metal4 pin shape reached below the end of its
trunk. Fix: port trunks run down to the bottom edge, under the whole pin.

**X2's wire capacitance.** The first drawings that passed DRC and LVS put 64 to 66 fF of wire
on X2 (extracted: the sum of every capacitor on the net in the extracted netlist, couplings
included), against the schematic's 7 fF estimate (X2 5 fF, the bank's input 2 fF) and the
architecture's Cx2 <= 30 fF of the device: X2's MP3 and MN3C units are interdigitated over whole
rows, and its tracks and trunk ran between neighbours 0.3 um away. Fix: VCII #2's rows that hold
X2 sit over the resistor row, and the signal path's nets (X2, Y2, Y2C, Z1, Z2, Y1) get tracks
with an empty track on either side and trunks two pitches from their neighbours: X2 64 to 40 fF,
Y2 46 to 26 fF, Y1 61 to 30 fF, Z1 64 to 50 fF (extracted). X2 is still above the estimate: the
interdigitated copy pairs set its length.
