* code_change.spice: live code change on a driven line, re-null time
* ====================================================================================================
* CODE moves 0 -> 7 at 1 us and 7 -> 4 at 61 us (1 ns edges) with the pixel at 0.75 V, 10 kOhm and then
* 100 kOhm. After a change the new R1 carries X2's offset current, Z2 moves and X1 puts DC into the line
* until the level servo nulls V(Z2) - V(Y1) again, so the line is judged to the pixel's level.
.include bench/fixture.spice
.param code=0 dcode1=7 tcode1=1u dcode2=4 tcode2=61u rs=10k
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1
save v(line) v(code0) v(pix)

* 10 kOhm
tran 1n 121u 0 5n
linearize v(line) v(code0) v(pix)
wrdata code_change_10k.txt v(line) v(code0) v(pix)

* 100 kOhm
alterparam rs=100k
reset
save v(line) v(code0) v(pix)
tran 1n 121u 0 5n
linearize v(line) v(code0) v(pix)
wrdata code_change_100k.txt v(line) v(code0) v(pix)
.endc
