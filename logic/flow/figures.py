"""Sequencer flow figures from the corner slacks on stdin and the detailed router's results."""

import json
import re
import sys
from pathlib import Path


class FlowError(Exception):
    pass


def read_slacks(lines):
    slacks = {}
    for line in lines:
        match = re.fullmatch(r"(slow|fast) (setup|hold) (\S+)", line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        try:
            seconds = float(value)
        except ValueError:
            raise FlowError(f"unreadable {check} slack at {corner}: {value}") from None
        # OpenSTA gives a huge slack when nothing is constrained
        if not abs(seconds) < 1e-3:
            raise FlowError(f"no constrained {check} path at {corner} (slack {value})")
        slacks[corner, check] = seconds * 1e9
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"no {check} slack at {corner} in the timing session's output")
    return slacks


def route_violations(work):
    base = Path(work)
    metrics = base / "logs/ihp-sg13g2/micwake_seq/base/5_2_route.json"
    report = base / "reports/ihp-sg13g2/micwake_seq/base/5_route_drc.rpt"
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
        listed = len(re.findall(r"(?m)^violation type:", report.read_text()))
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"cannot read the detailed router's results: {error}") from None
    if not isinstance(counted, int) or counted != listed:
        raise FlowError(f"router metric {counted!r} and its report ({listed} listed) disagree")
    return counted


def main():
    work = sys.argv[1]
    text = sys.stdin.read()
    try:
        slacks = read_slacks(text.splitlines())
        violations = route_violations(work)
    except FlowError as error:
        sys.stderr.write(text)
        sys.exit(f"flow figures: {error}")

    with open(Path(work) / "slacks.txt", "w") as record:
        for (corner, check), value in sorted(slacks.items()):
            record.write(f"{check}_slack_{corner}_ns = {value:.4f}\n")

    print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in ('slow', 'fast')):.4f}")
    print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in ('slow', 'fast')):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
