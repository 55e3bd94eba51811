#!/usr/bin/env python3
"""Sizes of albanc_bias (spice/bias.spice) and the unit current-source convention.

Reads the gm/ID tables of `make tables` (tt 27 C; ss -20 C, ss 85 C, ff 85 C and
ff -20 C for the headroom checks) through design/gmid.py and prints every device
with its reason. The sizes are copied by hand into spice/bias.spice. The tables
are at VSB = 0: the two triode levels (MNB3, MPB4) and the followers' currents
are first guesses here and were then set on the block bench (blk_bias) and the
sat bench at the five corners; the script says which.

Unit convention (owned by the bias block; every current source of Albanc is a
multiple of these):
  NMOS unit      L = 2 um, 10 uA at tt, source on VSS, gate on NB
  PMOS unit      L = 2 um, 10 uA at tt, source on VDD, gate on PB
  NMOS cascode   L = 1 um, one per NMOS unit under it, gate on NBC
  PMOS cascode   L = 0.5 um, one per PMOS unit under it, gate on PBC
Rule for the unit W: the lowest gm/ID (best matching and noise per current),
on a 0.5 um grid, whose PSP VDS,sat at slow_cold (ss, -20 C), taken at VDS = 0.2 V,
is at most 0.21 V, so an uncascoded unit still works with about 0.2 V across it
there (the follower's sink).

Headroom checks (design review R17), printed with their figures:
  a low-voltage cascode diode (a unit with its gate on its cascode's drain)
  needs VGS(unit) >= VDS,sat(unit) + VDS,sat(cascode): it fails at ff 85 C, so
  the input unit's gate comes from the pin through a source follower (MNF);
  a cascoded NMOS unit under the PMOS reference diode needs VDD - VSG(PMOS unit)
  >= VDS,sat(unit) + VDS,sat(cascode): it fails at ss 85 C and 1.08 V, so the
  PMOS unit's gate comes from q through a source follower (MNFP);
  an NMOS unit on NB under PBC needs PBC >= VDS,sat(unit): it fails at ss 85 C,
  so PBC's sink runs at a quarter of a unit's current density (MN4).
Exits non-zero when a table is missing or a check that the design relies on
fails.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gmid  # noqa: E402

IU = 10e-6          # unit current, A
L_UNIT = 2.0        # um
L_CASC_N = 1.0      # um, NMOS cascode (less DIBL than 0.5 um: the two cascoded NMOS units match)
L_CASC_P = 0.5      # um, PMOS cascode (the VCIIs' MP1C)
GMID_CASC = 14.0    # cascode units: moderate inversion, low VGS and VDS,sat
VDS_TARGET = 0.30   # V across a unit under its cascode at tt: VDS,sat(tt) + 45..75 mV
VY_TARGET = 0.234   # V, the VBY unit's source level at tt (the Y level): with rppd high it is 0.26 V, under MN1's and X2's limits at 1.08 V, 85 C
W_VBY_REF = 8.0     # um, VBY reference unit (VCII's MN1 is m of these), l = 0.5 um
L_VBY_REF = 0.5
RPPD_SQ = 260.0     # Ohm per square, rppd at tt
L_TRIODE = 4.0      # um, the triode devices that set the units' VDS
# Body effect dVT/dVSB at tt, l = 0.5 um, VSB 0..0.3 V (measured once on the kit's
# PSP: NMOS 0.284 -> 0.318 V, PMOS 0.365 -> 0.412 V); the tables are at VSB = 0.
BODY_N = 0.113
BODY_P = 0.158
VDD_MIN = 1.08
CORNERS = {"tt": ("tt", 27, 1.2), "slow_cold": ("ss", -20, 1.08), "slow_hot": ("ss", 85, 1.08),
           "fast_hot": ("ff", 85, 1.32), "fast_cold": ("ff", -20, 1.32)}
W_GRID = 0.5        # um, widths rounded to this grid for the units
VDSAT_MAX = 0.21    # V: PSP VDS,sat at slow_cold, at VDS = 0.2 V ("about 0.2 V", 5% allowed)
I_FOL = 1.4e-6      # A, the input follower's current (its sink: an eighth of a unit, as a diode)
I_FOLP = 4.6e-6     # A, the PB follower's current (its sink half a unit, less the leaker)


def unit_width(kind):
    """Scan W on a 0.5 um grid: the narrowest W with VDS,sat(slow_cold) <= VDSAT_MAX."""
    w = W_GRID
    while w <= 40:
        try:
            v = gmid.vgs_for(kind, L_UNIT, w, IU, 0.2, "ss", -20)
        except ValueError:          # too narrow to carry 10 uA within the table's VGS
            w += W_GRID
            continue
        vdsat = gmid.at_vgs(kind, L_UNIT, v, 0.2, "ss", -20)["vdsat"]
        if vdsat <= VDSAT_MAX:
            return w
        w += W_GRID
    raise SystemExit(f"size_bias: no {kind} unit width up to 40 um meets VDS,sat <= {VDSAT_MAX} V")


def op(kind, L, W, vds, corner="tt", temp=27, current=IU):
    v = gmid.vgs_for(kind, L, W, current, vds, corner, temp)
    p = gmid.at_vgs(kind, L, v, vds, corner, temp)
    return v, p


def triode_width(kind, L, vgs, vds):
    """Width at which a device at |VGS| = vgs carries IU with |VDS| = vds (triode)."""
    p = gmid.at_vgs(kind, L, vgs, vds)
    return IU / p["id_w"] * 1e6


def main():
    try:
        for c, t, _ in CORNERS.values():
            gmid.load("nmos", c, t); gmid.load("pmos", c, t)
        gmid.load("nmos", width=2)
    except gmid.TablesMissing as e:
        sys.exit(f"size_bias: {e} (make tables = python3 design/tables.py --all writes every table read here)")
    failed = []

    print("== Unit current sources (L = 2 um, 10 uA at tt) ==")
    units = {}
    for kind in ("nmos", "pmos"):
        w = unit_width(kind)
        units[kind] = w
        v, p = op(kind, L_UNIT, w, VDS_TARGET)
        vc, pc = op(kind, L_UNIT, w, 0.2, "ss", -20)
        vh, ph = op(kind, L_UNIT, w, VDS_TARGET, "ss", 85)
        print(f"{kind.upper()} unit  w={w:g}u l={L_UNIT:g}u : gm/ID {p['gmid']:.2f} /V, |VGS| {v:.3f} V, "
              f"VDS,sat {p['vdsat']:.3f} V, gm/gds {p['gm_gds']:.0f} at tt; "
              f"slow_cold VDS,sat {pc['vdsat']:.3f} V (gm/ID {pc['gmid']:.2f}); "
              f"slow_hot VDS,sat {ph['vdsat']:.3f} V")
        print(f"    reason: narrowest W (lowest gm/ID) whose VDS,sat at slow_cold (at VDS 0.2 V) "
              f"is <= {VDSAT_MAX} V, so an uncascoded unit works with about 0.2 V across it")
    wn, wp = units["nmos"], units["pmos"]

    print("\n== Cascode units (moderate inversion, one per unit under it) ==")
    casc = {}
    for kind, L in (("nmos", L_CASC_N), ("pmos", L_CASC_P)):
        w = gmid.size(kind, L, GMID_CASC, IU, 0.2)
        w = round(w * 2) / 2
        v, p = op(kind, L, w, 0.2)
        casc[kind] = (w, v, L)
        print(f"{kind.upper()} cascode  w={w:g}u l={L:g}u : gm/ID {p['gmid']:.1f}, |VGS| {v:.3f} V "
              f"(VSB 0), VDS,sat {p['vdsat']:.3f} V; reason: moderate inversion keeps the cascode's "
              f"VGS and VDS,sat low (headroom at 1.08 V)"
              + ("; L = 1 um has less DIBL than 0.5 um, so the input's and the PB branch's cascodes, "
                 "whose drains differ by 0.1-0.4 V, leave their units within 15 mV" if kind == "nmos"
                 else "; short L keeps its capacitance low (the VCIIs' MP1C)"))
    wcn, vcn, lcn = casc["nmos"]
    wcp, vcp, lcp = casc["pmos"]

    print("\n== Headroom checks at the corners (design review R17) ==")
    print("corner      LV diode: VGS(unit) - VDS,sat(unit) - VDS,sat(casc)   "
          "PB branch: VDD - VSG(P unit) - VDS,sat(N unit) - VDS,sat(N casc)")
    lv_worst, pb_worst = 1.0, 1.0
    for name, (c, t, vdd) in CORNERS.items():
        vn, pn = op("nmos", L_UNIT, wn, VDS_TARGET, c, t)
        vcs = op("nmos", lcn, wcn, 0.2, c, t)[1]["vdsat"]
        vp, pp = op("pmos", L_UNIT, wp, VDS_TARGET, c, t)
        lv = vn - pn["vdsat"] - vcs
        pb = (VDD_MIN if c == "ss" else vdd) - vp - pn["vdsat"] - vcs
        lv_worst, pb_worst = min(lv_worst, lv), min(pb_worst, pb)
        print(f"{name:10s}  {lv * 1e3:+7.0f} mV (VGS {vn:.3f})                          "
              f"{pb * 1e3:+7.0f} mV (VSG {vp:.3f})")
    print(f"    a plain low-voltage cascode diode leaves {lv_worst * 1e3:+.0f} mV at its worst corner, "
          f"a cascoded NMOS copy under the PMOS diode {pb_worst * 1e3:+.0f} mV (two devices share it): "
          f"both diodes take their gate from a source follower instead")
    if lv_worst > 0.06 and pb_worst > 0.08:
        print("    (both would fit with 30 mV a device: the followers would not be needed)")

    print("\n== Input: IBIAS into a cascoded unit, gate from the pin through a follower ==")
    print(f"MN0  w={wn:g}u l={L_UNIT:g}u: NMOS unit that sinks IBIAS; gate NBI (the units' VGS)")
    print(f"MNC0 w={wcn:g}u l={lcn:g}u: NMOS cascode unit on NBC: MN0 at the cascoded units' VDS")
    wf, lf = 10.0, 2.0
    for name, (c, t, vdd) in CORNERS.items():
        vn = op("nmos", L_UNIT, wn, VDS_TARGET, c, t)[0]
        vf = gmid.vgs_for("nmos", lf, wf, I_FOL, VDS_TARGET, c, t) + BODY_N * vn
        vcs = op("nmos", lcn, wcn, 0.2, c, t)[1]["vdsat"]
        room = vf + vn - VDS_TARGET - vcs
        print(f"    {name:10s} NBI {vn:.3f} V, follower VGS {vf:.3f} V (body effect from the table's "
              f"slope), pin {vn + vf:.3f} V, MNC0 room over VDS,sat {room * 1e3:+.0f} mV with MN0 at "
              f"{VDS_TARGET} V")
        if room < 0:
            failed.append(f"MNC0 has no room at {name}")
    print(f"MNF  w={wf:g}u l={lf:g}u at {I_FOL * 1e6:.1f} uA: the follower from the pin to NBI; long L for a "
          f"VT that spreads less; its VGS is MNC0's room at fast_hot and the pin's height at slow_cold")
    print("MNFS w=0.5u l=4u: its sink, an eighth of a unit as a diode on NBI (always saturated)")
    print("CC   w=10u l=10u NMOS: about 0.7 pF at the pin, the loop's dominant pole (unity gain "
          "gm(MN0)/(2 pi CC) about 7 MHz); the follower's output pole is near 90 MHz")

    print("\n== PB: a cascoded NMOS copy into a PMOS unit whose gate follows q ==")
    wfp, lfp = 14.0, 0.5
    for name, (c, t, vdd) in CORNERS.items():
        v_supply = VDD_MIN if c == "ss" else vdd
        vp = op("pmos", L_UNIT, wp, VDS_TARGET, c, t)[0]
        pbi = v_supply - vp
        vfp = gmid.vgs_for("nmos", lfp, wfp, I_FOLP, 0.5, c, t) + BODY_N * pbi
        print(f"    {name:10s} VSG(P unit) {vp:.3f} V, follower VGS {vfp:.3f} V: VSD(MP2) "
              f"{vp - vfp:.3f} V, q {pbi + vfp:.3f} V")
        vsdat = op("pmos", L_UNIT, wp, VDS_TARGET, c, t)[1]["vdsat"]
        if vp - vfp < vsdat:
            failed.append(f"MP2 leaves saturation at {name}")
    print(f"MNFP w={wfp:g}u l={lfp:g}u at about {I_FOLP * 1e6:.0f} uA: its VGS tracks VSG(PMOS unit) - 0.3 V, "
          f"so MP2 sits near the cascoded PMOS units' VSD without a PMOS cascode, and q is high enough "
          f"for MN1 and its cascode")
    print("MNPS w=1u l=2u: its sink, half a unit on NBI; MPL w=0.15u l=20u (gate on VSS) leaks "
          "0.15-0.4 uA into PBI, which holds PB at VDD when there is no reference")
    print("CQ   cap_cmim w=25.8u l=25.8u: 1.0 pF at q, the PB loop's dominant pole (its output pole at PBI "
          "carries MP2, MP3, MP5 and the MP6 stack); a MIM, because a MOS gate at q (0.7-1.05 V) leaks "
          "into MP2's current at 85 C")

    print("\n== Cascode bias levels (wide-swing: unit VDS = VDS_TARGET) ==")
    nbc = VDS_TARGET + vcn + BODY_N * VDS_TARGET
    vsg_pbc = VDS_TARGET + vcp + BODY_P * VDS_TARGET
    print(f"NBC  = {VDS_TARGET} + VGS(casc N, VSB {VDS_TARGET}) = {nbc:.3f} V")
    print(f"PBC  = VDD - {vsg_pbc:.3f} V  ({1.2 - vsg_pbc:.3f} V at 1.2 V, {1.08 - vsg_pbc:.3f} V at 1.08 V)")
    wnb = triode_width("nmos", L_TRIODE, nbc, VDS_TARGET)
    wpb = triode_width("pmos", L_TRIODE, vsg_pbc, VDS_TARGET)
    print(f"MNB3 (NBC generator, triode under the NBC diode) l={L_TRIODE:g}u: first guess w={wnb:.2f}u "
          f"for {VDS_TARGET} V; set to w=1.4u on blk_bias and the sat bench: n3 = 0.29 V at tt, the units "
          f"at VDS,sat + 45..70 mV at the five corners (long L: tracks the unit's mobility and VT)")
    print(f"MPB4 (PBC generator, triode under the PBC diode) l={L_TRIODE:g}u: first guess w={wpb:.2f}u; "
          f"kept at the first cut's w=5u (VSD 0.31 V at tt, VDS,sat + 55..105 mV at the corners)")
    vdsat4 = []
    for name, (c, t, vdd) in CORNERS.items():
        v_supply = VDD_MIN if c == "ss" else vdd
        vsg_c = op("pmos", lcp, wcp, 0.2, c, t)[0] + BODY_P * VDS_TARGET
        pbc = v_supply - VDS_TARGET - vsg_c
        vu = op("nmos", L_UNIT, wn, pbc, c, t)[1]["vdsat"]
        v4 = op("nmos", L_UNIT, 4 * wn, max(pbc, 0.1), c, t)[1]["vdsat"]
        vdsat4.append((name, pbc, vu, v4))
        print(f"    {name:10s} PBC {pbc:.3f} V: a unit on NB needs {vu:.3f} V, four units at a "
              f"quarter density {v4:.3f} V")
        if pbc < v4:
            failed.append(f"MN4 leaves saturation at {name}")
    print(f"MN4  w={wn:g}u l={L_UNIT:g}u m=4: PBC's sink, four units at a quarter of a unit's current "
          f"density (gate G4), so it stays saturated at slow_hot's low PBC")
    print(f"MN4D w={wn:g}u l={L_UNIT:g}u: unit diode at 2.5 uA, fed by MP6A-D: four PMOS units in series "
          f"on PBI (one device of L = 8 um, a quarter unit)")

    print("\n== VBY ==")
    vy_gs = gmid.vgs_for("nmos", L_VBY_REF, W_VBY_REF, IU, 0.3) + BODY_N * VY_TARGET
    r_ny = VY_TARGET / IU
    print(f"MNY  w={W_VBY_REF:g}u l={L_VBY_REF:g}u diode: a copy of the VBY reference unit at 10 uA, "
          f"VGS {vy_gs:.3f} V with VSB {VY_TARGET} V: VBY = {VY_TARGET + vy_gs:.3f} V tracks MN1's VGS")
    print(f"RNY  rppd w=0.5u l={r_ny / RPPD_SQ * 0.5:.0f}u ({r_ny / 1e3:.0f} kOhm, {r_ny / RPPD_SQ:.0f} squares): "
          f"V(ny) = 10 uA x R = {VY_TARGET} V, the Y level (+-10% with the rppd corners)")

    print("\n== No reference (design review R12) ==")
    print("MDL  w=0.15u l=20u PMOS, gate on VSS: leaks 0.15-0.5 uA into D; MDN w=0.5u l=2u on NBI pulls D "
          "to VSS while the reference runs; MCL w=0.5u l=2u, gate D: clamps NBI (9-19 kOhm) without a "
          "reference, weaker than MNF at start-up")
    print("MS   w=0.5u l=1u: start-up (the first cut's): follows the IBIAS pin onto NBC only while the pin "
          "sits high and NBC low")
    print("\nBranches: IBIAS (input) + PB + NBC + PBC + VBY = 5 x 10 uA, followers 1.4 + 4.6 uA, the quarter "
          "unit 2.5 uA, leakers about 0.6 uA: 60 uA at tt")
    print(f"\nUNIT SIZES: NMOS unit w={wn:g}u l={L_UNIT:g}u, PMOS unit w={wp:g}u l={L_UNIT:g}u, "
          f"10 uA each at tt; cascodes NMOS w={wcn:g}u l={lcn:g}u, PMOS w={wcp:g}u l={lcp:g}u")
    if failed:
        sys.exit("size_bias: " + "; ".join(failed))


if __name__ == "__main__":
    main()
