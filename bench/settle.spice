* settle: 100 mV pixel steps, up at 1 us and down at 3 us (1 ns edges), code 6, 10 kOhm source
* (function_settle). settle.py gives the 1% settling time of each edge, bare line over cancelled
* line (ratio: the worse edge), the overshoot, and the peak change of X1's current (design review R4):
* X1's current is MP3's drain current less MN3C's in VCII #1.
.include bench/fixture.spice
.param code=6 rs=10k
VPIX pix 0 dc 0.75 pwl(0 0.75 1u 0.75 1.001u 0.85 3u 0.85 3.001u 0.75)
VPIXB pixb 0 dc 0.75 pwl(0 0.75 1u 0.75 1.001u 0.85 3u 0.85 3.001u 0.75)
.control
save v(line) v(lineb) @n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos[ids] @n.xdut.xcore.xv1.xmn3c.nsg13_lv_nmos[ids]
tran 0.1n 5u 0 0.5n
linearize v(line) v(lineb) @n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos[ids] @n.xdut.xcore.xv1.xmn3c.nsg13_lv_nmos[ids]
wrdata settle.txt v(line) v(lineb) @n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos[ids] @n.xdut.xcore.xv1.xmn3c.nsg13_lv_nmos[ids]
.endc
