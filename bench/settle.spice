* ==========================================================================
* settle.spice: 100 mV pixel steps, code 6, 10 kOhm and 100 kOhm
* ==========================================================================
* Steps of 100 mV up and down with 1 ns edges, code 6 (function_settle, design review R4 and R22).
* The 10 kOhm run has 2 us windows (up at 1 us, down at 3 us) and the 100 kOhm run 5 us windows (up
* at 1 us, down at 6 us), since the bare line at 100 kOhm takes about 1.9 us to 1%.
*
* X1's current is taken at the line, outside the IP, as the line node's balance: what CLINE takes
* less what RS brings from the pixel (-i(vpix)). That is X1's output current with the IP's own
* loading of the line on top, the same on the schematic and on the extracted core, where X1's devices
* lose their names.
.include bench/fixture.spice
.param code=6 rs=10k up=1u down=3u
VPIX  pix  0 dc 0.75 pwl(0 0.75 {up} 0.75 {up+1n} 0.85 {down} 0.85 {down+1n} 0.75)
VPIXB pixb 0 dc 0.75 pwl(0 0.75 {up} 0.75 {up+1n} 0.85 {down} 0.85 {down+1n} 0.75)
.control
set num_threads=1

* ---- 10 kOhm ----
save v(line) v(lineb) vpix#branch @cline[i]
tran 0.1n 5u 0 0.5n
linearize v(line) v(lineb) vpix#branch @cline[i]
wrdata settle.txt v(line) v(lineb) i(vpix) @cline[i]

* ---- 100 kOhm ----
alterparam rs=100k
alterparam down=6u
reset
save v(line) v(lineb)
tran 0.2n 11u 0 1n
linearize v(line) v(lineb)
wrdata settle_100k.txt v(line) v(lineb)
.endc
