* bw: -3 dB bandwidth of the loaded line at codes 6 and 7 over the bare line's, 10 kOhm source
* (bw_ratio_code6; stretch row at code 7). H = V(LINE)/V(PIX), from 10 kHz to 5 GHz; the -3 dB point
* is the first falling crossing of H(10 kHz) - 3 dB. The bare line is in every run.
.include bench/fixture.spice
.param code=6 rs=10k
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
.control
ac dec 50 1e4 5e9
let hc = db(v(line))
let hb = db(v(lineb))
let tc = hc[0] - 3
let tb = hb[0] - 3
wrdata bw_code6.txt hc hb
meas ac f6 when hc=$&tc fall=1
meas ac fbare when hb=$&tb fall=1
let bw_bare_mhz = fbare/1e6
let bw_code6_mhz = f6/1e6
let ratio_code6 = f6/fbare
echo bw_bare_mhz = $&bw_bare_mhz
echo bw_code6_mhz = $&bw_code6_mhz
echo ratio_code6 = $&ratio_code6
alterparam code=7
reset
ac dec 50 1e4 5e9
let hc = db(v(line))
let hb = db(v(lineb))
let tc = hc[0] - 3
let tb = hb[0] - 3
meas ac f7 when hc=$&tc fall=1
meas ac fbare7 when hb=$&tb fall=1
let bw_code7_mhz = f7/1e6
let ratio_code7 = f7/fbare7
echo bw_code7_mhz = $&bw_code7_mhz
echo ratio_code7 = $&ratio_code7
.endc
