"""The wake command on synthetic 403 MHz tones with known envelopes."""

import math

import numpy as np
import pytest

from test_files import run_command, write_table

FREQ = 403e6
ENABLE = 1e-6
STOP = 5e-6
TAU = 0.3e-6
INPUT = 1e-3
GAIN = 5.6


def time_points():
    # Uneven steps of 20 to 80 ps, as a simulator takes them
    steps = np.random.default_rng(7).uniform(20e-12, 80e-12, int(STOP / 40e-12))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= STOP]


def write_wake(directory, envelope, supply=True):
    time = time_points()
    since = np.clip(time - ENABLE, 0, None)
    phase = 2 * np.pi * FREQ * time
    dc = 0.3 * (1 - np.exp(-since / 50e-9)) * (time >= ENABLE)
    on = (time >= ENABLE).astype(float)
    columns = [("time", time), ("vin", INPUT * np.sin(phase)),
               ("vout", dc + GAIN * INPUT * envelope(since, on) * np.sin(phase + 1.0))]
    if supply:
        columns.append(("idd", on * (0.7e-3 + 0.1e-3 * np.sin(2 * phase))))
    write_table(directory / "wake.txt", columns)


def wake(directory, *extra):
    return run_command("wake", directory, "--enable", ENABLE, "--freq", FREQ, "--vdd", 1.2, *extra)


def test_rising_envelope(tmp_path):
    write_wake(tmp_path, lambda since, on: on * (1 - np.exp(-since / TAU)))
    code, figures, error = wake(tmp_path, "--settle", 1e-6)
    assert code == 0, error

    # Inside -1 dB once 1 - exp(-t / tau) reaches 10^(-1/20)
    assert figures["wake_us"] == pytest.approx(TAU * 1e6 * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.02)
    assert figures["p_vdd_mw"] == pytest.approx(0.7e-3 * 1.2e3, rel=1e-3)
    assert figures["e_wake_pj"] == pytest.approx(0.7e-3 * 1.2 * figures["wake_us"] * 1e6, rel=0.01)


def test_falling_envelope(tmp_path):
    write_wake(tmp_path, lambda since, on: 1 + 2 * np.exp(-since / TAU))
    code, figures, error = wake(tmp_path)
    assert code == 0, error

    # Inside +1 dB once 1 + 2 exp(-t / tau) falls to 10^(1/20)
    assert figures["wake_us"] == pytest.approx(TAU * 1e6 * math.log(2 / (10 ** (1 / 20) - 1)), rel=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.02)
    assert figures["p_vdd_mw"] == pytest.approx(0.7e-3 * 1.2e3, rel=1e-3)


def test_still_moving_at_the_end(tmp_path):
    write_wake(tmp_path, lambda since, on: since / (STOP - ENABLE))
    code, figures, error = wake(tmp_path)
    assert code == 0, error
    assert figures["wake_us"] == pytest.approx((STOP - ENABLE) * 1e6, abs=0.05)


def test_supply_current_missing(tmp_path):
    write_wake(tmp_path, lambda since, on: on, supply=False)
    code, figures, error = wake(tmp_path)
    assert code != 0
    assert "no column named idd" in error


def test_vddd_no_longer_taken(tmp_path):
    # The wake bench's vddd feeds only the sequencer's bridges, so a vddd power would read zero.
    write_wake(tmp_path, lambda since, on: on)
    code, figures, error = wake(tmp_path, "--vddd", 1.2)
    assert code != 0
    assert "--vddd" in error


def test_run_shorter_than_settling(tmp_path):
    write_wake(tmp_path, lambda since, on: on)
    code, figures, error = wake(tmp_path, "--settle", 4.5e-6)
    assert code != 0
    assert "does not hold enable" in error

