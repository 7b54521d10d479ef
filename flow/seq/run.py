#!/usr/bin/env python3
# ==============================================================================
# run.py  Stock OpenROAD flow on wake_seq, slack and routing figures
# ==============================================================================
"""Run ORFS on wake_seq in build/seq_flow and print its slack and violations."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "flow" / "seq" / "config.mk"
WORK = ROOT / "build" / "seq_flow"
RUN = Path("ihp-sg13g2") / "wake_seq" / "base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def run_flow() -> None:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={os.environ.get('NUM_CORES', '2')}", "finish"]
    with (WORK / "flow.log").open("w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"flow failed with exit {result.returncode}, see {WORK / 'flow.log'}")


# ---------------------------------------------------------------- reports

def corner_slack() -> dict[str, dict[str, float]]:
    report = WORK / "reports" / RUN / "6_corner_slack.rpt"
    if not report.exists():
        raise FlowError(f"missing {report}")
    slack: dict[str, dict[str, float]] = {}
    for line in report.read_text().splitlines():
        corner, check, value = line.split()
        slack.setdefault(corner, {})[check] = float(value)
    for corner in CORNERS:
        if set(slack.get(corner, {})) != {"setup", "hold"}:
            raise FlowError(f"{report} lacks setup or hold at corner {corner}")
    return slack


def route_violations() -> int:
    metrics_file = WORK / "logs" / RUN / "5_2_route.json"
    if not metrics_file.exists():
        raise FlowError(f"missing {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{metrics_file} lacks {', '.join(missing)}")
    return sum(int(metrics[key]) for key in keys)


# ---------------------------------------------------------------- main

def main() -> int:
    try:
        run_flow()
        slack = corner_slack()
        violations = route_violations()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"{corner}: setup slack {slack[corner]['setup']:.4f} ns, "
              f"hold slack {slack[corner]['hold']:.4f} ns")
    print(f"seq_slack_slow_ns = {min(slack['slow'].values()):.4f}")
    print(f"seq_slack_fast_ns = {min(slack['fast'].values()):.4f}")
    print(f"seq_route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
