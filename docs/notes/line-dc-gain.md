# The line's DC gain from the pixel at large sources (X1's output resistance)

**What was found.** The datasheet's levels run (bench ds_levels: the pixel swept 0.70 to 0.80 V at
code 4, extracted core) gives a DC gain from the pixel to the line of 0.960 at 10 kOhm and 0.704 at
100 kOhm at tt (0.606 at slow_hot, 0.743 at fast_hot): the IP loads the line at DC like 154-287
kOhm to about 0.75 V over the corners. The rows did not see it: dc_current_x1 and the DC shift are
taken with the pixel at 0.75 V only, and the settle bench measures each line to its own final value
(at tt, code 6, the cancelled line settles to 95.3 mV of a 100 mV step, the bare line to 100 mV).

**Cause.** There is no DC feedback on the line (C1 blocks DC), so at DC the canceller is its X1
output resistance and nothing else: the model bench fits rx1 = 227 kOhm at tt and 168 kOhm at
slow_hot, the equivalent loads that the levels run measures. X1's NMOS side is cascoded (MN3C), its
PMOS source MP3 (W = 17 um, L = 2 um, 40 uA) is not: rx1 is MP3's ro.

**State.** The specification sets no row on the line's DC gain ("the DC shift at the line is
untrimmed and reported"); the datasheet reports it, and design review R21 carries it. A cascode on
MP3 would raise rx1 several times, at the cost of X1's headroom under the line's 0.60-0.90 V window
at 1.08 V: left for the next cut.
