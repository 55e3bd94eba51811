* ==========================================================================
* restart.spice: start-up after a short power-down
* ==========================================================================
* VDDIP and IBIAS rise together from 0 over 100 ns, settle for 60 us, fall to 0 over 1 us, stay off
* for 10 us and return over 100 ns (startup_return), at 10 kOhm and at 100 kOhm. A third run at
* 100 kOhm drops IBIAS alone the same way while VDDIP stays up. RST_N and the code pins follow VDDIP,
* as a column's logic supply does. Code 6, the pixel at 0.75 V. restart.py counts from the return's
* 90% at 71.09 us, with the start-up row's bands.
.include bench/fixture.spice
.param code=6 rs=10k ramp=1 tr=100n
.csparam supply={vdd}
.csparam bias={iref}
VPIX  pix  0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1

* ---- 10 kOhm ----
alter @vddip[pwl] = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
alter @iref[pwl]  = [ 0 0 100n $&bias 60u $&bias 61u 0 71u 0 71.1u $&bias ]
alter @vrst[pwl]  = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
alter @vc1[pwl]   = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
alter @vc2[pwl]   = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
save v(line) vddip#branch v(vddip)
tran 2n 131u 0 10n uic
wrdata restart_10k.txt v(line) i(vddip) v(vddip)

* ---- 100 kOhm ----
* reset restores the sources' own waveforms, so the power cycle is set again
alterparam rs=100k
reset
alter @vddip[pwl] = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
alter @iref[pwl]  = [ 0 0 100n $&bias 60u $&bias 61u 0 71u 0 71.1u $&bias ]
alter @vrst[pwl]  = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
alter @vc1[pwl]   = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
alter @vc2[pwl]   = [ 0 0 100n $&supply 60u $&supply 61u 0 71u 0 71.1u $&supply ]
save v(line) vddip#branch v(vddip)
tran 2n 131u 0 10n uic
wrdata restart_100k.txt v(line) i(vddip) v(vddip)

* ---- 100 kOhm, IBIAS alone ----
reset
alter @vddip[pwl] = [ 0 0 100n $&supply ]
alter @iref[pwl]  = [ 0 0 100n $&bias 60u $&bias 61u 0 71u 0 71.1u $&bias ]
alter @vrst[pwl]  = [ 0 0 100n $&supply ]
alter @vc1[pwl]   = [ 0 0 100n $&supply ]
alter @vc2[pwl]   = [ 0 0 100n $&supply ]
save v(line) vddip#branch v(vddip)
tran 2n 131u 0 10n uic
wrdata restart_ref_100k.txt v(line) i(vddip) v(vddip)
.endc
