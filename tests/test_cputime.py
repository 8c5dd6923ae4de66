"""The cputime command on ngspice logs."""

import pytest

from test_files import run_command

LOG = """No. of Data Rows : 26001
Total analysis time (seconds) = {first}
x = 1
Total analysis time (seconds) = {last}
"""


def test_last_analysis_time(tmp_path):
    (tmp_path / "run.log").write_text(LOG.format(first="1.5", last="213.31"))
    code, figures, error = run_command("cputime", tmp_path)
    assert code == 0, error
    assert figures["cpu_s"] == pytest.approx(213.31)


def test_no_analysis_time(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 26001\n")
    code, _, error = run_command("cputime", tmp_path)
    assert code != 0
    assert "rusage time" in error


def test_garbled_time(tmp_path):
    (tmp_path / "run.log").write_text(LOG.format(first="1.5", last="2.1.3"))
    code, _, error = run_command("cputime", tmp_path)
    assert code != 0


def test_missing_log(tmp_path):
    code, _, error = run_command("cputime", tmp_path)
    assert code != 0
    assert "cannot read" in error
