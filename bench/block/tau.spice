Albanc delay budget bench (blk_tau): where the canceller's delay tau = tau1 + tau2 + tauv goes
* Architecture, budgets (cancellation spread): 1 dB of peaking at top code with 10 kOhm needs
* tau <= 0.9 ns; tau1 = R1*(Cx2 + bank), tau2 = (Rz1 + Ry2)*C1, tauv the VCIIs' own poles.
* LINE is driven by a bench voltage source (no pixel, no line capacitor): the phase of each node's
* transfer from LINE at 20 MHz, less the ideal, is read as a delay. Every step is ideally in phase
* with LINE but the C1 current (+90 degrees) and what follows from it; the current that the line
* draws should lag V(LINE) by exactly 90 degrees (a negative capacitor).
*   d_z1: Z1 against LINE (buffer #1);  d_x2: X2 against the voltage across C1 less 90 degrees
*   (Rz1, Ry2, beta2, tau1: X2 sinks the current that enters Y2, so V(X2) follows -I(C1));
*   d_z2: Z2 against X2 (buffer #2);  d_r2: the voltage across R2 against Z2 (Ry1);
*   d_total: the line admittance of the canceller against -90 degrees (cn_20m_pf: its capacitance).
.include spice/albanc.spice
.include spice/core.spice
.param code=7
VDDIP vddip 0 {vdd}
VREF vref 0 {vdd}
IREF vref ibias 10u
VC0 code0 0 {vdd*(code-2*floor(code/2))}
VC1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 code2 0 {vdd*floor(code/4)}
VRST rst_n 0 {vdd}
VLINE line 0 dc 0.75 ac 1
XDUT line out ibias code0 code1 code2 rst_n vddip 0 albanc
XSW out outs vref 0 sg13_lv_nmos w=2u l=0.13u
XCS outs 0 cap_cmim w=25.8u l=25.8u
.control
ac lin 1 20e6 20e6
let w = 2*pi*20e6
let vz1 = v(xdut.xcore.z1)
let vc1 = v(xdut.xcore.y2) - vz1
let vx2 = v(xdut.xcore.x2)
let vz2 = v(xdut.z2)
let vr2 = vz2 - v(xdut.y1)
let d_z1_ns = -ph(vz1)/w*1e9
let d_x2_ns = -(ph(vx2/vc1) - pi/2)/w*1e9
let d_z2_ns = -ph(vz2/vx2)/w*1e9
let d_r2_ns = -ph(vr2/vz2)/w*1e9
let d_total_ns = -(ph(-i(vline)) + pi/2)/w*1e9
let cn_pf = -imag(-i(vline))/w*1e12
echo d_z1_ns = $&d_z1_ns
echo d_x2_ns = $&d_x2_ns
echo d_z2_ns = $&d_z2_ns
echo d_r2_ns = $&d_r2_ns
echo d_total_ns = $&d_total_ns
echo cn_20m_pf = $&cn_pf
.endc
