#!/usr/bin/env python3
# ====================================================================================================
# dcgain.py: figures of the line's DC gain bench
# ====================================================================================================
import os
import sys
from pathlib import Path

import numpy as np

from runfiles import check_op

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
LEVELS = (0.70, 0.75, 0.80)
SOURCES = {"10k": 10e3, "100k": 100e3}



def fail(message):
    sys.exit(f"dcgain.py: {message}")


def sweep(name):
    path = FOLDER / f"dcgain_{name}.txt"
    try:
        data = np.loadtxt(path, ndmin=2)
        pixel, line, supply = data[:, 0], data[:, 1], -data[:, 3]
    except (OSError, ValueError, IndexError) as error:
        fail(f"can't read {path}: {error}")
    if len(pixel) != len(LEVELS) or not np.allclose(pixel, LEVELS, atol=1e-6):
        fail(f"{path} holds pixel levels {pixel.tolist()}, not {list(LEVELS)}")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not finite")
    return line, supply


# log check
log = FOLDER / "run.log"
check_op(log, fail, "the operating point")

# figures
figures = {}
for name, rs in SOURCES.items():
    line, supply = sweep(name)

    # A dead or half-biased IP can still give a converged point: bound what a working one gives.
    if not 0.2e-3 < supply.min() <= supply.max() < 2e-3:
        fail(f"{name}: supply current {supply.min() * 1e3:.3f} to {supply.max() * 1e3:.3f} mA, not a biased IP")
    gain = (line[2] - line[0]) / (LEVELS[2] - LEVELS[0])
    if not 0.05 < gain < 1.05:
        fail(f"{name}: DC gain {gain:.4f} from the pixel, outside 0.05 to 1.05")
    figures[f"gain_{name}"] = (gain, 5)
    figures[f"shift_{name}_mv"] = ((line[1] - LEVELS[1]) * 1e3, 3)

    # X1's output resistance from the 10 kOhm run, where the line stays near the pixel's level
    if name == "10k" and gain < 1:
        figures["rx1_kohm"] = (rs * gain / (1 - gain) / 1e3, 1)

    # out of X1 into the line, as the startup bench takes it
    if name == "100k":
        figures["idc_x1_ua"] = ((line[1] - LEVELS[1]) / rs * 1e6, 4)

for name, (value, digits) in figures.items():
    print(f"{name} = {value:.{digits}f}")
