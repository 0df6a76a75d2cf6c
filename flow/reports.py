#!/usr/bin/env python3
"""Figures of the trim engine's flow run"""

import re
import sys
from pathlib import Path

STAGE = Path("sky130hd/tine_trim/base")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DRC_LOG = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def last_count(pattern, text, path):
    counts = pattern.findall(text)
    if not counts:
        raise ReportError(f"{path} has no line matching {pattern.pattern!r}")
    return int(counts[-1])


def violations(work):
    """Routing DRC and antenna violations of the routed design."""
    report_path = Path(work) / "reports" / STAGE / "5_route_drc.rpt"
    log_path = Path(work) / "logs" / STAGE / "5_2_route.log"
    report = read(report_path)
    log = read(log_path)

    # The DRC report lists each violation that the log counts
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counted = last_count(DRC_LOG, log, log_path)
    if listed != counted:
        raise ReportError(f"{report_path} lists {listed} violations, {log_path} counts {counted}")

    nets = last_count(ANTENNA_NETS, log, log_path)
    pins = last_count(ANTENNA_PINS, log, log_path)
    return {"drc": counted, "antenna_nets": nets, "antenna_pins": pins}


def worst_slack(path):
    """Worst slack of the setup and hold sections of one corner's report."""
    text = read(path)
    if "Error" in text:
        raise ReportError(f"{path} holds an error")
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            sections[name] = []
        elif name is not None and "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{path}: cannot read the slack line {line.strip()!r}")
            sections[name].append(float(match.group(1)))
        elif name == "check_setup" and line.strip():
            raise ReportError(f"{path}: check_setup reports {line.strip()!r}")
    for required in ("check_setup", "setup", "hold"):
        if required not in sections:
            raise ReportError(f"{path} has no {required} section")
    for required in ("setup", "hold"):
        if not sections[required]:
            raise ReportError(f"{path} has no {required} path")
    return min(sections["setup"] + sections["hold"])


def main(work):
    try:
        counts = violations(work)
        slow = worst_slack(Path(work) / "slack_slow.rpt")
        fast = worst_slack(Path(work) / "slack_fast.rpt")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {counts['drc']} routing DRC, {counts['antenna_nets']} antenna nets and "
          f"{counts['antenna_pins']} antenna pins in violation")
    print(f"violations = {sum(counts.values())}")
    print(f"slack_slow_ns = {slow:.3f}")
    print(f"slack_fast_ns = {fast:.3f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: reports.py WORK")
    sys.exit(main(sys.argv[1]))
