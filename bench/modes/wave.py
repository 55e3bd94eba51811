"""Reading of the mode decks' wrdata files, shared by the mode scripts in this folder.

A wrdata file holds, for each saved vector, a time column and a value column. read() returns the
time and the value columns; it exits non-zero, naming the file, when the file is missing, unreadable
or short of columns, so that a run with no data never reads as a pass.
"""
import os
import sys
from pathlib import Path

import numpy as np

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))


def read(name, columns, script):
    """Time and `columns` value columns of FOLDER/name; exits with `script`'s name on a bad file."""
    path = FOLDER / name
    try:
        data = np.loadtxt(path, ndmin=2)
        t = data[:, 0]
        values = [data[:, 2 * k + 1] for k in range(columns)]
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"{script}: can't read {path}: {error}")
    if len(t) < 100 or not np.all(np.isfinite(data)):
        sys.exit(f"{script}: {path} holds {len(t)} rows or values that are not finite")
    return t, values


def window(t, start, stop):
    """Mask of the samples with start <= t < stop."""
    return (t >= start) & (t < stop)


def emit(name, value, digits=4):
    """One figure as signoff reads it: NAME = number."""
    print(f"{name} = {value:.{digits}f}")
