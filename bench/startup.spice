* startup: the IP powered up from 0 V supply and 0 A reference (startup, supply_current)
* VDDIP and IBIAS rise together over 1 us; code 4, 10 kOhm source, then again with 100 kOhm.
* startup.py reads the waveforms: idd_ma (the IP's own supply source, reference excluded), settle_us
* (from both reaching 90% until the supply current is within 5% and the line within 5 mV of their
* final values, for good), and the DC shift of the line against the pixel's 0.75 V at 10k and 100k.
.include bench/fixture.spice
.param code=4 rs=10k ramp=1 tr=1u
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
tran 2n 30u 0 10n uic
wrdata startup_10k.txt v(line) i(vddip)
alterparam rs=100k
reset
tran 2n 30u 0 10n uic
wrdata startup_100k.txt v(line) i(vddip)
.endc
