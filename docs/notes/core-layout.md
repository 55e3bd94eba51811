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

## Second cut: the level shifts, their bypass MIMs and R2 of 18 units

The VCII gained a level shift in its Y sensor (RS, an rppd 0.5 × 76 um from B to G; CS, a
cap_cmim bypass across it, 14 um in VCII #1 and 20 um in VCII #2; MPS and MNK, series stacks of
five units) and two ports (PBX, NB); the core gained PBW and NB. Runs as above, on the lead's
netlists as they stood (they moved during the work; `make layout` follows them).

**The floor plan refused the new MIMs.** `core.py: the core has 3 cap_cmim, the floor plan draws
one (C1)`. Cause: the script knew only C1, above the rows. Fix: each VCII's CS sits on Metal5 and
TopMetal1 over its own sensor NMOS rows, where B and G are: its bottom plate (G) lands by a Via4 on
G's trunk, which runs under the plate; its top plate (B) reaches out by a TopMetal1 tab to a Metal5
island beside the plate, on B's trunk. It costs no area. The script refuses a Via4 of any other
net under a plate, and plates that overlap or leave the rows' width.

**A 76 um resistor in a row of 10 um devices.** Drawn as one PCell, RS would be 77 um tall, the
height of a whole VCII. Fix: an rppd longer than 10 um is drawn as equal straight segments in
series (eight of 9.5 um), side by side in its row and joined through the channel; LVS merges them
by length and matches. Cost: each joint adds two heads, 38.73 to 39.71 kOhm at tt (+2.5%, G about
2 mV lower at 2 uA; ngspice on the kit's rppd model, one 76 um device against eight in series). A
bent PCell would stay one device, but the kit's deck reads it w longer for each bend (+4.6% at
seven bends). The segments' heads are 0.46 um wide: pins at a quarter and three quarters of w
would have put the two Metal2 stubs 0.25 um apart (0.29 um pads, Metal2 space 0.21 um), so the
pins now span at least 1 um about the head's centre, their pads overhanging the narrow head.

**Rows 63 um wide: 19,402 um2, 97% of the budget.** With ROW_MAX_W at 62 um, VCII #2's MN1/MN3C
row took the level shift's segments and its cascode row the PMOS stack, both 63.3 um wide against
C1's 52.8 um. Fix: ROW_MAX_W 57 um: 55.9 × 322 um, 18,010 um2 (one more row, 2.6 um narrower).

**The line's wire: 100 fF.** The first new drawing that passed DRC and LVS put 99.8 fF on LINE
(extracted, every capacitor on the net: VDD 32.7, PB 25.1, VSS 14.8 fF), five times the schematic's
20 fF: X1 sits in VCII #1's rows at the top, and its port trunk ran down the whole core, beside PB's
trunk, to a pin at the bottom edge. Fix: LINE is a side port (SIDE_PORTS): it leaves on its Metal3
track under VCII #1's buffer NMOS row, at the nearer edge, labelled there on Metal3: 52.7 fF, PB's
share under 1 fF.

**X2 across the new rows.** VCII #2's level shift and cascode rows (B, G, the cascodes' sources)
placed between its buffer and sensor rows lie across X2's trunk (buffer NMOS gates to the
resistors): X2 43.7 fF, Z2 22.0 fF. Fix: they go above VCII #2's buffer: X2 40.4 fF, Z2 18.1 fF
(extracted, the same netlist and script but for the row order), still above the architecture's
30 fF; the copy pairs, interdigitated over whole rows, set its length as before.

## Third cut: wells of their own, R2's lead, larger shunts and long X1 sources

The third cut's provisional netlist moves MP1C's body onto its source B1 in both VCIIs, adds the
lead XCL (cap_cmim 8.2 × 8.2 um, Y1 to Z2), draws MN2 and MN3 at 4/0.5 um a unit and gives X1's
sources lpx = 4 um at wpx = 34 um. Runs as above: DRC clean and LVS matched on the first drawing
that the script accepted, and the fault rppd_far_head still fails LVS. Every MOS and rppd body but
the PMOS ones stays on the substrate's net.

**The script refused MP1C's body.** `bodies on more than one net: substrate ['VSS'], NWell
['VDD', 'XV1.B1', 'XV2.B1']`. Cause: every PMOS row had one
NWell on one body net. Fix: a PMOS whose body is not on VDD opens a well of its own in its row, on
its body net, with its own ntap1 and dummies on that net. Wells of different nets stand 3.3 um apart
in a row (nBuLay of the ntap1s 3.2 um apart, NBL.c; NW.b1 and NBL.d hold with it), and PMOS rows one
over the other whose wells differ in net are set apart by the same rules. The follower that may
come in VCII #1 gets the same treatment by its body net. Note that the extraction carries no
junction capacitance of these wells to the substrate: B1's well is 227 um² (63 um of edge) in VCII
#1 and 349 um² (85 um) in VCII #2.

**The first MIM trunks of the lead collided.** `fixed trunk of Z2 collides`. Cause: the search
for a MIM's trunks kept two pitches only from a quiet neighbour, while the trunk placement keeps
them when either net is quiet. Fix: the search applies the same rule. The lead sits over the R1 and
R2 strings, where R2's ends are, and no other trunk runs under its plate (kept out when the
trunks are placed, checked on the drawing). Extracted: Y1 37.7 fF, Z2 22.9 fF, 3.6 fF of wire
between them beside the lead's 0.1 pF.

**X1's sources at 4 um.** Units 34 um wide in one finger would reach 34 um above the row's taps
(LU.a, 20 um). Fix: a finger wider than 18 um is folded into an even count (two of 17 um here,
reported with a request to give the netlist ng = 2), and taps stand closer in rows of tall actives.
Two units of each with their dummies then no longer fit a row as A B B A (55.1 um against the
52.6 um left between a row's end taps); the pair is cut only where both devices' units share out evenly, and pieces with one unit of each are
mirrored row by row (A B over B A), so the four rows keep a common centroid. Dummies are one
finger of their neighbour's unit. At lpx = 3 um (wpx = 25.5 um) the pair fits two rows of A B B A
and the core is 19,082 um².

**Rows wider than C1.** VCII #1's cascode row, B1's well beside the level shift's stack, came out
57.1 um wide. Cause: the fit counted each ntap1 at 1.0 um, while its outline is 1.48 um. Fix: the
fit counts the tap's outline, and the stack wraps to a row of its own.

Result (provisional sizes): 53.7 × 406.1 um, 21,801 um², core_bw_ratio_code6 2.69 at fast_hot
(signoff/core.toml, drc, lvs, pex and spec).
