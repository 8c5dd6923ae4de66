"""The pd_entry command on a synthetic supply current that decays after enable falls."""

import math

import numpy as np
import pytest

from test_files import run_command, write_table

DISABLE = 3e-6
STOP = 5e-6
AWAKE = 770e-6
FLOOR = 0.3e-6
TAIL = 20e-6
TAU = 0.4e-6


def write_current(directory, awake=AWAKE, stop=STOP):
    # Uneven steps of 0.5 to 1.5 ns, as a simulator takes them
    steps = np.random.default_rng(3).uniform(0.5e-9, 1.5e-9, int(stop / 1e-9))
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time <= stop]
    since = time - DISABLE
    current = np.where(since < 0, awake, FLOOR + TAIL * np.exp(-np.clip(since, 0, None) / TAU))
    write_table(directory / "pd_entry.txt", [("time", time), ("idd", current)])


def expected_ua(delay):
    return (FLOOR + TAIL * math.exp(-delay / TAU)) * 1e6


def test_decay_after_enable_falls(tmp_path):
    write_current(tmp_path)
    code, figures, error = run_command("pd_entry", tmp_path, "--disable", DISABLE)
    assert code == 0, error
    assert list(figures) == ["i_awake_ua", "i_200ns_ua", "i_500ns_ua", "i_entry_ua"]
    assert figures["i_awake_ua"] == pytest.approx(AWAKE * 1e6, rel=1e-3)
    assert figures["i_200ns_ua"] == pytest.approx(expected_ua(0.2e-6), rel=1e-3)
    assert figures["i_500ns_ua"] == pytest.approx(expected_ua(0.5e-6), rel=1e-3)

    # Mean of the exponential from 1.0 to 1.2 us after the fall
    mean = FLOOR + TAIL * TAU * (math.exp(-1.0e-6 / TAU) - math.exp(-1.2e-6 / TAU)) / 0.2e-6
    assert figures["i_entry_ua"] == pytest.approx(mean * 1e6, rel=1e-3)


def test_window_follows_the_fall(tmp_path):
    # The same waveform read with the fall given 0.3 us early is read 0.3 us later along the decay
    write_current(tmp_path)
    code, figures, error = run_command("pd_entry", tmp_path, "--disable", DISABLE - 0.3e-6)
    assert code == 0, error
    assert figures["i_200ns_ua"] == pytest.approx(AWAKE * 1e6, rel=1e-6)
    mean = FLOOR + TAIL * TAU * (math.exp(-0.7e-6 / TAU) - math.exp(-0.9e-6 / TAU)) / 0.2e-6
    assert figures["i_entry_ua"] == pytest.approx(mean * 1e6, rel=1e-3)


def test_chain_never_awake(tmp_path):
    write_current(tmp_path, awake=5e-6)
    code, figures, error = run_command("pd_entry", tmp_path, "--disable", DISABLE)
    assert code != 0
    assert not figures
    assert "before enable falls" in error


def test_run_too_short(tmp_path):
    write_current(tmp_path, stop=4.1e-6)
    code, figures, error = run_command("pd_entry", tmp_path, "--disable", DISABLE)
    assert code != 0
    assert "does not cover" in error


def test_missing_current(tmp_path):
    write_table(tmp_path / "pd_entry.txt", [("time", np.linspace(0, STOP, 50)), ("vdd", np.full(50, 1.2))])
    code, figures, error = run_command("pd_entry", tmp_path, "--disable", DISABLE)
    assert code != 0
    assert not figures
    assert "no column named idd" in error
