* core_bw: -3 dB bandwidth of the loaded line at code 6 over the bare line's, 10 kOhm source, on the
* drawn core (signoff/core.toml, row core_bw_ratio_code6). The deck instantiates albanc_core by name:
* signoff puts the core's extracted netlist in its place (its schematic with --schematic). Around it,
* as schematics, the rest of the IP wired as spice/albanc.spice wires it (bias, the VR buffer, the
* follower, the code logic on kit cells, and the top level's wire-load estimates of the bias lines),
* and the fixture of the canceller's benches: the pixel model (0.75 V DC, Rs) into a fixed 4 pF line,
* the sampling load on OUT (an sg13_lv switch held on and a 1 pF cap_cmim), and the bare line (the same
* line, follower and load, no canceller) on its own supply.
* H = V(LINE)/V(PIX) from 10 kHz to 5 GHz; the -3 dB point is the first falling crossing of
* H(10 kHz) - 3 dB, as in the bw bench.
.include spice/bias.spice
.include spice/vr.spice
.include spice/follower.spice
.include spice/ctrl.spice
.param code=6 rs=10k

* -- the canceller's line: the IP on its own supply --
VDDIP vddip 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 10u
VPIX pix 0 dc 0.75 ac 1
RS pix line {rs}
CLINE line 0 4p
VC0 code0 0 {vdd*(code-2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 code2 0 {vdd*floor(code/4)}
VRST rst_n 0 {vdd}
XBIAS ibias nb nbc pb pbc vby vbx vbx1 pbw vddip 0 albanc_bias
XCORE line vr y1 z2 s0 s1 s2 s0_b s1_b s2_b pb pbw pbc nb vby vbx vbx1 vddip 0 albanc_core
XVR vr y1 z2 out pb nb vddip 0 albanc_vr
XFOL line out nb vddip 0 albanc_follower
XCTRL code0 code1 code2 rst_n s0 s1 s2 s0_b s1_b s2_b vddip 0 albanc_ctrl
XCW_PB pb 0 cparasitic c=10f
XCW_NB nb 0 cparasitic c=10f
XCW_VBY vby 0 cparasitic c=10f
XCW_VBX vbx 0 cparasitic c=10f
XSW out outs vref 0 sg13_lv_nmos w=2u l=0.13u
XCS outs 0 cap_cmim w=25.8u l=25.8u

* -- the bare line: same line, follower and load, no canceller --
VDDB vddb 0 {vdd}
IREFB vref ibiasb 10u
VPIXB pixb 0 dc 0.75 ac 1
RSB pixb lineb {rs}
CLINEB lineb 0 4p
XBIASB ibiasb nbb nbcb pbb pbcb vbyb vbxb vbx1b pbwb vddb 0 albanc_bias
XFOLB lineb outb nbb vddb 0 albanc_follower
XSWB outb outsb vref 0 sg13_lv_nmos w=2u l=0.13u
XCSB outsb 0 cap_cmim w=25.8u l=25.8u

.control
ac dec 50 1e4 5e9
let hc = db(v(line))
let hb = db(v(lineb))
let tc = hc[0] - 3
let tb = hb[0] - 3
meas ac f6 when hc=$&tc fall=1
meas ac fbare when hb=$&tb fall=1
let bw_bare_mhz = fbare/1e6
let bw_code6_mhz = f6/1e6
let ratio_code6 = f6/fbare
echo bw_bare_mhz = $&bw_bare_mhz
echo bw_code6_mhz = $&bw_code6_mhz
echo ratio_code6 = $&ratio_code6
.endc
