# ==========================================================================
# postrun.py: runs a bench's measurement script on files written here
# ==========================================================================
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent.parent / "bench"


def run_post(script, files):
    """Writes FILES (name: text or rows) to a fresh folder, runs bench/SCRIPT on it as signoff would, and
    returns its exit code, its figures and its standard error."""
    with tempfile.TemporaryDirectory() as folder:
        for name, rows in files.items():
            if isinstance(rows, str):
                Path(folder, name).write_text(rows)
            else:
                np.savetxt(Path(folder, name), rows)
        result = subprocess.run([sys.executable, str(BENCH / script)], capture_output=True, text=True,
                                env={**os.environ, "SIGNOFF_DIR": folder})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr
