"""The wake_tail command on synthetic 403 MHz tones with known tails against a steady reference."""

import math

import numpy as np
import pytest

from test_files import run_command, write_table

FREQ = 403e6
ENABLE = 1e-6
STOP = 9e-6
TAU = 1e-6
AMPLITUDE = 5e-3
CURRENT = 800e-6


def time_points(stop=STOP):
    # Uneven steps of 20 to 80 ps, as a simulator takes them
    steps = np.random.default_rng(11).uniform(20e-12, 80e-12, int(stop / 40e-12))
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def write_tail(directory, tail, current_tail=lambda since: 0 * since, stop=STOP, drop=None):
    time = time_points(stop)
    since = np.clip(time - ENABLE, 0, None)
    on = (time >= ENABLE).astype(float)
    phase = 2 * np.pi * FREQ * time
    columns = [("time", time),
               ("vout", 0.4 * on + AMPLITUDE * on * (1 + tail(since)) * np.sin(phase + 0.3)),
               ("vout_ref", 0.4 + AMPLITUDE * np.sin(phase + 0.3)),
               ("idd", on * (CURRENT + current_tail(since))),
               ("idd_ref", np.full(len(time), CURRENT))]
    write_table(directory / "wake_tail.txt", [column for column in columns if column[0] != drop])


def wake_tail(directory):
    return run_command("wake_tail", directory, "--enable", ENABLE, "--freq", FREQ)


def test_overshoot_and_current(tmp_path):
    write_tail(tmp_path, lambda since: 0.5 * np.exp(-since / TAU), lambda since: 30e-6 * np.exp(-since / TAU))
    code, figures, error = wake_tail(tmp_path)
    assert code == 0, error

    # Within the band once 0.5 exp(-t / tau) falls to 10^(band / 20) - 1
    assert figures["t_0p1db_us"] == pytest.approx(math.log(0.5 / (10 ** (0.1 / 20) - 1)), abs=0.02)
    assert figures["t_1db_us"] == pytest.approx(math.log(0.5 / (10 ** (1 / 20) - 1)), abs=0.02)
    assert figures["tail_1us_db"] == pytest.approx(20 * math.log10(1 + 0.5 * math.exp(-1)), abs=0.01)
    assert figures["tail_5us_db"] == pytest.approx(20 * math.log10(1 + 0.5 * math.exp(-5)), abs=0.005)
    assert figures["di_1us_ua"] == pytest.approx(30 * math.exp(-1), rel=0.01)
    assert figures["ref_span_db"] < 0.01


def test_undershoot(tmp_path):
    write_tail(tmp_path, lambda since: -0.3 * np.exp(-since / (2 * TAU)), lambda since: -20e-6 * (since > 2e-6))
    code, figures, error = wake_tail(tmp_path)
    assert code == 0, error
    assert figures["t_0p1db_us"] == pytest.approx(2 * math.log(0.3 / (1 - 10 ** (-0.1 / 20))), abs=0.02)
    assert figures["tail_2us_db"] == pytest.approx(20 * math.log10(1 - 0.3 * math.exp(-1)), abs=0.01)
    assert figures["tail_2us_db"] < 0
    assert figures["di_1us_ua"] == pytest.approx(0, abs=0.01)
    assert figures["di_3us_ua"] == pytest.approx(-20, rel=0.01)


def test_never_within_the_band(tmp_path):
    write_tail(tmp_path, lambda since: 0.02 + 0 * since)
    code, figures, error = wake_tail(tmp_path)
    assert code != 0
    assert "not within 0.1 dB" in error


def test_run_too_short(tmp_path):
    write_tail(tmp_path, lambda since: 0 * since, stop=6e-6)
    code, figures, error = wake_tail(tmp_path)
    assert code != 0
    assert "does not hold enable" in error


def test_reference_missing(tmp_path):
    write_tail(tmp_path, lambda since: 0 * since, drop="vout_ref")
    code, figures, error = wake_tail(tmp_path)
    assert code != 0
    assert "no column named vout_ref" in error
