* mode_noibias: power-up with no reference current, IBIAS = 0 (design review R12)
* The IP's supply rises from 0 over 1 us (the fixture's ramp) with iref = 0, the pixel at 0.75 V;
* the run lasts 60 us, with 10 kOhm and then 100 kOhm. no_ibias.py reads the last 5 us of each run:
* the line's mean against 0.75 V (mV), its peak to peak and drift (mV) and the IP's supply current (uA).
* Outcome (pass = 1): no latch, the line stays the pixel's: within 5 mV of 0.75 V (the start-up row's
* band) and within 1 mV peak to peak (no oscillation) with both sources.
.include bench/fixture.spice
.param code=4 rs=10k ramp=1 tr=1u iref=0
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
save v(line) i(vddip)
tran 2n 60u 0 10n uic
wrdata no_ibias_10k.txt v(line) i(vddip)
alterparam rs=100k
reset
tran 2n 60u 0 10n uic
wrdata no_ibias_100k.txt v(line) i(vddip)
.endc
