* albanc_vcii: second-generation voltage conveyor, VCII+ (first cut, schematic)
*
* Y: low-impedance current input. X: high-impedance current output. Z: low-impedance voltage output.
* Current into Y comes back into X (beta ~ 0.94); Z follows X (alpha ~ 1, less one VGS).
* Two copies in the core give GCM-2's negative capacitance, whatever the common sign of beta:
* Active grounded capacitance multipliers from two VCIIs, section III.
*
* Current follower (Y to X): a flipped-voltage-follower current sensor. MN1 (gate VBY) holds Y at
* VBY - VGS(MN1), about 0.18-0.25 V; MN2 takes every current that enters Y, and MN3 copies MN2 into
* X. MN3C is a replica of MN1 on the same VBY, so MN3's drain sits at Y's level and the copy is not
* skewed by channel-length modulation. MP3 feeds X with the class-A bias.
* Voltage buffer (X to Z): a flipped voltage follower. MN5's gate is X; MN6 shunts Z and gives the
* low output resistance; MP5 sets the buffer's current.
*
* Bias lines from albanc_bias: PB (PMOS unit source, 10 uA a unit), PBC (its cascode gate), VBY (the
* sensor's gate) and VBX (the same level on a line of its own for X's cascode MN3C: X swings with the
* line, and through MN3C's gate-drain capacitance it would move the sensor's filtered VBY, which came
* back to the line as a 1 mV tail of 0.4 us after a 100 mV step; settle bench, first cut).
* Junction areas: as/ad/ps/pd are left out, so the kit's subcircuit computes them from w and ng.
* Currents at tt: Y sensor 40 uA, X 40 uA, buffer 80 uA: 160 uA.
*
* Instance parameters (architecture, VCII row; design review R7): xwp and xlp are the finger width and
* length of X's PMOS source MP3, the device that dominates Cx, Rx and X's offset. X1 keeps the unit
* (compliance, offset, Rx); X2 may take a smaller finger of the same W/L for Cx2 <= 30 fF, at the cost
* of a current offset that reaches the line multiplied by K. Both use the unit in the first cut.
.subckt albanc_vcii Y X Z PB PBC VBY VBX VDD VSS xwp=8.5u xlp=2u
* loop break: sensor, gate of XMN2
* loop break: buffer, gate of XMN6
* -- Y sensor, 40 uA --
XMP1 B1 PB VDD VDD sg13_lv_pmos w=8.5u l=2u m=4  $ four PMOS units (10 uA each at L = 2 um): the sensor's 40 uA; Ry fell from 140 to 105 Ohm going from 30 to 40 uA
XMP1C B PBC B1 VDD sg13_lv_pmos w=10u l=0.5u m=4  $ cascode units (one per unit under it, as the bias block sets PBC): raises node B's resistance, the FVF loop gain gm2*R_B; short L keeps B's capacitance low
XMN1 B VBY Y VSS sg13_lv_nmos w=2u l=0.5u m=4  $ common gate at VBY, the VBY reference unit (w=2u l=0.5u, 10 uA a finger): short L for a fast sensor (with MN1, MN2, MN3 at L = 1 um the canceller's delay was 2.8 ns at tt, at 0.5 um 2.0 ns; delay bench); Ry ~ 1/(gm1*ro1*gm2)
XMN2 Y B VSS VSS sg13_lv_nmos w=0.75u l=0.5u m=4  $ the shunt that sinks Y's current: W/L = 1.5 a finger puts B 0.15-0.2 V above Y, so MN1 stays saturated at fast_hot; short L keeps node B's capacitance, the sensor's delay, low
XMN3 XC B VSS VSS sg13_lv_nmos w=0.75u l=0.5u m=4  $ a copy of MN2: beta = 1 nominal and X's 40 uA bias
XMN3C X VBX XC VSS sg13_lv_nmos w=2u l=0.5u m=4  $ a copy of MN1 on VBX (VBY's level, its own filtered line): holds MN3's drain at Y's level and cascodes X (Rx)
XMP3 X PB VDD VDD sg13_lv_pmos w={xwp} l={xlp} m=4  $ four PMOS units: X's 40 uA class-A bias (linear +-35 uA); long L and low gm/ID for noise and Rx
* -- Z buffer, 80 uA --
XMP5 A PB VDD VDD sg13_lv_pmos w=8.5u l=2u m=8  $ eight PMOS units: 80 uA, the most that Z sources (Z2 drives R2 with up to +-25 uA)
XMN5 A X Z VSS sg13_lv_nmos w=10u l=0.25u ng=4  $ four 2.5 um fingers, as the VR replica copies one; follower input: short L for speed; W/L = 40 keeps VGS low (Z = X - 0.47 V) and its gate load small
XMN6 Z A VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=4  $ FVF shunt: W/L = 5 raises VGS6, i.e. node A, so MN5 keeps VDS >= 0.15 V at fast_hot (W/L = 40 left it in triode: alpha fell to 0.47, codes bench 0.97 pF at code 4); Rz ~ 1/(gm5*gm6*rA), 141 Ohm at tt
.ends albanc_vcii
