# R1 bank: tau1 over its budget at code 7

**What failed.** The architecture (Budgets, cancellation spread) gives tau1 = (R1||Rx2)·(Cx2 + bank)
≤ 0.3 ns at slow_hot, code 7, with Cx2 ≤ 30 fF. The first cut of the R1 bank, sized to the design
review's finding R5 (Ron ≤ 0.25·ΔR at 0.70 V, slow corners), measures in its block bench (phase of
V(A)/I at 50 MHz, B held at 0.70 V):

| corner | bank alone, code 6 / 7 | with X2's 30 fF, code 6 / 7 |
|---|---|---|
| tt | 110 / 152 ps | 323 / 375 ps |
| slow_cold | 125 / 171 ps | 355 / 411 ps |
| slow_hot | 125 / 171 ps | 354 / 411 ps |
| fast_hot | 97 / 135 ps | 293 / 340 ps |

**Cause.** At code 7 R1 is 22 units (7.5 kΩ at tt, 8.1 kΩ at slow_hot), so X2's 30 fF alone is
225-247 ps and leaves about 55 ps for the bank. The bank's share at code 7, tt (each part removed in
turn): 4ΔR switch 92 ps, 2ΔR switch 20, ΔR switch 4, NMOS halves 14, estimated wires 18 (2 fF at A
is 15), the rppd's own capacitance 18. The 4ΔR switch is open at codes 4-7 with its drain at node N1,
6-7 units from VR, and at 0.70 V the PMOS has only 0.2-0.3 V of overdrive at slow_cold (77 µS/µm at
L = 0.13 µm; 0.53 fF/µm off-state), so Ron ≤ 0.25·ΔR costs about 100 fF there. Relaxing that switch
alone barely helps: Ron 0.30 / 0.40 / 0.50·ΔR gives 131 / 114 / 104 ps at code 7, tt. Without any
switch the string and its wires are still 36 ps.

**Fix (not in this block; for the lead).** Kept as sized to R5; the budget needs one of:
Cx2 ≤ about 15 fF at X2; or tau1 ≤ about 0.42 ns at slow_hot with tau2 + tauv cut to match (total
0.9 ns); or a smaller R1 (R2 and ΔR lower, C1 higher: the C1/R2 trade table); or VR at 0.75 V
(PMOS conductance +50% at slow_cold, 4ΔR switch about a third smaller, about 30 ps less).
