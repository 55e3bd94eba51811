* ==========================================================================
* bench/block/vr.spice: the VR buffer under its load in GCM-2
* ==========================================================================
* Architecture, blocks table (albanc_vr) and the design review's finding R6: VR is R1's return
* and sits in the signal path. The arrangement of the core: two albanc_vcii, VCII #1's X on a line
* held at 0.75 V through 10 kOhm with 4 pF; R2 = 15 rppd units from Z2 to Y1; R1 = 15 rppd units
* from X2 to VR; C1 = 4 pF cap_cmim from Z1 to Y2 (the VCIIs with the core's instance parameters); VR from albanc_vr
* (its level servo on this bench's own Y1 and Z2); biases from albanc_bias fed
* by an ideal 10 uA reference (bench side). The VR block has its own supply, read for its current.
* rppd unit: w = 1 um, l = 1.055 um (the R1 bank's unit), body on VSS. R2 here is 15 units, where
* the core has 18.
* Figures:
*   vr             V(VR) at the operating point (V)
*   dz2y1_mv       V(Z2) - V(Y1) (mV): the DC error that R2 turns into a current into Y1
*   iy1_ua         the DC current in R2, Z2 to Y1 (uA)
*   rout_1m_ohm, rout_50m_ohm, rout_peak_ohm   |Z| of VR from an AC current injected into VR
*                  with everything in place (peak over 1 kHz to 1 GHz)
*   noise_nv       output noise density of V(VR) at 1 MHz (nV/rtHz, .noise)
*   ivr_ua         the VR block's supply current, averaged over 1 us of a transient (uA)
*   vr_step_mv     peak deviation of V(VR) for +20 uA and -20 uA current steps into VR (1 ns edges)
*   vr_settle_ns   longest time after a step edge until V(VR) stays within 0.5 mV of where it
*                  ends before the next edge (ns)

.include spice/vcii.spice
.include spice/bias.spice
.include spice/vr.spice

* supplies: the canceller's and the bias block's, the VR block's own, the reference's
Vdd  vdd  0 {vdd}
Vddr vddr 0 {vdd}
Vref vref 0 {vdd}
Iibias vref ibias 10u
XB ibias nb nbc pb pbc vby vbx vbx1 pbw vdd 0 albanc_bias

* the line: pixel at 0.75 V through 10 kOhm, 4 pF (bench side)
Vpix pix 0 0.75
Rs pix line 10k
Cline line 0 4p

XV1 y1 line z1 pb pbw z1 nb vby vbx1 vdd 0 albanc_vcii ny=4 nz=16 wz5=5u wz6=0.7u wcs=25u wpx=17u wsh=2.5u lsh=1u wcx=5u lcx=2u wpc=12u
XV2 y2 x2 z2 pb pb pbc nb vby vbx vdd 0 albanc_vcii ny=8 nz=4 wz5=2.5u wz6=2u wcs=20u wpc=8u
XC1 y2 z1 cap_cmim w=51.6u l=51.6u
* R2: 15 units, Z2 to Y1, through a 0 V source that reads its current
XRR2_1 z2 r2_1 0 rppd w=1u l=1.055u
XRR2_2 r2_1 r2_2 0 rppd w=1u l=1.055u
XRR2_3 r2_2 r2_3 0 rppd w=1u l=1.055u
XRR2_4 r2_3 r2_4 0 rppd w=1u l=1.055u
XRR2_5 r2_4 r2_5 0 rppd w=1u l=1.055u
XRR2_6 r2_5 r2_6 0 rppd w=1u l=1.055u
XRR2_7 r2_6 r2_7 0 rppd w=1u l=1.055u
XRR2_8 r2_7 r2_8 0 rppd w=1u l=1.055u
XRR2_9 r2_8 r2_9 0 rppd w=1u l=1.055u
XRR2_10 r2_9 r2_10 0 rppd w=1u l=1.055u
XRR2_11 r2_10 r2_11 0 rppd w=1u l=1.055u
XRR2_12 r2_11 r2_12 0 rppd w=1u l=1.055u
XRR2_13 r2_12 r2_13 0 rppd w=1u l=1.055u
XRR2_14 r2_13 r2_14 0 rppd w=1u l=1.055u
XRR2_15 r2_14 r2e 0 rppd w=1u l=1.055u
Vir2 r2e y1 0
* R1: 15 units, X2 to VR
XRR1_1 x2 r1_1 0 rppd w=1u l=1.055u
XRR1_2 r1_1 r1_2 0 rppd w=1u l=1.055u
XRR1_3 r1_2 r1_3 0 rppd w=1u l=1.055u
XRR1_4 r1_3 r1_4 0 rppd w=1u l=1.055u
XRR1_5 r1_4 r1_5 0 rppd w=1u l=1.055u
XRR1_6 r1_5 r1_6 0 rppd w=1u l=1.055u
XRR1_7 r1_6 r1_7 0 rppd w=1u l=1.055u
XRR1_8 r1_7 r1_8 0 rppd w=1u l=1.055u
XRR1_9 r1_8 r1_9 0 rppd w=1u l=1.055u
XRR1_10 r1_9 r1_10 0 rppd w=1u l=1.055u
XRR1_11 r1_10 r1_11 0 rppd w=1u l=1.055u
XRR1_12 r1_11 r1_12 0 rppd w=1u l=1.055u
XRR1_13 r1_12 r1_13 0 rppd w=1u l=1.055u
XRR1_14 r1_13 r1_14 0 rppd w=1u l=1.055u
XRR1_15 r1_14 vr 0 rppd w=1u l=1.055u

* CFF's input on the line itself: this bench has no follower (the IP takes OUT, the follower's copy)
XVR vr y1 z2 line pb nb vddr 0 albanc_vr

* test current into VR: AC 1 A for Rout and noise; +20 uA from 2 us to 3 us, -20 uA from 4 us to 5 us
Iinj 0 vr dc 0 ac 1 pwl(0 0 2u 0 2.001u 20u 3u 20u 3.001u 0 4u 0 4.001u -20u 5u -20u 5.001u 0)

.control
set num_threads=1
save v(vr) v(z2) v(y1) i(vir2) i(vddr)
op
let vr = v(vr)
let dz2y1_mv = (v(z2) - v(y1)) * 1e3
let iy1_ua = i(vir2) * 1e6
echo "vr = $&vr"
echo "dz2y1_mv = $&dz2y1_mv"
echo "iy1_ua = $&iy1_ua"

ac dec 40 1e3 1e9
let zvr = mag(v(vr))
meas ac rout_1m_ohm find zvr at=1e6
meas ac rout_50m_ohm find zvr at=50e6
meas ac rout_peak_ohm max zvr

delete all
noise v(vr) Iinj lin 1 1e6 1e6
let noise_nv = onoise_spectrum * 1e9
echo "noise_nv = $&noise_nv"

save v(vr) i(vddr)
tran 0.2n 6u 0 0.5n
let vrt = v(vr)
meas tran ivr_a avg i(vddr) from=1u to=2u
let ivr_ua = -ivr_a * 1e6
echo "ivr_ua = $&ivr_ua"
meas tran v0 avg vrt from=1.5u to=2u
meas tran vmax max vrt from=2u to=6u
meas tran vmin min vrt from=2u to=6u
let dev1 = vmax - v0
let dev2 = v0 - vmin
let vr_step_mv = 1e3 * dev1
if dev2 > dev1
  let vr_step_mv = 1e3 * dev2
end
echo "vr_step_mv = $&vr_step_mv"
* settling: for each edge, the last time V(VR) is outside +-0.5 mV of its level just before the next edge
linearize vrt
let t = time
let vv = vrt
let n = length(t)
let worst = 0
foreach e 2u 3u 4u 5u
  let te = $e
  let tend = te + 1u - 2n
  let tfin = te + 1u - 10n
  let k = 0
  let vfin = 0
  let cnt = 0
  while k < n
    if t[k] >= tfin
      if t[k] <= tend
        let vfin = vfin + vv[k]
        let cnt = cnt + 1
      end
    end
    let k = k + 1
  end
  let vfin = vfin / cnt
  let last = te
  let k = 0
  while k < n
    if t[k] > te
      if t[k] < tend
        if abs(vv[k] - vfin) > 0.5m
          let last = t[k]
        end
      end
    end
    let k = k + 1
  end
  let s = (last - te) * 1e9
  if s > worst
    let worst = s
  end
end
let vr_settle_ns = worst
echo "vr_settle_ns = $&vr_settle_ns"
.endc
.end
