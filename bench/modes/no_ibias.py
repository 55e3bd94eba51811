#!/usr/bin/env python3
"""Post-processing of the mode_noibias deck: power-up with IBIAS = 0 (design review R12).

Reads no_ibias_10k.txt and no_ibias_100k.txt (time, V(LINE), time, I(VDDIP)) from $SIGNOFF_DIR.
Over the last 5 us of each run prints shift_*_mv (mean line less 0.75 V), pp_*_mv (peak to peak),
drift_*_mv (the mean of its second half less that of its first: a drift, where pp is not),
idd_*_ua (the IP's mean supply current) and the largest supply current after the ramp, idd_max_*_ua;
outcome_pass is 1 when both lines are within 5 mV of 0.75 V and within 1 mV peak to peak.
Exits non-zero on a missing or unreadable file.
"""
from wave import emit, read, window

ok = True
for rs in ("10k", "100k"):
    t, (line, ivdd) = read(f"no_ibias_{rs}.txt", 2, "no_ibias.py")
    if t[-1] < 59.99e-6:
        raise SystemExit(f"no_ibias.py: the {rs} run stops at {t[-1] * 1e6:.2f} us, before 60 us")
    last = window(t, t[-1] - 5e-6, t[-1] + 1e-9)
    idd = -ivdd
    shift = line[last].mean() - 0.75
    pp = line[last].max() - line[last].min()
    emit(f"shift_{rs}_mv", shift * 1e3, 3)
    emit(f"pp_{rs}_mv", pp * 1e3, 4)
    half = t[-1] - 2.5e-6
    drift = line[last & (t >= half)].mean() - line[last & (t < half)].mean()
    emit(f"drift_{rs}_mv", drift * 1e3, 4)
    emit(f"idd_{rs}_ua", idd[last].mean() * 1e6, 4)
    emit(f"idd_max_{rs}_ua", idd[t >= 1e-6].max() * 1e6, 3)
    if abs(shift) > 5e-3 or pp > 1e-3:
        ok = False
print(f"outcome_pass = {int(ok)}")
