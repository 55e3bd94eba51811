# The VCII model: Y1's level moves with the line

**What failed.** The first model (model/vcii.va with alpha, beta, Rx, Cx, Ry, Rz and one pole each,
every parameter fitted in the extracted core by bench/model.py) cancelled 1.0-1.3% less than the
transistors at every code (model bench, tt: code 4 2.384 pF against 2.409), a steady offset, where
the first-cut study's terms had come within 0.2%. The least-squares fit of V(Y) = Zy * I(Y) over
the eight AC experiments left a 7% residual at Y1 and 19% at Y2 (1 MHz, tt).

**Cause.** Y1's voltage follows the line as well as its own current: fitted as V(Y) = Zy I(Y) +
Gyx V(X), Gyx of VCII #1 is 7.8e-4 + 7.4e-4j at 1 MHz, rising to 2.5e-3 at 10 MHz (model bench's
AC experiments, tt). Y's level is VBY - VGS(MN1) and MP1's current on PBW: the line's swing reaches
both through the shared, RC-filtered bias lines (the extracted core has 3.3 fF from the line to PBW
and 3.5 fF to VBX, beside MP3's and MN3C's overlaps). Small as it is, the signal at Y1 is the
current through R2 times Ry1, so 0.1% of the line at Y1 is 1% of the current that X1 conveys.

**Fix.** The model carries X's reverse reach into Y's level, V(y) = ... + (gyx + s tyx)(V(x) - vx),
with gyx the in-phase part at 1 MHz and tyx the slope of its quadrature part between 3 and 100 MHz
(the coupling capacitance). Fitting tyx at 1 MHz instead brought Cn within 0.3% (slow_cold) but
overstated the reach threefold at 100 MHz, and the model then understated the peaking at 1-2 kOhm by
0.3-0.8 dB (private comparison, slow_cold: top code at 1 kOhm 2.07 dB against the transistors'
2.82). With the 3-100 MHz slope: cancelled capacitance within 1.2% at tt (0.78% fast_cold, 0.87%
slow_cold) and peaking within 0.16 dB of the transistors at the fifteen points that the stability
map checks (runs/stabmap.md). The bias lines' slower part (their filters, below 1 MHz) is left out.
