* albanc: the IP's top level (second cut: the core drawn and simulated extracted, the other blocks as schematics)
*
* Ports (architecture, ports of the IP): LINE is the column line (X1 and the follower's gate); OUT the
* follower's output into the sampling load; IBIAS a 10 uA reference current into the bias block's input
* (its pin sits at 0.58-0.84 V over the corners: the reference needs 0.24 V at 1.08 V);
* CODE0..CODE2 the static code n (the line loses 2.2 + 0.15 n pF); RST_N low forces code 0.
.subckt albanc LINE OUT IBIAS CODE0 CODE1 CODE2 RST_N VDD VSS
XBIAS IBIAS NB NBC PB PBC VBY VBX VBX1 PBW VDD VSS albanc_bias  $ cascoded mirrors from IBIAS: every current source's gate line
XCORE LINE VR Y1 Z2 S0 S1 S2 S0_B S1_B S2_B PB PBW PBC NB VBY VBX VBX1 VDD VSS albanc_core  $ GCM-2: the negative capacitor on LINE (the drawn block)
XVR VR Y1 Z2 OUT PB NB VDD VSS albanc_vr  $ VR: R1's return, a low-impedance level servoed so that V(Z2) = V(Y1)
XFOL LINE OUT NB VDD VSS albanc_follower  $ the column's NMOS source follower into the sampling load
XCTRL CODE0 CODE1 CODE2 RST_N S0 S1 S2 S0_B S1_B S2_B VDD VSS albanc_ctrl  $ kit cells: code and reset to the bank's switch gates
XCW_PB PB VSS cparasitic c=10f  $ wire: bias line across the core
XCW_NB NB VSS cparasitic c=10f  $ wire: bias line across the core
XCW_VBY VBY VSS cparasitic c=10f  $ wire: bias line to both VCIIs' Y sensors
XCW_VBX VBX VSS cparasitic c=10f  $ wire: bias line to both VCIIs' X cascodes
XCW_VBX1 VBX1 VSS cparasitic c=5f  $ wire: bias line to VCII #1's X cascode
.ends albanc
