#!/usr/bin/env python3
"""Sizes of albanc_vcii (spice/vcii.spice) from the gm/ID tables of `make tables`.

The VCII is two flipped voltage followers (FVF): the Y sensor (MP1, MP1C, MN1, MN2; MN3, MN3C copy
MN2's current into X; MP3 feeds X) and the Z buffer (MP5, MN5, MN6). Each size below is checked at
tt, slow_cold and fast_hot against the headroom that the FVFs need, with the tables at each corner:

  sensor:  Y = VBY - VGS(MN1) is set by the bias block (about 0.16-0.22 V over corners);
           B = VGS(MN2), and MN1 needs B - Y >= VDS,sat(MN1);    Ry ~ 1/(gm1 * ro1 * gm2)
  buffer:  Z = X - VGS(MN5), A = VGS(MN6), and MN5 needs A - Z >= VDS,sat(MN5) with X at the line's
           0.75 V (its top, 0.83 V, at 160 mVpp)
  X:       MP3 needs VDD - X >= VDS,sat(MP3) at the top of the line's range
  noise:   X's current noise ~ sum of 4 kT gamma gm over MP1, MN2, MN3, MP3 (each passes to X with
           gain 1 in an FVF sensor), gamma = 0.8

The tables are at VSB = 0: MN1's and MN5's body effect is not in these numbers, so B - Y and A - Z
read high here; the VCII bench gives the simulated figures. Prints each device, its size and reason,
and the checks; exits non-zero when the tables are missing or a check fails at a corner.
"""
import math
import sys

import gmid

K_T = 1.380649e-23 * 300
CORNERS = [("tt", 27, 1.2), ("ss", -20, 1.08), ("ss", 85, 1.08), ("ff", 85, 1.32)]
# name: (kind, L um, W um per finger, fingers, current A, VDS for the look-up, reason)
DEVICES = {
    "MP1": ("pmos", 2.0, 8.5, 4, 40e-6, 0.3, "four PMOS units (the bias block's 10 uA unit): the sensor's 40 uA"),
    "MN1": ("nmos", 0.5, 2.0, 4, 40e-6, 0.2, "common gate on VBY, the VBY reference unit: short L for a fast sensor"),
    "MN2": ("nmos", 0.5, 0.75, 4, 40e-6, 0.18, "FVF shunt: W/L 1.5 a finger puts B above Y by more than MN1's VDS,sat"),
    "MN3": ("nmos", 0.5, 0.75, 4, 40e-6, 0.18, "copy of MN2 into X: beta = 1 nominal, X's 40 uA"),
    "MP3": ("pmos", 2.0, 8.5, 4, 40e-6, 0.3, "four PMOS units: X's class-A bias"),
    "MP5": ("pmos", 2.0, 8.5, 8, 80e-6, 0.3, "eight PMOS units: the buffer's 80 uA (Z2 drives R2 with up to +-25 uA)"),
    "MN5": ("nmos", 0.25, 2.5, 4, 80e-6, 0.2, "follower input: short L, W/L 40 keeps VGS and the gate load low"),
    "MN6": ("nmos", 0.5, 0.625, 4, 80e-6, 0.3, "FVF shunt: W/L 5 raises node A so MN5 stays saturated at fast_hot"),
}
Y_LEVEL = {("tt", 27): 0.17, ("ss", -20): 0.16, ("ss", 85): 0.21, ("ff", 85): 0.22}  # V(Y): bias and VCII benches
X_TOP = 0.83  # the line's top at 0.75 V + 80 mV


def point(name, corner, temp):
    kind, L, w, n, current, vds, _ = DEVICES[name]
    W = w * n
    width = 2 if kind == "nmos" and w <= 2.5 else 10  # narrow NMOS: the 2 um table (higher VT)
    try:
        vgs = gmid.vgs_for(kind, L, W, current, vds, corner, temp, width)
        op = gmid.at_vgs(kind, L, vgs, vds, corner, temp, width)
    except gmid.TablesMissing as error:
        sys.exit(str(error))
    op["vgs"] = vgs
    op["gm"] = op["gmid"] * current
    return op


def main():
    failed = []
    print(f"{'device':6} {'size':>22}  reason")
    for name, (kind, L, w, n, current, vds, reason) in DEVICES.items():
        print(f"{name:6} {f'w={w * n:g}u l={L:g}u ({n} f.)':>22}  {reason}")
    print()
    print(f"{'corner':8} {'gm/ID MN1':>9} {'B-Y':>6} {'need':>6} {'A-Z':>6} {'need':>6} {'VDD-Xtop':>8} {'need':>6} {'Ry est':>7} {'in,X':>9}")
    for corner, temp, vdd in CORNERS:
        ops = {name: point(name, corner, temp) for name in DEVICES}
        b_y = ops["MN2"]["vgs"] - Y_LEVEL[(corner, temp)]
        a_z = ops["MN6"]["vgs"] - (0.75 - ops["MN5"]["vgs"])
        head = vdd - X_TOP
        gm1, gm2 = ops["MN1"]["gm"], ops["MN2"]["gm"]
        ro1 = ops["MN1"]["gm_gds"] / gm1
        ry = 1 / (gm1 * ro1 * gm2)
        noise = math.sqrt(sum(4 * K_T * 0.8 * ops[d]["gm"] for d in ("MP1", "MN2", "MN3", "MP3")))
        checks = [(b_y, ops["MN1"]["vdsat"], "B - Y"), (a_z, ops["MN5"]["vdsat"], "A - Z"), (head, ops["MP3"]["vdsat"], "VDD - X")]
        print(f"{corner + str(temp):8} {ops['MN1']['gmid']:9.1f} {b_y:6.3f} {ops['MN1']['vdsat']:6.3f} {a_z:6.3f} {ops['MN5']['vdsat']:6.3f} "
              f"{head:8.3f} {ops['MP3']['vdsat']:6.3f} {ry:7.0f} {noise * 1e12:7.2f}pA")
        failed += [f"{what} at {corner} {temp} C: {have:.3f} V against {need:.3f} V" for have, need, what in checks if have < need]
    print()
    print("X's current noise is per rtHz at white-noise frequencies; the architecture's budget is 3 pA a VCII.")
    if failed:
        print("checks that fail: " + "; ".join(failed))
        sys.exit(1)


if __name__ == "__main__":
    main()
