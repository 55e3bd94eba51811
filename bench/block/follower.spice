Albanc follower bench (blk_follower): level, sink headroom, gate load and gain of albanc_follower
* The follower under its real load: LINE from the pixel model (0.75 V DC through
* 10 kOhm) with the 4 pF line (a plain capacitor here), OUT into the sampling
* load (an sg13_lv_nmos switch, gate held at VDD, into a 1 pF cap_cmim); NB from
* albanc_bias with a 10 uA IBIAS. The follower has a supply of its own, read for
* its current. DC figures come from a transient's end, the gate load and the gain
* from an .ac at 1 MHz.
* Figures: vout (V), isink_ua, vds_sink_mv (the sink's VDS = OUT), cin_ff (gate
* load at 1 MHz), gain_db (LINE to OUT at 1 MHz), vds_sink_070_mv (the sink's VDS
* with the pixel at 0.70 V, the slow_cold floor of the line).

.include spice/bias.spice
.include spice/follower.spice

Vdd  vdd  0 {vdd}
Vddf vddf 0 {vdd}
Iibias vdd ibias 10u
XB ibias nb nbc pb pbc vby vbx vbx1 pbw vdd 0 albanc_bias

* pixel model and line
Vpix pix 0 dc 0.75 ac 1
Rs   pix line 10k
Cline line 0 4p
* gate-current sense (0 V) between the line and the follower's LINE pin
Vsen line lg 0
XF lg out nb vddf 0 albanc_follower

* sampling load: switch held on, 1 pF cap_cmim (25.8 um square at 1.5 fF/um2)
XSW  smp vdd out 0 sg13_lv_nmos w=2u l=0.13u
XCS  smp 0 cap_cmim w=25.8e-6 l=25.8e-6

.control
set num_threads=1
save v(out) v(lg) v(line) i(vddf) i(vsen)
tran 1n 4u
let n = length(time) - 1
let vout = v(out)[n]
let isink_ua = -i(vddf)[n] * 1e6
let vds_sink_mv = v(out)[n] * 1e3
echo "vout = $&vout"
echo "isink_ua = $&isink_ua"
echo "vds_sink_mv = $&vds_sink_mv"
ac lin 1 1meg 1meg
let yin = i(vsen) / v(lg)
let cin_ff = imag(yin) / (2 * pi * 1e6) * 1e15
let gain_db = db(v(out) / v(lg))
echo "cin_ff = $&cin_ff"
echo "gain_db = $&gain_db"
alter vpix dc = 0.70
tran 1n 4u
let n7 = length(time) - 1
let vds_sink_070_mv = v(out)[n7] * 1e3
echo "vds_sink_070_mv = $&vds_sink_070_mv"
.endc
.end
