* mode_code: a live code change on a driven line (design review R12), 10 kOhm pixel at 0.75 V
* The CODE pins step 0 -> 7 at 1 us and 7 -> 4 at 11 us with 1 ns edges (the fixture's code sources);
* the IP starts from its operating point at code 0. code_change.py reads V(LINE) and prints, for each
* change: the glitch (the largest excursion from the value the line settles to, mV), the DC step
* (settled value less the value before the change, mV) and the recovery time to 1 mV of the settled
* value (us). Outcome (pass = 1): each change recovers within its 10 us window with no oscillation
* (the last 1 us of the window within 1 mV peak to peak).
.include bench/fixture.spice
.param code=0 dcode1=7 tcode1=1u dcode2=4 tcode2=11u rs=10k
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
save v(line)
tran 0.2n 21u 0 1n
linearize v(line)
wrdata code_change.txt v(line)
.endc
