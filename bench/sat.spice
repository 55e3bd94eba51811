* sat: saturation margins, VDS - VDS,sat of every MOS that the design needs saturated (design review
* R13, R17; architecture, second cut, operating points). Code 4, 10 kOhm source, the pixel at 0.75 V.
*
* The operating point is the end of a 20 us transient on a steady supply (not .op: a failed operating
* point silently becomes a transient one). sat.py checks that every margin and the line moved less
* than 0.5 mV over the last 5 us, that the operating point converged on its own (no fallback in the
* log), and that the MOS of the five groups below are exactly those saved here and excluded here.
*
* VDS and VDS,sat are the kit's PSP model's own operating-point outputs (OSDI instance inside the
* kit's subcircuit): @n.<path>.nsg13_lv_nmos[vds] and [vdss] (pmos alike). The PSP model gives both
* as magnitudes for a PMOS (sat.py takes magnitudes all the same). Checked against VGS - VT in this
* bench at tt: the bias's NMOS unit MN0 (10 uA) VGS 0.477 V, VT 0.229 V, VGS - VT 0.248 V, vdss
* 0.232 V; its PMOS unit MP2 VSG 0.585 V, |VT| 0.348 V, 0.237 V against vdss 0.225 V. In strong
* inversion vdss runs a little under VGS - VT (an NMOS unit alone at tt: 0.215 V at 0.221 V, 0.313 V
* at 0.371 V). Moderate inversion: the VR's OTA mirror MNB, VGS - VT 0.106 V, vdss 0.151 V. Weak
* inversion: vdss does not follow VGS - VT below zero but levels off at about 4 kT/q (0.107 V NMOS,
* 0.102 V PMOS at 27 C, VGS = 0), where the drain current, 1 - exp(-VDS q/kT), is within 2% of its
* saturated value: a weak-inversion device's margin is against that floor, and still means something.
*
* Groups (sat.py prints each one's least margin as margin_<group>_mv, the least of all as
* min_margin_mv, and the device that sets it on a line of its own, not as a figure):
*   xv1, xv2  both VCIIs (xdut.xcore.xv1, xdut.xcore.xv2)
*   xvr       the VR buffer (xdut.xvr, at the top level)
*   xbias     the bias (xdut.xbias)
*   xfol      the follower (xdut.xfol)
* Not in any group: the R1 bank's switches, the ctrl's kit cells and the bench's sampling switch
* (switches and logic, in triode or off by design).
*
* The core (xdut.xcore) is drawn, and the sign-off simulates its extracted netlist: flat, with its
* devices renumbered X0, X1, ... in no fixed order, so no save line can name them. The loop at the end
* of the saves asks for [vds] and [vdss] of xdut.xcore.x<k> for every k below 4000, as either MOS
* model; ngspice leaves those that are no device empty, and remzerovec drops them after the run. sat.py
* then names each extracted MOS by its schematic device, as LVS matched them: the core's schematic view
* (the cell's `schematic` in signoff/albanc.toml) is flattened with the extraction's net names (an
* inner net B of XV1 is xv1_b, a port takes its parent's net), and an extracted MOS of the same model
* on the same gate, body and drain and source (either way round) is a piece of that schematic device
* (several pieces make one finger-split or m-split device; their widths must add up to W times m,
* within 1%). So xcore.x217 on (Y1, xv1_b, VSS, VSS) is a piece of xcore.xv1.xmn2, and is judged in
* group xv1. Every piece is judged on its own. A MOS with every terminal on one net is a dummy (LVS
* drops it; it carries no current) and is left out; any other extracted MOS that no schematic device
* owns stops sat.py. The named VCII saves below serve the schematic view (signoff sim --schematic),
* where the core keeps its hierarchy; on the extracted core they are empty and dropped.
*
* Excluded by name (sat.py reads these lines: `* exclude <path below xdut>  <reason>`):
* exclude xbias.xmnb3  triode by design: gate NBC, sets n3 = the NMOS units' VDS under their cascodes
* exclude xbias.xmpb4  triode by design: gate PBC, sets VDD - V(p4), the PMOS units' VSD
* exclude xbias.xms    start-up device: off in operation, its VDS means nothing
* exclude xbias.xmdl   leaker: a 0.15-0.5 uA pull-up of the no-reference detector node (gate on VSS), triode or not
* exclude xbias.xmdn   switch: pulls the detector node to VSS while the reference runs (triode by design)
* exclude xbias.xmcl   clamp: holds NBI at VSS only without a reference; off in operation
* exclude xbias.xmpl   leaker: a 0.15-0.4 uA pull-up of PBI (gate on VSS) that holds PB at VDD without a reference
* exclude xbias.xmp6b  series stack: with xmp6a one PMOS of four units in series (a quarter unit), inner device in triode by design
* exclude xbias.xmp6c  series stack: as xmp6b
* exclude xbias.xmp6d  series stack: as xmp6b
* exclude xbias.xcc    MOS capacitor: compensation of the input loop at the IBIAS pin
* exclude xbias.xcnb   MOS capacitor: NB's noise filter (drain, source and bulk on VSS)
* exclude xbias.xcpb   MOS capacitor: PB's noise filter (on VDD)
* exclude xbias.xcvby  MOS capacitor: VBY's noise filter
* exclude xbias.xcvbx  MOS capacitor: VBX's noise filter
* exclude xbias.xcvbx1 MOS capacitor: VBX1's noise filter
* exclude xbias.xcpbw  MOS capacitor: PBW's decoupling (on VDD)
* exclude xcore.xv1.xmps2  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv1.xmps3  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv1.xmps4  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv1.xmps5  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv1.xmnk2  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xcore.xv1.xmnk3  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xcore.xv1.xmnk4  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xcore.xv1.xmnk5  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xcore.xv2.xmps2  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv2.xmps3  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv2.xmps4  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv2.xmps5  series stack: with xmps1 one PMOS of five units in series (the level shift's 2 uA), inner device in triode by design
* exclude xcore.xv2.xmnk2  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xcore.xv2.xmnk3  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xcore.xv2.xmnk4  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xcore.xv2.xmnk5  series stack: with xmnk1 one NMOS of five units in series (the level shift's sink), inner device in triode by design
* exclude xvr.xmrf     triode by design: the resistor of NB's filter (gate on VDD, no DC current)
* exclude xvr.xmcf     MOS capacitor: the NB filter's capacitor
* exclude xvr.xmpc     start-up timer: charges CW to VDD, so it sits in triode in operation
* exclude xvr.xmi1p    inverter of the start-up window: logic
* exclude xvr.xmi1n    inverter of the start-up window: logic
* exclude xvr.xmptb    booster: off G after start-up, its output free (copies of the servo's OTA)
* exclude xvr.xmpab    booster: as xmptb
* exclude xvr.xmpbb    booster: as xmptb
* exclude xvr.xmnab    booster: as xmptb
* exclude xvr.xmnbb    booster: as xmptb
* exclude xvr.xmsg1    switch: the booster's T-switch, open in operation
* exclude xvr.xmsg2    switch: as xmsg1
* exclude xvr.xmpgt    switch: holds the T-switch's middle node at VR in operation
* exclude xvr.xmsf     switch: shorts part of the Z2 filter during the start-up window, open in operation
* exclude xvr.xmpq     window reset: PB's detector, in triode against its pull-down in operation
* exclude xvr.xmnq1    window reset: the detector's pull-down (gate on VDD), triode in operation
* exclude xvr.xmnq2    window reset: as xmnq1, in series
* exclude xvr.xmnq3    window reset: as xmnq1, in series
* exclude xvr.xmnq4    window reset: as xmnq1, in series
* exclude xvr.xmqp     window reset: inverter, logic
* exclude xvr.xmqn     window reset: inverter, logic
* exclude xvr.xmr1     window reset: switch on W, open in operation
* exclude xvr.xmr2     window reset: as xmr1
*
* To add a device: one `save` line below with its [vds] and [vdss] (the path as in the netlist, lower
* case, the PSP instance nsg13_lv_nmos or nsg13_lv_pmos), or an `* exclude` line above with the reason
* (a core device by its schematic path: on the extracted core the exclusion takes all its pieces). A
* MOS of a group that is in neither list, and a listed device that is not in the netlist that ran
* (ngspice drops such a save without a word), stop sat.py with their names. On the extracted core a
* new device of a VCII needs no line: the numbered saves take it, and its schematic name is found.
.include bench/fixture.spice
.param code=4 rs=10k ramp=0
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1
save v(line)
* -- VCII #1 (xdut.xcore.xv1), as the schematic view names its devices --
save @n.xdut.xcore.xv1.xmp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xv1.xmp1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv1.xmp1c.nsg13_lv_pmos[vds] @n.xdut.xcore.xv1.xmp1c.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv1.xmn1.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv1.xmn2.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn2.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv1.xmn3.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn3.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv1.xmn3c.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn3c.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos[vds] @n.xdut.xcore.xv1.xmp3.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv1.xmp5.nsg13_lv_pmos[vds] @n.xdut.xcore.xv1.xmp5.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv1.xmn5.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn5.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv1.xmn6.nsg13_lv_nmos[vds] @n.xdut.xcore.xv1.xmn6.nsg13_lv_nmos[vdss]
* -- VCII #2 (xdut.xcore.xv2), as the schematic view names its devices --
save @n.xdut.xcore.xv2.xmp1.nsg13_lv_pmos[vds] @n.xdut.xcore.xv2.xmp1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv2.xmp1c.nsg13_lv_pmos[vds] @n.xdut.xcore.xv2.xmp1c.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv2.xmn1.nsg13_lv_nmos[vds] @n.xdut.xcore.xv2.xmn1.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv2.xmn2.nsg13_lv_nmos[vds] @n.xdut.xcore.xv2.xmn2.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv2.xmn3.nsg13_lv_nmos[vds] @n.xdut.xcore.xv2.xmn3.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv2.xmn3c.nsg13_lv_nmos[vds] @n.xdut.xcore.xv2.xmn3c.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv2.xmp3.nsg13_lv_pmos[vds] @n.xdut.xcore.xv2.xmp3.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv2.xmp5.nsg13_lv_pmos[vds] @n.xdut.xcore.xv2.xmp5.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xv2.xmn5.nsg13_lv_nmos[vds] @n.xdut.xcore.xv2.xmn5.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xv2.xmn6.nsg13_lv_nmos[vds] @n.xdut.xcore.xv2.xmn6.nsg13_lv_nmos[vdss]
* -- VR buffer (xdut.xvr) --
save @n.xdut.xvr.xmpt.nsg13_lv_pmos[vds] @n.xdut.xvr.xmpt.nsg13_lv_pmos[vdss]
save @n.xdut.xvr.xmpa.nsg13_lv_pmos[vds] @n.xdut.xvr.xmpa.nsg13_lv_pmos[vdss]
save @n.xdut.xvr.xmpb.nsg13_lv_pmos[vds] @n.xdut.xvr.xmpb.nsg13_lv_pmos[vdss]
save @n.xdut.xvr.xmna.nsg13_lv_nmos[vds] @n.xdut.xvr.xmna.nsg13_lv_nmos[vdss]
save @n.xdut.xvr.xmnb.nsg13_lv_nmos[vds] @n.xdut.xvr.xmnb.nsg13_lv_nmos[vdss]
save @n.xdut.xvr.xm1.nsg13_lv_pmos[vds] @n.xdut.xvr.xm1.nsg13_lv_pmos[vdss]
save @n.xdut.xvr.xms.nsg13_lv_nmos[vds] @n.xdut.xvr.xms.nsg13_lv_nmos[vdss]
save @n.xdut.xvr.xm2.nsg13_lv_nmos[vds] @n.xdut.xvr.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xvr.xmps.nsg13_lv_pmos[vds] @n.xdut.xvr.xmps.nsg13_lv_pmos[vdss]
* -- bias (xdut.xbias) --
save @n.xdut.xbias.xmnc0.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnc0.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmn0.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn0.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmnf.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnf.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmnfs.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnfs.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmnc1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnc1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmp2.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmnfp.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnfp.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmnps.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnps.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmp3.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp3.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmncb.nsg13_lv_nmos[vds] @n.xdut.xbias.xmncb.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmpcb.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpcb.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmn4.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn4.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmn4d.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn4d.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmp6a.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp6a.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmp5.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp5.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmny.nsg13_lv_nmos[vds] @n.xdut.xbias.xmny.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmp5a.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp5a.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmnx1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnx1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmn7.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn7.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmnc7.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnc7.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmp7.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp7.nsg13_lv_pmos[vdss]
* -- follower (xdut.xfol) --
save @n.xdut.xfol.xmf.nsg13_lv_nmos[vds] @n.xdut.xfol.xmf.nsg13_lv_nmos[vdss]
save @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
* -- the extracted core (xdut.xcore, flat): every device number below 4000, either MOS model --
let k = 0
while k < 4000
  set kk = $&k
  save @n.xdut.xcore.x{$kk}.nsg13_lv_nmos[vds] @n.xdut.xcore.x{$kk}.nsg13_lv_nmos[vdss] @n.xdut.xcore.x{$kk}.nsg13_lv_pmos[vds] @n.xdut.xcore.x{$kk}.nsg13_lv_pmos[vdss]
  let k = k + 1
end
tran 50n 20u
remzerovec
linearize
set filetype=ascii
write sat.raw
.endc
