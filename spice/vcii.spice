* albanc_vcii: second-generation voltage conveyor, VCII+ (second cut, schematic)
*
* Y: low-impedance current input. X: high-impedance current output. Z: low-impedance voltage output.
* Current into Y comes back into X (beta ~ 1); Z follows X (alpha ~ 0.83, less one VGS).
* Two copies in the core give GCM-2's negative capacitance, whatever the common sign of beta:
* Active grounded capacitance multipliers from two VCIIs, section III.
*
* Current follower (Y to X): a flipped-voltage-follower current sensor. MN1 (gate VBY) holds Y at
* VBY - VGS(MN1) = the bias's Y level (0.26 V at tt, an rppd level); MN2 takes every current that
* enters Y, and MN3 copies MN2 into X. MN3C is a copy of MN1 on VBX, so MN3's drain sits at Y's level
* and the copy is not skewed by channel-length modulation. MP3 feeds X with the class-A bias.
* Voltage buffer (X to Z): a flipped voltage follower. MN5's gate is X; MN6 shunts Z and gives the
* low output resistance; MP5 sets the buffer's current.
* Saturation (design review R13; design note on the VCII shunts): the shunts MN2, MN3 and MN6 are
* 0.13 um long for their high threshold, so node B (and node A) clears Y (Z) plus VDS,sat of MN1
* (MN5) while the shunt itself stays saturated at Y (Z). sat bench: every device of both VCIIs
* saturated at the five corners, least margin 24 mV (schematic).
*
* Bias lines from albanc_bias: PB (PMOS unit source, 10 uA a unit), PBC (its cascode gate), VBY (the
* sensor's gate) and VBX (the same level on a line of its own for X's cascode MN3C: X swings with the
* line, and through MN3C's gate-drain capacitance it would move the sensor's filtered VBY).
* Junction areas: as/ad/ps/pd are left out, so the kit's subcircuit computes them from w and ng.
*
* Instance parameters (architecture, VCII row; design review R7): ny, the sensor's and X's 10 uA
* units (beta = 1 needs both equal); nz, the Z buffer's 10 uA units (even); wz5 and wz6, the width of
* MN5 and MN6 per 20 uA (VCII #1's Z1 follows the line, VCII #2's Z2 sits at Y1's level, so they
* want different splits of node A's headroom); xwp and xlp, the finger of X's PMOS source MP3.
.subckt albanc_vcii Y X Z PB PBC VBY VBX VDD VSS ny=4 nz=8 wz5=2.5u wz6=3u xwp=8.5u xlp=2u
* loop break: sensor, gate of XMN2
* loop break: buffer, gate of XMN6
* -- Y sensor and X copy: ny units of 10 uA each --
XMP1 B1 PB VDD VDD sg13_lv_pmos w=8.5u l=2u m={ny}  $ PMOS units (10 uA each, L = 2 um): the sensor's bias
XMP1C B PBC B1 VDD sg13_lv_pmos w=10u l=0.5u m={ny}  $ cascode units: raise node B's resistance, the FVF loop gain gm2*R_B
XMN1 B VBY Y VSS sg13_lv_nmos w=8u l=0.5u m={ny}  $ common gate at VBY, the VBY reference unit (10 uA a unit): Y = VBY - VGS = V(ny) of the bias; W = 8 um keeps VDS,sat near 0.14 V, so B - Y clears it at fast_hot
XMN2 Y B VSS VSS sg13_lv_nmos w=1.5u l=0.13u m={ny}  $ shunt: L = 0.13 um for its high VT (0.36-0.50 V against 0.19-0.35 at 0.5 um), so B = VGS(MN2) clears Y + VDS,sat(MN1) while MN2 itself stays saturated at Y (design review R13)
XMN3 XC B VSS VSS sg13_lv_nmos w=1.5u l=0.13u m={ny}  $ a copy of MN2: beta = 1 nominal and X's bias
XMN3C X VBX XC VSS sg13_lv_nmos w=8u l=0.5u m={ny}  $ a copy of MN1 on VBX: holds MN3's drain at Y's level and cascodes X (Rx)
XMP3 X PB VDD VDD sg13_lv_pmos w={xwp} l={xlp} m={ny}  $ PMOS units: X's class-A bias, equal to the sensor's; long L and low gm/ID for noise and Rx
* -- Z buffer: nz units of 10 uA --
XMP5 A PB VDD VDD sg13_lv_pmos w=8.5u l=2u m={nz}  $ PMOS units: the buffer's current
XMN5 A X Z VSS sg13_lv_nmos w={wz5} l=0.25u m={nz/2}  $ follower input, one device per 20 uA: short L for speed; wide (wz5) for low VDS,sat
XMN6 Z A VSS VSS sg13_lv_nmos w={wz6} l=0.13u m={nz/2}  $ FVF shunt: L = 0.13 um for its high VT, so node A = VGS(MN6) clears Z + VDS,sat(MN5) while MN6 stays saturated at Z (design review R13)
.ends albanc_vcii
