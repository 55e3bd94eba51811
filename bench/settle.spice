* settle: 100 mV pixel steps, up at 1 us and down at 3 us (1 ns edges), code 6, 10 kOhm source
* (function_settle). settle.py gives the 1% settling time of each edge, bare line over cancelled
* line (ratio: the worse edge), the overshoot, and the peak change of X1's current (design review R4).
* X1's current is taken at the line, outside the IP, as the line node's current balance: what the
* capacitor CLINE takes less what RS brings from the pixel (-i(vpix): RS alone hangs on PIX) is what
* the IP pushes into LINE. That is X1's output current with the IP's own loading of the line on top
* (X1's output capacitance and MN5's gate, the core's LINE wiring, the follower's gate): the same on
* the schematic and the extracted core, where X1's devices lose their names. On the schematic at tt
* its peak change reads 4% under MP3's drain current less MN3C's, the figure printed before (12.94
* against 13.50 uA on the up edge, 12.14 against 12.68 on the down edge; the DC before the edges
* agrees to 1 nA): the part of X1's current that charges the IP's own loading of the line.
.include bench/fixture.spice
.param code=6 rs=10k
VPIX pix 0 dc 0.75 pwl(0 0.75 1u 0.75 1.001u 0.85 3u 0.85 3.001u 0.75)
VPIXB pixb 0 dc 0.75 pwl(0 0.75 1u 0.75 1.001u 0.85 3u 0.85 3.001u 0.75)
.control
save v(line) v(lineb) vpix#branch @cline[i]
tran 0.1n 5u 0 0.5n
linearize v(line) v(lineb) vpix#branch @cline[i]
wrdata settle.txt v(line) v(lineb) i(vpix) @cline[i]
.endc
