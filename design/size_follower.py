#!/usr/bin/env python3
"""Sizes of albanc_follower (spice/follower.spice) from the gm/ID tables.

Follower: sg13_lv_nmos, gate LINE, drain VDD, source OUT, body VSS, 100 uA.
Sink: 10 NMOS units (w=2u l=2u, the bias block's convention) on NB, uncascoded.

Rule: L = 0.35 um (short enough for a small gate load, long enough for gm/gds
and matching); the narrowest W on a 2 um grid whose VGS at slow_cold (ss,
-20 C, 1.08 V, with the body effect of OUT) leaves the sink VDS,sat + 40 mV or
more with LINE at its 0.70 V floor, and whose estimated gate load stays within 30 fF (the estimate is
conservative, see CIN_MAX; the bench measures the real one).
Gate load: Cgd + Cgb in full, Cgs times (1 - A), A the follower's gain.
The sizes are copied by hand into spice/follower.spice; the bench
(bench/block/follower.spice) measures the real figures.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gmid  # noqa: E402

I_F = 100e-6         # A, 10 NMOS units
L_F = 0.35           # um
LINE_MIN_SC = 0.70   # V, the line's floor at slow_cold
VDD_SC = 1.08
SLOW_COLD = ("ss", -20)
BODY_N = 0.113       # dVT/dVSB (see design/size_bias.py)
MARGIN = 0.040       # V over the sink's VDS,sat
CIN_MAX = 30e-15     # F; the estimate takes Cgb in full and a low gain, so it reads
                     # high (the bench measures 22 fF where it says 27): the wire fits
W_UNIT, L_UNIT, M_SINK = 2.0, 2.0, 10


def follower_vgs(W, corner, line):
    """VGS of the follower at 100 uA with its source at OUT (body on VSS), by iteration."""
    out = 0.25
    for _ in range(20):
        vds = min(max((VDD_SC if corner == SLOW_COLD else 1.2) - out, 0.1), 0.9)
        vgs0 = gmid.vgs_for("nmos", L_F, W, I_F, vds, *corner)
        vgs = vgs0 + BODY_N * out
        out = line - vgs
    return vgs, out, vds


def main():
    try:
        gmid.load("nmos"); gmid.load("nmos", *SLOW_COLD); gmid.load("nmos", *SLOW_COLD, width=2)
    except gmid.TablesMissing as e:
        sys.exit(f"size_follower: {e}")
    # the sink unit's VDS,sat at slow_cold, from the narrow (W = 2 um) table
    v_u = gmid.vgs_for("nmos", L_UNIT, W_UNIT, 10e-6, 0.2, *SLOW_COLD, width=2)
    vdsat_sink = gmid.at_vgs("nmos", L_UNIT, v_u, 0.2, *SLOW_COLD, width=2)["vdsat"]
    print(f"sink: {M_SINK} NMOS units w={W_UNIT:g}u l={L_UNIT:g}u = 100 uA; VDS,sat at slow_cold "
          f"{vdsat_sink:.3f} V (W = 2 um table)")
    print(f"follower: L = {L_F} um; need OUT >= {vdsat_sink + MARGIN:.3f} V at slow_cold with LINE "
          f"{LINE_MIN_SC} V, gate load <= {CIN_MAX * 1e15:.0f} fF\n")
    print("   W    ng  gm/ID  VGS_sc  OUT_sc(0.70)  margin   Cin_est   A_est")
    choice = None
    for W in range(10, 42, 2):
        W = float(W)
        vgs_sc, out_sc, vds_sc = follower_vgs(W, SLOW_COLD, LINE_MIN_SC)
        vgs_tt = gmid.vgs_for("nmos", L_F, W, I_F, 0.6)
        p = gmid.at_vgs("nmos", L_F, vgs_tt, 0.6)
        w = W * 1e-6
        gm, gds = p["gm_w"] * w, p["gds_w"] * w
        gmb = 0.2 * gm                      # PSP gmb/gm at VSB ~0.35 V is near 0.2
        gds_sink = M_SINK * 10e-6 / 8.0     # unit: gm/gds ~ 24 at gm/ID 7.8 (about 1/8 V^-1 of I)
        a = gm / (gm + gmb + gds + gds_sink)
        cgs = p["cgs_w"] * w
        cin = (p["cgg_w"] * w - cgs) + cgs * (1 - a)
        margin = out_sc - vdsat_sink
        ng = max(1, int(round(W / 5.5)))   # fingers of about 5.5 um
        ok = margin >= MARGIN and cin <= CIN_MAX
        flag = "  <= chosen" if ok and choice is None else ""
        print(f"{W:5.0f}u  {ng:2d}  {p['gmid']:5.1f}  {vgs_sc:.3f}   {out_sc:.3f}        "
              f"{margin * 1e3:5.0f} mV  {cin * 1e15:5.1f} fF  {a:.3f}{flag}")
        if ok and choice is None:
            choice = (W, ng, p, vgs_sc, out_sc, cin, a)
    if choice is None:
        sys.exit("size_follower: no width meets both the headroom and the gate load")
    W, ng, p, vgs_sc, out_sc, cin, a = choice
    print(f"\nFOLLOWER  XMF sg13_lv_nmos w={W:g}u l={L_F}u ng={ng}: gm/ID {p['gmid']:.1f} at tt, "
          f"VGS {p['vgs']:.3f} V (tt, VSB 0), fT {p['ft'] / 1e9:.1f} GHz; OUT at slow_cold with LINE "
          f"0.70 V about {out_sc:.3f} V; gate load about {cin * 1e15:.0f} fF; gain about {a:.3f}")
    print(f"SINK      XMS sg13_lv_nmos w={W_UNIT:g}u l={L_UNIT:g}u m={M_SINK}: 10 NMOS units on NB, uncascoded")


if __name__ == "__main__":
    main()
