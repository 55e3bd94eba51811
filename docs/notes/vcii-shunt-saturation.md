# VCII shunts in triode (design review R13): the second cut's fix and what it cost

**What failed.** The first cut's flipped-voltage-follower shunts sat in triode: VCII #2's MN6 had
VDS 0.168 V against VDS,sat 0.321 V at tt, MN2 and MN3 0.16 against 0.22 V (the review's operating
points; the sat bench on the first cut read -62 mV in VCII #1 and -153 mV in VCII #2 at tt).

**Cause.** A shunt's drain is the Y (or Z) level and its gate is the node that also holds the common
gate MN1 (or the follower MN5) above that level. With one threshold for both devices, the window for
the level is VT(shunt) - VDS,sat(MN1) - VDS,sat(shunt) + VGS - VT terms that cancel: at fast_hot
(VT 0.19 V at L = 0.5 um) it is closed.

**Fix.** The shunts MN2, MN3 and MN6 at L = 0.13 um, whose threshold is 0.36-0.50 V over the corners
against 0.19-0.35 V at 0.5 um (reverse short-channel effect of the kit's PSP model; a VT sweep at
tt, fast_hot, slow_cold): node B and node A sit high enough for MN1 and MN5. MN1 (and its copies
MN3C and the bias's VBY reference unit) at W = 8 um a unit, low VDS,sat. The Y level comes from an
rppd (10 uA into 26 kOhm, 0.26 V) in place of the bias's triode device: the triode level rose at hot
corners where the window closes; an rhigh level moved 0.18-0.36 V over the corners (its temperature
coefficient) and was dropped. The Z buffer's sizes are instance parameters (wz5, wz6): VCII #1's Z1
sits at LINE - VGS(MN5), 0.26-0.40 V, so its shunt is narrow (node A high, for MN5) and its follower
wide; VCII #2's Z2 is held at Y1's level by the VR servo.
Result (sat bench, schematic): VCII #1 24 mV, VCII #2 31 mV least margin over the five corners;
the follower 61 mV.

**What it cost.** Short shunts are small devices in moderate inversion: (1) their copy mismatch
sets beta's spread, and the peaking rows' 30 mismatch samples at tt widened (top code, 10 kOhm: up
to 3.9 dB with W = 3 um a unit, 1.9 dB with W = 1.5 um, against the first cut's 1.17 dB); (2) their
flicker noise at the line is about 200 uV each for MN2 and MN3 of both VCIIs (noise bench, tt), the
largest shares of the second cut (runs/noise-attempts.md). A level-shifted shunt gate (the review's
other way) would let the shunts be long and strongly inverted; not tried in this cut.
