* release.spice: RST_N released to code 6 on a driven line, re-null time
* ====================================================================================================
* Reset holds code 0 whatever CODE is. CODE stays at 6 and RST_N rises at 1 us (1 ns edge) with the
* pixel at 0.75 V, 10 kOhm and then 100 kOhm; the line is judged to the pixel's level as in mode_code.
* The fixture's RST_N source is static, so its waveform is set here with alter, after each reset.
.include bench/fixture.spice
.param code=6 rs=10k rstn=0
.csparam vhigh={vdd}
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1
save v(line) v(rst_n) v(pix)

* 10 kOhm
alter @vrst[pwl] = [ 0 0 1u 0 1.001u $&vhigh ]
tran 1n 61u 0 5n
linearize v(line) v(rst_n) v(pix)
wrdata release_10k.txt v(line) v(rst_n) v(pix)

* 100 kOhm
alterparam rs=100k
reset
alter @vrst[pwl] = [ 0 0 1u 0 1.001u $&vhigh ]
save v(line) v(rst_n) v(pix)
tran 1n 61u 0 5n
linearize v(line) v(rst_n) v(pix)
wrdata release_100k.txt v(line) v(rst_n) v(pix)
.endc
