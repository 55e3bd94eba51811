# VCII Y sensor: MN1 in triode, Ry of 875 Ohm

**What failed.** The first VCII draft (private ngspice runs at tt, one VCII loaded as VCII #2: C1 from
a 100 Ohm source, R1 and R2 to fixed levels) had Ry = 875 Ohm at 1 MHz against the architecture's
75 Ohm target, and a resonance of about 1.4 kOhm near 120 MHz.

**Cause.** The shunt MN2 was too wide (W/L = 18 for 30 uA): node B sat at VGS(MN2) = 0.31 V, only
0.08 V above Y, so the common-gate MN1 was in triode and the flipped-voltage-follower loop had almost
no gain (Ry ~ 1/(gm1*ro1*gm2), with gm1*ro1 collapsed). The PMOS cascode's gate was also too high,
putting MP1 in triode.

**Fix.** MN2 narrowed to W/L = 2 a finger, Y lowered to about 0.18 V (VBY from the bias block), the
cascode gate from the bias block's wide-swing PBC, and the sensor current raised from 30 to 40 uA:
Ry 105 Ohm at 1 MHz in the same private run. Later MN2 went to W/L = 1.5 a finger for fast_hot
(see vcii-headroom-fast-hot).
