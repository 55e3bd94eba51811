#!/usr/bin/env python3
"""Sizes of albanc_bias (spice/bias.spice) and the unit current-source convention.

Reads the gm/ID tables of `make tables` (tt 27 C; ss -20 C and ss 85 C for the
headroom checks) through design/gmid.py and prints every device with its reason.
The sizes are copied by hand into spice/bias.spice.

Unit convention (owned by the bias block; every current source of Albanc is a
multiple of these):
  NMOS unit      L = 2 um, 10 uA at tt, source on VSS, gate on NB
  PMOS unit      L = 2 um, 10 uA at tt, source on VDD, gate on PB
  NMOS cascode   L = 0.5 um, one per NMOS unit under it, gate on NBC
  PMOS cascode   L = 0.5 um, one per PMOS unit under it, gate on PBC
Rule for the unit W: the lowest gm/ID (best matching and noise per current),
on a 0.5 um grid, whose PSP VDS,sat at slow_cold (ss, -20 C), taken at VDS = 0.2 V,
is at most 0.21 V, so an uncascoded unit still works with about 0.2 V across it
there (the follower's sink).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gmid  # noqa: E402

IU = 10e-6          # unit current, A
L_UNIT = 2.0        # um
L_CASC = 0.5        # um
GMID_CASC = 14.0    # cascode units: moderate inversion, low VGS and VDS,sat
VDS_TARGET = 0.30   # V across a unit under its cascode at tt: VDS,sat(tt) + 70..80 mV
VY_TARGET = 0.25    # V, the VBY unit's source level at tt
W_VBY_REF = 2.0     # um, VBY reference unit (VCII's MN1 is m of these), l = 0.5 um
L_VBY_REF = 0.5
L_TRIODE = 4.0      # um, the triode devices that set VDS_TARGET and VY_TARGET
# Body effect dVT/dVSB at tt, l = 0.5 um, VSB 0..0.3 V (measured once on the kit's
# PSP: NMOS 0.284 -> 0.318 V, PMOS 0.365 -> 0.412 V); the tables are at VSB = 0.
BODY_N = 0.113
BODY_P = 0.158
SLOW_COLD = ("ss", -20)
SLOW_HOT = ("ss", 85)
W_GRID = 0.5        # um, widths rounded to this grid for the units
VDSAT_MAX = 0.21    # V: PSP VDS,sat at slow_cold, at VDS = 0.2 V ("about 0.2 V", 5% allowed)


def unit_width(kind):
    """Scan W on a 0.5 um grid: the narrowest W with VDS,sat(slow_cold) <= 0.20 V."""
    w = W_GRID
    while w <= 40:
        try:
            v = gmid.vgs_for(kind, L_UNIT, w, IU, 0.2, *SLOW_COLD)
        except ValueError:          # too narrow to carry 10 uA within the table's VGS
            w += W_GRID
            continue
        vdsat = gmid.at_vgs(kind, L_UNIT, v, 0.2, *SLOW_COLD)["vdsat"]
        if vdsat <= VDSAT_MAX:
            return w
        w += W_GRID
    raise SystemExit(f"size_bias: no {kind} unit width up to 40 um meets VDS,sat <= {VDSAT_MAX} V")


def op(kind, L, W, vds, corner=("tt", 27)):
    v = gmid.vgs_for(kind, L, W, IU, vds, *corner)
    p = gmid.at_vgs(kind, L, v, vds, *corner)
    return v, p


def triode_width(kind, L, vgs, vds):
    """Width at which a device at |VGS| = vgs carries IU with |VDS| = vds (triode)."""
    p = gmid.at_vgs(kind, L, vgs, vds)
    return IU / p["id_w"] * 1e6


def main():
    try:
        gmid.load("nmos"); gmid.load("pmos"); gmid.load("nmos", width=2)
        for c in (SLOW_COLD, SLOW_HOT):
            gmid.load("nmos", *c); gmid.load("pmos", *c)
    except gmid.TablesMissing as e:
        sys.exit(f"size_bias: {e} (make tables = python3 design/tables.py --all writes every table read here)")

    print("== Unit current sources (L = 2 um, 10 uA at tt) ==")
    units = {}
    for kind in ("nmos", "pmos"):
        w = unit_width(kind)
        units[kind] = w
        v, p = op(kind, L_UNIT, w, VDS_TARGET)
        vc, pc = op(kind, L_UNIT, w, 0.2, SLOW_COLD)
        vh, ph = op(kind, L_UNIT, w, VDS_TARGET, SLOW_HOT)
        print(f"{kind.upper()} unit  w={w:g}u l={L_UNIT:g}u : gm/ID {p['gmid']:.2f} /V, |VGS| {v:.3f} V, "
              f"VDS,sat {p['vdsat']:.3f} V, gm/gds {p['gm_gds']:.0f} at tt; "
              f"slow_cold VDS,sat {pc['vdsat']:.3f} V (gm/ID {pc['gmid']:.2f}); "
              f"slow_hot VDS,sat {ph['vdsat']:.3f} V")
        print(f"    reason: narrowest W (lowest gm/ID) whose VDS,sat at slow_cold (at VDS 0.2 V) "
              f"is <= {VDSAT_MAX} V, so an uncascoded unit works with about 0.2 V across it")
    wn, wp = units["nmos"], units["pmos"]

    print("\n== Cascode units (L = 0.5 um, one per unit under it) ==")
    casc = {}
    for kind in ("nmos", "pmos"):
        w = gmid.size(kind, L_CASC, GMID_CASC, IU, 0.2)
        w = round(w * 2) / 2
        v, p = op(kind, L_CASC, w, 0.2)
        casc[kind] = (w, v)
        print(f"{kind.upper()} cascode  w={w:g}u l={L_CASC:g}u : gm/ID {p['gmid']:.1f}, |VGS| {v:.3f} V "
              f"(VSB 0), VDS,sat {p['vdsat']:.3f} V; reason: moderate inversion keeps the cascode's "
              f"VGS and VDS,sat low (headroom at 1.08 V), short L keeps its capacitance low")
    wcn, vcn = casc["nmos"]
    wcp, vcp = casc["pmos"]

    print("\n== Cascode bias levels (wide-swing: unit VDS = VDS_TARGET) ==")
    nbc = VDS_TARGET + vcn + BODY_N * VDS_TARGET
    vsg_pbc = VDS_TARGET + vcp + BODY_P * VDS_TARGET
    print(f"NBC  = {VDS_TARGET} + VGS(casc N, VSB {VDS_TARGET}) = {nbc:.3f} V")
    print(f"PBC  = VDD - {vsg_pbc:.3f} V  ({1.2 - vsg_pbc:.3f} V at 1.2 V, {1.08 - vsg_pbc:.3f} V at 1.08 V)")
    wnb = triode_width("nmos", L_TRIODE, nbc, VDS_TARGET)
    wpb = triode_width("pmos", L_TRIODE, vsg_pbc, VDS_TARGET)
    print(f"MNB3 (NBC generator, triode under the NBC diode) w={wnb:.2f}u l={L_TRIODE:g}u: gate NBC, "
          f"carries 10 uA at VDS {VDS_TARGET} V (long L: tracks the unit's mobility and VT)")
    print(f"MPB4 (PBC generator, triode under the PBC diode) w={wpb:.2f}u l={L_TRIODE:g}u: gate PBC, "
          f"carries 10 uA at VSD {VDS_TARGET} V")

    print("\n== VBY ==")
    vy_gs = gmid.vgs_for("nmos", L_VBY_REF, W_VBY_REF, IU, 0.3) + BODY_N * VY_TARGET
    vby = VY_TARGET + vy_gs
    wt = triode_width("nmos", L_TRIODE, vby, VY_TARGET)
    print(f"MNY  w={W_VBY_REF:g}u l={L_VBY_REF:g}u diode: a copy of the VBY reference unit at 10 uA, "
          f"VGS {vy_gs:.3f} V with VSB {VY_TARGET} V: VBY = {vby:.3f} V tracks MN1's VGS over corners")
    print(f"MNT  w={wt:.2f}u l={L_TRIODE:g}u triode, gate VBY: sets MNY's source at {VY_TARGET} V "
          f"with 10 uA (self-cascode; its VDS rises with temperature as the units' VDS,sat does); "
          f"in the SPICE w=1.35u, centred on 0.250 V in blk_bias at tt (the table has no VSB)")
    for c in (("tt", 27), SLOW_COLD, SLOW_HOT):
        v, p = op("nmos", L_UNIT, wn, 0.25, c)
        print(f"    {c[0]} {c[1]:>3} C: NMOS unit VDS,sat {p['vdsat']:.3f} V under a 0.25 V Y level")

    vn2 = gmid.vgs_for("nmos", L_UNIT, wn, IU, VDS_TARGET, width=2)
    vn10 = gmid.vgs_for("nmos", L_UNIT, wn, IU, VDS_TARGET)
    print(f"\nNarrow width: the NMOS unit (W = 2 um table) needs VGS {vn2:.3f} V at 10 uA, "
          f"{(vn2 - vn10) * 1e3:.0f} mV above what the W = 10 um table says; gm/ID and VDS,sat "
          f"at equal current agree within 2%")
    print("\n== Input, start-up and filter ==")
    print(f"MN0  w={wn:g}u l={L_UNIT:g}u: the NMOS unit diode that sinks IBIAS, gate on the IBIAS pin "
          f"(drain of its cascode MNC0: low-voltage cascode diode, so MN0 sits at the same VDS as "
          f"every cascoded unit)")
    print(f"MNC0 w={wcn:g}u l={L_CASC:g}u: NMOS cascode unit on NBC")
    print("MS   w=0.5u l=1u: start-up; follows the IBIAS pin onto NBC only while IBIAS sits high and NBC "
          "low (all cascodes off); off by 0.25 V once NBC is up")
    print("RNB  rppd w=0.5u l=38u (~20 kOhm): IBIAS pin to the NB line; keeps the bench pin apart from "
          "the distributed line and with its gate capacitance lowers the reference's noise bandwidth")
    print("\nBranches: IBIAS (input) + PB + NBC + PBC + VBY = 5 x 10 uA = 50 uA at tt")
    print(f"\nUNIT SIZES: NMOS unit w={wn:g}u l={L_UNIT:g}u, PMOS unit w={wp:g}u l={L_UNIT:g}u, "
          f"10 uA each at tt; cascodes NMOS w={wcn:g}u l={L_CASC:g}u, PMOS w={wcp:g}u l={L_CASC:g}u")


if __name__ == "__main__":
    main()
