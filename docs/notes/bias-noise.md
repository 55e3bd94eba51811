# Bias lines carried half of the line's noise

**What failed.** The noise bench at tt (first cut, run in a private copy of the tree with an ideal stand-in for the
VR level, before the VR buffer existed) gave 630 uV at the line; the
largest shares were bias devices: the VBY branch's PMOS source (304 uV), the PB diode (165 uV), the
VBY triode device (165 uV) and the NB mirror (135-142 uV).

**Cause.** Every current source copies the noise of its bias diode multiplied by its size (X's source
is four units), and VBY's noise moves both Y levels, which R2 turns into a current into Y1 and so onto
the line (times Rs/R2, about 4).

**Fix.** NB, PB and VBY leave the bias block through 200 kOhm of rhigh and about 2 pF of MOS gate
(corner about 0.4 MHz); the block's own branches take the unfiltered nodes so start-up stays fast. The
same private run then gave 513 uV at tt. What is left of VBY's share is the filter's own kT/C (about 80 uV
at the line); a larger capacitor lowers it.
