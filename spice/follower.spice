* albanc_follower: the column's output source follower (IHP SG13G2, sg13_lv MOS, 1.2 V)
*
* NMOS source follower: gate on LINE, drain on VDD, source on OUT, body on VSS;
* sink 100 uA = 10 NMOS units on NB, uncascoded (architecture, "Blocks":
* albanc_follower). Sizes from design/size_follower.py over the gm/ID tables.
* Targets: the sink stays saturated at slow_cold (ss, 1.08 V, -20 C) with LINE at
* 0.70 V, so OUT = 0.70 V - VGS(follower) must stay above the unit's VDS,sat
* (0.207 V there) with 40 mV to spare; LINE sees at most 30 fF. OUT drives the
* sampling load (an sg13_lv_nmos switch held on into a 1 pF cap_cmim), which is
* the bench's.
* Measured (blk_follower, schematic): sink VDS 0.240 V at slow_cold with LINE 0.70 V
* (VDS,sat 0.207 V: 33 mV to spare); gate load 19 fF; gain -1.28 dB at 1 MHz.
* MOS junction areas: as/ad/ps/pd are left out so that the kit's subcircuit
* computes them itself from w and ng. No ideal element: kit devices only.
.subckt albanc_follower LINE OUT NB VDD VSS
XMF  VDD LINE OUT VSS sg13_lv_nmos w=22u l=0.35u ng=4 m=1   ; follower: gm/ID ~15 at 100 uA; its low VGS keeps the sink saturated at slow_cold, gate load ~19 fF
XMS  OUT NB VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m=10        ; sink: 10 NMOS units on NB (100 uA), uncascoded for headroom
.ends albanc_follower
