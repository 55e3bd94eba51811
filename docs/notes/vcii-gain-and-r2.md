# Cancellation at half of K*C1: alpha*beta of each VCII is about 0.7

**What failed.** With R2 = 15 units (K = 1 at code 0, as first planned) the codes bench at tt (schematic,
in a private copy of the tree with an ideal stand-in for the VR level) gave 1.07 pF at code 0 and 0.069 pF a step: 52% of K*C1.

**Cause.** Each VCII loses gain twice. The Z buffer is an NMOS flipped voltage follower whose input
device has its body on VSS: alpha = gm/(gm + gmb), about 0.8. The Y sensor's MN1 carries part of the
input current (finite resistance at node B), so beta is about 0.94. Two VCIIs give
alpha1*alpha2*beta1*beta2 of about 0.5-0.6.

**Fix.** R2 lowered so that K = R1/R2 makes up the loss: 7.5 units at first, then 8.5, and 7 once the
sensor devices went to L = 0.5 um (codes bench at tt: 1.99 pF at code 0, 2.86 pF at code 7, worst
error 12.1%). The noise cost of the larger K is in runs/noise-attempts.md. A follower with its body on
its source (an isolated p-well) would restore alpha; not tried yet.
