# A 0.4 us tail after a line step: the line moved VBY

**What failed.** After the bias filters went in, the settle bench at tt gave a ratio of 0.77 (limit 2):
the cancelled line was within 3 mV of its final value 30 ns after a 100 mV step, then crept the last
1 mV with a time constant of about 0.4 us, past the 1% band.

**Cause.** X1 is the line, and X1's cascode MN3C had its gate on VBY. Its gate-drain capacitance
coupled the line's step into the filtered VBY (200 kOhm, 2 pF: 0.4 us). VBY sets Y1's level, and R2
turns a change of Y1 into a current out of X1 onto the line (about 0.25 mV on VBY gave about 1 mV on
the line).

**Fix.** The X cascodes get their own line, VBX, the same level through its own filter. Settle bench at
tt: ratio 3.06 (57 ns against 186 ns for the bare line).
