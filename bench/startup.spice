* startup: the IP powered up from 0 V supply and 0 A reference (startup, supply_current; design review
* R14, R15). VDDIP and IBIAS rise together over 1 us; code 4, 10 kOhm source, then again with 100 kOhm.
* Each run lasts 60 us of simulated time (a fixed length): the line must drift less than 1 mV over
* its last 2 us, and startup.py fails the bench when it doesn't. The first cut's slowest case, slow_hot
* at 100 kOhm (VR's level loop), still moves 0.70 mV over 50-52 us and 0.31 mV over 58-60 us.
* startup.py reads the waveforms: idd_ma (the IP's own supply source, reference excluded), the settling
* time of each run (from both ramps reaching 90% until the supply current is within 5% and the line
* within 5 mV of their final values, for good; settle_us is the worse of the two runs), the DC shift
* of the line against the pixel's 0.75 V at 10k and 100k, the DC current out of X1 into the line at
* 100k, and the follower sink's VDS - VDS,sat at the end of the 100k run.
.include bench/fixture.spice
.param code=4 rs=10k ramp=1 tr=1u
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1
save v(line) vddip#branch @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
tran 2n 60u 0 10n uic
wrdata startup_10k.txt v(line) i(vddip) @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
alterparam rs=100k
reset
save v(line) vddip#branch @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
tran 2n 60u 0 10n uic
wrdata startup_100k.txt v(line) i(vddip) @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
.endc
