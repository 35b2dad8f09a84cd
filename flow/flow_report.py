#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
KINDS = ("setup", "hold")
STAGE = Path("ihp-sg13g2/sagpulse_seq/base")
ELECTRICAL = ("max slew", "max fanout", "max cap")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def corner_slacks(text):
    slacks = {}
    antenna = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "antenna_nets" and re.fullmatch(r"\d+", words[1]):
            antenna = int(words[1])
        elif len(words) == 4 and words[0] in CORNERS and words[1] in KINDS:
            try:
                slacks[(words[0], words[1])] = float(words[2])
            except ValueError:
                raise ReportError(f"cannot read the slack in: {line}")
        else:
            raise ReportError(f"unexpected line in the corner report: {line!r}")
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in KINDS if (corner, kind) not in slacks]
    if missing:
        raise ReportError(f"no slack for {', '.join(missing)} in the corner report")
    if antenna is None:
        raise ReportError("no antenna count in the corner report")
    setup = min(slacks[(corner, "setup")] for corner in CORNERS)
    hold = min(slacks[(corner, "hold")] for corner in CORNERS)
    return setup, hold, antenna


def electrical_counts(text):
    counts = {}
    for name in ELECTRICAL:
        found = re.findall(rf"(?m)^{name} violation count (\d+)\s*$", text)
        if len(found) != 1:
            raise ReportError(f"expected one '{name} violation count' line in the final report, found {len(found)}")
        counts[name] = int(found[0])
    return counts


def route_violations(log_text, drc_text):
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not found:
        raise ReportError("no violation count from the detailed router in its log")
    left = int(found[-1])
    listed = len(re.findall(r"(?m)^\s*violation type:", drc_text))
    if listed != left:
        raise ReportError(f"the router's log leaves {left} violations, its DRC report lists {listed}")
    return left


def figures(work):
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    setup, hold, antenna = corner_slacks(read(reports / "6_corners.rpt"))
    electrical = electrical_counts(read(reports / "6_finish.rpt"))
    routing = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    parts = {"routing": routing, "antenna": antenna, **electrical}
    return setup, hold, parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violations of the sequencer's flow run")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        setup, hold, parts = figures(args.work)
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1
    print("violations by kind: " + ", ".join(f"{name} {count}" for name, count in parts.items()))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(parts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
