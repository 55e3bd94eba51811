Albanc bias block bench (blk_bias): copies, levels, supply current, start-up, loop steps and the no-reference state of albanc_bias
* The block alone under its real load: each gate line drives a unit as the blocks use it (NB and NBC
* a cascoded NMOS unit, PB and PBC a cascoded PMOS unit, NB an uncascoded NMOS unit at 0.25 V as the
* follower's sink at slow_cold, VBY the VCII's Y-sensor unit MN1 over a unit sink). One transient of
* 20 us: VDD and IBIAS ramp from 0 in 1 us, the state at 20 us is the idle point. Four copies of the
* block, each on supplies of its own:
*   XB   the loaded copy: copies, levels, supply current, start-up;
*   XB2  VDD up first, IBIAS arrives late (5 to 6 us): the case that needs the start-up device MS;
*   XB3  a 1 uA step on IBIAS at 15 us (10 ns edge): the two local loops (input follower at the IBIAS
*        pin, PB follower at node q) must settle without ringing;
*   XB4  no reference (IBIAS open): every source must stay off (design review R12, "IBIAS = 0").
* Figures: i_nunit_ua, i_punit_ua (cascoded unit copies), i_nunit_unc_ua (uncascoded at 0.25 V),
* vby, vy_mv (the Y-sensor unit's source), ibias_total_ua (block supply plus the 10 uA IBIAS),
* ibias_excl_ref_ua (block supply, IBIAS excluded), startup_us (NB within 1% of its final value for
* good; from t = 0), startup_late_us (the same for XB2, counted from 5 us), the gate lines nb, nbc,
* pb, pbc (V), the unit VDS inside the block and in the loads (mV), vny_mv (V(ny), the Y level),
* vibias (the IBIAS pin at the idle point: the reference source's compliance is VDD less it),
* vmax_ibias (its highest value during the run), nbi_step_ovs_pct and pbi_step_ovs_pct (overshoot of
* the loops' output nodes NBI and PBI after the step, % of their step), noref_nb_mv (NB without a
* reference), noref_pb_mv (VDD - PB without a reference), noref_idd_ua (XB4's supply current) and
* noref_inunit_na, noref_ipunit_na (an NMOS and a PMOS unit on XB4's lines).

.include spice/bias.spice

* supplies: the block's own (read for its current), the loads', the reference's
Vdd  vdd  0 PWL(0 0 1u {vdd})
Vddl vddl 0 PWL(0 0 1u {vdd})
Vref vref 0 PWL(0 0 1u {vdd})

* reference: 10 uA ramping with VDD; a PMOS clamp gives it a real source's
* compliance (it cannot push IBIAS above its own supply); off in operation
Iibias vref ibias PWL(0 0 1u 10u)
XCLMP vref vref ibias vref sg13_lv_pmos w=0.5u l=0.5u

XB ibias nb nbc pb pbc vby vbx vbx1 pbw vdd 0 albanc_bias

* XB2: VDD up first, IBIAS arrives late (5 to 6 us); unloaded
Vdd2  vdd2 0 PWL(0 0 1u {vdd})
Iib2  vdd2 ibias2 PWL(0 0 5u 0 6u 10u)
XCLM2 vdd2 vdd2 ibias2 vdd2 sg13_lv_pmos w=0.5u l=0.5u
XB2 ibias2 nb2 nbc2 pb2 pbc2 vby2 vbx2 pbw2 yl2 vdd2 0 albanc_bias

* XB3: 10 uA, then 11 uA from 15 us (10 ns edge); unloaded
Vdd3  vdd3 0 PWL(0 0 1u {vdd})
Iib3  vdd3 ibias3 PWL(0 0 1u 10u 15u 10u 15.01u 11u)
XCLM3 vdd3 vdd3 ibias3 vdd3 sg13_lv_pmos w=0.5u l=0.5u
XB3 ibias3 nb3 nbc3 pb3 pbc3 vby3 vbx3 pbw3 yl3 vdd3 0 albanc_bias

* XB4: no reference; an NMOS unit (at 0.35 V) and a PMOS unit (at VSD 0.45 V) on its lines
Vdd4  vdd4 0 PWL(0 0 1u {vdd})
XB4 ibias4 nb4 nbc4 pb4 pbc4 vby4 vbx4 pbw4 yl4 vdd4 0 albanc_bias
XLN4  ln4 nb4 0 0 sg13_lv_nmos w=2u l=2u
Vmn4  ln4 0 0.35
XLP4  lp4 pb4 vddl vddl sg13_lv_pmos w=8.5u l=2u
Vmp4  lp4 0 {vdd-0.45}

* NMOS unit under its cascode, drain at 0.6 V
XLN1  ln1 nb 0 0 sg13_lv_nmos w=2u l=2u
XLNC1 lnd nbc ln1 0 sg13_lv_nmos w=4.5u l=1u
Vmn   lnd 0 0.6
* PMOS unit under its cascode, drain at 0.5 V
XLP1  lp1 pb vddl vddl sg13_lv_pmos w=8.5u l=2u
XLPC1 lpd pbc lp1 vddl sg13_lv_pmos w=10u l=0.5u
Vmp   lpd 0 0.5
* uncascoded NMOS unit at 0.25 V (the follower's sink)
XLN2  ln2 nb 0 0 sg13_lv_nmos w=2u l=2u
Vmn2  ln2 0 0.25
* the VCII's Y-sensor unit MN1 (w = 8 um, l = 0.5 um, 10 uA) over a unit sink; its drain at 0.6 V,
* where a PMOS unit above it would hold it
XLY   lyd vby ys 0 sg13_lv_nmos w=8u l=0.5u
Vly   lyd 0 0.6
XLYS  ys nb 0 0 sg13_lv_nmos w=2u l=2u

.control
set num_threads=1
save v(nb) v(nb2) v(nbc) v(pb) v(pbc) v(vby) v(ys) v(ibias) v(vdd) v(xb.n0) v(xb.q) v(xb.ny) v(ln1) v(lp1)
+ v(xb3.nbi) v(xb3.pbi) v(nb4) v(pb4) v(vdd4)
+ i(vdd) i(vref) i(vmn) i(vmp) i(vmn2) i(vdd4) i(vmn4) i(vmp4)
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
let vsd_mp2_mv = (v(vdd)[n] - v(xb.q)[n]) * 1e3
let vds_nunit_load_mv = v(ln1)[n] * 1e3
let vsd_punit_load_mv = (v(vdd)[n] - v(lp1)[n]) * 1e3
let vny_mv = v(xb.ny)[n] * 1e3
let vibias = v(ibias)[n]
let vmax_ibias = vecmax(v(ibias))
* step response of XB3: before = the mean of 14-15 us, after = the mean of 19-20 us
let before = time ge 14u and time lt 15u
let after = time ge 19u
let win = time ge 15u
let nbi0 = mean(v(xb3.nbi) * before) / mean(before)
let nbi1 = mean(v(xb3.nbi) * after) / mean(after)
let pbi0 = mean(v(xb3.pbi) * before) / mean(before)
let pbi1 = mean(v(xb3.pbi) * after) / mean(after)
let nbi_step_ovs_pct = (vecmax(v(xb3.nbi) * win) - nbi1) / (nbi1 - nbi0) * 100
let pbi_step_ovs_pct = (pbi1 - vecmin(v(xb3.pbi) + (1 - win) * 10)) / (pbi0 - pbi1) * 100
* XB4, no reference
let noref_nb_mv = v(nb4)[n] * 1e3
let noref_pb_mv = (v(vdd4)[n] - v(pb4)[n]) * 1e3
let noref_idd_ua = -i(vdd4)[n] * 1e6
let noref_inunit_na = -i(vmn4)[n] * 1e9
let noref_ipunit_na = i(vmp4)[n] * 1e9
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
echo "vibias = $&vibias"
echo "vmax_ibias = $&vmax_ibias"
echo "nbi_step_ovs_pct = $&nbi_step_ovs_pct"
echo "pbi_step_ovs_pct = $&pbi_step_ovs_pct"
echo "noref_nb_mv = $&noref_nb_mv"
echo "noref_pb_mv = $&noref_pb_mv"
echo "noref_idd_ua = $&noref_idd_ua"
echo "noref_inunit_na = $&noref_inunit_na"
echo "noref_ipunit_na = $&noref_ipunit_na"
.endc
.end
