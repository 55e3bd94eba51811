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
* Excluded by name (sat.py reads these lines: `* exclude <path below xdut>  <reason>`):
* exclude xbias.xmnb3  triode by design: gate NBC, sets n3 = the units' VDS under their cascodes
* exclude xbias.xmpb4  triode by design: gate PBC, sets VDD - V(p4), the PMOS units' VDS
* exclude xbias.xms    start-up device: off in operation (VGS about -0.25 V), its VDS means nothing
* exclude xbias.xcnb   MOS capacitor: NB's noise filter (drain, source and bulk on VSS)
* exclude xbias.xcpb   MOS capacitor: PB's noise filter (on VDD)
* exclude xbias.xcvby  MOS capacitor: VBY's noise filter
* exclude xbias.xcvbx  MOS capacitor: VBX's noise filter
* exclude xvr.xmrf     triode by design: the 1 MOhm resistor of NB's filter (gate on VDD, no DC current)
* exclude xvr.xmcf     MOS capacitor: the NB filter's capacitor
*
* To add a device: one `save` line below with its [vds] and [vdss] (the path as in the netlist, lower
* case, the PSP instance nsg13_lv_nmos or nsg13_lv_pmos), or an `* exclude` line above with the reason.
* A MOS of a group that is in neither list, and a listed device that is not in the netlist that ran
* (ngspice drops such a save without a word), stop sat.py with their names.
.include bench/fixture.spice
.param code=4 rs=10k ramp=0
VPIX pix 0 dc 0.75
VPIXB pixb 0 dc 0.75
.control
set num_threads=1
save v(line)
* -- VCII #1 (xdut.xcore.xv1) --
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
* -- VCII #2 (xdut.xcore.xv2) --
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
save @n.xdut.xbias.xmn1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmnc1.nsg13_lv_nmos[vds] @n.xdut.xbias.xmnc1.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmpc2.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpc2.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmp2.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp2.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmp3.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp3.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmncb.nsg13_lv_nmos[vds] @n.xdut.xbias.xmncb.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmpcb.nsg13_lv_pmos[vds] @n.xdut.xbias.xmpcb.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmn4.nsg13_lv_nmos[vds] @n.xdut.xbias.xmn4.nsg13_lv_nmos[vdss]
save @n.xdut.xbias.xmp5.nsg13_lv_pmos[vds] @n.xdut.xbias.xmp5.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmny.nsg13_lv_nmos[vds] @n.xdut.xbias.xmny.nsg13_lv_nmos[vdss]
* -- follower (xdut.xfol) --
save @n.xdut.xfol.xmf.nsg13_lv_nmos[vds] @n.xdut.xfol.xmf.nsg13_lv_nmos[vdss]
save @n.xdut.xfol.xms.nsg13_lv_nmos[vds] @n.xdut.xfol.xms.nsg13_lv_nmos[vdss]
tran 50n 20u
linearize
set filetype=ascii
write sat.raw
.endc
