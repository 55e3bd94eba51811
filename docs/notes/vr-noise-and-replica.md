# VR buffer: noise over its budget, and a replica that needs 2.5 um fingers in the VCII

## 1. Output noise: 10-13 nV/rtHz at 1 MHz against the 8 nV budget

**What failed.** In the blk_vr bench (1 MHz, .noise), the first cut (20 uA in the follower input M1, a
10 pF hold capacitor at G, 2 uA in the OTA, NB straight onto the sink) gave 22.5 nV/rtHz. The
current cut gives 10.6 nV at tt and 12.7 nV at slow_cold. The block already draws 102 uA.

**Cause.** There are three sources of noise, and each one costs current or area:
- M1, the PMOS input of the flipped voltage follower, puts its gate noise straight onto VR. PSP
  gives it a gamma of about 1 plus flicker noise at 1 MHz (L = 0.35 um): 7.8 nV at 30 uA
  (gm1 = 590 uS), falling as 1/sqrt(I1).
- The OTA that sets the level holds G on a capacitor CG. Above the level loop's unity gain, G's noise
  is i_n(OTA)/(w*CG), which comes to sqrt(4kT*k*w_u/CG)/w. With a level loop near 50-60 kHz (fast
  enough to start up in about 10 us) this is about 4.5 nV with CG = 20 pF. Getting it to 2 nV needs
  about 100 pF, or a slower loop, which would fail start-up.
- The sink at the FVF's node D carries NB's noise times gm_s/gm1 (about 0.4). The bias block's 20 kOhm
  series resistor on NB and its diode give NB about 18 nV/rtHz. A local RC filter (a triode MOS of
  about 1 MOhm and 4.5 pF) takes this down to about 2 nV. The sink's own noise, 3.3 nV, is left.

**Fix so far.** M1 went to 30 uA at gm/ID 19 (w = 60 um). The OTA went to about 1 uA and CG to about
20 pF of NMOS capacitance (2,400 um2). The local NB filter was added. The limit is still missed.
The ways left, for the lead to choose:
- about 60 uA in M1 (noise ~ 1/sqrt(I1)), with CG near 40 pF;
- or R2 back toward 5 kOhm: VR's noise reaches the line times Rs/R2, and the core's R2 of 2.56 kOhm
  doubles that factor to about 4.

## 2. The Z replica can't copy a single 10 um finger

**What failed.** At the same current density, one w = 2.5 um finger of MN5 needs 32 mV more VGS than
the VCII's single w = 10 um finger (tt, PSP narrow-width effect). A 1.25 um finger needs 42 mV more.
With spice/vcii.spice as it stands, the bench reads V(Z2) - V(Y1) = 13-32 mV over the corners.

**Cause.** A replica with the same W/L, the same L and fewer fingers doesn't exist for a device that
has one finger. A full-width copy at 80 uA is over the block's current budget.

**Fix.** MN5 and MN6 of the VCII are now w=10u ng=4 (same W/L, fingers of 2.5 um). The replica is
one finger of each, at a quarter of the current. Its PMOS fingers follow the VCII's: w = 8.5 um for
MP1 and MP5, w = 10 um for MP1C. In the blk_vr bench, V(Z2) - V(Y1) is then 3.3 mV at tt, 5.1 mV at
slow_cold, -0.6 mV at slow_hot, -1.5 mV at fast_hot and 6.5 mV at fast_cold. That figure includes
1.3 to 3.8 mV of systematic offset in the OTA (its mirror output sits at G, 0.2-0.3 V, against the
diode's 0.44 V), plus X2's own offset current times R1. Both cold corners are still outside the
2.5 mV budget. A second OTA stage, an NMOS at the mirror's density, would remove the OTA's share.
