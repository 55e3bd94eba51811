Albanc bias block bench (blk_bias): copies, levels, supply current and start-up of albanc_bias
* The block alone under its real load: each gate line drives a unit as the blocks
* use it (NB and NBC a cascoded NMOS unit, PB and PBC a cascoded PMOS unit, NB an
* uncascoded NMOS unit at 0.25 V as in the follower, VBY a VBY reference unit
* over a unit sink, as the VCII's MN1). One transient: VDD and IBIAS ramp from 0
* in 1 us, the state at 20 us is the idle point.
* Figures: i_nunit_ua, i_punit_ua (cascoded unit copies), i_nunit_unc_ua
* (uncascoded at 0.25 V), vby, vy_mv (the VBY unit's source), ibias_total_ua
* (block supply plus the 10 uA IBIAS), ibias_excl_ref_ua (block supply, IBIAS
* excluded), startup_us (NB within 1% of its final value for good; from t = 0),
* startup_late_us (the same for a copy whose IBIAS arrives at 5 us, counted from
* 5 us), the gate
* lines nb, nbc, pb, pbc (V) and the unit VDS inside the block (mV).

.include spice/bias.spice

* supplies: the block's own (read for its current), the loads', the reference's
Vdd  vdd  0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd})
Vref vref 0 PWL(0 0 1u {vdd})

* reference: 10 uA ramping with VDD; a PMOS clamp gives it a real source's
* compliance (it cannot push IBIAS above its own supply); off in operation
Iibias vref ibias PWL(0 0 1u 10u)
XCLMP vref vref ibias vref sg13_lv_pmos w=0.5u l=0.5u

XB ibias nb nbc pb pbc vby vbx vdd 0 albanc_bias

* second copy: VDD up first, IBIAS arrives late (5 to 6 us), the case that needs
* the start-up device (without it the cascodes start on leakage alone: 22 us at
* slow_cold); on supplies of its own, unloaded
Vdd2  vdd2 0 PWL(0 0 1u {vdd})
Iib2  vdd2 ibias2 PWL(0 0 5u 0 6u 10u)
XCLM2 vdd2 vdd2 ibias2 vdd2 sg13_lv_pmos w=0.5u l=0.5u
XB2 ibias2 nb2 nbc2 pb2 pbc2 vby2 vbx2 vdd2 0 albanc_bias

* NMOS unit under its cascode, drain at 0.6 V
XLN1  ln1 nb 0 0 sg13_lv_nmos w=2u l=2u
XLNC1 lnd nbc ln1 0 sg13_lv_nmos w=2.5u l=0.5u
Vmn   lnd 0 0.6
* PMOS unit under its cascode, drain at 0.5 V
XLP1  lp1 pb vddl vddl sg13_lv_pmos w=8.5u l=2u
XLPC1 lpd pbc lp1 vddl sg13_lv_pmos w=10u l=0.5u
Vmp   lpd 0 0.5
* uncascoded NMOS unit at 0.25 V (the follower's sink)
XLN2  ln2 nb 0 0 sg13_lv_nmos w=2u l=2u
Vmn2  ln2 0 0.25
* VBY reference unit (MN1) over a unit sink; its drain at 0.6 V, where a PMOS
* unit diode above it would hold it (VDD - VSG of a PMOS unit at tt)
XLY   lyd vby ys 0 sg13_lv_nmos w=2u l=0.5u
Vly   lyd 0 0.6
XLYS  ys nb 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save v(nb) v(nb2) v(nbc) v(pb) v(pbc) v(vby) v(ys) v(ibias) v(vdd) v(xb.n0) v(xb.p2) v(xb.ny) v(ln1) v(lp1) i(vdd) i(vref) i(vmn) i(vmp) i(vmn2)
tran 2n 20u
let n = length(time) - 1
let nbfin = v(nb)[n]
let i_nunit_ua = -i(vmn)[n] * 1e6
let i_punit_ua = i(vmp)[n] * 1e6
let i_nunit_unc_ua = -i(vmn2)[n] * 1e6
let vby = v(vby)[n]
let vy_mv = v(ys)[n] * 1e3
let ibias_excl_ref_ua = -i(vdd)[n] * 1e6
let ibias_total_ua = (-i(vdd)[n] - i(vref)[n]) * 1e6
let bad = abs(v(nb) - nbfin) gt (0.01 * nbfin)
let startup_us = vecmax(time * bad) * 1e6
let nb2fin = v(nb2)[n]
let bad2 = abs(v(nb2) - nb2fin) gt (0.01 * nb2fin)
let startup_late_us = vecmax(time * bad2) * 1e6 - 5
let nb = nbfin
let nbc = v(nbc)[n]
let pb = v(pb)[n]
let pbc = v(pbc)[n]
let vds_mn0_mv = v(xb.n0)[n] * 1e3
let vsd_mp2_mv = (v(vdd)[n] - v(xb.p2)[n]) * 1e3
let vds_nunit_load_mv = v(ln1)[n] * 1e3
let vsd_punit_load_mv = (v(vdd)[n] - v(lp1)[n]) * 1e3
let vny_mv = v(xb.ny)[n] * 1e3
let vmax_ibias = vecmax(v(ibias))
echo "i_nunit_ua = $&i_nunit_ua"
echo "i_punit_ua = $&i_punit_ua"
echo "i_nunit_unc_ua = $&i_nunit_unc_ua"
echo "vby = $&vby"
echo "vy_mv = $&vy_mv"
echo "ibias_total_ua = $&ibias_total_ua"
echo "ibias_excl_ref_ua = $&ibias_excl_ref_ua"
echo "startup_us = $&startup_us"
echo "startup_late_us = $&startup_late_us"
echo "nb = $&nb"
echo "nbc = $&nbc"
echo "pb = $&pb"
echo "pbc = $&pbc"
echo "vds_mn0_mv = $&vds_mn0_mv"
echo "vsd_mp2_mv = $&vsd_mp2_mv"
echo "vds_nunit_load_mv = $&vds_nunit_load_mv"
echo "vsd_punit_load_mv = $&vsd_punit_load_mv"
echo "vny_mv = $&vny_mv"
echo "vmax_ibias = $&vmax_ibias"
.endc
.end
