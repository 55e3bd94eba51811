#!/usr/bin/env python3
# ====================================================================================================
# renull.py: line against the pixel's level after a mode change
# ====================================================================================================
# Usage: renull.py STEM EVENT...   (STEM_10k.txt and STEM_100k.txt: V(LINE), the changing pin, V(PIX))
import sys

import numpy as np

from wave import emit, read, window

BAND = 1e-3      # 1% of the 100 mV reference step
BEFORE = 0.5e-6  # the line's level before the first change
TAIL = 1e-6      # where a window's end level is taken


def judge(stem, events):
    ok = True
    for rs in ("10k", "100k"):
        t, (line, pin, pixel) = read(f"{stem}_{rs}.txt", 3, "renull.py")

        # changes: every crossing of the pin's half level
        half = 0.5 * (pin.min() + pin.max())
        above = pin > half
        edges = t[1:][above[1:] != above[:-1]]
        if pin.max() - pin.min() < 0.5 or len(edges) != len(events):
            sys.exit(f"renull.py: {stem}_{rs}.txt: {len(edges)} changes of the pin where the deck makes "
                     f"{len(events)} ({', '.join(events)})")
        stops = list(edges[1:]) + [t[-1]]
        error = line - pixel

        emit(f"start_{rs}_mv", error[window(t, edges[0] - BEFORE, edges[0])].mean() * 1e3, 3)
        for name, start, stop in zip(events, edges, stops):
            if stop - start < 2 * TAIL:
                sys.exit(f"renull.py: {stem}_{rs}.txt: the window after {name} is {(stop - start) * 1e6:.2f} us long")
            span = window(t, start, stop)
            tail = window(t, stop - TAIL, stop)
            emit(f"glitch_{name}_{rs}_mv", np.abs(error[span]).max() * 1e3, 3)
            emit(f"end_{name}_{rs}_mv", error[tail].mean() * 1e3, 3)

            # A line still outside the band at the window's end has not re-nulled: no time is printed.
            if np.abs(error[tail]).max() > BAND:
                ok = False
                continue
            out = np.nonzero(span & (np.abs(error) > BAND))[0]
            emit(f"renull_{name}_{rs}_us", (t[out[-1]] - start) * 1e6 if len(out) else 0.0, 3)
    print(f"outcome_pass = {int(ok)}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("renull.py: usage: renull.py STEM EVENT...")
    judge(sys.argv[1], sys.argv[2:])
