Albanc VCII block bench (blk_vcii): one albanc_vcii under the core's loads, at the levels of the core
* Architecture, VCII row: loaded Ry, Rz <= 75 Ohm to 100 MHz, alpha*beta stable over corners, X's bias
* and offset, Cx. Two copies, each with its own albanc_bias (so one copy's test signal can't reach the
* other through the bias lines):
*  XA (as VCII #2, the core's instance parameters): Y takes C1 (4 pF cap_cmim) from a 100 Ohm source
*     (Z1's output) and a 1 A AC test current; X drives R1 (two R2 strings and a unit) to a 0.66 V
*     source (VR); Z drives R2 to a 0.234 V source (Y1, the Y level at tt). Ry = V(Y)/I,
*     beta = I(X)/I.
*  XB (as VCII #1, the core's instance parameters): X is driven by a 1 V AC source on 0.75 V DC (the
*     line); Z drives C1 to a 0.234 V source (Y2). alpha = V(Z)/V(X); Cx and Rx from X's admittance;
*     Rz from a test current into Z.
* The forced levels differ from the core's own (its VR servo sets X2): the in-core figures are the
*     reference (first-cut study, section 3).
.include spice/vcii.spice
.include spice/core.spice
.param vx=0.75
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 10u
XBIAS ibias nb nbc pb pbc vby vbx vbx1 pbw vdd 0 albanc_bias
IREFB vref ibiasb 10u
XBIASB ibiasb nbb nbcb pbb pbcb vbyb vbxb vbx1b pbwb vdd 0 albanc_bias

* -- XA: Y's input impedance and beta under C1, R1 and R2 --
VZ1 z1s 0 dc 0.26
RZ1 z1s z1 100
XC1A y_a z1 cap_cmim w=51.6u l=51.6u
IYA 0 y_a dc 0 ac 1
XA y_a x_a z_a pb pb pbc nb vby vbx vdd 0 albanc_vcii ny=8 nz=4 wz5=2.5u wz6=2u wcs=20u wpc=8u
* albanc_r2's port T, the lead's tap in the core, is left open on this bench (xrt1, xrt2, ylt, ylt2)
XR1A x_a xr xrt1 0 albanc_r2
XR1B xr xr2 xrt2 0 albanc_r2
XR1C xr2 vr 0 rppd w=1u l=1.055u
VVR vr 0 dc 0.66 ac 0
XR2A z_a yl ylt 0 albanc_r2
VYL yl 0 dc 0.234

* -- XB: alpha, Cx, Rx, Rz with X driven as the line --
VXB x_b 0 dc {vx} ac 1
XB y_b x_b z_b pbb pbwb z_b nbb vbyb vbx1b vdd 0 albanc_vcii ny=4 nz=16 wz5=5u wz6=0.7u wcs=25u wpx=17u wsh=2.5u lsh=1u wcx=5u lcx=2u wpc=12u
XC1B yc z_b cap_cmim w=51.6u l=51.6u
VYC yc 0 dc 0.234
XR2B y_b yl2 ylt2 0 albanc_r2
VYL2 yl2 0 dc 0.234
IZB 0 z_b dc 0 ac 0

.control
op
let ix_offset_ua = (i(vvr))*1e6
let iy_ua = i(vyl)*1e6
let y_level_mv = v(y_a)*1e3
echo y_level_mv = $&y_level_mv
print v(y_a) v(x_a) v(z_a) v(y_b) v(z_b)
echo ix_offset_ua = $&ix_offset_ua
ac dec 20 1e5 1e9
let ry = mag(v(y_a))
let beta = mag(i(vvr))
let alpha = mag(v(z_b)/v(x_b))
let cx = imag(-i(vxb))/(2*pi*frequency)
let gx = real(-i(vxb))
meas ac ry_1m_ohm find ry at=1e6
meas ac ry_100m_ohm find ry at=1e8
meas ac ry_peak_ohm max ry
meas ac beta_1m find beta at=1e6
meas ac alpha_1m find alpha at=1e6
meas ac cx_f find cx at=1e6
meas ac gx_s find gx at=1e5
let cx_ff = cx_f*1e15
let rx_kohm = 1e-3/gx_s
echo cx_ff = $&cx_ff
echo rx_kohm = $&rx_kohm
alter vxb ac = 0
alter izb ac = 1
ac dec 20 1e5 1e9
let rz = mag(v(z_b))
meas ac rz_1m_ohm find rz at=1e6
meas ac rz_100m_ohm find rz at=1e8
.endc
