"""Noise figure of a plain 50 Ohm shunt resistor, simulated by ngspice at three temperatures."""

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

    code, figures, error = run_command("noise", tmp_path, "--rs", 50)
    assert code == 0, error

    # The shunt resistor is the only noisy device, so it carries all of F - 1
    excess = (celsius + 273.15) / 290
    expected = 10 * math.log10(1 + excess)
    assert figures["nf_max_db"] == pytest.approx(expected, abs=0.05)
    assert figures["nf_403_db"] == pytest.approx(expected, abs=0.05)
    assert figures["share_rload"] == pytest.approx(excess, rel=0.01)
    assert figures["share_sum"] == pytest.approx(excess, rel=0.01)


def test_shares_sorted_and_named(tmp_path):
    # Two devices at 1:3 power behind a flat gain of 2, source noise at 290 K and 50 Ohm
    freq = np.linspace(400e6, 410e6, 11)
    thermal = 4 * 1.380649e-23 * 290 * 50
    small, large = 0.25 * thermal, 0.75 * thermal
    write_table(tmp_path / "noise.txt", [
        ("frequency", freq),
        ("onoise_spectrum", np.full(11, 2 * math.sqrt(small + large))),
        ("inoise_spectrum", np.full(11, math.sqrt(small + large))),
        ("onoise_m.xlna.mn", np.full(11, 2 * math.sqrt(small))),
        ("onoise_r.xlna.rf", np.full(11, 2 * math.sqrt(large))),
    ])
    code, figures, _ = run_command("noise", tmp_path)
    assert code == 0
    assert list(figures) == ["nf_max_db", "nf_403_db", "share_r_xlna_rf", "share_m_xlna_mn", "share_sum"]
    assert figures["nf_403_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)
    assert figures["share_r_xlna_rf"] == pytest.approx(0.75, rel=1e-6)
    assert figures["share_m_xlna_mn"] == pytest.approx(0.25, rel=1e-6)
    assert figures["share_sum"] == pytest.approx(1, rel=1e-6)

    # The same file read against 100 Ohm halves F - 1
    assert run_command("noise", tmp_path, "--rs", 100)[1]["share_sum"] == pytest.approx(0.5, rel=1e-6)


def test_missing_noise_column(tmp_path):
    write_table(tmp_path / "noise.txt", [("frequency", np.linspace(400e6, 410e6, 11)),
                                         ("onoise_spectrum", np.full(11, 1e-9))])
    code, figures, error = run_command("noise", tmp_path)
    assert code != 0
    assert "no column named inoise_spectrum" in error
