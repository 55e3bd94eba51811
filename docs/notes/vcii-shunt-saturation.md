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

## Second try: a level-shifted shunt gate

**What failed with the short shunts.** The sign-off run of the first try (schematic) read
peak_top_100k_mismatch 2.98 dB in one of 30 samples (met by the first cut), mid 2 kOhm 1.72 dB, and
noise 485 uV with MN2 and MN3 of both VCIIs at about 170-200 uV each. Cause: the kit's mismatch model
draws a length error of 2 nm per instance, 1.5% of 0.13 um, where the threshold also moves about
1.2 mV/nm (reverse short-channel effect), and a 0.2 um2 device has a large flicker noise.

**Fix.** MN2 and MN3 at L = 0.25 um, W = 2 um a unit, gated from G, which sits 0.08 V under node B:
2 uA from a stack of five PMOS units into B flows through RS (40 kOhm rppd) and out of G into a
stack of five NMOS units on NB (the two stacks track, so the shift current does not reach X);
a MIM (CS) bypasses RS at the sensor loop's frequencies. The window then no longer depends on the
shunt's own threshold alone: MN1 gets VDS from the shift, MN2 from the Y level.
Result (`signoff sim` on the schematic, private runs with the VCIIs as leaf cells, 2026-12-24):
every VCII device saturated at the five corners (least: the NMOS stack's top unit, 10.6 mV at
fast_hot; MN1 22.6 mV); peaking over 30 mismatch samples at tt: top 10 kOhm 0.49 dB, top 100 kOhm
0.03 dB, mid 2 kOhm 1.40 dB (first try: 1.90, 2.98, 1.72 dB); noise 445 uV at slow_hot.
Tried and dropped: shunts at L = 1 um (W = 5 um): G falls with the threshold (0.16 V at fast_hot),
and MN1 and the sink stack left saturation there (-48 and -60 mV); a sink from G into Y (a fifth of
an MN1 unit on VBY) returns the shift current without a PMOS stack, but its VDS is G - Y, about
0.1 V at fast_hot, in triode.
