"""Flow figures from corner slacks and the detailed router's results, and their refusal of missing data."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SLACKS = "slow setup 3.2e-08\nslow hold 3.3e-10\nfast setup 3.28e-08\nfast hold 1.4e-10\n"


def write_route(work, errors=0, listed=None):
    logs = work / "logs/ihp-sg13g2/micwake_seq/base"
    reports = work / "reports/ihp-sg13g2/micwake_seq/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": errors}))
    entry = "violation type: Short\n    srcs: net1 net2\n    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
    (reports / "5_route_drc.rpt").write_text(entry * (errors if listed is None else listed))


def figures(work, slacks):
    done = subprocess.run([sys.executable, "logic/flow/figures.py", str(work)], input=slacks, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, lines, done.stderr


def test_worst_of_both_corners(tmp_path):
    write_route(tmp_path, errors=2)
    code, lines, error = figures(tmp_path, "[INFO] something\n" + SLACKS)
    assert code == 0, error
    assert lines == {"setup_slack_ns": "32.0000", "hold_slack_ns": "0.1400", "route_violations": "2"}


@pytest.mark.parametrize("slacks, message", [
    (SLACKS.replace("fast hold 1.4e-10\n", ""), "no hold slack at fast"),
    (SLACKS.replace("3.2e-08", "3.2e-O8"), "unreadable setup slack at slow"),
    (SLACKS.replace("1.4e-10", "1e+30"), "no constrained hold path at fast"),
])
def test_bad_slacks_fail(tmp_path, slacks, message):
    write_route(tmp_path)
    code, lines, error = figures(tmp_path, slacks)
    assert code != 0
    assert not lines
    assert message in error


def test_route_report_missing_fails(tmp_path):
    code, lines, error = figures(tmp_path, SLACKS)
    assert code != 0
    assert not lines
    assert "cannot read the detailed router's results" in error


def test_route_report_disagrees_fails(tmp_path):
    write_route(tmp_path, errors=0, listed=1)
    code, lines, error = figures(tmp_path, SLACKS)
    assert code != 0
    assert "disagree" in error
