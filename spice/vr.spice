* albanc_vr: the VR buffer, R1's return (first cut, schematic)
*
* Architecture, blocks table (albanc_vr), budgets "DC at the line" and "Noise"; design review R6.
* All of X2's signal current returns through R1 into VR, so VR is in the signal path: it sinks and
* sources +-20 uA at <= 100 Ohm to 50 MHz, and its level makes V(Z2) = V(Y1) at DC.
*
* Level (slow): VR = V(Y) + VGS(MN5), built from scaled copies of the VCII's own devices at the
*   same current density. A Y replica (one finger of the VCII's Y sensor) gives YR = V(Y); a Z
*   replica (an FVF copy of the VCII's Z buffer, its input gate on VR) gives ZR = VR - VGS(MN5).
*   An OTA (PMOS pair, the levels are 0.17-0.30 V) compares ZR with YR and drives the gate G of the
*   output follower; CG holds G. The loop is slow (unity gain about 50 kHz) so that the replicas'
*   and the OTA's noise is filtered at G before it reaches VR.
* Output (fast): a flipped voltage follower with a PMOS input. M1 (body on its source VR, gate G)
*   senses VR; its 30 uA comes from the sink MS at node D; D drives the NMOS shunt M2 at VR; PMOS
*   units MPS feed VR with 70 uA. VR = G + VSG(M1); Rout ~ 1/(gm1*gm2*rD) flat, rising as an
*   inductance C_D/(gm1*gm2) above about 20 MHz. An NMOS follower is out: its gate would sit
*   0.45 V above VR, over VDD at 1.08 V.
* Decoupler: CD (cap_cmim, 1.9 pF) through RD (one rppd unit, 341 Ohm) from VR to VSS; RD damps
*   the resonance of CD with the FVF's inductive output (peak about 350 Ohm near 400 MHz).
* NB filter: the sink's gate is NB through a long triode NMOS (MRF, about 1 MOhm) onto a 4 pF MOS
*   cap: the bias line's noise (its diode and series resistor) would reach VR times gm_s/gm1.
*
* The Z replica copies one 2.5 um finger of MN5 and MN6: the VCII's MN5 and MN6 must be drawn as
*   w=10u ng=4 (2.5 um fingers) for the copy to hold; a 2.5 um finger needs 32 mV more VGS than
*   one 10 um finger at the same current density (narrow-width effect, PSP, tt).
* Every replica device follows the VCII's finger sizes: change them together.
*
* Currents at tt: Y replica 10, Z replica 20, OTA 1.1, output 70 (MPS): 101 uA + bias-unit spread;
*   the bench reads 97 uA from the block's supply.
* Junction areas: as/ad/ps/pd are left out, so the kit's subcircuit computes them from w and ng.
* No ideal element: kit devices only. Sizes from the sizing script of the VR buffer (design,
*   size_vr), copied by hand.
* Start-up: nothing self-biased; with G at 0 the OTA sees ZR < YR and lifts G; no latch state.
.subckt albanc_vr VR PB PBC NB NBC VBY VDD VSS
* loop break: main, gate of XM1
* loop break: fvf, gate of XM2
* loop break: yrep, gate of XMN2R
* loop break: zrep, gate of XMN6R
* -- Y replica: one finger of the VCII's Y sensor (MP1, MP1C, MN1, MN2), same density --
XMP1R yb1 PB VDD VDD sg13_lv_pmos w=8.5u l=2u  $ one finger of MP1 (PB): the sensor's current per finger
XMP1CR yb PBC yb1 VDD sg13_lv_pmos w=10u l=0.5u  $ one finger of MP1C: same node-B level as the VCII
XMN1R yb VBY yr VSS sg13_lv_nmos w=2u l=0.5u  $ one finger of MN1 on VBY: YR = VBY - VGS(MN1) = V(Y)
XMN2R yr yb VSS VSS sg13_lv_nmos w=0.75u l=0.5u  $ one finger of MN2: the FVF shunt that holds YR
* -- Z replica: a quarter of the VCII's Z buffer (MP5 two of eight fingers, MN5/MN6 one of four) --
XMP5R ar PB VDD VDD sg13_lv_pmos w=8.5u l=2u m=2  $ two fingers of MP5: a quarter of the buffer's current
XMN5R ar VR zr VSS sg13_lv_nmos w=2.5u l=0.25u  $ one 2.5 um finger of MN5 (w=10u ng=4): ZR = VR - VGS(MN5) at its density
XMN6R zr ar VSS VSS sg13_lv_nmos w=0.625u l=0.5u  $ one finger of MN6 (w=2.5u ng=4): holds MN5R's drain at the VCII's node-A level
* -- OTA: ZR against YR, output G; slow, low current for low noise at G --
XMPT ot PB VDD VDD sg13_lv_pmos w=0.8u l=2u  $ tail about 1.1 uA from PB: gm of the pair sets the level loop's 50 kHz with CG
XMPA oa yr ot ot sg13_lv_pmos w=2u l=2u  $ pair, diode side, on YR: weak inversion; body on its source for headroom at 1.08 V
XMPB g zr ot ot sg13_lv_pmos w=2u l=2u  $ pair, output side, on ZR: ZR low lifts G, hence VR and ZR (negative feedback)
XMNA oa oa VSS VSS sg13_lv_nmos w=2u l=8u  $ mirror diode: long L for low gds (systematic offset) and low 1/f noise
XMNB g oa VSS VSS sg13_lv_nmos w=2u l=8u  $ mirror output: VDS is G (0.2-0.3 V) against the diode's 0.44 V, kept saturated by low VDS,sat
XMCG VSS g VSS VSS sg13_lv_nmos w=10u l=10u m=24  $ CG, about 17-24 pF (MOS, G at 0.2-0.3 V): dominant pole; noise at G = i_n(OTA)/(w*CG)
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
