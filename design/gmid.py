"""gm/ID look-up over the tables of `make tables` (design/tables.py).

Units: L and W in um, currents in A, voltages in V (magnitudes for the PMOS),
capacitances per width in F/m, fT in Hz.

    load(kind, corner="tt", temp=27, width=10) -> dict of arrays (the .npz)
    (every call below takes corner, temp and width too; width picks the table
    swept at that W, for narrow devices: their VT is higher than W = 10 um says)
    lookup(kind, L, gmid, vds, ...)           -> dict(vgs, id_w, gm_gds, ft, cgs_w, cgg_w,
                                                      cdd_w, vth, vdsat, gmid)
    at_vgs(kind, L, vgs, vds, ...)            -> the same dict at a given VGS
    size(kind, L, gmid, id, vds, ...)         -> W in um carrying id at that gm/ID

L and VDS between grid points are interpolated (linear in log L, linear in VDS);
gm/ID is then solved on the strong-inversion side of its peak (where it falls
monotonically with VGS).  The tables are for VSB = 0.
"""
import os
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "build", "tables")
KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos",
         "sg13_lv_nmos": "sg13_lv_nmos", "sg13_lv_pmos": "sg13_lv_pmos"}
# quantities interpolated on a log scale (positive, spanning decades)
_LOG = ("id_w", "gm_w", "gds_w")
_LIN = ("gmid", "cgs_w", "cgg_w", "cdd_w", "vth", "vdsat", "ft")
_cache = {}


class TablesMissing(RuntimeError):
    pass


def _tag(corner, temp, width=10):
    tag = ""
    if not (corner == "tt" and float(temp) == 27.0):
        t = int(temp) if float(temp) == int(temp) else temp
        tag = f"_{corner}_{t}".replace("-", "m")
    if float(width) != 10.0:
        tag += f"_w{float(width):g}".replace(".", "p")
    return tag


def load(kind, corner="tt", temp=27, width=10):
    """The table of one device at one corner, as a dict of numpy arrays.
    width: the swept W in um (10 by default; narrow devices have their own tables)."""
    if kind not in KINDS:
        raise ValueError(f"gmid: kind must be nmos or pmos, not {kind!r}")
    name = KINDS[kind] + _tag(corner, temp, width)
    if name in _cache:
        return _cache[name]
    path = os.path.join(TABLES, name + ".npz")
    if not os.path.exists(path):
        extra = "" if _tag(corner, temp, width) == "" else \
            f" (python3 design/tables.py --corner {corner} --temp {temp} --width {width:g})"
        raise TablesMissing(f"gmid: no table {path}: run make tables{extra}")
    z = np.load(path)
    t = {k: z[k] for k in z.files}
    w = float(t["W"])
    t["gm_w"] = t["gm"] / w
    t["gds_w"] = t["gds"] / w
    _cache[name] = t
    return t


def _weights(axis, x, log=False):
    """Index pair and weight for linear interpolation of x on axis (clamped)."""
    a = np.log(axis) if log else axis
    v = np.log(x) if log else x
    if v <= a[0]:
        return 0, 0, 0.0
    if v >= a[-1]:
        n = len(a) - 1
        return n, n, 0.0
    j = int(np.searchsorted(a, v)) - 1
    f = (v - a[j]) / (a[j + 1] - a[j])
    return j, j + 1, float(f)


def _curves(t, L, vds):
    """Every quantity as a function of VGS at (L, VDS), interpolated."""
    Lm = L * 1e-6
    if not (t["L"][0] * 0.999 <= Lm <= t["L"][-1] * 1.001):
        raise ValueError(f"gmid: L = {L} um is outside the table ({t['L'][0]*1e6}..{t['L'][-1]*1e6} um)")
    if not (t["VDS"][0] * 0.999 <= vds <= t["VDS"][-1] * 1.001):
        raise ValueError(f"gmid: VDS = {vds} V is outside the table ({t['VDS'][0]}..{t['VDS'][-1]} V)")
    i0, i1, fl = _weights(t["L"], Lm, log=True)
    j0, j1, fv = _weights(t["VDS"], vds)
    out = {}
    for q in _LOG + _LIN:
        a = t[q]
        if q in _LOG:
            a = np.log(np.maximum(a, 1e-30))
        c = ((1 - fl) * (1 - fv) * a[i0, j0] + fl * (1 - fv) * a[i1, j0]
             + (1 - fl) * fv * a[i0, j1] + fl * fv * a[i1, j1])
        out[q] = np.exp(c) if q in _LOG else c
    out["gmid"] = out["gm_w"] / out["id_w"]
    return t["VGS"], out


def _pack(vgs, cur, x, ix=None):
    """Quantities at VGS = x on the curves."""
    def at(q):
        return float(np.interp(x, vgs, cur[q]))
    gm_w = float(np.exp(np.interp(x, vgs, np.log(cur["gm_w"]))))
    id_w = float(np.exp(np.interp(x, vgs, np.log(cur["id_w"]))))
    gds_w = float(np.exp(np.interp(x, vgs, np.log(cur["gds_w"]))))
    cgg_w = at("cgg_w")
    return dict(vgs=float(x), id_w=id_w, gmid=gm_w / id_w, gm_gds=gm_w / gds_w,
                ft=gm_w / (2 * np.pi * cgg_w), cgs_w=at("cgs_w"), cgg_w=cgg_w,
                cdd_w=at("cdd_w"), vth=at("vth"), vdsat=at("vdsat"),
                gm_w=gm_w, gds_w=gds_w)


def lookup(kind, L, gmid, vds, corner="tt", temp=27, width=10):
    """Operating point of a device at length L (um), gm/ID (1/V) and |VDS| (V)."""
    t = load(kind, corner, temp, width)
    vgs, cur = _curves(t, L, vds)
    g = cur["gmid"]
    k = int(np.argmax(g))
    gs, vs = g[k:], vgs[k:]           # falls monotonically from the peak
    if not (gs[-1] <= gmid <= gs[0]):
        raise ValueError(f"gmid: gm/ID = {gmid} is out of reach for {kind} L={L}u VDS={vds} "
                         f"({gs[-1]:.2f}..{gs[0]:.2f})")
    x = float(np.interp(gmid, gs[::-1], vs[::-1]))
    return _pack(vgs, cur, x)


def at_vgs(kind, L, vgs_v, vds, corner="tt", temp=27, width=10):
    """Operating point of a device at length L (um), |VGS| and |VDS| (V)."""
    t = load(kind, corner, temp, width)
    vgs, cur = _curves(t, L, vds)
    return _pack(vgs, cur, vgs_v)


def size(kind, L, gmid, id, vds, corner="tt", temp=27, width=10):
    """Width in um that carries id (A) at gm/ID = gmid, length L (um), |VDS| = vds."""
    p = lookup(kind, L, gmid, vds, corner, temp, width)
    return id / p["id_w"] * 1e6


def vgs_for(kind, L, W, id, vds, corner="tt", temp=27, width=10):
    """|VGS| at which a W/L (um) device carries id (A) at |VDS| = vds."""
    t = load(kind, corner, temp, width)
    vgs, cur = _curves(t, L, vds)
    target = np.log(id / (W * 1e-6))
    lid = np.log(cur["id_w"])
    if not (lid[0] <= target <= lid[-1]):
        raise ValueError(f"gmid: {id} A is out of reach for {kind} W={W}u L={L}u")
    return float(np.interp(target, lid, vgs))


if __name__ == "__main__":
    import sys
    try:
        for kind in ("nmos", "pmos"):
            p = lookup(kind, 2.0, 8.0, 0.3)
            print(kind, "L=2u gm/ID=8 VDS=0.3:",
                  ", ".join(f"{k}={v:.4g}" for k, v in p.items()))
    except TablesMissing as e:
        sys.exit(str(e))
