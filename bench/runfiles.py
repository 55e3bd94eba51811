# ==========================================================================
# runfiles.py: reading a bench's run folder
# ==========================================================================
import re
import sys

import numpy as np

# ngspice's last resorts and its failures. Gmin or source stepping that completes is a converged point,
# and the singular-matrix warnings before it are not failures.
FALLBACK = re.compile(r"transient op|dc solution failed|iteration limit|timestep too small|no convergence", re.I)


def columns(path, count, program):
    """A wrdata file of COUNT columns and at least 100 rows; exits with PROGRAM's message otherwise."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"{program}: can't read {path}: {error}")
    if data.shape[1] != count or len(data) < 100:
        sys.exit(f"{program}: {path} has {data.shape[1]} columns and {len(data)} rows, not {count} columns of a run")
    if not np.isfinite(data).all():
        sys.exit(f"{program}: {path} holds a value that is not a number")
    return data


def check_op(log, fail, what):
    """Calls FAIL when LOG can't be read or names one of ngspice's last resorts for WHAT."""
    try:
        found = FALLBACK.search(log.read_text(errors="replace"))
    except OSError as error:
        fail(f"can't read {log}: {error}")
    if found:
        fail(f"{what} did not converge on its own ('{found[0]}' in {log})")
