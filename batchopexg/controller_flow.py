"""Figures of the channel logic's flow run: routing violations and worst slack.

Run as `python3 -m batchopexg.controller_flow WORK` on the folder that
flow/controller_flow.sh filled. Prints `name = value` lines and exits non-zero
when a report is missing or can't be read.
"""

import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
LOGS = "logs/ihp-sg13g2/channel_logic/base"
REPORTS = "reports/ihp-sg13g2/channel_logic/base"


class Unreadable(Exception):
    pass


def route_violations(log_text, report_text):
    """Violations left by the detailed router, from its log and its marker report, which must agree."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise Unreadable("the routing log gives no final count of violations")
    markers = len(re.findall(r"(?m)^\s*violation type:", report_text))
    if report_text.strip() and not markers:
        raise Unreadable("the routing violation report has text but no violation in it")
    if markers != int(counts[-1]):
        raise Unreadable(f"the routing log counts {counts[-1]} violations and its report lists {markers}")
    return markers


def antenna_violations(text):
    """Net violations of check_antennas on the final database."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise Unreadable("the timing log has no antenna check")
    return int(counts[-1])


def slacks(text):
    """{(corner, check): slack in ns} from the lines 'slack CORNER CHECK VALUE' of flow/timing.tcl."""
    found = {}
    for corner, check, value in re.findall(r"(?m)^slack (\S+) (\S+) (\S+)$", text):
        if corner not in CORNERS or check not in CHECKS or (corner, check) in found:
            raise Unreadable(f"unexpected slack line for {corner} {check}")
        try:
            found[corner, check] = float(value)
        except ValueError:
            raise Unreadable(f"slack {corner} {check} is {value!r}, not a number") from None
        if not math.isfinite(found[corner, check]) or abs(found[corner, check]) > 1e6:
            raise Unreadable(f"slack {corner} {check} is {value}: nothing was timed")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise Unreadable(f"no slack for {', '.join(missing)}")
    return found


def figures(work):
    work = Path(work)

    def read(name):
        path = work / name
        if not path.is_file():
            raise Unreadable(f"{path} is missing")
        return path.read_text(errors="replace")

    timing = read("timing.log")
    found = slacks(timing)
    values = {"violations": route_violations(read(f"{LOGS}/5_2_route.log"), read(f"{REPORTS}/5_route_drc.rpt"))
              + antenna_violations(timing)}
    for check in CHECKS:
        values[f"{check}_slack_ns"] = min(found[corner, check] for corner in CORNERS)
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = found[corner, check]
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m batchopexg.controller_flow WORK", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except Unreadable as error:
        print(f"controller_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
