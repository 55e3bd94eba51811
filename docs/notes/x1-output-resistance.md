# X1's output resistance (the line's DC gain)

**What failed.** The second cut loaded the line at DC with X1's output resistance alone, 169-287
kOhm over the corners, so the line's DC gain from a 10 kOhm pixel was 0.944-0.966 against the
project row's 0.99 (design note on the line's DC gain).

**Cause.** Two conductances of about the same size add at X1. MP3, X1's PMOS source, gives 2.6 uS at
tt (4.1 uS at slow_hot). The NMOS side gives about 1.6 uS more: MN3 sits at the Y level (0.27 V
across it, 42 uS of gds at 40 uA), and its cascode MN3C (8 um / 0.5 um, in weak inversion) has a
gain of only 25, so MN3's drain moves 37 mV for each volt on X1.

**Fix.** MP1, the sensor's source, is made to see X1's VDS change, so that its conductance, copied
through MN2 and MN3, cancels MP3's at X1. VCII #1's cascodes MP1C take Z1 (a copy of the line at
alpha, 0.84) on their gate and have their body on their own source B1, in a well of their own, so
that B1 follows Z1 one to one; their width sets B1 near the line's level. On the NMOS side VCII #1's
shunts MN2 and MN3 are 2.5 um / 1 um and its X cascode MN3C is 5 um / 2 um (XC moves 1/37 of X),
on a Y-level line of its own (VBX1, from a 4 um / 2 um reference unit in the bias), because on VBX
the long cascode held MN3's drain 50 mV under Y1. MN1 stays 8 um / 0.5 um on VBY: a long MN1 (gm
0.2 mS) let Y1 move 15 mV for each volt on the line, a current through R2 above the level servo's
bandwidth that peaked a 100 kOhm line 1.25 dB at slow_hot. VCII #2 keeps its short devices for C1's
delay. The figures of each step are in runs/x1-attempts.md.

**Result.** X1's output resistance is 1.14-1.23 MOhm on the drawn core at the five corners, and the
line's DC gain at 10 kOhm 0.9913-0.9919 (bench dcgain, extracted, 2026-12-24). The tracking gain is
alpha, so about a sixth of MP3's conductance is left; a PMOS follower in its own well could take it
nearer 1, at the cost of another device on the line's copy.
