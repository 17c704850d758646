#!/usr/bin/env python3
"""Take the counter through the stock OpenROAD flow and print its worst slacks and routing violations."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.cpu import print_processor_time  # noqa: E402

REPORTS = Path("reports/sky130hd/umbrid_counter/base")
ROUTE_LOG = Path("logs/sky130hd/umbrid_counter/base/5_2_route.log")
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def parse_slack(text, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners of a corner slack report."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        header = re.fullmatch(r"corner (\S+)", line)
        if header:
            corner = header.group(1)
            if corner in slacks:
                raise ReportError(f"line {number}: corner {corner} appears twice")
            slacks[corner] = {}
            continue
        found = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if corner is None or not found:
            raise ReportError(f"line {number}: cannot read '{line}'")
        side, value = found.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"line {number}: '{value}' is not a slack") from None
        if not math.isfinite(slack):
            raise ReportError(f"line {number}: slack {value} is not finite, so no path was timed")
        if side in slacks[corner]:
            raise ReportError(f"line {number}: corner {corner} gives worst slack {side} twice")
        slacks[corner][side] = slack

    for corner in corners:
        for side in ("max", "min"):
            if side not in slacks.get(corner, {}):
                raise ReportError(f"no worst slack {side} for corner {corner}")
    setup = min(slacks[corner]["max"] for corner in corners)
    hold = min(slacks[corner]["min"] for corner in corners)
    return setup, hold, slacks


def parse_violations(drc_text, route_log):
    """Violations in the router's DRC report, checked against the count that closes its log."""
    listed = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if re.match(r"\s*violation type:", line):
            listed += 1
        elif line.strip() and not re.match(r"\s+(srcs|comment|bbox)\b", line):
            raise ReportError(f"DRC report line {number}: cannot read '{line.strip()}'")

    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log gives no violation count")
    if int(counts[-1]) != listed:
        raise ReportError(f"the DRC report lists {listed} violations where the route log ends with {counts[-1]}")
    return listed


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "counter_flow")
    work = run / "flow"
    run.mkdir(parents=True, exist_ok=True)

    log = run / "flow.log"
    with open(log, "w") as output:
        result = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        sys.exit(f"counter_flow: the flow exited with {result.returncode}, see {log}")

    try:
        setup, hold, slacks = parse_slack(read(work / REPORTS / "6_corner_slack.rpt"))
        violations = parse_violations(read(work / REPORTS / "5_route_drc.rpt"), read(work / ROUTE_LOG))
    except ReportError as error:
        sys.exit(f"counter_flow: {error}")

    for corner in CORNERS:
        print(f"{corner} corner: setup slack {slacks[corner]['max']:.3f} ns, hold slack {slacks[corner]['min']:.3f} ns")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    finally:
        print_processor_time()
