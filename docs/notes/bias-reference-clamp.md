# blk_bias: unit copies 78% high at fast_hot

**What failed.** The first run of the bias bench at fast_hot printed i_nunit_ua = 17.9 and
ibias_total_ua = 89, with NB at 0.53 V; tt read 10.05 µA and the other corners looked right.

**Cause.** The bench, not the block. The 10 µA reference was an ideal current source given the
compliance of a real one by a small PMOS clamp from IBIAS to the reference supply, and that PMOS had
its n-well tied to IBIAS. Its drain (p+ at the 1.32 V supply) to well (IBIAS, 0.5 V) junction was
then forward biased by 0.8 V, and at 85 °C it pushed about 8 µA of extra reference into the block.

**Fix.** The clamp's well goes on the reference supply, its highest potential: both junctions are
reverse biased in operation and the clamp still conducts once IBIAS rises past the supply during
power-up. fast_hot now reads 10.08 µA. Lesson for every bench: a PMOS well sits at the highest
potential its terminals reach, or its junctions become current sources that grow with temperature.
