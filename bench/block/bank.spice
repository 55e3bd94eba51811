* blk_bank: R1 bank and its logic under their real load (albanc_ctrl + albanc_r1bank)
*
* Architecture, blocks table (albanc_r1bank) and design review, finding R5: bank-only .ac
* at codes 6 and 7 (delay from the phase), the code law at every code, reset to code 0.
* A: X2's side, driven by an AC current source, with 30 fF to VSS for X2's own
* capacitance (Cx2 <= 30 fF). B: VR's side, held at 0.70 V by the bench.
* A second, identical ctrl + bank without the 30 fF gives the bank's own delay.
* A 15-unit rppd string (R2 as the core builds it, same unit) gives K(n) = R1(n)/R2.
* Prints, per code n: r1_code<n> (Ohm, Re V(A)/I at 1 MHz); then dr_ohm (slope of the
* least-squares line), step_err_pct, law_err_pct (worst |K(n)/((15+n)/15) - 1|),
* rst_ok, delay6_ps, delay7_ps (30 fF included), bankdelay6_ps, bankdelay7_ps (bank
* alone), from the phase of V(A)/I at 50 MHz, and tsw_ns (worst CODE edge to S/S_B at
* 90% of their swing, from a transient).

.include spice/ctrl.spice
.include spice/r1bank.spice

.param c0=0 c1=0 c2=0 rstn=1

VDD vdd 0 dc {vdd}
VSS vss 0 dc 0

* static code and reset levels from vdd-level sources
VC0 code0 0 dc {vdd*c0}
VC1 code1 0 dc {vdd*c1}
VC2 code2 0 dc {vdd*c2}
VRS rst_n 0 dc {vdd*rstn}

* ---- bank under X2's load ----
XCTL code0 code1 code2 rst_n s0 s1 s2 s0b s1b s2b vdd vss albanc_ctrl
XBNK a b s0 s1 s2 s0b s1b s2b vdd vss albanc_r1bank
CX2 a vss 30f
IA vss a dc 0 ac 1
VB b vss dc 0.70

* ---- bank alone (its own delay) ----
XCTLb code0 code1 code2 rst_n t0 t1 t2 t0b t1b t2b vdd vss albanc_ctrl
XBNKb ab bb t0 t1 t2 t0b t1b t2b vdd vss albanc_r1bank
IAb vss ab dc 0 ac 1
VBb bb vss dc 0.70

* ---- R2 replica: 15 units of the same rppd (core builds R2 so) ----
XR2_1  r2a   r2_1  vss rppd w=1.0u l=1.055u
XR2_2  r2_1  r2_2  vss rppd w=1.0u l=1.055u
XR2_3  r2_2  r2_3  vss rppd w=1.0u l=1.055u
XR2_4  r2_3  r2_4  vss rppd w=1.0u l=1.055u
XR2_5  r2_4  r2_5  vss rppd w=1.0u l=1.055u
XR2_6  r2_5  r2_6  vss rppd w=1.0u l=1.055u
XR2_7  r2_6  r2_7  vss rppd w=1.0u l=1.055u
XR2_8  r2_7  r2_8  vss rppd w=1.0u l=1.055u
XR2_9  r2_8  r2_9  vss rppd w=1.0u l=1.055u
XR2_10 r2_9  r2_10 vss rppd w=1.0u l=1.055u
XR2_11 r2_10 r2_11 vss rppd w=1.0u l=1.055u
XR2_12 r2_11 r2_12 vss rppd w=1.0u l=1.055u
XR2_13 r2_12 r2_13 vss rppd w=1.0u l=1.055u
XR2_14 r2_13 r2_14 vss rppd w=1.0u l=1.055u
XR2_15 r2_14 r2b   vss rppd w=1.0u l=1.055u
IR2 vss r2a dc 0 ac 1
VR2 r2b vss dc 0.70

* ---- switching time: a third ctrl on its own bank, CODE 0 -> 7 -> 0 ----
VT0 tc 0 dc 0 pulse(0 {vdd} 1n 100p 100p 10n 40n)
XCTLt tc tc tc vdd u0 u1 u2 u0b u1b u2b vdd vss albanc_ctrl
XBNKt at bt u0 u1 u2 u0b u1b u2b vdd vss albanc_r1bank
VBt bt vss dc 0.70
CXt at vss 30f

.control
set num_threads=1
save a ab r2a vdd u0 u1 u2 u0b u1b u2b tc
* codes 0..7, then RST_N = 0 with CODE = 7 (n = 8)
set rlist = ( )
set dlist = ( )
set blist = ( )
foreach n 0 1 2 3 4 5 6 7 8
  if $n < 8
    let b0 = $n % 2
    let b1 = floor($n / 2) % 2
    let b2 = floor($n / 4)
    let rs = 1
  else
    let b0 = 1
    let b1 = 1
    let b2 = 1
    let rs = 0
  end
  alterparam c0 = $&b0
  alterparam c1 = $&b1
  alterparam c2 = $&b2
  alterparam rstn = $&rs
  reset
  ac lin 1 1meg 1meg
  let r = real(v(a))
  let rr2 = real(v(r2a))
  set r2s = $&rr2
  if $n < 8
    echo r1_code$n = $&r
    set rlist = ( $rlist $&r )
  else
    set rrst = $&r
  end
  ac lin 1 50meg 50meg
  let d = -cph(v(a)) / (2*pi*50e6) * 1e12
  let db = -cph(v(ab)) / (2*pi*50e6) * 1e12
  if $n < 8
    set dlist = ( $dlist $&d )
    set blist = ( $blist $&db )
  end
end
compose r1 values $rlist
compose dl values $dlist
compose dlb values $blist
let r2v = $r2s
let r1rst = $rrst
let nn = vector(8)
let nbar = mean(nn)
* dR measured: slope of the least-squares line through R1(n)
let drm = mean((nn - nbar) * (r1 - mean(r1))) / mean((nn - nbar) * (nn - nbar))
let serr = 100 * vecmax(abs(r1 - r1[0] - nn * drm)) / drm
let lerr = 100 * vecmax(abs((r1 / r2v) / ((15 + nn) / 15) - 1))
let rok = abs(r1rst - r1[0]) / r1[0] lt 1e-3
let d6 = dl[6]
let d7 = dl[7]
let bd6 = dlb[6]
let bd7 = dlb[7]
echo dr_ohm = $&drm
echo r2_ohm = $&r2v
echo step_err_pct = $&serr
echo law_err_pct = $&lerr
echo rst_ok = $&rok
echo delay6_ps = $&d6
echo delay7_ps = $&d7
echo bankdelay6_ps = $&bd6
echo bankdelay7_ps = $&bd7
* switching time of the logic into the real gate loads (CODE 0 -> 7 at 1 ns, back at 11 ns)
alterparam rstn = 1
reset
tran 10p 25n
let vm = 0.5 * vdd[0]
let vh = 0.9 * vdd[0]
let vl = 0.1 * vdd[0]
meas tran tr0 trig v(tc) val=$&vm rise=1 targ v(u0) val=$&vh rise=1
meas tran tr1 trig v(tc) val=$&vm rise=1 targ v(u1) val=$&vh rise=1
meas tran tr2 trig v(tc) val=$&vm rise=1 targ v(u2) val=$&vh rise=1
meas tran tr3 trig v(tc) val=$&vm rise=1 targ v(u0b) val=$&vl fall=1
meas tran tr4 trig v(tc) val=$&vm rise=1 targ v(u1b) val=$&vl fall=1
meas tran tr5 trig v(tc) val=$&vm rise=1 targ v(u2b) val=$&vl fall=1
meas tran tf0 trig v(tc) val=$&vm fall=1 targ v(u0) val=$&vl fall=1
meas tran tf1 trig v(tc) val=$&vm fall=1 targ v(u1) val=$&vl fall=1
meas tran tf2 trig v(tc) val=$&vm fall=1 targ v(u2) val=$&vl fall=1
meas tran tf3 trig v(tc) val=$&vm fall=1 targ v(u0b) val=$&vh rise=1
meas tran tf4 trig v(tc) val=$&vm fall=1 targ v(u1b) val=$&vh rise=1
meas tran tf5 trig v(tc) val=$&vm fall=1 targ v(u2b) val=$&vh rise=1
compose tsw values $&tr0 $&tr1 $&tr2 $&tr3 $&tr4 $&tr5 $&tf0 $&tf1 $&tf2 $&tf3 $&tf4 $&tf5
let tswm = 1e9 * vecmax(tsw)
echo tsw_ns = $&tswm
.endc

.end
