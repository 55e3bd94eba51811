* albanc_bias: bias distribution of Albanc (IHP SG13G2, sg13_lv MOS, 1.2 V)
*
* Cascoded mirrors from the bench's 10 uA reference (IBIAS) to every current
* source of the IP (architecture, "Blocks": albanc_bias). Sizes from
* design/size_bias.py over the gm/ID tables of `make tables`.
*
* ---------------------------------------------------------------------------
* UNIT CURRENT SOURCES (the convention every block follows)
*   NMOS unit    sg13_lv_nmos w=2u   l=2u   10 uA at tt, source on VSS, gate on NB
*   PMOS unit    sg13_lv_pmos w=8.5u l=2u   10 uA at tt, source on VDD, gate on PB
*   NMOS cascode sg13_lv_nmos w=2.5u l=0.5u one per NMOS unit under it, gate on NBC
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
*   (The lead's first guess, PMOS w=7u, has VDS,sat 0.22 V at slow_cold.)
* Cascodes: gm/ID 14 (moderate inversion) for low VGS and VDS,sat, short L for
*   low capacitance. NBC and PBC give a unit under its cascode VDS = 0.30 V at
*   tt (VDS,sat + 70..80 mV, wide-swing cascode), rising with temperature as the
*   unit's VDS,sat does (the levels come from triode devices).
* VBY reference unit: sg13_lv_nmos w=8u l=0.5u at 10 uA (the VCII's MN1 is m of
*   them, body on VSS); VBY puts its source at V(ny) = 10 uA through an rppd of
*   26 kOhm, 0.26 V at tt (second cut): the Y level that leaves both MN1 and the
*   short shunts MN2, MN3 saturated (design note on the VCII shunts). The first
*   cut's triode device there rose at hot corners, where the window closes.
* Noise filters: NB, PB and VBY leave the block through 200 kOhm rhigh and a
*   2 pF MOS capacitor each (corner about 0.4 MHz). Without them the bias
*   devices' noise reached the line through every current source and through
*   the Y levels: at tt the bias block gave about half of the line's noise
*   power (noise bench, first cut). The lines carry gates only, so no DC drop.
* ---------------------------------------------------------------------------
* Ports: IBIAS  10 uA from the bench flows in; sunk by the NMOS unit diode MN0
*        NB     gate line of every NMOS unit (source on VSS)
*        NBC    gate line of every NMOS cascode on a unit
*        PB     gate line of every PMOS unit (source on VDD)
*        PBC    gate line of every PMOS cascode on a unit
*        VBY    gate bias of the VCII's Y-sensor MN1
*        VBX    the same level on its own filtered line, for the VCII's X cascode MN3C
* Current: IBIAS + four 10 uA branches = 50 uA at tt.
* Start-up: no self-biased loop, but the cascoded branches lean on each other
*   (NBC needs PB, PB needs NBC): MS lifts NBC while the IBIAS pin sits high and
*   NBC low, and is off (VGS about -0.25 V) once the block runs.
* MOS junction areas: as/ad/ps/pd are left out so that the kit's subcircuit
*   computes them itself from w and ng. No ideal element: kit devices only.
* ---------------------------------------------------------------------------
.subckt albanc_bias IBIAS NB NBC PB PBC VBY VBX VDD VSS

* -- input: IBIAS into a low-voltage cascode diode (MN0 at the same VDS as every cascoded unit)
XMNC0 IBIAS NBC n0 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1  ; NMOS cascode unit on NBC
XMN0  n0 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1      ; NMOS unit diode: gate on the cascode's drain (the pin)
* NB line: the pin through rppd (no DC current: NB = V(IBIAS)); keeps the bench pin
* apart from the distributed line, and with the line's gate capacitance lowers
* the reference's noise bandwidth
XRNB  IBIAS NB VSS rhigh w=0.5u l=73.5u                      ; noise filter: 200 kOhm (147 squares of 1360 Ohm)
XCNB  VSS NB VSS VSS sg13_lv_nmos w=20u l=10u                 ; noise filter: about 2 pF of gate to VSS, corner 0.4 MHz
* -- start-up: follows IBIAS onto NBC only while IBIAS is high and NBC low
XMS   VDD IBIAS NBC VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1   ; small: off (VGS -0.22 to -0.31 V over the corners) in operation

* -- PB: NMOS unit copy of IBIAS (cascoded) into a PMOS low-voltage cascode diode
XMN1  n1 IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1      ; NMOS unit, copies IBIAS (ahead of the filter: the block's own branches start fast)
XMNC1 PBI NBC n1 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1     ; NMOS cascode unit: MN1 at the same VDS as MN0
XMPC2 PBI PBC p2 VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1     ; PMOS cascode unit on PBC
XMP2  p2 PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1      ; PMOS unit diode: gate on the cascode's drain (PBI)
XRPB  PBI PB VSS rhigh w=0.5u l=73.5u                        ; noise filter: 200 kOhm to the PB line
XCPB  VDD PB VDD VDD sg13_lv_pmos w=20u l=10u                 ; noise filter: about 2 pF of gate to VDD, corner 0.4 MHz

* -- NBC: 10 uA from a PMOS unit into an NMOS cascode diode over a triode device
XMP3  NBC PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1      ; PMOS unit (uncascoded: its error only moves NBC by mV)
XMNCB NBC NBC n3 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1    ; NMOS cascode unit, diode: NBC = VGS(casc) + V(n3)
XMNB3 n3 NBC VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=1        ; triode, gate NBC: V(n3) = 0.30 V at tt, the units' VDS

* -- PBC: 10 uA from a PMOS triode device and a PMOS cascode diode into an NMOS unit
XMPB4 p4 PBC VDD VDD sg13_lv_pmos w=5u l=4u ng=1 m=1        ; triode, gate PBC: VDD - V(p4) = 0.30 V at tt
XMPCB PBC PBC p4 VDD sg13_lv_pmos w=10u l=0.5u ng=1 m=1     ; PMOS cascode unit, diode: PBC = V(p4) - VSG(casc)
XMN4  PBC IBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=1        ; NMOS unit (uncascoded: PBC sits near 0.3 V at 1.08 V)

* -- VBY: 10 uA into a copy of the VBY reference unit over a triode device
XMP5  VBYI PBI VDD VDD sg13_lv_pmos w=8.5u l=2u ng=1 m=1    ; PMOS unit, 10 uA
XMNY  VBYI VBYI ny VSS sg13_lv_nmos w=8u l=0.5u ng=1 m=1      ; VBY reference unit (the VCII's MN1 unit), diode: VBY - V(ny) = VGS(MN1) at every corner
XRNY  ny VSS VSS rppd w=0.5u l=50u                            ; Y level: V(ny) = 10 uA * 26 kOhm = 0.26 V (rppd: +-10% over corners, small temperature drift)
XRVBY VBYI VBY VSS rhigh w=0.5u l=73.5u                      ; noise filter: 200 kOhm to the VBY line
XCVBY VSS VBY VSS VSS sg13_lv_nmos w=20u l=10u                ; noise filter: about 2 pF of gate to VSS, corner 0.4 MHz
XRVBX VBYI VBX VSS rhigh w=0.5u l=73.5u                      ; VBX: VBY's level on its own filtered line, for the X cascodes (the line swings on them)
XCVBX VSS VBX VSS VSS sg13_lv_nmos w=20u l=10u                ; noise filter of VBX: about 2 pF, corner 0.4 MHz

.ends albanc_bias
