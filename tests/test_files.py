"""Reading wrdata tables and rejecting bad ones, from the reader up to the commands."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from meas.wrdata import DataError, read

ROOT = Path(__file__).resolve().parents[1]


def write_table(path, columns):
    """Write (name, values) pairs as wrdata does; complex values take two columns of one name."""
    names, blocks = [], []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values)
    np.savetxt(path, np.column_stack(blocks), fmt="%.9e", header=" ".join(names), comments=" ")


def run_command(module, *arguments):
    """Run python3 -m meas.MODULE and return its exit code, figures and error text."""
    done = subprocess.run([sys.executable, "-m", f"meas.{module}", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120, env=os.environ | {"OPENBLAS_NUM_THREADS": "1"})
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "ac.txt"
    freq = np.linspace(400e6, 410e6, 5)
    write_table(path, [("frequency", freq), ("v1", (1 + 2j) * np.ones(5)), ("gain", freq / 1e8)])
    return path


def test_real_and_complex_columns(table):
    data = read(table, ["frequency", "gain"], ["v1"])
    assert data["frequency"][-1] == 410e6
    assert data["gain"][0] == pytest.approx(4.0)
    assert np.all(data["v1"] == 1 + 2j)


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        read(tmp_path / "none.txt", ["frequency"])


def test_missing_column(table):
    with pytest.raises(DataError, match="no column named vout"):
        read(table, ["frequency"], ["vout"])


def test_real_read_as_complex(table):
    with pytest.raises(DataError, match="not a complex vector"):
        read(table, [], ["gain"])


def test_too_few_rows(table):
    with pytest.raises(DataError, match="at least 10"):
        read(table, ["frequency"], min_rows=10)


def test_no_header(tmp_path):
    path = tmp_path / "bare.txt"
    np.savetxt(path, np.ones((3, 2)))
    with pytest.raises(DataError, match="wr_vecnames"):
        read(path, ["frequency"])


@pytest.mark.parametrize("entry, message", [("4.1x", "non-numeric"), ("1_0", "non-numeric"),
                                            ("nan", "NaN"), ("-inf", "NaN")])
def test_garbled_entry(table, entry, message):
    lines = table.read_text().splitlines()
    fields = lines[3].split()
    fields[2] = entry
    lines[3] = " ".join(fields)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match=f"line 4 .*{message}"):
        read(table, ["frequency"])


def test_truncated_row(table):
    text = table.read_text().rstrip()
    table.write_text(text[:text.rfind(" ")] + "\n")
    with pytest.raises(DataError, match="line 6 has 3 columns, 4 expected"):
        read(table, ["frequency"])


# Commands on bad input

@pytest.mark.parametrize("module, extra", [("ac", []), ("stab", []), ("noise", ["--rs", 50]),
                                           ("wake", ["--enable", 1e-6, "--freq", 403e6, "--vdd", 1.2])])
def test_command_missing_file(tmp_path, module, extra):
    code, figures, error = run_command(module, tmp_path, *extra)
    assert code != 0
    assert not figures
    assert "cannot read" in error


def test_command_garbled_entry(tmp_path):
    freq = np.linspace(395e6, 410e6, 16)
    ones = np.ones(16, dtype=complex)
    write_table(tmp_path / "ac.txt", [("frequency", freq)] + [(name, ones) for name in
                                                              ("v1", "i1", "vout", "vstack", "vx", "vgn", "vgp")])
    good = run_command("ac", tmp_path)
    assert good[0] == 0 and good[1]["gain_min_db"] == pytest.approx(0)

    path = tmp_path / "ac.txt"
    path.write_text(path.read_text().replace("1.000000000e+00", "1.00000O000e+00", 1))
    code, figures, error = run_command("ac", tmp_path)
    assert code != 0
    assert not figures
    assert "non-numeric" in error
