* Bench fixture shared by Albanc's decks (architecture, benches):
* - the pixel model: each deck drives node PIX (0.75 V DC, 1 ns edges) and PIXB with the same waveform;
*   RS (the pixel's source resistance) feeds a fixed 4 pF line (metal: it does not follow the MIM corner);
* - the IP on its own supply source VDDIP (its current is the supply current, design review R9);
* - the sampling load on OUT: an sg13_lv switch held on and a 1 pF cap_cmim;
* - the bare line: the same line, follower and load, no canceller, on its own supply VDDB;
* - IBIAS: 10 uA from the bench's reference supply VREF, not counted in the IP's current.
* Parameters: rs (source resistance), code (0..7), rstn (1 = out of reset), rsnoise (1 = Rs is noisy),
* ramp (1: the IP's supply and IBIAS rise from 0 over tr, with 1 ns corners; 0: steady).
.include spice/albanc.spice
.include spice/core.spice
.param rs=10k code=4 rstn=1 rsnoise=1 ramp=0 tr=1u

* -- the canceller's line --
VDDIP vddip 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1n {vdd*(1-ramp)} {tr} {vdd})
VREF vref 0 {vdd}
IREF vref ibias dc 10u pwl(0 {10u*(1-ramp)} 1n {10u*(1-ramp)} {tr} 10u)
RS pix line {rs} noisy={rsnoise}
CLINE line 0 4p
VC0 code0 0 {vdd*(code-2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 code2 0 {vdd*floor(code/4)}
VRST rst_n 0 {vdd*rstn}
XDUT line out ibias code0 code1 code2 rst_n vddip 0 albanc
XSW out outs vref 0 sg13_lv_nmos w=2u l=0.13u
XCS outs 0 cap_cmim w=25.8u l=25.8u

* -- the bare line: same line, follower and load --
VDDB vddb 0 {vdd}
IREFB vref ibiasb 10u
RSB pixb lineb {rs} noisy={rsnoise}
CLINEB lineb 0 4p
XBIASB ibiasb nbb nbcb pbb pbcb vbyb vbxb vddb 0 albanc_bias
XFOLB lineb outb nbb vddb 0 albanc_follower
XSWB outb outsb vref 0 sg13_lv_nmos w=2u l=0.13u
XCSB outsb 0 cap_cmim w=25.8u l=25.8u
