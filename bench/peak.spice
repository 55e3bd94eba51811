* peak: peaking of the line's response, top code 7 with 10 kOhm and 100 kOhm sources, mid code 4
* with 2 kOhm (six peaking rows; the 30 mismatch samples rerun this short bench).
* Peaking = max over f of |H(f)| / |H(1 kHz)|, H = V(LINE)/V(PIX), 1 kHz to 5 GHz, in dB.
.include bench/fixture.spice
.param code=7 rs=10k
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
.control
ac dec 40 1e3 5e9
let h = db(v(line))
let top_10k_db = vecmax(h) - h[0]
echo top_10k_db = $&top_10k_db
alterparam rs=100k
reset
ac dec 40 1e3 5e9
let h = db(v(line))
let top_100k_db = vecmax(h) - h[0]
echo top_100k_db = $&top_100k_db
alterparam code=4
alterparam rs=2k
reset
ac dec 40 1e3 5e9
let h = db(v(line))
let mid_2k_db = vecmax(h) - h[0]
echo mid_2k_db = $&mid_2k_db
.endc
