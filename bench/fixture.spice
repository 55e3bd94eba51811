* Bench fixture shared by Albanc's decks (architecture, benches):
* - the pixel model: each deck drives node PIX (0.75 V DC, 1 ns edges) and PIXB with the same waveform;
*   RS (the pixel's source resistance) feeds a fixed 4 pF line (metal: it does not follow the MIM corner);
* - the IP on its own supply source VDDIP (its current is the supply current, design review R9);
* - the sampling load on OUT: an sg13_lv switch held on and a 1 pF cap_cmim;
* - the bare line: the same line, follower and load, no canceller, on its own supply VDDB;
* - IBIAS: 10 uA from the bench's reference supply VREF, not counted in the IP's current.
* Parameters: rs (source resistance), code (0..7), rstn (1 = out of reset), rsnoise (1 = Rs is noisy),
* ramp (1: the IP's supply and IBIAS rise from 0 over tr, with 1 ns corners; 0: steady),
* cline (the line's capacitance, both lines; 4 pF), iref (the IP's reference current; 10 uA),
* dcode1, tcode1, dcode2, tcode2 (a live code change, the mode decks: the CODE pins move from code to
* code + dcode1 at tcode1 and to code + dcode2 at tcode2, 1 ns edges; with both at 0 they stay static).
.include spice/albanc.spice
.include spice/core.spice
.param rs=10k code=4 rstn=1 rsnoise=1 ramp=0 tr=1u
.param cline=4p iref=10u dcode1=0 tcode1=1 dcode2=0 tcode2=2

* -- the canceller's line --
VDDIP vddip 0 dc {vdd} pwl(0 {vdd*(1-ramp)} 1n {vdd*(1-ramp)} {tr} {vdd})
VREF vref 0 {vdd}
IREF vref ibias dc {iref} pwl(0 {iref*(1-ramp)} 1n {iref*(1-ramp)} {tr} {iref})
RS pix line {rs} noisy={rsnoise}
CLINE line 0 {cline}
VC0 code0 0 dc {vdd*(code-2*floor((code)/2))} pwl(0 {vdd*(code-2*floor((code)/2))} {tcode1} {vdd*(code-2*floor((code)/2))} {tcode1+1n} {vdd*(code+dcode1-2*floor((code+dcode1)/2))}
+ {tcode2} {vdd*(code+dcode1-2*floor((code+dcode1)/2))} {tcode2+1n} {vdd*(code+dcode2-2*floor((code+dcode2)/2))})
VC1 code1 0 dc {vdd*(floor((code)/2)-2*floor((code)/4))} pwl(0 {vdd*(floor((code)/2)-2*floor((code)/4))} {tcode1} {vdd*(floor((code)/2)-2*floor((code)/4))} {tcode1+1n} {vdd*(floor((code+dcode1)/2)-2*floor((code+dcode1)/4))}
+ {tcode2} {vdd*(floor((code+dcode1)/2)-2*floor((code+dcode1)/4))} {tcode2+1n} {vdd*(floor((code+dcode2)/2)-2*floor((code+dcode2)/4))})
VC2 code2 0 dc {vdd*floor((code)/4)} pwl(0 {vdd*floor((code)/4)} {tcode1} {vdd*floor((code)/4)} {tcode1+1n} {vdd*floor((code+dcode1)/4)}
+ {tcode2} {vdd*floor((code+dcode1)/4)} {tcode2+1n} {vdd*floor((code+dcode2)/4)})
VRST rst_n 0 {vdd*rstn}
XDUT line out ibias code0 code1 code2 rst_n vddip 0 albanc
XSW out outs vref 0 sg13_lv_nmos w=2u l=0.13u
XCS outs 0 cap_cmim w=25.8u l=25.8u

* -- the bare line: same line, follower and load --
VDDB vddb 0 {vdd}
IREFB vref ibiasb 10u
RSB pixb lineb {rs} noisy={rsnoise}
CLINEB lineb 0 {cline}
XBIASB ibiasb nbb nbcb pbb pbcb vbyb vbxb vbx1b pbwb vddb 0 albanc_bias
XFOLB lineb outb nbb vddb 0 albanc_follower
XSWB outb outsb vref 0 sg13_lv_nmos w=2u l=0.13u
XCSB outsb 0 cap_cmim w=25.8u l=25.8u
