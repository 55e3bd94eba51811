* dcgain.spice: the line's DC gain from the pixel, X1's DC current
* ====================================================================================================
* At DC the level servo nulls V(Z2) - V(Y1) and C1 blocks the only other loop, so an operating point is
* the line's true DC. dcgain.py fails the run when ngspice reached it by a transient fallback.
.include bench/fixture.spice
.param code=4 rs=10k
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1
save v(line) vddip#branch

* pixel 0.70, 0.75, 0.80 V
dc vpix 0.70 0.80 0.05
wrdata dcgain_10k.txt v(line) vddip#branch

alterparam rs=100k
reset
dc vpix 0.70 0.80 0.05
wrdata dcgain_100k.txt v(line) vddip#branch
.endc
