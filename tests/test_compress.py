"""The compress command on synthetic tones with a known gain step and bias shift."""

import numpy as np
import pytest

from test_files import run_command, write_table

FREQ = 403e6
STEP = 121 / FREQ
STOP = 4e-6
SMALL = 2e-3
LARGE = 20e-3
GAIN = 10.0


def write_compress(directory, drop_db, dip_db=0.0, shift=0.0, columns_out=()):
    steps = np.random.default_rng(11).uniform(20e-12, 80e-12, int(STOP / 40e-12))
    time = np.concatenate(([0], np.cumsum(steps)))
    time = time[time <= STOP]
    phase = 2 * np.pi * FREQ * time
    after = time >= STEP
    since = np.clip(time - STEP, 0, None)

    # Gain falls by dip_db at the step and recovers to drop_db with a 0.3 us time constant
    loss_db = after * (drop_db + (dip_db - drop_db) * np.exp(-since / 0.3e-6))
    source = np.where(after, LARGE, SMALL) * np.sin(phase)
    vin = source / 2
    vout = 0.3 + GAIN * 10 ** (-loss_db / 20) * vin
    node = 0.7 + shift * after * np.exp(-since / 0.5e-6)
    table = [("time", time), ("vsrc", source), ("vin", vin), ("vout", vout),
             ("vstack", node), ("vx", node), ("vgf", node), ("vgn", node), ("vgp", node)]
    write_table(directory / "compress.txt", [column for column in table if column[0] not in columns_out])


def compress(directory):
    return run_command("compress", directory, "--freq", FREQ, "--step", STEP, "--small-dbm", -50,
                       "--large-dbm", -30)


def test_settled_drop_and_dip(tmp_path):
    write_compress(tmp_path, drop_db=0.5, dip_db=2.0, shift=0.1)
    code, figures, error = compress(tmp_path)
    assert code == 0, error
    assert figures["gain_small_db"] == pytest.approx(20, abs=0.01)
    assert figures["gain_drop_db"] == pytest.approx(0.5, abs=0.02)
    assert figures["dip_db"] == pytest.approx(2.0, abs=0.15)
    assert figures["input_rise_db"] == pytest.approx(0, abs=0.01)
    assert figures["stack_shift_mv"] == pytest.approx(100, abs=3)
    assert abs(figures["stack_settled_shift_mv"]) < 1


def test_linear_chain(tmp_path):
    write_compress(tmp_path, drop_db=0.0)
    code, figures, error = compress(tmp_path)
    assert code == 0, error
    assert abs(figures["gain_drop_db"]) < 0.01
    assert abs(figures["dip_db"]) < 0.01
    assert abs(figures["drift_db"]) < 0.01


def test_missing_column(tmp_path):
    write_compress(tmp_path, drop_db=0.5, columns_out=("vin",))
    code, _, error = compress(tmp_path)
    assert code != 0
    assert "no column named vin" in error


def test_wrong_step_size(tmp_path):
    write_compress(tmp_path, drop_db=0.5)
    code, _, error = run_command("compress", tmp_path, "--freq", FREQ, "--step", STEP, "--small-dbm", -45,
                                 "--large-dbm", -30)
    assert code != 0
    assert "steps by" in error
