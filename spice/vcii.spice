* albanc_vcii: second-generation voltage conveyor, VCII+ (second cut, schematic)
*
* Y: low-impedance current input. X: high-impedance current output. Z: low-impedance voltage output.
* Current into Y comes back into X (beta ~ 1); Z follows X (alpha ~ 0.83, less one VGS).
* Two copies in the core give GCM-2's negative capacitance, whatever the common sign of beta:
* Active grounded capacitance multipliers from two VCIIs, section III.
*
* Current follower (Y to X): a flipped-voltage-follower current sensor with a level-shifted shunt
* gate. MN1 (gate VBY) holds Y at VBY - VGS(MN1) = the bias's Y level (0.236 V at tt, an rppd level);
* its drain B drives the shunt MN2's gate G through a level shift: RS with 2 uA through it puts G
* 0.08 V under B (MPS feeds the 2 uA into B, MNK takes it out of G: both are stacks of five unit
* devices, so they track), and CS bypasses RS above a few MHz. MN2 takes every current that enters Y
* and MN3 copies it into X. MN3C is a copy of MN1 on VBX, so MN3's drain sits at Y's level and the
* copy is not skewed by channel-length modulation. MP3 feeds X with the class-A bias.
* Voltage buffer (X to Z): a flipped voltage follower. MN5's gate is X; MN6 shunts Z and gives the
* low output resistance; MP5 sets the buffer's current.
* Saturation (design review R13; design note on the VCII shunts): the shift lets B sit above
* G + VDS,sat(MN1) while MN2 (L = 0.25 um, moderate inversion) stays saturated at Y; MN6 is 0.13 um
* long for its high threshold, so node A clears Z plus VDS,sat of MN5 while MN6 stays saturated at Z.
*
* Junction areas: as/ad/ps/pd are left out, so the kit's subcircuit computes them from w and ng.
*
* Instance parameters (architecture, VCII row; design review R7): ny, the sensor's and X's 10 uA
* units (beta = 1 needs both equal); nz, the Z buffer's 10 uA units (even); wz5 and wz6, the width of
* MN5 and MN6 per 20 uA (VCII #1's Z1 follows the line, VCII #2's Z2 sits at Y1's level, so they
* want different splits of node A's headroom); wcs, the side of the level shift's bypass MIM; wpx,
* the width of MP1's and MP3's units on PBX: VCII #1 takes PBW (a PMOS unit of twice the width, from
* the bias) and 17 um, so X1's source keeps its VDS,sat under the line's swing at 1.08 V hot (THD
* row: -36.2 to -43.6 dB at slow_hot); VCII #2 takes PB and the 8.5 um unit.
* wsh and lsh, the shunts MN2 and MN3; wcx and lcx, X's cascode MN3C; wpc, the width of MP1C's units.
* VCII #1 takes the long shunts and X cascode and the wider MP1C for X1's output resistance and
* offset; VCII #2 keeps the short ones for C1's delay.
* Bias lines: PB (PMOS unit source, 10 uA a unit), PBX (MP1's and MP3's gate: PB or PBW), PBC
* (the PMOS cascode gate), NB (the level shift's sink), VBY (the sensor's gate) and VBX (the same
* level on a line of its own for X's cascode MN3C: X swings with the line, and through MN3C's
* gate-drain capacitance it would move the sensor's filtered VBY).
.subckt albanc_vcii Y X Z PB PBX PBC NB VBY VBX VDD VSS ny=4 nz=8 wz5=2.5u wz6=3u wcs=14u wpx=8.5u wsh=2u lsh=0.25u wcx=8u lcx=0.5u wpc=10u
* loop break: sensor, gate of XMN2
* loop break: buffer, gate of XMN6
* -- Y sensor and X copy: ny units of 10 uA each --
XMP1 B1 PBX VDD VDD sg13_lv_pmos w={wpx} l=2u m={ny}  $ PMOS units on PBX (10 uA each, L = 2 um): the sensor's bias; the same line and size as X's MP3, so X's bias equals the sensor's
XMP1C B PBC B1 B1 sg13_lv_pmos w={wpc} l=0.5u ng=2 m={ny}  $ cascode units, body on their source B1 in a well of their own: B1 follows PBC one to one (no body effect), so where PBC is a copy of X (VCII #1: Z1) MP1 sees X's VDS change and its output conductance cancels MP3's at X; wpc sets B1 near X's level
XMN1 B VBY Y VSS sg13_lv_nmos w=8u l=0.5u m={ny}  $ common gate at VBY, the VBY reference unit (10 uA a unit): Y = VBY - VGS = V(ny) of the bias; W = 8 um keeps VDS,sat near 0.14 V, so B - Y clears it at fast_hot, and its gm keeps Y1 still when MP1's tracked current moves (0.2 mS at 4 um / 2 um moved Y1 15 mV a volt of the line, a current through R2 above the level servo's bandwidth)
XMN2 Y G VSS VSS sg13_lv_nmos w={wsh} l={lsh} m={ny}  $ shunt, gate G: VCII #1 takes 2.5 um / 1 um (5 times the area of 2 um / 0.25 um) for X1's offset over mismatch and MN3's output resistance; W/L 2.5 keeps G high enough for MNK1 at fast_hot, and 4 um / 1.6 um put VCII #1's sensor at 40 degrees at fast_cold; VCII #2 keeps the short shunt for C1's delay
XMPS1 B PB ps1 VDD sg13_lv_pmos w=8.5u l=2u  $ level-shift current into B, 2 uA: five PMOS units in series (a fifth of a unit's current, tracking the units that MNK's stack copies); it leaves through RS and MNK, so MN1 and MN2 keep MP1's current
XMPS2 ps1 PB ps2 VDD sg13_lv_pmos w=8.5u l=2u  $ second of five
XMPS3 ps2 PB ps3 VDD sg13_lv_pmos w=8.5u l=2u  $ third of five
XMPS4 ps3 PB ps4 VDD sg13_lv_pmos w=8.5u l=2u  $ fourth of five
XMPS5 ps4 PB VDD VDD sg13_lv_pmos w=8.5u l=2u  $ fifth of five, source on VDD
XMNK1 G NB nk1 VSS sg13_lv_nmos w=2u l=2u  $ level-shift sink at G, 2 uA: five NMOS units in series; its mismatch against MPS's stack reaches X
XMNK2 nk1 NB nk2 VSS sg13_lv_nmos w=2u l=2u  $ second of five
XMNK3 nk2 NB nk3 VSS sg13_lv_nmos w=2u l=2u  $ third of five
XMNK4 nk3 NB nk4 VSS sg13_lv_nmos w=2u l=2u  $ fourth of five
XMNK5 nk4 NB VSS VSS sg13_lv_nmos w=2u l=2u  $ fifth of five, source on VSS
XRS B G VSS rppd w=0.5u l=76u  $ level shift: 2 uA through 40 kOhm puts G 0.08 V under B: MN1 keeps its VDS,sat at fast_hot while MP1C keeps its own at slow_hot
XCS B G cap_cmim w={wcs} l={wcs}  $ bypass of the level shift (wcs: 0.94 pF for VCII #1's 4 units, 0.6 pF for VCII #2's 8, several times MN2's and MN3's gates): G follows B at the sensor loop's frequencies
XMN3 XC G VSS VSS sg13_lv_nmos w={wsh} l={lsh} m={ny}  $ a copy of MN2 on G: beta = 1 nominal and X's bias
XMN3C X VBX XC VSS sg13_lv_nmos w={wcx} l={lcx} m={ny}  $ X's cascode on VBX, the Y level through a reference unit of its own size: holds MN3's drain at Y's level; VCII #1 takes 5 um / 2 um on a 4 um / 2 um reference (VBX1) for its gain (XC moves 1/37 of X against 1/25 at 8 um / 0.5 um); 25% wider than its reference because its VDS is about its reference's and MN1's DIBL differs (X1's offset -0.2 to -0.5 uA at equal widths)
XMP3 X PBX VDD VDD sg13_lv_pmos w={wpx} l=2u m={ny}  $ PMOS units on PBX: X's class-A bias, equal to the sensor's (MP1); long L for noise and Rx; wpx sets VDS,sat: VCII #1's X swings with the line (0.67-0.83 V at 160 mVpp)
* -- Z buffer: nz units of 10 uA --
XMP5 A PB VDD VDD sg13_lv_pmos w=8.5u l=2u m={nz}  $ PMOS units: the buffer's current
XMN5 A X Z VSS sg13_lv_nmos w={wz5} l=0.25u m={nz/2}  $ follower input, one device per 20 uA: short L for speed; wide (wz5) for low VDS,sat
XMN6 Z A VSS VSS sg13_lv_nmos w={wz6} l=0.13u m={nz/2}  $ FVF shunt: L = 0.13 um for its high VT, so node A = VGS(MN6) clears Z + VDS,sat(MN5) while MN6 stays saturated at Z (design review R13)
.ends albanc_vcii
