#!/usr/bin/env python3
"""Sizing of albanc_vr, the VR buffer (architecture, blocks table and budgets; design review R6).

Reads the gm/ID tables of `make tables` through design/gmid.py and prints each device with its
operating point and the reason for its size. The sizes are copied by hand into spice/vr.spice.
Tables are for VSB = 0 (M1's body is on its source, so that holds for the output follower).
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

KT4 = 4 * 1.380649e-23 * 300.0
MIM_AREA, MIM_EDGE = 1.5e-15, 0.04e-15  # cap_cmim per um2 and per um of edge at tt

# (name, kind, W um, L um, I A, |VDS| V, reason)
DEVICES = [
    ("XMP1R", "pmos", 8.5, 2.0, 10e-6, 0.30, "one finger of the VCII's MP1: the Y replica at the sensor's density"),
    ("XMN1R", "nmos", 4.0, 1.0, 10e-6, 0.22, "one finger of MN1 on VBY: YR = V(Y)"),
    ("XMN2R", "nmos", 2.0, 1.0, 10e-6, 0.20, "one finger of MN2: the replica FVF's shunt"),
    ("XMN5R", "nmos", 2.5, 0.25, 20e-6, 0.25, "one 2.5 um finger of MN5 (w=10u ng=4): ZR = VR - VGS(MN5)"),
    ("XMN6R", "nmos", 2.5, 0.25, 20e-6, 0.20, "one finger of MN6: MN5R's drain at node A's level"),
    ("XMPA/B", "pmos", 2.0, 2.0, 0.55e-6, 0.40, "OTA pair, weak inversion: gm with CG sets the level loop near 50 kHz"),
    ("XMNA/B", "nmos", 1.0, 4.0, 0.55e-6, 0.25, "OTA mirror (drawn w=2u l=8u; the table stops at L = 4 um, so read at the same W/L): long L, low gds at G, 0.2-0.3 V"),
    ("XM1", "pmos", 60.0, 0.35, 30e-6, 0.25, "FVF input: gm1 sets Rout ~ 1/(gm1 gm2 rD) and VR's thermal noise"),
    ("XMS", "nmos", 6.0, 2.0, 30e-6, 0.42, "three NMOS units at NB: M1's current, long L for rD"),
    ("XM2", "nmos", 6.0, 0.25, 40e-6, 0.65, "FVF shunt: VGS about 0.42 V puts D there, leaving M1 0.25 V of VSD"),
    ("XMPS", "pmos", 59.5, 2.0, 70e-6, 0.50, "seven PMOS units: 70 uA = M1's 30 + M2's 40 (sources 20 uA with M2 at 20)"),
]


def oppoint(kind, W, L, I, vds, corner="tt", temp=27):
    vgs = gmid.vgs_for(kind, L, W, I, vds, corner, temp)
    p = gmid.at_vgs(kind, L, vgs, vds, corner, temp)
    return p


def main():
    try:
        gmid.load("nmos")
        gmid.load("pmos")
    except gmid.TablesMissing as e:
        sys.exit(str(e))
    print("albanc_vr sizes (tt, 27 C; slow_cold VGS in brackets)")
    g = {}
    for name, kind, W, L, I, vds, why in DEVICES:
        p = oppoint(kind, W, L, I, vds)
        try:
            ps = oppoint(kind, W, L, I, vds, "ss", -20)
            sc = f"[{ps['vgs']:.3f}]"
        except ValueError:
            sc = "[--]"
        g[name] = p["gmid"] * I
        print(f"{name:7s} {kind} W={W:5.1f}u L={L:4.2f}u I={I*1e6:5.1f}uA  |VGS|={p['vgs']:.3f} {sc} "
              f"gm/ID={p['gmid']:5.1f} gm={p['gmid']*I*1e6:6.1f}uS VDS,sat={p['vdsat']:.3f}  $ {why}")
    # output follower: Rout and noise estimates
    gm1, gm2 = g["XM1"], g["XM2"]
    p1 = oppoint("pmos", 60.0, 0.35, 30e-6, 0.25)
    ps = oppoint("nmos", 6.0, 2.0, 30e-6, 0.42)
    rD = 1.0 / (p1["gds_w"] * 60e-6 + ps["gds_w"] * 6e-6)
    print(f"\nFVF: gm1 = {gm1*1e6:.0f} uS, gm2 = {gm2*1e6:.0f} uS, rD = {rD/1e3:.0f} kOhm, "
          f"Rout(flat) ~ 1/(gm1*gm2*rD) = {1/(gm1*gm2*rD):.0f} Ohm")
    cD = 60e-6 * p1["cdd_w"] + 6e-6 * ps["cdd_w"] + 12e-6 * oppoint("nmos", 6.0, 0.25, 40e-6, 0.65)["cgg_w"] / 2
    L_eq = cD / (gm1 * gm2)
    print(f"     C_D ~ {cD*1e15:.0f} fF: L_eq = C_D/(gm1*gm2) = {L_eq*1e9:.0f} nH, "
          f"{2*math.pi*50e6*L_eq:.0f} Ohm at 50 MHz (adds to the flat part in quadrature)")
    print(f"     thermal noise of M1 referred to VR ~ sqrt(4kT/gm1) = {math.sqrt(KT4/gm1)*1e9:.1f} nV/rtHz "
          "(PSP adds about as much again: gamma ~ 1 and flicker at 1 MHz)")
    # level loop
    gmo = g["XMPA/B"]
    cg = 24 * 100e-12 * 0.8e-2 * 1e-0  # 24 x 100 um2 at ~0.8 fF/um2 (G at 0.2-0.3 V, partial inversion)
    print(f"\nLevel loop: gm(pair) = {gmo*1e6:.1f} uS, CG ~ {cg*1e12:.0f} pF, unity gain ~ "
          f"{gmo/(2*math.pi*cg)/1e3:.0f} kHz")
    i_n = math.sqrt(KT4 * (2 * 0.6 * gmo + 2 * 0.8 * g["XMNA/B"]))
    print(f"     OTA noise at G at 1 MHz ~ i_n/(w*CG) = {i_n/(2*math.pi*1e6*cg)*1e9:.1f} nV/rtHz")
    # The R1 bank's closed dR switch (codes 0, 2, 4, 6) puts its N3 side on VR undamped; at 36 x 36 um
    # the FVF kept 40.7 degrees at code 0, fast_hot (loops bench), so the zero of RD*CD is set under its
    # unity gain with that load (about 190 MHz).
    side, r_d = 45.0, 341.0
    c_d = MIM_AREA * side * side
    print(f"\nDecoupler: cap_cmim {side:g} x {side:g} um = {c_d*1e12:.2f} pF with one rppd unit ({r_d:.0f} Ohm) in series: "
          f"R ~ sqrt(L_eq/C) damps the resonance with the FVF's inductive output; the zero of RD*CD at "
          f"{1/(2*math.pi*r_d*c_d)/1e6:.0f} MHz lies under the FVF's unity gain with the bank's switches closed")
    # CFF: the servo's null moves with the line, 1.9 to 8.9 mV a volt over the corners (operating points
    # at 10 kOhm, code 6; design note on the line's last millivolt). CFF hangs on OUT, the follower's copy
    # of the line (DC gain 0.85 at tt), and moves G by CFF / C(G) a volt of OUT.
    c_g = MIM_AREA * (44 * 44 + 27 * 27) + MIM_EDGE * 4 * (44 + 27) + 0.25e-12  # CG, CGU and about 0.25 pF of XM1's gate
    side, a_fol = 3.95, 0.85
    c_ff = MIM_AREA * side * side + MIM_EDGE * 4 * side
    print(f"\nCFF: cap_cmim {side} x {side} um = {c_ff*1e15:.1f} fF on C(G) ~ {c_g*1e12:.2f} pF moves G "
          f"{c_ff/(c_g+c_ff)*a_fol*1e3:.1f} mV a volt of the line, between the null's 1.9 and 8.9 "
          f"(geometric middle {math.sqrt(1.9*8.9):.1f}); a sweep of the settle bench put 20-25 fF from the line over 35 fF")


if __name__ == "__main__":
    main()
