"""The p1db and blocker commands on synthetic tones with known gains."""

import numpy as np
import pytest

from test_files import run_command, write_table

FREQ = 403e6
LEVELS = [-50, -45, -40, -35, -30, -25, -20]
HOLD = 1.5e-6


def time_points(stop, seed):
    steps = np.random.default_rng(seed).uniform(20e-12, 80e-12, int(stop / 40e-12))
    time = np.concatenate(([0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def voc(dbm):
    return 0.02 * 10 ** ((dbm + 30) / 20)


def write_steps(directory, losses_db, stop=None):
    time = time_points(stop or len(LEVELS) * HOLD, 3)
    index = np.minimum((time // HOLD).astype(int), len(LEVELS) - 1)
    source = np.array([voc(level) for level in LEVELS])[index] * np.sin(2 * np.pi * FREQ * time)
    vin = source / 2
    vout = 0.3 + 10 * 10 ** (-np.array(losses_db)[index] / 20) * vin
    write_table(directory / "p1db.txt", [("time", time), ("vsrc", source), ("vin", vin), ("vout", vout)])


def p1db(directory):
    return run_command("p1db", directory, "--freq", FREQ, "--hold", HOLD, "--levels", *LEVELS)


def test_p1db_between_levels(tmp_path):
    write_steps(tmp_path, [0, 0, 0.1, 0.2, 0.5, 1.5, 3.0])
    code, figures, error = p1db(tmp_path)
    assert code == 0, error
    assert figures["gain_50dbm_db"] == pytest.approx(20, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(-30 + 5 * 0.5, abs=0.05)


def test_p1db_beyond_the_sweep(tmp_path):
    write_steps(tmp_path, [0, 0, 0, 0, 0.1, 0.2, 0.4])
    code, figures, error = p1db(tmp_path)
    assert code == 0, error
    assert figures["p1db_dbm"] == float("inf")
    assert figures["drop_last_db"] == pytest.approx(0.4, abs=0.02)


def test_p1db_run_too_short(tmp_path):
    write_steps(tmp_path, [0] * 7, stop=5 * HOLD)
    code, _, error = p1db(tmp_path)
    assert code != 0
    assert "before the last" in error


def write_blocker(directory, recovery, stop_time=4e-6):
    start, stop = 0.5e-6, 1.0e-6
    time = time_points(stop_time, 5)
    blocked = (time >= start) & (time < stop)
    source = np.where(blocked, voc(-15), voc(-40)) * np.sin(2 * np.pi * FREQ * time)
    vin = source / 2
    since = np.clip(time - stop, 0, None)
    loss_db = np.where(blocked, 3.0, 0.0) + (time >= stop) * 3.0 * np.exp(-since / recovery)
    vout = 0.3 + 10 * 10 ** (-loss_db / 20) * vin
    shift = 0.05 * (time >= start) * np.exp(-np.clip(time - start, 0, None) / 1e-6)
    write_table(directory / "blocker.txt", [("time", time), ("vsrc", source), ("vin", vin), ("vout", vout),
                                            ("vgf", 0.15 + shift), ("vx", 0.7 - shift), ("vstack", 0.75 + shift)])


def blocker(directory):
    return run_command("blocker", directory, "--freq", FREQ, "--start", 0.5e-6, "--stop", 1.0e-6)


def test_blocker_recovery(tmp_path):
    write_blocker(tmp_path, recovery=0.2e-6)
    code, figures, error = blocker(tmp_path)
    assert code == 0, error

    # Back within 1 dB once 3 exp(-t / tau) falls to 1
    assert figures["recovery_us"] == pytest.approx(0.2 * np.log(3), abs=0.03)
    assert figures["gain_during_db"] == pytest.approx(17, abs=0.05)
    assert figures["gf_shift_mv"] == pytest.approx(50, abs=2)


def test_blocker_never_recovers(tmp_path):
    write_blocker(tmp_path, recovery=100e-6)
    code, _, error = blocker(tmp_path)
    assert code != 0
    assert "still more than" in error
