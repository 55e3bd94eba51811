* ==========================================================================
* settle.spice: 100 mV pixel steps, code 6, 10 kOhm and 100 kOhm
* ==========================================================================
* One step of 100 mV at a time with a 1 ns edge at 0.2 us, code 6 (function_settle, settle_100k;
* design review R4 and R22): up from a line at rest at 0.75 V, and down from a line at rest at 0.85 V.
* Each line's final level is its operating point with the pixel held at the new level, because the
* VR level servo takes tens of microseconds to finish its share of a step.
*
* Each step runs three times: the operating point at the new level, a fine run (2 us after the edge at
* 10 kOhm with 0.5 ns steps, 5 us at 100 kOhm with 1 ns steps), and a long run of the same step with
* 20 ns steps (40 us at 10 kOhm, 60 us at 100 kOhm) that shows the line staying in its band and
* reaching the operating point.
*
* X1's current is taken at the line, outside the IP, as the line node's balance: what CLINE takes
* less what RS brings from the pixel (-i(vpix)). That is X1's output current with the IP's own
* loading of the line on top, the same on the schematic and on the extracted core, where X1's devices
* lose their names.
.include bench/fixture.spice
.param code=6 rs=10k edge=0.2u v0=0.75 v1=0.85
VPIX  pix  0 dc {v0} pwl(0 {v0} {edge} {v0} {edge+1n} {v1})
VPIXB pixb 0 dc {v0} pwl(0 {v0} {edge} {v0} {edge+1n} {v1})
.control
set num_threads=1

* ---- 10 kOhm, up ----
alterparam v0=0.85
reset
op
wrdata settle_10k_up_op.txt v(line) v(lineb)
alterparam v0=0.75
reset
save v(line) v(lineb) vpix#branch @cline[i]
tran 0.1n 2.2u 0 0.5n
linearize v(line) v(lineb) vpix#branch @cline[i]
wrdata settle_10k_up.txt v(line) v(lineb) i(vpix) @cline[i]
reset
save v(line) v(lineb)
tran 20n 40.2u 0 20n
wrdata settle_10k_up_long.txt v(line) v(lineb)

* ---- 10 kOhm, down ----
alterparam v0=0.75
alterparam v1=0.75
reset
op
wrdata settle_10k_down_op.txt v(line) v(lineb)
alterparam v0=0.85
reset
save v(line) v(lineb) vpix#branch @cline[i]
tran 0.1n 2.2u 0 0.5n
linearize v(line) v(lineb) vpix#branch @cline[i]
wrdata settle_10k_down.txt v(line) v(lineb) i(vpix) @cline[i]
reset
save v(line) v(lineb)
tran 20n 40.2u 0 20n
wrdata settle_10k_down_long.txt v(line) v(lineb)

* ---- 100 kOhm, up ----
alterparam rs=100k
alterparam v0=0.85
alterparam v1=0.85
reset
op
wrdata settle_100k_up_op.txt v(line) v(lineb)
alterparam v0=0.75
reset
save v(line) v(lineb)
tran 0.2n 5.2u 0 1n
linearize v(line) v(lineb)
wrdata settle_100k_up.txt v(line) v(lineb)
reset
save v(line) v(lineb)
tran 20n 60.2u 0 20n
wrdata settle_100k_up_long.txt v(line) v(lineb)

* ---- 100 kOhm, down ----
alterparam v0=0.75
alterparam v1=0.75
reset
op
wrdata settle_100k_down_op.txt v(line) v(lineb)
alterparam v0=0.85
reset
save v(line) v(lineb)
tran 0.2n 5.2u 0 1n
linearize v(line) v(lineb)
wrdata settle_100k_down.txt v(line) v(lineb)
reset
save v(line) v(lineb)
tran 20n 60.2u 0 20n
wrdata settle_100k_down_long.txt v(line) v(lineb)
.endc
