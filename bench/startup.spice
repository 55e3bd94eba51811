* ==========================================================================
* startup.spice: power-up from 0 V, RST_N high and RST_N released
* ==========================================================================
* VDDIP and IBIAS rise together from 0 over 1 us, code 4 (startup, supply_current; design review R14,
* R15 and P1). Four runs of 60 us each: RST_N high throughout at 10 kOhm and at 100 kOhm, then the same
* two with RST_N held low until 6 us (5 us after the ramps end) and released with a 1 ns edge, which
* moves the code from 0 to 4 on a live line.
*
* Every run must end with the line moving less than 1 mV over its last 2 us, or startup.py stops: a
* run that still drifts is too short to give a final value.
.include bench/fixture.spice
.param code=4 rs=10k ramp=1 tr=1u
.csparam supply={vdd}
VPIX  pix  0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1

* ---- RST_N high ----
save v(line) vddip#branch @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
tran 2n 60u 0 10n uic
wrdata startup_10k.txt v(line) i(vddip) @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]

alterparam rs=100k
reset
save v(line) vddip#branch @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
tran 2n 60u 0 10n uic
wrdata startup_100k.txt v(line) i(vddip) @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]

* ---- RST_N low until 6 us ----
* reset restores VRST's steady level, so its waveform is set again after each one
alterparam rs=10k
reset
alter @vrst[pwl] = [ 0 0 6u 0 6.001u $&supply ]
save v(line) vddip#branch
tran 2n 60u 0 10n uic
wrdata startup_rst_10k.txt v(line) i(vddip)

alterparam rs=100k
reset
alter @vrst[pwl] = [ 0 0 6u 0 6.001u $&supply ]
save v(line) vddip#branch
tran 2n 60u 0 10n uic
wrdata startup_rst_100k.txt v(line) i(vddip)
.endc
