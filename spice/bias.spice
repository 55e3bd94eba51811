* albanc_bias: bias distribution of Albanc (IHP SG13G2, sg13_lv MOS, 1.2 V)
*
* Cascoded mirrors from the bench's 10 uA reference (IBIAS) to every current
* source of the IP (architecture, "Blocks": albanc_bias). Sizes from
* design/size_bias.py over the gm/ID tables of `make tables`; the two triode
* levels and the followers were then set on the block bench (blk_bias) and the
* sat bench at the five corners. Design note: docs/notes/bias-cascodes.md.
*
* ---------------------------------------------------------------------------
* UNIT CURRENT SOURCES (the convention every block follows)
*   NMOS unit    sg13_lv_nmos w=2u   l=2u   10 uA at tt, source on VSS, gate on NB
*   PMOS unit    sg13_lv_pmos w=8.5u l=2u   10 uA at tt, source on VDD, gate on PB
*   NMOS cascode sg13_lv_nmos w=4.5u l=1u   one per NMOS unit under it, gate on NBC
*   PMOS cascode sg13_lv_pmos w=10u  l=0.5u one per PMOS unit under it, gate on PBC
*   A source of k x 10 uA is m=k units (and m=k cascodes); draw separate
*   instances where mismatch matters (m copies share one mismatch draw).
* Why these widths: L = 2 um for matching and low 1/f noise; the width is the
*   narrowest (lowest gm/ID: best matching and noise per current) whose PSP
*   VDS,sat at slow_cold (ss, -20 C, at VDS 0.2 V) stays within 0.21 V, so an
*   uncascoded unit still works with about 0.2 V across it (the follower's sink):
*     NMOS unit: gm/ID 7.8 /V, VGS 0.445 V, VDS,sat 0.232 V at tt;
*                VDS,sat 0.206 V at slow_cold, 0.277 V at slow_hot.
*     PMOS unit: gm/ID 7.7 /V, VSG 0.586 V, VDS,sat 0.225 V at tt;
*                VDS,sat 0.206 V at slow_cold, 0.254 V at slow_hot.
* Cascodes: moderate inversion (gm/ID about 14 at tt) for low VGS and VDS,sat.
*   The NMOS cascode is w=4.5u l=1u (the first cut's w=2.5u l=0.5u at the same
*   gm/ID): less DIBL, so the input's cascode (drain at the IBIAS pin) and the
*   PB branch's (drain at q, 0.1-0.4 V higher) leave their units within 15 mV
*   of each other (18 mV with the first cut's). Only the bias block uses NMOS
*   cascodes today.
*   NBC and PBC put a unit under its cascode at VDS,sat + 40..60 mV (NMOS) and
*   + 55..105 mV (PMOS) at every corner, rising with temperature as the unit's
*   VDS,sat does (the levels come from triode devices, MNB3 and MPB4).
* VBY reference unit: sg13_lv_nmos w=8u l=0.5u at 10 uA (VCII #2's MN1 is m of
*   them, body on VSS; VCII #1's X cascode has VBX1 of its own); VBY puts its source at V(ny) = 10 uA through an rppd of
*   23.4 kOhm, 0.236 V at tt and +-10% with the rppd corners: the Y level. Its floor is VCII #1's
*   long shunt MN2 (its VDS is Y1) with rppd low and hot; with rppd high at 1.08 V and 85 C its top
*   is MN1's VDS (B - Y) at ff and, at ss, the room of X2's source MP3 (X2 sits at Y1 + VGS(MN5),
*   and X2's output resistance shunts R1); design notes on the VCII shunts and on the bandwidth
*   crossings.
* Noise filters: NB, PB and VBY leave the block through 200 kOhm rhigh and a
*   2 pF MOS capacitor each (corner about 0.4 MHz). Without them the bias
*   devices' noise reached the line through every current source and through
*   the Y levels: at tt the bias block gave about half of the line's noise
*   power (noise bench, first cut). The lines carry gates only, so no DC drop.
* ---------------------------------------------------------------------------
* Ports: IBIAS  10 uA from the bench flows in; sunk by the cascoded NMOS unit MN0
*               (an active diode: the follower MNF sets MN0's gate from the pin).
*               The pin sits 0.15-0.32 V above NB: 0.58 V (fast_hot) to 0.84 V
*               (slow_cold), so the source of IBIAS needs 0.24 V at 1.08 V.
*        NB     gate line of every NMOS unit (source on VSS)
*        NBC    gate line of every NMOS cascode on a unit
*        PB     gate line of every PMOS unit (source on VDD)
*        PBC    gate line of every PMOS cascode on a unit
*        VBY    gate bias of the VCII's Y-sensor MN1
*        VBX    the same level on its own filtered line, for the VCII's X cascode MN3C
* Why the two followers (design review R17): a low-voltage cascode diode (a
*   unit whose gate sits on its own cascode's drain) needs VGS(unit) >=
*   VDS(unit) + VDS,sat(cascode); at fast_hot the unit's VGS is 0.43 V and its
*   VDS,sat 0.27 V, and no cascode fits in the 0.16 V left. The first cut's
*   input cascode sat at 0.08 V against 0.19 V there, and its PB branch (NMOS
*   unit and cascode under the PMOS diode's VDD - VSG = 0.46 V) lacked 80 mV
*   at slow_hot. Here a source follower carries each diode's level from the
*   branch's high node to the unit's gate, so the cascodes get room:
*     input: IBIAS pin -> MNF -> NBI (MN0's gate), pin = NBI + VGS(MNF);
*     PB:    q (MN1's cascode drain, MP2's drain) -> MNFP -> PBI (MP2's gate),
*            q = PBI + VGS(MNFP), so VSD(MP2) = VSG(MP2) - VGS(MNFP) = 0.26-0.37 V,
*            near the cascoded PMOS units' 0.26-0.36 V, and the NMOS pair under
*            q has 0.7-1.05 V.
*   Each is a two-pole loop, made one-pole by a capacitor at its high node
*   (CC, a MOS gate at the pin; CQ, a 1 pF MIM at q): unity gain 5.6-9.4 MHz,
*   phase margin 68-85 degrees at the five corners (return ratio by voltage
*   injection at the follower's gate, schematic); blk_bias's 1 uA step on
*   IBIAS overshoots NBI and PBI by under 1%.
* No reference (design review R12, "IBIAS = 0"): with IBIAS open the detector
*   node D rises (leaker MDL) and the clamp MCL holds NBI at VSS, while the
*   leaker MPL holds PBI at VDD: every unit is off (the IP draws about 0.8 uA
*   at fast_hot, its off-state leakage, where the first cut drew 9.3 uA). In
*   operation MDN holds D at VSS and MCL is off; the leakers' 0.15-0.5 uA go
*   to the followers' outputs, not to any reference or copy.
* Current: IBIAS + four 10 uA branches + the followers (1.4 and 5 uA) + the
*   quarter-unit branch (2.5 uA) + the leakers = 60 uA at tt (59 to 62 over
*   corners; the first cut drew 50).
* Start-up: the cascoded branches lean on each other (NBC needs PB, PB needs
*   NBC): MS (the first cut's start-up device) lifts NBC while the IBIAS pin
*   sits high and NBC low, and is off (VGS -0.07 to +0.17 V with its source at
*   NBC, under 0.1 nA) once the block runs. The followers need no help: the pin
*   rises with IBIAS and MNF lifts NBI past the clamp (MNF can source 65-400 uA,
*   the clamp 18-46 uA), then MDN turns the clamp off and MNPS pulls PBI down
*   past MPL.
* MOS junction areas: as/ad/ps/pd are left out so that the kit's subcircuit
*   computes them itself from w and ng. No ideal element: kit devices only.
* ---------------------------------------------------------------------------
.subckt albanc_bias IBIAS NB NBC PB PBC VBY VBX VBX1 PBW VDD VSS

* -- input: IBIAS into a cascoded unit whose gate NBI comes from the pin through a follower
XMNC0 IBIAS NBC n0 VSS sg13_lv_nmos w=4.5u l=1u ng=1 m=1        ; NMOS cascode unit on NBC: MN0 at the same VDS as every cascoded unit; VDS 0.25 V at fast_hot (VDS,sat 0.18)
XMN0  n0 NBI VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1          ; NMOS unit: sinks IBIAS; its gate NBI is the units' VGS at 10 uA
XMNF  VDD IBIAS NBI VSS sg13_lv_nmos w=10u l=2u ng=1 m=1      ; follower, pin to NBI, 1.4-1.5 uA: VGS 0.15 V at fast_hot (room for MNC0) to 0.32 V at slow_cold (the pin's height); long L for a VT that spreads less
XMNFS NBI NBI VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 m=1       ; follower's sink: an eighth of a unit, diode on NBI (always saturated), 1.4 uA
XCC   VSS IBIAS VSS VSS sg13_lv_nmos w=10u l=10u              ; compensation, about 0.7 pF at the pin (in inversion at 0.58-0.84 V): the input loop's dominant pole, unity gain 5.6-7.9 MHz, 85 degrees
* NB line: NBI through rhigh (no DC current: NB = V(NBI)); keeps the distributed
* line apart from the loop, and with the line's gate capacitance lowers the
* reference's noise bandwidth; current the line's blocks inject into NB goes to
* the follower's output, not into the reference
XRNB  NBI NB VSS rhigh w=0.5u l=73.5u                          ; noise filter: 200 kOhm (147 squares of 1360 Ohm)
XCNB  VSS NB VSS VSS sg13_lv_nmos w=20u l=10u                 ; noise filter: about 2 pF of gate to VSS, corner 0.4 MHz
* -- start-up: follows IBIAS onto NBC only while IBIAS is high and NBC low
XMS   VDD IBIAS NBC VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1     ; small: off in operation (VGS -0.07 to +0.17 V, against a VT near 0.5 V with its source at NBC)

* -- no reference: D high clamps NBI to VSS; the reference's first copy pulls D low
XMDL  D VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1       ; leaker: 0.15-0.5 uA into D (gate on VSS); long and narrow, so any copy of a running reference beats it
XMDN  D NBI VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1         ; quarter unit on NBI: holds D near VSS (triode) while the reference runs
XMCL  NBI D VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 m=1         ; clamp (9-19 kOhm): holds NBI within 2 mV of VSS without a reference against 0.1 uA injected into NB (fast_hot); off in operation, and weaker than MNF at start-up

* -- PB: NMOS unit copy of IBIAS (cascoded) into a PMOS unit whose gate PBI follows q
XMN1  n1 NBI VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1          ; NMOS unit, copies IBIAS (ahead of the filter: the block's own branches start fast)
XMNC1 q NBC n1 VSS sg13_lv_nmos w=4.5u l=1u ng=1 m=1            ; NMOS cascode unit: MN1 at the same VDS as MN0; 0.36 V or more across it (q is high)
XMP2  q PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1         ; PMOS unit, the PB reference: VSD = VSG - VGS(MNFP), 0.26-0.37 V, near the cascoded PMOS units (no PMOS cascode fits above q at slow_hot)
XCQ   q VSS cap_cmim w=25.8u l=25.8u                          ; compensation, 1.0 pF MIM at q: the PB loop's dominant pole, unity gain 7.5-9.4 MHz, 68-71 degrees; a MOS gate at q (0.7-1.05 V) leaked 0.15 uA at fast_hot into MP2 and set the PMOS units 1.5% high
XMNFP VDD q PBI VSS sg13_lv_nmos w=14u l=0.5u ng=1 m=1        ; follower, q to PBI, 4.7-5.2 uA: its VGS (0.20-0.34 V) tracks VSG(PMOS unit) - 0.3 V over the corners, which sets VSD(MP2); its current puts PBI's pole (MP2, MP3, MP5, MP6 gates) well above the loop's unity gain
XMNPS PBI NBI VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1         ; follower's sink: half a unit on NBI (4.9-5.6 uA); off without a reference, so MPL then wins
XMPL  PBI VSS VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 m=1     ; leaker: 0.15-0.4 uA into PBI: PB at VDD without a reference
XRPB  PBI PB VSS rhigh w=0.5u l=73.5u                          ; noise filter: 200 kOhm to the PB line
XCPB  VDD PB VDD VDD sg13_lv_pmos w=20u l=10u                 ; noise filter: about 2 pF of gate to VDD, corner 0.4 MHz

* -- NBC: 10 uA from a PMOS unit into an NMOS cascode diode over a triode device
XMP3  NBC PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1       ; PMOS unit (uncascoded: its error only moves NBC by mV); VSD 0.35 V at slow_hot
XMNCB NBC NBC n3 VSS sg13_lv_nmos w=4.5u l=1u ng=1 m=1          ; NMOS cascode unit, diode: NBC = VGS(casc) + V(n3)
XMNB3 n3 NBC VSS VSS sg13_lv_nmos w=1.4u l=4u ng=1 m=1        ; triode, gate NBC: V(n3) = 0.29 V at tt (0.25 cold, 0.34 hot), the units' VDS: VDS,sat + 40..60 mV

* -- PBC: 10 uA from a PMOS triode device and a PMOS cascode diode into a quarter-density NMOS sink
XMPB4 p4 PBC VDD VDD sg13_lv_pmos w=5u l=4u ng=1 m=1          ; triode, gate PBC: VDD - V(p4) = 0.31 V at tt, the PMOS units' VSD
XMPCB PBC PBC p4 VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1       ; PMOS cascode unit, diode: PBC = V(p4) - VSG(casc)
XMN4  PBC G4 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=4          ; sink, four units at a quarter of a unit's current each (gm/ID 11-16): VDS,sat 0.18 V at slow_hot, where PBC is 0.22 V and a unit on NB (0.28 V) failed
XMN4D G4 G4 VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1           ; unit diode at 2.5 uA: G4 for MN4
XMP6A G4 PBI p6a VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1         ; four PMOS units in series on PBI: a quarter unit, 2.5 uA into MN4D (ahead of the filter, as MP3 and MP5: on the filtered PB, PBC took 10 us to settle at power-up)
XMP6B p6a PBI p6b VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1        ; second of four (triode: the stack is one device of L = 8 um)
XMP6C p6b PBI p6c VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1        ; third of four
XMP6D p6c PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1        ; fourth of four, source on VDD

* -- VBY: 10 uA into a copy of the VBY reference unit over the Y level's rppd
XMP5  VBYI PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1      ; PMOS unit, 10 uA
XMNY  VBYI VBYI ny VSS sg13_lv_nmos w=8u l=0.5u ng=1 m=1      ; VBY reference unit (VCII #2's MN1 unit), diode: VBY - V(ny) = VGS(MN1) at every corner
XRNY  ny VSS VSS rppd w=0.5u l=45u                            ; Y level: V(ny) = 10 uA * 23.4 kOhm, 0.236 V at tt (blk_bias), 0.26 V with rppd high (rppd: +-10% over corners, small temperature drift): with rppd high at 1.08 V and 85 C, MN1 and X2's source keep their room, so code 6 keeps its bandwidth ratio with the MIM low (signoff/crossings.toml)
XRVBY VBYI VBY VSS rhigh w=0.5u l=73.5u                        ; noise filter: 200 kOhm to the VBY line
XCVBY VSS VBY VSS VSS sg13_lv_nmos w=20u l=10u                ; noise filter: about 2 pF of gate to VSS, corner 0.4 MHz
XRVBX VBYI VBX VSS rhigh w=0.5u l=73.5u                        ; VBX: VBY's level on its own filtered line, for the X cascodes (the line swings on them)
XCVBX VSS VBX VSS VSS sg13_lv_nmos w=20u l=10u                ; noise filter of VBX: about 2 pF, corner 0.4 MHz

* -- VBX1: the Y level for VCII #1's long X cascode (4 um / 2 um), through a reference unit of its
*    own size: on VBX it would hold MN3's drain 50 mV under Y1
XMP5A VBX1I PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1     ; PMOS unit, 10 uA
XMNX1 VBX1I VBX1I nx1 VSS sg13_lv_nmos w=4u l=2u ng=1 m=1     ; VBX1 reference unit (the unit of VCII #1's MN3C, which is drawn 25% wider), diode
XRNX1 nx1 VSS VSS rppd w=0.5u l=45u                           ; the Y level again, as XRNY: MN3's drain XC at Y1's level keeps beta1 (43.5 um set X1's DC current at -0.13 uA against -0.27 uA at tt, but took code 6's bandwidth ratio under 2.5 at ff, 1.08 V, 85 C: dcgain and bw benches)
XRVBX1 VBX1I VBX1 VSS rhigh w=0.5u l=73.5u                    ; noise filter: 200 kOhm
XCVBX1 VSS VBX1 VSS VSS sg13_lv_nmos w=20u l=10u              ; noise filter of VBX1: about 2 pF of gate to VSS

* -- PBW: the gate line of VCII #1's wide PMOS units (MP1, MP3 on PBX): a PMOS unit of twice the
*    width, diode, fed with 10 uA from a cascoded NMOS unit. No series filter: MP3's drain is the line,
*    and through its gate-drain capacitance a line step moved a filtered PBW (200 kOhm) for 0.4 us,
*    a 1 mV tail on the line (settle ratio 0.7 at tt against 2.4 without). The diode's own noise
*    reaches MP1 and MP3 alike, and the two cancel at X (MP3 sources it, MN3 sinks MP1's copy).
XMN7  n7 NBI VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1          ; NMOS unit, copies IBIAS
XMNC7 PBW NBC n7 VSS sg13_lv_nmos w=4.5u l=1u ng=1 m=1        ; NMOS cascode unit: MN7 at the units' VDS
XMP7  PBW PBW VDD VDD sg13_lv_pmos w=17u l=2u ng=1 m=1        ; wide PMOS unit, diode: VSG for 10 uA at twice the unit's width (VDS,sat about 0.05 V under the unit's)
XCPBW VDD PBW VDD VDD sg13_lv_pmos w=20u l=10u                ; decoupling: about 2 pF of gate to VDD

.ends albanc_bias
