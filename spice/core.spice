* albanc_core: the canceller's core, GCM-2 (second cut; drawn by layout/core.py)
*
* Active grounded capacitance multipliers from two VCIIs, section III, negative multiplier GCM-2:
* X1 is the line. Z1 copies the line; C1 turns it into a current into Y2; X2 conveys it into R1;
* Z2 copies V(X2); R2 turns that into a current into Y1; X1 pushes it into the line:
* i = +s*C1*(R1/R2)*v, a negative capacitor Cn = K*C1*alpha1*alpha2*beta1*beta2, K = R1/R2.
* Each VCII's alpha is about 0.83 at tt (body effect of the Z follower), so with C1 = 4 pF K = R1/R2
* runs from 15/18 to 22/18 for 2.2 to 3.25 pF at about 86% (codes bench, tt). The second cut
* halves K against the first cut (C1 2 pF to 4 pF): VCII #2's X-path noise reaches the line times K.
* The block that will be drawn: both VCIIs, C1, R2 and the R1 bank. The VR buffer (R1's return) sits
* at the level above (albanc.spice) and reaches the bank's far end through port VR; Y1 and Z2 are
* ports so that its slow level servo can read them.
*
* Junction areas: every MOS is a kit subcircuit that computes as/ad/ps/pd from w and ng.
* Wire loads: named kit capacitors XCW_<net>, estimates for the schematic; the drawn core leaves them
* out (layout/core.py writes the view that LVS compares without them).
.subckt albanc_core LINE VR Y1 Z2 S0 S1 S2 S0_B S1_B S2_B PB PBW PBC NB VBY VBX VBX1 VDD VSS
* loop break: main, minus of XC1
XV1 Y1 LINE Z1 PB PBW Z1 NB VBY VBX1 VDD VSS albanc_vcii ny=4 nz=16 wz5=5u wz6=0.7u wcs=25u wpx=17u wsh=2.5u lsh=1u wcx=5u lcx=2u wpc=12u  $ VCII+ #1: X1 on the line; 40 uA sensor and X (X1's step current, 12-16 uA peak, settle bench) on PBW's wide units (X1's VDS,sat under the line's swing, THD); its cascodes MP1C on Z1, a copy of the line (alpha about 0.84), so MP1 sees X1's VDS change and their output conductances cancel at X1 (line DC gain; design note on X1's output resistance); Z1's buffer 160 uA drives C1 (Rz1*C1 in tau2); narrow shunt, wide follower: Z1 sits at 0.26-0.40 V; its level shift's bypass 25 um (0.94 pF, three times 14 um's): G keeps more of B above a few MHz, so its Y sensor holds 45 degrees at top code with 10 kOhm at fast_cold (loops bench)
XV2 Y2 X2 Z2 PB PB PBC NB VBY VBX VDD VSS albanc_vcii ny=8 nz=4 wz5=2.5u wz6=2u wcs=20u wpc=8u  $ VCII+ #2: 80 uA sensor and X on PB take C1's current (twice the first cut's) at a low Ry2; X2's own offset is nulled by the VR servo; Z2's buffer 40 uA drives R2 (a few uA); Z2 held at Y1's level by the VR servo
XRY2 Y2 Y2C VSS rppd w=12u l=0.5u  $ about 20 Ohm in series with C1 at Y2: damps Y2's sensor loop (54-58 degrees with it on the extracted core, loops bench); the first cut's 100 Ohm times the 4 pF C1 was 0.4 ns of delay
XC1 Y2C Z1 cap_cmim w=51.6u l=51.6u  $ C1 = 4.0 pF (1.5 fF/um2, 2663 um2): K halved against the first cut for VCII #2's noise share (architecture, second cut, noise); bottom plate (MINUS) on Z1, the driven node
XCL Y1L Z2 cap_cmim w=10u l=10u  $ lead across R2, 0.15 pF (zero at about 180 MHz with the 5.8 kOhm from the tap to Z2): takes back the phase of C1's path at top code (peaking at 10 kOhm, fast_cold); 0.2 pF put both Y sensors under 45 degrees at fast_cold (38.3, loops bench). Its top plate on R2's tap Y1L, one unit from Y1: that unit keeps the lead's current off Y1 at the Y sensor's unity gain (VCII #1's sensor 47 degrees at top code, 10 kOhm, fast_cold, against 45.0 with the lead on Y1)
XR2 Z2 Y1 Y1L VSS albanc_r2  $ R2: 18 rppd units of R1's unit and a trim, about 6.2 kOhm, so K holds over corners and Ry1 + Rz2 stays a few % of R2
XB X2 VR S0 S1 S2 S0_B S1_B S2_B VDD VSS albanc_r1bank  $ R1 = 15 + n units between X2 and VR, code n
XCW_LINE LINE VSS cparasitic c=20f  $ wire: X1 to the core's edge, about 100 um of Metal2
XCW_Z1 Z1 VSS cparasitic c=5f  $ wire: Z1 to C1's bottom plate
XCW_Y2 Y2C VSS cparasitic c=5f  $ wire: C1's top plate to Y2
XCW_X2 X2 VSS cparasitic c=5f  $ wire: X2 to the bank, kept short (architecture, layout)
XCW_Z2 Z2 VSS cparasitic c=5f  $ wire: Z2 to R2
XCW_Y1 Y1 VSS cparasitic c=5f  $ wire: R2 to Y1
XCW_Y1L Y1L VSS cparasitic c=2f  $ wire: R2's tap to the lead, over the strings
XCW_VR VR VSS cparasitic c=10f  $ wire: VR to the bank's far end
.ends albanc_core

* R2: 18 rppd units in series (the R1 bank's unit, w = 1 um, l = 1.055 um, 341 Ohm at tt: 70 Ohm of
* heads and contacts plus 257 Ohm/um) and a short trim unit, about 6.2 kOhm, so K = R1/R2 holds over
* corners. Against the
* first cut's 7 units: C1 doubled (K halved) and R2 >> Ry1 + Rz2 (architecture, second cut). 18 units
* centre Cn at about 86% of the code values at tt on the extracted core: the cancel row's 2.38 pF
* floor (2.41 pF) against fast_cold's over-cancellation and the peaking rows' mismatch samples
* (runs/peaking-attempts.md).
* Port T is the lead's tap, between units 17 and 18: one unit and the trim from B (Y1).
.subckt albanc_r2 A B T BN
XU1 A n1 BN rppd w=1u l=1.055u  $ unit 1 of 18
XU2 n1 n2 BN rppd w=1u l=1.055u  $ unit 2 of 18
XU3 n2 n3 BN rppd w=1u l=1.055u  $ unit 3 of 18
XU4 n3 n4 BN rppd w=1u l=1.055u  $ unit 4 of 18
XU5 n4 n5 BN rppd w=1u l=1.055u  $ unit 5 of 18
XU6 n5 n6 BN rppd w=1u l=1.055u  $ unit 6 of 18
XU7 n6 n7 BN rppd w=1u l=1.055u  $ unit 7 of 18
XU8 n7 n8 BN rppd w=1u l=1.055u  $ unit 8 of 18
XU9 n8 n9 BN rppd w=1u l=1.055u  $ unit 9 of 18
XU10 n9 n10 BN rppd w=1u l=1.055u  $ unit 10 of 18
XU11 n10 n11 BN rppd w=1u l=1.055u  $ unit 11 of 18
XU12 n11 n12 BN rppd w=1u l=1.055u  $ unit 12 of 18
XU13 n12 n13 BN rppd w=1u l=1.055u  $ unit 13 of 18
XU14 n13 n14 BN rppd w=1u l=1.055u  $ unit 14 of 18
XU15 n14 n15 BN rppd w=1u l=1.055u  $ unit 15 of 18
XU16 n15 n16 BN rppd w=1u l=1.055u  $ unit 16 of 18
XU17 n16 T BN rppd w=1u l=1.055u  $ unit 17 of 18
XU18 T n18 BN rppd w=1u l=1.055u  $ unit 18 of 18
XU19 n18 B BN rppd w=5u l=0.5u  $ trim, about 0.1 of a unit: centres code 4 near 2.43 pF at tt (the model bench reads it 1.5% low, and its row holds it to 2.38 pF)
.ends albanc_r2
