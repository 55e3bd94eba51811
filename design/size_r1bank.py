#!/usr/bin/env python3
"""Sizing of albanc_r1bank: the rppd unit, the switch widths, the folded trims.

Architecture, blocks table (albanc_r1bank) and design review, finding R5:
  R1 = R1_0 + n*dR, dR about 341 Ohm; segments 4dR, 2dR, dR from X2's side toward VR,
  each shorted by a transmission gate when its bit is 0; Ron <= 0.25*dR at the bank's
  DC level (0.70 V, VR 0.65-0.75 V) at slow_cold and slow_hot; each switch's Ron folded
  into its segment; the bank's delay sum C_k*R_k^2/R1 counts in tau1 (<= 0.3 ns with
  Cx2 <= 30 fF).

Inputs: a short ngspice sweep of our own over the kit's corner libraries (one thread,
temporary folder): the rppd unit's resistance against l, the TG halves' on-conductance
per micrometre at 0.65/0.70/0.75 V, and their off-state terminal capacitance per
micrometre. Prints every size and its reason; the sizes are copied by hand into the
bank's SPICE.
Run: python3 design/size_r1bank.py   (needs ngspice and $PDK_ROOT)
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

PDK_ROOT = os.environ.get("PDK_ROOT", "")
PDK = "ihp-sg13g2"
KIT_NGSPICE = os.path.join(PDK_ROOT, PDK, "libs.tech", "ngspice")

# Corners of the specification (process, rppd corner, VDD, temperature).
CORNERS = {
    "tt":        ("mos_tt", "res_typ", 1.20, 27),
    "slow_cold": ("mos_ss", "res_wcs", 1.08, -20),
    "slow_hot":  ("mos_ss", "res_wcs", 1.08, 85),
    "fast_hot":  ("mos_ff", "res_bcs", 1.32, 85),
    "fast_cold": ("mos_ff", "res_wcs", 1.32, -20),
}
DR_TARGET = 341.0          # Ohm at tt: dR of the architecture (0.91*R2*0.15 pF/C1)
UNIT_W = 1.0               # um: rppd unit width (2x the kit's 0.5 um minimum, for matching)
LMIN_RPPD = 0.5            # um: kit minimum rppd length
GRID = 0.005               # um: layout grid
L_MOS = 0.13               # um: minimum L, for the least capacitance per siemens
W_FINGER = 5.0             # um per finger: even ng, inner drains shared between fingers
VLEVELS = (0.65, 0.70, 0.75)
WREF = 10.0                # um: reference width of the sweeps


def die(msg):
    print("size_r1bank: " + msg, file=sys.stderr)
    sys.exit(1)


def run_ngspice(deck, workdir):
    path = os.path.join(workdir, "deck.sp")
    with open(path, "w") as f:
        f.write(deck)
    try:
        p = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True,
                           text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        die("ngspice did not run: %s" % e)
    vals = {}
    for line in p.stdout.splitlines():
        m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            vals[m.group(1)] = float(m.group(2))
    if not vals:
        die("ngspice printed no figure:\n" + p.stdout[-2000:] + p.stderr[-2000:])
    return vals


def header(corner):
    mos, res, vdd, temp = CORNERS[corner]
    return ("* size_r1bank sweep, corner %s\n.lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n"
            ".temp %g\n.param vdd=%g\n" % (corner, mos, res, temp, vdd))


def rppd_sweep(workdir, corner, lengths):
    """Resistance of a w=UNIT_W rppd at each length, 0.70 V common level, bn on 0."""
    deck = header(corner)
    for i, l in enumerate(lengths):
        deck += "XR%d a%d c 0 rppd w=%gu l=%gu\nVA%d a%d 0 dc 0.71\n" % (i, i, UNIT_W, l, i, i)
    deck += "VC c 0 dc 0.69\n.control\nset num_threads=1\nop\n"
    for i in range(len(lengths)):
        deck += "let r%d = 0.02/(-i(VA%d))\nprint r%d\n" % (i, i, i)
    deck += ".endc\n.end\n"
    v = run_ngspice(deck, workdir)
    return [v["r%d" % i] for i in range(len(lengths))]


def rppd_r(workdir, corner, w, l):
    deck = header(corner) + ("XR a c 0 rppd w=%gu l=%gu\nVA a 0 dc 0.71\nVC c 0 dc 0.69\n"
                             ".control\nset num_threads=1\nop\nlet r = 0.02/(-i(VA))\nprint r\n"
                             ".endc\n.end\n" % (w, l))
    return run_ngspice(deck, workdir)["r"]


def tg_sweep(workdir, corner):
    """On-conductance per um of each TG half (gate fully on) at each level, and the
    off-state capacitance per um seen at the drain side (even ng: inner drains)."""
    vdd = CORNERS[corner][2]
    ng = max(2, int(round(WREF / W_FINGER / 2)) * 2)
    deck = header(corner)
    for i, v in enumerate(VLEVELS):
        # PMOS alone (gate at VSS) and NMOS alone (gate at VDD), 10 mV across
        deck += ("XP%d pd%d 0 ps%d vdd sg13_lv_pmos w=%gu l=%gu ng=%d\n"
                 "VPD%d pd%d 0 dc %g\nVPS%d ps%d 0 dc %g\n" %
                 (i, i, i, WREF, L_MOS, ng, i, i, v + 0.005, i, i, v - 0.005))
        deck += ("XN%d nd%d vdd ns%d 0 sg13_lv_nmos w=%gu l=%gu ng=%d\n"
                 "VND%d nd%d 0 dc %g\nVNS%d ns%d 0 dc %g\n" %
                 (i, i, i, WREF, L_MOS, ng, i, i, v + 0.005, i, i, v - 0.005))
    # off-state: PMOS gate at VDD, NMOS gate at VSS, drain driven by AC at 0.70 V,
    # source held at 0.70 V (the other side of the open switch)
    deck += ("XPO cpd vdd cps vdd sg13_lv_pmos w=%gu l=%gu ng=%d\n"
             "XNO cnd 0 cns 0 sg13_lv_nmos w=%gu l=%gu ng=%d\n"
             "VCPD cpd 0 dc 0.70 ac 1\nVCPS cps 0 dc 0.70\n"
             "VCND cnd 0 dc 0.70 ac 1\nVCNS cns 0 dc 0.70\n"
             "XPN cpo 0 cpso vdd sg13_lv_pmos w=%gu l=%gu ng=%d\n"
             "XNN cno vdd cnso 0 sg13_lv_nmos w=%gu l=%gu ng=%d\n"
             "VCPO cpo 0 dc 0.70 ac 1\nVCPSO cpso 0 dc 0.70 ac 1\n"
             "VCNO cno 0 dc 0.70 ac 1\nVCNSO cnso 0 dc 0.70 ac 1\n"
             % (WREF, L_MOS, ng, WREF, L_MOS, ng, WREF, L_MOS, ng, WREF, L_MOS, ng))
    deck += "vdd vdd 0 dc %g\n.control\nset num_threads=1\nop\n" % vdd
    for i in range(len(VLEVELS)):
        deck += ("let gp%d = -i(VPD%d)/0.01/%g\nprint gp%d\n"
                 "let gn%d = -i(VND%d)/0.01/%g\nprint gn%d\n" % (i, i, WREF, i, i, i, WREF, i))
    # off caps: drain side alone; on-state caps: both terminals driven together
    deck += ("ac lin 1 1meg 1meg\n"
             "let cpoff = imag(-i(VCPD))/(2*pi*1e6)/%g\nprint cpoff\n"
             "let cnoff = imag(-i(VCND))/(2*pi*1e6)/%g\nprint cnoff\n"
             "let cpon = imag(-i(VCPO)-i(VCPSO))/(2*pi*1e6)/%g\nprint cpon\n"
             "let cnon = imag(-i(VCNO)-i(VCNSO))/(2*pi*1e6)/%g\nprint cnon\n"
             ".endc\n.end\n" % (WREF, WREF, WREF, WREF))
    v = run_ngspice(deck, workdir)
    gp = [v["gp%d" % i] for i in range(len(VLEVELS))]
    gn = [v["gn%d" % i] for i in range(len(VLEVELS))]
    return gp, gn, v["cpoff"], v["cnoff"], v["cpon"], v["cnon"]


def snap(x, grid):
    return round(round(x / grid) * grid, 6)


def main():
    if not os.path.isdir(KIT_NGSPICE):
        die("no kit under $PDK_ROOT (%s)" % KIT_NGSPICE)
    if shutil.which("ngspice") is None:
        die("ngspice not found")
    os.environ["PDK"] = PDK
    workdir = tempfile.mkdtemp(prefix="size_r1bank_")
    shutil.copy(os.path.join(KIT_NGSPICE, ".spiceinit"), workdir)
    try:
        design(workdir)
    finally:
        shutil.rmtree(workdir, ignore_errors=True)


def design(workdir):
    # ---- 1. the rppd unit: R = R_head + R_sq*l, solve for dR at tt ----
    ls = [1.0, 2.0]
    r = rppd_sweep(workdir, "tt", ls)
    slope = (r[1] - r[0]) / (ls[1] - ls[0])
    head = r[0] - slope * ls[0]
    l_unit = snap((DR_TARGET - head) / slope, GRID)
    r_unit = rppd_r(workdir, "tt", UNIT_W, l_unit)
    print("rppd at tt, w = %g um: R = %.1f Ohm (heads and contacts) + %.2f Ohm/um * l" %
          (UNIT_W, head, slope))
    print("unit: w = %g um, l = %.3f um -> %.2f Ohm at tt (dR target %.0f Ohm)" %
          (UNIT_W, l_unit, r_unit, DR_TARGET))
    for c in CORNERS:
        print("  unit at %-9s: %.1f Ohm" % (c, rppd_r(workdir, c, UNIT_W, l_unit)))

    # ---- 2. TG halves: conductance per um, capacitance per um ----
    tg = {}
    for c in CORNERS:
        tg[c] = tg_sweep(workdir, c)
        gp, gn, cpo, cno, cpn, cnn = tg[c]
        print("TG halves at %-9s (L = %.2f um), on-conductance in uS/um at %s V:" %
              (c, L_MOS, "/".join("%.2f" % v for v in VLEVELS)))
        print("    PMOS " + " ".join("%7.1f" % (g * 1e6) for g in gp) +
              "   NMOS " + " ".join("%7.1f" % (g * 1e6) for g in gn))
        print("    off cap at one side: PMOS %.2f fF/um, NMOS %.2f fF/um;"
              " on, both sides: PMOS %.2f, NMOS %.2f fF/um" %
              (cpo * 1e15, cno * 1e15, cpn * 1e15, cnn * 1e15))

    # ---- 3. switch sizes ----
    # NMOS half: at the bank's 0.70 V level its Vgs is only VDD - 0.70 V (0.38 V at slow):
    # it conducts nothing at slow corners and adds 0.6 fF/um; at fast corners it conducts
    # more than the PMOS per um and widens Ron's spread (K's spread). So it is a token
    # eighth of the PMOS: the gate stays complementary (a TG for any lower VR level).
    n_ratio = 0.125
    # Targets at 0.70 V, slow_cold and slow_hot, by the codes that close each switch:
    #  - 4dR switch: closed only at codes 0-3 (the least cancellation, wide stability
    #    margin); open at codes 4-7 its drain sits at node a1, 6-7 units from VR, where
    #    each fF costs about 0.7 ps of delay: the smallest switch meeting Ron <= 0.25*dR
    #    (0.23*dR: 8% margin).
    #  - 2dR switch: closed at codes 0,1,4,5 (mid code 4): Ron <= 0.18*dR for K's spread
    #    at code 4; its caps sit 1-3 units from VR (0.14 ps/fF).
    #  - dR switch: closed at codes 0,2,4,6 (codes 4 and 6): Ron <= 0.10*dR for K's spread
    #    at the high codes; its caps sit within one unit of VR (0.02 ps/fF).
    targets = {"4dR": 0.23, "2dR": 0.18, "1dR": 0.10}
    slow = ("slow_cold", "slow_hot")
    iv = VLEVELS.index(0.70)
    sizes = {}
    for name, frac in targets.items():
        ron_max = frac * DR_TARGET
        # worst conductance per um (PMOS + n_ratio*NMOS) over the slow corners at 0.70 V
        gworst = min(tg[c][0][iv] + n_ratio * tg[c][1][iv] for c in slow)
        wp = 1.0 / (ron_max * gworst)
        ng = max(2, 2 * int(math.ceil(wp / W_FINGER / 2)))
        wp = snap(max(wp, ng * 0.5), 0.1)
        wn = snap(max(n_ratio * wp, 0.15 * ng), 0.1)
        sizes[name] = (wp, wn, ng)
    print()
    print("Switch sizes (L = %.2f um, even ng: inner drains on the side toward X2):" % L_MOS)
    ron = {}
    for name, (wp, wn, ng) in sizes.items():
        rr = {}
        for c in CORNERS:
            gp, gn = tg[c][0], tg[c][1]
            rr[c] = [1.0 / (gp[i] * wp + gn[i] * wn) for i in range(len(VLEVELS))]
        ron[name] = rr
        print("  %s switch: PMOS w = %.2f um, NMOS w = %.2f um, ng = %d  (Ron <= %.2f*dR target)" %
              (name, wp, wn, ng, targets[name]))
        for c in CORNERS:
            print("     Ron at %-9s %s Ohm  (%.3f dR at 0.70 V)" %
                  (c, " ".join("%6.1f" % x for x in rr[c]), rr[c][iv] / DR_TARGET))
        cap = wp * tg["tt"][2] + wn * tg["tt"][3]
        print("     off-state cap at one side, tt: %.1f fF" % (cap * 1e15))

    # ---- 4. folded trims (tt, 0.70 V) ----
    print()
    rons = {k: ron[k]["tt"][iv] for k in ron}
    sum_ron = sum(rons.values())
    print("Folded Ron (tt, 0.70 V): " + ", ".join("%s %.1f Ohm" % (k, v) for k, v in rons.items()) +
          "; sum %.1f Ohm" % sum_ron)
    for k, nunits in (("4dR", 4), ("2dR", 2), ("1dR", 1)):
        rt = r_unit + rons[k]
        lt = snap((rt - head) / slope, GRID)
        print("  segment %s: %d unit(s), the last lengthened by Ron: w = %g, l = %.3f um (%.1f Ohm)"
              % (k, nunits, UNIT_W, lt, rppd_r(workdir, "tt", UNIT_W, lt)))
    # R1_0 = 15 units - sum(Ron): 14 units and one shorter trim (unit - sum Ron), or,
    # if that trim would be under the kit's minimum length, 13 units and a 2-unit trim.
    for nfull in (14, 13):
        rt = (15 - nfull) * r_unit - sum_ron
        lt = snap((rt - head) / slope, GRID)
        if lt >= LMIN_RPPD:
            break
    else:
        die("R1_0 trim shorter than the kit's minimum")
    print("  R1_0: %d units + trim w = %g, l = %.3f um (%.1f Ohm; target %.1f)"
          % (nfull, UNIT_W, lt, rppd_r(workdir, "tt", UNIT_W, lt), rt))

    # ---- 5. delay estimate, code 6 and 7, from the off caps (tt) ----
    print()
    c4 = sizes["4dR"][0] * tg["tt"][2] + sizes["4dR"][1] * tg["tt"][3]
    c2 = sizes["2dR"][0] * tg["tt"][2] + sizes["2dR"][1] * tg["tt"][3]
    c1 = sizes["1dR"][0] * tg["tt"][2] + sizes["1dR"][1] * tg["tt"][3]
    u = r_unit
    for code in (6, 7):
        r1 = (15 + code) * u
        # node resistances toward VR (code 6: the dR switch is closed)
        ra3 = u if code == 7 else rons["1dR"]
        ra2 = ra3 + 2 * u
        ra1 = ra2 + 4 * u
        d = (c4 * ra1 ** 2 + (c4 + c2) * ra2 ** 2 + (c2 + c1) * ra3 ** 2) / r1
        print("  code %d: switches' delay about %.0f ps (rppd's own and 30 fF at A not counted;"
              " 30 fF at A adds %.0f ps)" % (code, d * 1e12, 30e-15 * r1 * 1e12))


if __name__ == "__main__":
    main()
