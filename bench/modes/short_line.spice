* mode_shortline: a 3.5 pF line at top code 7 (design review R12: the least line per code)
* Both lines (the canceller's and the bare one) are 3.5 pF. Peaking as the peak bench reads it
* (max |H| over |H(1 kHz)|, H = V(LINE)/V(PIX), 1 kHz to 5 GHz) with 10 kOhm and 100 kOhm, the -3 dB
* bandwidth ratio at 10 kOhm, and the largest phase lead of H (a lead marks a negative real part of
* the line's admittance), then the 2 uA, 1 ns kick of mode_kick with 100 kOhm; kick.py judges its decay.
* Outcome (pass = 1): both peakings at most 1 dB (the peaking rows' limit), and the kick decays.
* Expected to fail at some corners: that documents the least line at top code.
.include bench/fixture.spice
.param code=7 rs=10k cline=3.5p
VPIX pix 0 dc 0.75 ac 1
VPIXB pixb 0 dc 0.75 ac 1
IKICK 0 line dc 0 pulse(0 2u 1u 0.1n 0.1n 0.9n 1)
.control
ac dec 40 1e3 5e9
let h = db(v(line))
let hb = db(v(lineb))
let top_10k_db = vecmax(h) - h[0]
let lead_10k_deg = vecmax(180/pi*cph(v(line)))
let tc = h[0] - 3
let tb = hb[0] - 3
meas ac fc when h=$&tc fall=1
meas ac fb when hb=$&tb fall=1
let ratio_10k = fc/fb
echo top_10k_db = $&top_10k_db
echo lead_10k_deg = $&lead_10k_deg
echo ratio_10k = $&ratio_10k
set peak_ok = 1
if top_10k_db > 1
  set peak_ok = 0
end
alterparam rs=100k
reset
ac dec 40 1e3 5e9
let h = db(v(line))
let top_100k_db = vecmax(h) - h[0]
let lead_100k_deg = vecmax(180/pi*cph(v(line)))
echo top_100k_db = $&top_100k_db
echo lead_100k_deg = $&lead_100k_deg
if top_100k_db > 1
  set peak_ok = 0
end
echo peak_ok = $peak_ok
save v(line)
tran 0.1n 3.2u 0 0.5n
linearize v(line)
wrdata kick.txt v(line)
.endc
