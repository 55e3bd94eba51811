# The canceller is slower than its delay budget: peaking at mid code with 2 kOhm

**What failed.** The peaking rows at mid code with a 2 kOhm source miss at most corners (1.4 dB at tt
in the first whole run), and top code with 10 kOhm at the cold corners.

**Cause.** The delay bench (blk_tau, tt, code 7) reads the canceller's own delay at 20 MHz as 2.8 ns
against the architecture's 0.9 ns: 0.29 ns in buffer #1, 1.3 ns from C1's current to V(X2) (Y2's sensor
loaded by C1, beta2, and R1 with X2's and the bank's capacitance, 0.375 ns of which is the bank's
tau1 by the bank's own bench), 0.06 ns in buffer #2, 0.24 ns from R2 into Y1, and about 0.9 ns on
X1's side.

**Attempts.** (1) MN2 and MN3 at L = 0.5 um (w=0.75u): 2.2 ns, mid-code peaking 0.65 dB at tt, but beta
fell and the codes error rose to 16.7%. (2) MN1 and MN3C also at L = 0.5 um, and R2 lowered to 7 units
to restore the codes: 2.0 ns; peaking at tt 0.96 dB, still 1.3-2.1 dB at slow_cold, slow_hot and
fast_cold. (3) Damping of 100 Ohm at Y2 for the sensor loop's phase margin (sensor-loop-damping) costs
about 0.1-0.25 dB. Kept: (2) with (3). Open for the corners issue: tau1 (the bank's switches at
0.70 V), the X1 side, and the spread of alpha*beta, which makes fast_cold cancel 12% more than tt.
