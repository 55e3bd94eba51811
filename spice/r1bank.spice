* albanc_r1bank: R1 of GCM-2, a switched rppd string, R1 = R1_0 + n*dR, n = 4*S2 + 2*S1 + S0
*
* Architecture, blocks table (albanc_r1bank); design review, finding R5.
* Sizes from the sizing script of the R1 bank (design, size_r1bank), copied by hand.
*
* ---- The rppd unit (R1 and R2 are built from it, so that K = R1/R2 holds) ----
*   unit: rppd w = 1.0 um, l = 1.055 um, bn on VSS: 341.0 Ohm at tt
*         (70.0 Ohm of heads and contacts + 256.9 Ohm/um of body), 369 Ohm at slow
*         corners, 313 Ohm at fast_hot.
*   R2 = 15 units in series (built in the core with this unit).
*   R1(n) = (15 + n) units: code 0 gives K = 1, dR = one unit.
*
* ---- Topology, from A (X2's side, high impedance) toward B (VR's side, 0.65-0.75 V) ----
*   A -[R1_0: 14 units + trim]- N1 -[4dR]- N2 -[2dR]- N3 -[dR]- B
*   Each segment is shorted by a transmission gate when its bit is 0; S = 1 puts it in:
*   NMOS gate on S_B, PMOS gate on S. PMOS bodies on VDD, NMOS bodies on VSS.
*   Switch Ron folded in: segment k is k units with its last unit lengthened by the
*   switch's Ron at tt and 0.70 V; R1_0 loses the sum of the Rons (14 units and a trim of
*   one unit less that sum), so R1(n) = (15 + n) units at tt whatever the code.
*   Switch Ron (0.70 V), sizing script: 4dR 48/78/61 Ohm, 2dR 38/61/48 Ohm,
*   dR 21/34/27 Ohm at tt/slow_cold/slow_hot (dR = 341 Ohm: 0.23, 0.18, 0.10 dR at slow_cold).
*   MOS: minimum L; even ng, so the inner (shared) drains face A, the costlier node for
*   delay. Junction areas and perimeters are left out on purpose: the kit's sg13_lv
*   subcircuit computes them from w and ng.
*   Estimated wire loads (named kit capacitors XCW_<net>) on the nets joining the
*   string to the switches, until the block is drawn.
*
* ---- Measured (block bench of the bank, R1 bank and logic, B at 0.70 V) ----
*   tt: R1(n) = 5112.6 + n*341.2 Ohm, K(n) within 0.06% of (15+n)/15 against a 15-unit R2.
*   Bank delay sum C_k*R_k^2/R1 at code 7: 152 ps at tt, 171 ps at slow_hot (4dR switch
*   92, 2dR switch 20, dR switch 4, NMOS halves 14, wires 18, rppd's own 18 ps at tt);
*   with X2's 30 fF: 375 ps at tt, 411 ps at slow_hot, over the 0.3 ns tau1 budget (see
*   the design note on the bank's delay).
*
* Ports: A B S0 S1 S2 S0_B S1_B S2_B VDD VSS. Draws no supply current (gates only).

.subckt albanc_r1bank A B S0 S1 S2 S0_B S1_B S2_B VDD VSS

* ---- R1_0: 15 units less the three switches' Ron (106.7 Ohm at tt) ----
XR0_1  A     n0_1  VSS rppd w=1.0u l=1.055u   ; unit
XR0_2  n0_1  n0_2  VSS rppd w=1.0u l=1.055u   ; unit
XR0_3  n0_2  n0_3  VSS rppd w=1.0u l=1.055u   ; unit
XR0_4  n0_3  n0_4  VSS rppd w=1.0u l=1.055u   ; unit
XR0_5  n0_4  n0_5  VSS rppd w=1.0u l=1.055u   ; unit
XR0_6  n0_5  n0_6  VSS rppd w=1.0u l=1.055u   ; unit
XR0_7  n0_6  n0_7  VSS rppd w=1.0u l=1.055u   ; unit
XR0_8  n0_7  n0_8  VSS rppd w=1.0u l=1.055u   ; unit
XR0_9  n0_8  n0_9  VSS rppd w=1.0u l=1.055u   ; unit
XR0_10 n0_9  n0_10 VSS rppd w=1.0u l=1.055u   ; unit
XR0_11 n0_10 n0_11 VSS rppd w=1.0u l=1.055u   ; unit
XR0_12 n0_11 n0_12 VSS rppd w=1.0u l=1.055u   ; unit
XR0_13 n0_12 n0_13 VSS rppd w=1.0u l=1.055u   ; unit
XR0_14 n0_13 n0_14 VSS rppd w=1.0u l=1.055u   ; unit
XR0_T  n0_14 N1    VSS rppd w=1.0u l=0.640u   ; trim: one unit less sum(Ron) = 234 Ohm (l >= 0.5 um kit minimum)

* ---- 4dR segment (bit S2): 4 units + Ron of its switch ----
XR4_1  N1    n4_1  VSS rppd w=1.0u l=1.055u   ; unit
XR4_2  n4_1  n4_2  VSS rppd w=1.0u l=1.055u   ; unit
XR4_3  n4_2  n4_3  VSS rppd w=1.0u l=1.055u   ; unit
XR4_4  n4_3  N2    VSS rppd w=1.0u l=1.240u   ; unit + 48 Ohm (its switch's Ron at tt, 0.70 V): 389 Ohm
XP4 N1 S2 N2 VDD sg13_lv_pmos w=165.2u l=0.13u ng=34   ; Ron 78 Ohm = 0.23 dR at slow_cold, 0.70 V: closed only at codes 0-3; smallest that meets 0.25 dR: open at codes 4-7, its 100 fF at N1 (6-7 units from VR) is 92 ps of the bank's 152 ps at code 7, tt
XN4 N1 S2_B N2 VSS sg13_lv_nmos w=20.6u l=0.13u ng=34  ; PMOS/8: at 0.70 V its Vgs is 0.38 V at slow (off), strong at fast (would widen Ron's spread); keeps the gate complementary

* ---- 2dR segment (bit S1): 2 units + Ron of its switch ----
XR2_1  N2    n2_1  VSS rppd w=1.0u l=1.055u   ; unit
XR2_2  n2_1  N3    VSS rppd w=1.0u l=1.200u   ; unit + 38 Ohm (its switch's Ron at tt, 0.70 V): 378 Ohm
XP2 N2 S1 N3 VDD sg13_lv_pmos w=211.1u l=0.13u ng=44   ; Ron 61 Ohm = 0.18 dR at slow_cold: closed at mid code 4 (K's spread there); its caps sit 1-3 units from VR (20 ps at code 7, tt)
XN2 N2 S1_B N3 VSS sg13_lv_nmos w=26.4u l=0.13u ng=44  ; PMOS/8, as XN4

* ---- dR segment (bit S0): 1 unit + Ron of its switch ----
XR1_1  N3    B     VSS rppd w=1.0u l=1.135u   ; unit + 21 Ohm (its switch's Ron at tt, 0.70 V): 362 Ohm
XP1 N3 S0 B VDD sg13_lv_pmos w=379.9u l=0.13u ng=76    ; Ron 34 Ohm = 0.10 dR at slow_cold: closed at codes 4 and 6 (K's spread at the high codes); its caps sit within one unit of VR (4 ps at code 7, tt)
XN1 N3 S0_B B VSS sg13_lv_nmos w=47.5u l=0.13u ng=76   ; PMOS/8, as XN4

* ---- estimated wire loads (string to switch, about 20-30 um of metal each) ----
XCW_A  A  VSS cparasitic c=2f    ; bank input to X2, kept short (architecture, layout)
XCW_N1 N1 VSS cparasitic c=3f    ; string end to the 4dR switch's drains
XCW_N2 N2 VSS cparasitic c=3f    ; between the 4dR and 2dR switches
XCW_N3 N3 VSS cparasitic c=3f    ; between the 2dR and dR switches

.ends albanc_r1bank
