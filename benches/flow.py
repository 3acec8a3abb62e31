#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow/sar_ctrl/config.mk"
STAGES = "ihp-sg13g2/sar_ctrl/base"
CORES = 2
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DERATES = {"early": 0.95, "late": 1.05}
# antenna nets left after the router's own repair count as violations too
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DERATE_LINE = re.compile(rf"\s*set_timing_derate\s+-(early|late)\s+({NUMBER})\s*")


class FlowError(Exception):
    pass


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics hold no table")

    total = 0
    for key in ROUTE_COUNTS:
        count = metrics.get(key)
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise FlowError(f"route metrics have no count under {key}")
        total += count
    return total


def corner_slacks(text):
    """Worst slack and its endpoint for each corner and check, from corner_slack.tcl's lines."""
    worst = {}
    for line in text.splitlines():
        if not line.startswith("corner_slack "):
            continue
        fields = line.split(maxsplit=4)
        if len(fields) != 5 or fields[1] not in CORNERS or fields[2] not in CHECKS:
            raise FlowError(f"slack line not understood: {line!r}")
        try:
            slack = float(fields[3])
        except ValueError:
            raise FlowError(f"slack line not understood: {line!r}") from None
        if not math.isfinite(slack):
            raise FlowError(f"slack line not understood: {line!r}")

        key = (fields[1], fields[2])
        if key not in worst or slack < worst[key][0]:
            worst[key] = (slack, fields[4].strip())

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in worst]
    if missing:
        raise FlowError("the final report gives no slack for " + ", ".join(missing))
    return worst


def derates(text):
    found = {}
    for line in text.splitlines():
        if "set_timing_derate" not in line:
            continue
        match = DERATE_LINE.fullmatch(line)
        if not match or match[1] in found:
            raise FlowError(f"derate not understood: {line.strip()!r}")
        found[match[1]] = float(match[2])

    if set(found) != set(DERATES) or any(abs(found[side] - DERATES[side]) > 1e-6 for side in DERATES):
        raise FlowError(f"the final SDC derates {found or 'nothing'}, not early 0.95 and late 1.05")
    return found


def figures(route_text, report_text, sdc_text):
    derates(sdc_text)
    slacks = corner_slacks(report_text)
    values = {
        "route_violations": route_violations(route_text),
        "setup_slack_ns": min(slacks[corner, "setup"][0] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"][0] for corner in CORNERS),
    }
    return values, slacks


def run_flow(work, flow_home):
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    orfs.mkdir(parents=True)

    # a make above this one must not lend its jobs or flags to the flow
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["FLOW_HOME"] = str(flow_home)
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}", f"NUM_CORES={CORES}",
        "finish",
    ]

    log = work / "flow.log"
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=orfs, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow stopped with status {status}, see {log}\n{tail}")
    return orfs


def printed(slack):
    """Slack rounded down to 0.1 ps, so that a slack just below zero never prints as zero."""
    return f"{math.floor(slack * 1e4) / 1e4:.4f}"


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"can't read {path} ({error.strerror})") from None


def main():
    parser = argparse.ArgumentParser(description="the kit's OpenROAD flow on sar_ctrl, slack at slow and fast")
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()

    try:
        if not args.work:
            raise FlowError("no run folder: give --work or set SIGNOFF_DIR")
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no OpenROAD flow in {flow_home}")

        orfs = run_flow(args.work.resolve(), flow_home)
        values, slacks = figures(
            read(orfs / "logs" / STAGES / "5_2_route.json"),
            read(orfs / "logs" / STAGES / "6_report.log"),
            read(orfs / "results" / STAGES / "6_1_fill.sdc"),
        )
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        setup, setup_end = slacks[corner, "setup"]
        hold, hold_end = slacks[corner, "hold"]
        print(f"{corner}: setup {setup:.3f} ns at {setup_end}, hold {hold:.3f} ns at {hold_end}")
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {printed(values['setup_slack_ns'])}")
    print(f"hold_slack_ns = {printed(values['hold_slack_ns'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
