#!/usr/bin/env python3
# ======================================================================
# run_flow.py  Run the ORFS flow on the conversion logic
# ======================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = "sky130hd/sar_logic/base"

# Two cores at most, to share the machine
NUM_CORES = "2"


class FlowError(Exception):
    pass


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow"
    return Path(folder).resolve()


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # Stale results would let make skip steps after an RTL change
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [
        "make", "-C", str(work), "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}", f"NUM_CORES={NUM_CORES}", "finish",
    ]
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("flow failed, see %s:\n%s" % (log, "\n".join(tail)))


# ----------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------

def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def metric(metrics, key, path, kind=float):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    try:
        return kind(metrics[key])
    except (TypeError, ValueError):
        raise FlowError(f"{path}: {key} = {metrics[key]!r} is not a number")


def read_unrouted(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    match = re.fullmatch(r"unrouted_nets = (\d+)\s*", text)
    if not match:
        raise FlowError(f"{path}: unexpected contents {text!r}")
    return int(match.group(1))


def figures(work):
    logs = work / "logs" / STAGE
    route_path = logs / "5_2_route.json"
    final_path = logs / "6_report.json"
    unrouted_path = work / "reports" / STAGE / "6_unrouted_nets.rpt"

    route = read_metrics(route_path)
    final = read_metrics(final_path)

    violations = (
        metric(route, "detailedroute__route__drc_errors", route_path, int)
        + metric(route, "detailedroute__antenna__violating__nets", route_path, int)
        + read_unrouted(unrouted_path)
    )

    # Worst over both corners, with the derate of the SDC
    return {
        "violations": violations,
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", final_path),
        "area_um2": metric(final, "finish__design__core__area", final_path),
    }


def main():
    work = work_folder()
    try:
        run_flow(work)
        values = figures(work)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
