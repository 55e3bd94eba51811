* albanc_vr: the VR buffer, R1's return (second cut, schematic)
*
* Architecture, blocks table (albanc_vr), budgets "DC at the line" and "Noise", section "Second cut";
* design review R6, R14, R16. All of X2's signal current returns through R1 into VR, so VR is in the
* signal path: it sinks and sources +-20 uA at <= 100 Ohm to 50 MHz.
*
* Level (slow DC servo): an OTA compares the core's own Z2 with its own Y1 and drives the gate G of
*   the output follower; CG holds G. V(Z2) = V(Y1) at DC, so no DC current flows in R2, and X2's
*   own current offset (which lands on VR through R1) is nulled with it: the DC current out of X1 is
*   X1's own offset alone (architecture, DC at the line). The first cut set VR from replicas of the
*   VCII's devices: their mismatch against the core gave 2-3 uA out of X1 (design review R14).
*   Polarity: Z2 low lifts G, hence VR, X2 and Z2 (negative feedback through VCII #2's buffer).
*   The loop's unity gain sits at tens of kHz, not below 1 kHz: a loop below 1 kHz would take
*   milliseconds to start, and faster than about 25 kHz a line step's own charge through R2 leaves a
*   tail that fails the settle row (design note on the VR level servo).
* Output (fast): a flipped voltage follower with a PMOS input. M1 (body on its source VR, gate G)
*   senses VR; its 30 uA comes from the sink MS at node D; D drives the NMOS shunt M2 at VR; PMOS
*   units MPS feed VR with 70 uA. VR = G + VSG(M1); Rout ~ 1/(gm1*gm2*rD) flat, rising as an
*   inductance C_D/(gm1*gm2) above about 20 MHz. An NMOS follower is out: its gate would sit
*   0.45 V above VR, over VDD at 1.08 V.
* Decoupler: CD (cap_cmim, 1.9 pF) through RD (one rppd unit, 341 Ohm) from VR to VSS; RD damps
*   the resonance of CD with the FVF's inductive output.
* NB filter: the sink's gate is NB through a long triode NMOS (MRF, about 1 MOhm) onto a 4 pF MOS
*   cap: the bias line's noise (its diode and series resistor) would reach VR times gm_s/gm1.
*
* Currents at tt: OTA 0.09, output 70 (MPS): about 71 uA.
* Junction areas: as/ad/ps/pd are left out, so the kit's subcircuit computes them from w and ng.
* No ideal element: kit devices only.
* Start-up: nothing self-biased. CG starts at 0 V with VSS: VR = VSG(M1) puts Z2 near 0 V, under Y1,
*   and the OTA lifts G at its tail current over CG; no latch state.
.subckt albanc_vr VR Y1 Z2 PB NB VDD VSS
* loop break: level, gate of XM1
* loop break: fvf, gate of XM2
* -- OTA: Z2 against Y1, output G; slow, low current for low noise at G --
XMPT ot PB VDD VDD sg13_lv_pmos w=0.15u l=4u  $ tail about 0.09 uA from PB (W/L 0.009 of a unit): with CG it sets the level loop's unity gain (25 kHz at tt, loops bench) and G's slew at start-up
XMPA oa Y1 ot ot sg13_lv_pmos w=1u l=10u  $ pair, diode side, on the core's Y1: W/L = 0.1 puts 45 nA in moderate inversion (gm/ID about 15 against 30 in weak), so the loop's unity gain (about 25 kHz with CG) falls while G's slew holds; body on its source for headroom at 1.08 V
XRF Z2 z2f VSS rhigh w=0.5u l=368u  $ Z2's sense filter, 1 MOhm: with CF a pole at about 160 kHz, so the signal on Z2 (the canceller's own current through R2) reaches G attenuated above the loop's unity gain
XCF z2f VSS cap_cmim w=25.8u l=25.8u  $ CF, 1 pF MIM: the filter's capacitor (holds its value over corners)
XMPB g z2f ot ot sg13_lv_pmos w=1u l=10u  $ pair, output side, on the filtered Z2: Z2 low lifts G
XMNA oa oa VSS VSS sg13_lv_nmos w=0.5u l=8u  $ mirror diode: long L for low gds (systematic offset) and low 1/f noise; W/L = 0.06 keeps its 45 nA out of deep weak inversion, so VDS = VGS clears VDS,sat at fast_hot
XMNB g oa VSS VSS sg13_lv_nmos w=0.5u l=8u  $ mirror output: VDS is G (0.2-0.3 V) against the diode's 0.44 V, kept saturated by low VDS,sat
XCG g VSS cap_cmim w=44u l=44u  $ CG, 2.9 pF MIM to VSS, with CGU 1.1 pF to VDD: 4 pF that holds its value over corners (+-10%), where the first cut's MOS in depletion moved 2.7 times (design review R16); 4 pF and not 2.4: the level loop at 25 kHz leaves a line step a tail small enough for the settle row on the extracted core (fast_hot 1.14 at 41 kHz)
XCGU VDD g cap_cmim w=27u l=27u  $ CGU, 1.1 pF MIM to VDD: as the supply ramps, the divider CGU/(CG + CGU) sets G near its final 0.3 V (0.27 of VDD), so start-up does not wait for the OTA's slew
* -- output: PMOS-input flipped voltage follower --
XM1 d g VR VR sg13_lv_pmos w=60u l=0.35u ng=6  $ FVF input, 30 uA at gm/ID about 19: gm1 sets Rout and most of VR's noise; body on VR (no body effect: G stays above 0.2 V)
XMRF NB VDD nbf VSS sg13_lv_nmos w=0.5u l=80u  $ triode, about 1 MOhm: with MCF filters NB's noise before the sink
XMCF VSS nbf VSS VSS sg13_lv_nmos w=10u l=10u m=4  $ about 4.5 pF at NB's 0.48 V: the NB filter's capacitor
XMS d nbf VSS VSS sg13_lv_nmos w=2u l=2u m=3  $ three NMOS units: M1's 30 uA; long L for rD and low flicker
XM2 VR d VSS VSS sg13_lv_nmos w=6u l=0.25u ng=2  $ FVF shunt, 40 uA idle (20 to 60 uA over +-20 uA): D = VGS(M2) about 0.42 V leaves M1 0.25 V
XMPS VR PB VDD VDD sg13_lv_pmos w=8.5u l=2u m=7  $ seven PMOS units: 70 uA into VR = M1's 30 + M2's 40; sources up to 20 uA before M2 starves
* -- decoupler --
XCD VR cd cap_cmim w=36u l=36u  $ 1.94 pF (1296 um2): takes over from the FVF above about 100 MHz
XRD cd VSS VSS rppd w=1u l=1.055u  $ one rppd unit, 341 Ohm: damps CD against the FVF's inductive output
.ends albanc_vr
