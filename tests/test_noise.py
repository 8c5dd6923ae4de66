"""Noise figure and device shares, from a 50 Ohm shunt resistor in ngspice and from written tables."""

import math
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from test_files import ROOT, run_command, write_table

DECK = ROOT / "tests" / "cases" / "nf_resistor.sp"


@pytest.mark.parametrize("celsius", [0, 27, 70])
def test_shunt_resistor(tmp_path, celsius):
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    deck = tmp_path / "nf_resistor.sp"
    deck.write_text(re.sub(r"(?m)^\.temp .*$", f".temp {celsius}", DECK.read_text()))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60, env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr

    code, figures, error = run_command("noise", tmp_path, "--rs", 50, "--shares")
    assert code == 0, error

    # The shunt resistor is the only noisy device, so it carries all of F - 1
    excess = (celsius + 273.15) / 290
    expected = 10 * math.log10(1 + excess)
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.05)
    assert figures["nf_403_db"] == pytest.approx(expected, abs=0.05)
    assert figures["share_rload"] == pytest.approx(excess, rel=0.01)
    assert figures["share_sum"] == pytest.approx(excess, rel=0.01)
    assert figures["share_other"] == pytest.approx(0, abs=1e-3)


def write_two_devices(directory, named=("onoise_m.xlna.mn", "onoise_r.xlna.rf")):
    # Three devices at 1:3:4 power behind a flat gain of 2, source noise at 290 K and 50 Ohm.
    # The deck names the first two of them, or none for a row bench.
    freq = np.linspace(400e6, 410e6, 11)
    thermal = 4 * 1.380649e-23 * 290 * 50
    small, large, unnamed = 0.25 * thermal, 0.75 * thermal, thermal
    total = small + large + unnamed
    columns = [("frequency", freq), ("onoise_spectrum", np.full(11, 2 * math.sqrt(total))),
               ("inoise_spectrum", np.full(11, math.sqrt(total)))]
    for name, power in zip(named, (small, large)):
        columns.append((name, np.full(11, 2 * math.sqrt(power))))
    write_table(directory / "noise.txt", columns)


def test_shares_sorted_and_named(tmp_path):
    write_two_devices(tmp_path)
    code, figures, error = run_command("noise", tmp_path, "--shares")
    assert code == 0, error
    assert list(figures) == ["nf_max_db", "nf_403_db", "share_r_xlna_rf", "share_m_xlna_mn", "share_sum", "share_other"]
    assert figures["nf_403_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert figures["share_r_xlna_rf"] == pytest.approx(0.75, rel=1e-6)
    assert figures["share_m_xlna_mn"] == pytest.approx(0.25, rel=1e-6)
    assert figures["share_sum"] == pytest.approx(1, rel=1e-6)
    assert figures["share_other"] == pytest.approx(1, rel=1e-6)

    # The same file read against 100 Ohm halves F - 1
    halved = run_command("noise", tmp_path, "--rs", 100, "--shares")[1]
    assert halved["share_sum"] == pytest.approx(0.5, rel=1e-6)
    assert halved["share_other"] == pytest.approx(0.5, rel=1e-6)


def test_totals_only(tmp_path):
    write_two_devices(tmp_path, named=())
    code, figures, error = run_command("noise", tmp_path, "--rs", 50)
    assert code == 0, error
    assert list(figures) == ["nf_max_db", "nf_403_db"]
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert figures["nf_403_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)


def test_device_columns_in_a_row_bench(tmp_path):
    write_two_devices(tmp_path)
    code, figures, error = run_command("noise", tmp_path, "--rs", 50)
    assert code != 0
    assert not figures
    assert "must read totals only" in error


def test_shares_without_devices(tmp_path):
    write_two_devices(tmp_path, named=())
    code, figures, error = run_command("noise", tmp_path, "--rs", 50, "--shares")
    assert code != 0
    assert not figures
    assert "no device columns" in error


def test_missing_noise_column(tmp_path):
    write_table(tmp_path / "noise.txt", [("frequency", np.linspace(400e6, 410e6, 11)),
                                         ("onoise_spectrum", np.full(11, 1e-9))])
    code, figures, error = run_command("noise", tmp_path)
    assert code != 0
    assert "no column named inoise_spectrum" in error
