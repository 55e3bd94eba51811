#!/usr/bin/env python3
"""flow: the code logic (rtl/albanc_ctrl.sv) through the kit's stock OpenROAD flow, routed and timed.

Runs flow/run.sh, which builds anew from the RTL to 6_final (flow/config.mk, flow/constraint.sdc:
a virtual clock of 10 ns, slow and fast Liberty corners, a 5% derate), in its own work folder:
$SIGNOFF_DIR/orfs under sign-off, build/flow/work by hand. Nothing is reused from an earlier run.

Reads the flow's metrics and prints
    setup_slack_ns  finish__timing__setup__ws of 6_report.json: worst setup slack of the routed
                    block over both corners (the slow one binds), parasitics from the route
    hold_slack_ns   finish__timing__hold__ws of 6_report.json: worst hold slack (the fast one binds)
    violations      the sum of
                      detailedroute__route__drc_errors of 5_2_route.json  (router's DRC after its
                                                                            last iteration)
                      finish__timing__drv__max_slew     of 6_report.json  (pins over max transition)
                      finish__timing__drv__max_cap      of 6_report.json  (pins over max capacitance)
                      finish__timing__drv__max_fanout   of 6_report.json  (pins over max fanout)
The slacks are judged by their own rows, so setup and hold violation counts are not summed here.

Exits non-zero, with the reason, when the flow fails or a file or key is missing or not a number.
"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
LOGS = Path("logs/ihp-sg13g2/albanc_ctrl/base")   # under the work folder: DESIGN_NAME, base variant
SLACKS = {"setup_slack_ns": "finish__timing__setup__ws", "hold_slack_ns": "finish__timing__hold__ws"}
DRV = {"max slew": "finish__timing__drv__max_slew", "max cap": "finish__timing__drv__max_cap",
       "max fanout": "finish__timing__drv__max_fanout"}
ROUTE_DRC = "detailedroute__route__drc_errors"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def metric(path, key):
    """One number from a flow metrics file; a missing file or key, or a non-number, fails."""
    if not path.is_file():
        fail(f"no {path}: the flow did not write it")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as err:
        fail(f"{path} is not JSON: {err}")
    if key not in data:
        fail(f"no key {key} in {path}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{key} in {path} is {value!r}, not a number")
    return value


def main():
    work = (Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow/work").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    print(f"flow: {RUN.relative_to(ROOT)} in {work} (log {log})")
    with open(log, "w") as out:
        done = subprocess.run(["sh", str(RUN), str(work)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"flow/run.sh exited with {done.returncode}; see {log}")

    report, route = work / LOGS / "6_report.json", work / LOGS / "5_2_route.json"
    slacks = {name: metric(report, key) for name, key in SLACKS.items()}
    counts = {"route DRC": metric(route, ROUTE_DRC)} | {name: metric(report, key) for name, key in DRV.items()}
    for name, count in counts.items():
        if count < 0 or count != int(count):
            fail(f"the {name} count is {count}, not a count")
    print("flow: violations are " + ", ".join(f"{name} {int(c)}" for name, c in counts.items()))
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    print(f"violations = {int(sum(counts.values()))}")


if __name__ == "__main__":
    main()
