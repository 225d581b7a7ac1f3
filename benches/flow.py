#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
PLATFORM = "sky130hd"
DESIGN = "array_logic"
CORNERS = ("slow", "fast")
JOBS = 2


class FlowError(Exception):
    pass


def read_corner_report(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, and the routing violations."""
    slack = {}
    violations = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "route_violations":
            if len(fields) != 2 or not re.fullmatch(r"\d+", fields[1]):
                raise FlowError(f"line {number}: unreadable violation count '{line}'")
            violations.append(int(fields[1]))
            continue
        if len(fields) != 4 or fields[1] not in ("setup", "hold") or fields[3] != "ns":
            raise FlowError(f"line {number}: unreadable '{line}'")
        try:
            value = float(fields[2])
        except ValueError:
            raise FlowError(f"line {number}: unreadable slack '{fields[2]}'") from None
        if value != value or abs(value) > 1e6:
            raise FlowError(f"line {number}: slack out of range '{fields[2]}'")
        key = (fields[0], fields[1])
        if key in slack:
            raise FlowError(f"line {number}: {fields[0]} {fields[1]} given twice")
        slack[key] = value

    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    if len(violations) != 1:
        raise FlowError(f"{len(violations)} violation counts, expected 1")
    return {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in corners),
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in corners),
        "route_violations": violations[0],
    }


def run_flow():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")

    # A step that failed still leaves its log, which make then takes as done.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder / PLATFORM / DESIGN, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    log = WORK / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={JOBS}"]
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    print(f"flow: {minutes:.1f} min, log in {log}", file=sys.stderr)
    if result.returncode != 0:
        raise FlowError(f"make exited {result.returncode}, see {log}")

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.odb").is_file():
        raise FlowError(f"no final database in {results}")
    report = WORK / "reports" / PLATFORM / DESIGN / "base" / "corner_report.rpt"
    if not report.is_file():
        raise FlowError(f"no corner report at {report}")
    return read_corner_report(report.read_text())


def main():
    try:
        figures = run_flow()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
