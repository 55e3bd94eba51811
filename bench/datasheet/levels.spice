* ds_levels: the IP's DC levels in operation (datasheet: pins and operating range), code 4, 10 kOhm
* source, steady supply and IBIAS (no ramp). A 2 us transient from the operating point; each level is
* the mean of its last 1 us (idle currents from a transient, not from .op: kit notes). Prints
* ibias_v (the IBIAS pin with its 10 uA), line_v and out_v (LINE and OUT with the pixel at 0.75 V),
* and idd_ua (the IP's own supply current, reference excluded). Then the line's DC transfer from the
* pixel: a DC sweep of the pixel from 0.70 to 0.80 V with 10 kOhm and again with 100 kOhm; dcgain_10k
* and dcgain_100k are the slopes dV(LINE)/dV(PIX) over it (1 for a line that the IP does not load at DC).
.include bench/fixture.spice
.param code=4 rs=10k
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
save v(ibias) v(line) v(out) vddip#branch
tran 5n 2u
let idd_ip = -1e6*vddip#branch
meas tran ibias_v avg v(ibias) from=1u to=2u
meas tran line_v avg v(line) from=1u to=2u
meas tran out_v avg v(out) from=1u to=2u
meas tran idd_ua avg idd_ip from=1u to=2u
dc vpix 0.70 0.80 0.05
let dcgain_10k = (v(line)[2] - v(line)[0])/0.1
echo dcgain_10k = $&dcgain_10k
alterparam rs=100k
reset
dc vpix 0.70 0.80 0.05
let dcgain_100k = (v(line)[2] - v(line)[0])/0.1
echo dcgain_100k = $&dcgain_100k
.endc
