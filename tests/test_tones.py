"""The tones command on synthetic two-tone waveforms with known products."""

import math

import numpy as np
import pytest

from test_files import run_command, write_table

LOW, HIGH = 402e6, 403e6
START, STOP = 7e-6, 9e-6
# -40 dBm available from 50 Ohm, and the matched input at half the open-circuit voltage
SOURCE = math.sqrt(8 * 50 * 1e-7)
INPUT = SOURCE / 2


def time_points(stop=STOP):
    # Uneven steps of 20 to 80 ps, as a simulator takes them
    steps = np.random.default_rng(11).uniform(20e-12, 80e-12, int((stop - START) / 40e-12) + 100)
    time = START + np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def write_tones(directory, output, stop=STOP, source=True):
    time = time_points(stop)
    tones = np.sin(2 * np.pi * LOW * time) + np.sin(2 * np.pi * HIGH * time + 0.4)
    columns = [("time", time)]
    if source:
        columns.append(("vsrc", SOURCE * tones))
    columns += [("vin", INPUT * tones), ("vout", output(time, INPUT * tones))]
    write_table(directory / "tones.txt", columns)


def tone(time, freq, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * freq * time + phase)


def test_unequal_sides(tmp_path):
    # Output spectrum written directly: unequal fundamentals and products on each side
    gain_low, gain_high = 5.0, 4.0
    product_low, product_high = 1e-4, 4e-4
    write_tones(tmp_path, lambda time, vin: 0.3 + tone(time, LOW, gain_low * INPUT)
                + tone(time, HIGH, gain_high * INPUT, 1.0) + tone(time, 2 * LOW - HIGH, product_low, 2.0)
                + tone(time, 2 * HIGH - LOW, product_high, 0.5) + tone(time, 2 * LOW, 3e-3))
    code, figures, error = run_command("tones", tmp_path)
    assert code == 0, error

    assert figures["pin_dbm"] == pytest.approx(-40, abs=0.01)
    assert figures["gain_db"] == pytest.approx(10 * math.log10(gain_low * gain_high), abs=0.01)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(product_low / (gain_low * INPUT)), abs=0.01)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(product_high / (gain_high * INPUT)), abs=0.01)
    low = -40 + 10 * math.log10(gain_low * INPUT / product_low)
    high = -40 + 10 * math.log10(gain_high * INPUT / product_high)
    assert figures["iip3_low_dbm"] == pytest.approx(low, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(high, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx((low + high) / 2, abs=0.01)


def test_cubic(tmp_path):
    # vout = a1 vin - a3 vin^3 with its input IP3 at 8 times the tone amplitude
    a1 = 6.0
    a3 = a1 / (0.75 * (8 * INPUT) ** 2)
    write_tones(tmp_path, lambda time, vin: a1 * vin - a3 * vin ** 3)
    code, figures, error = run_command("tones", tmp_path)
    assert code == 0, error

    # Fundamental a1 A - 9/4 a3 A^3 against the product 3/4 a3 A^3, at -40 dBm a tone
    fundamental = a1 * INPUT - 2.25 * a3 * INPUT ** 3
    product = 0.75 * a3 * INPUT ** 3
    expected = -40 + 10 * math.log10(fundamental / product)
    assert figures["iip3_low_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(-40 + 20 * math.log10(8), abs=0.3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(fundamental / INPUT), abs=0.01)


def test_linear_output(tmp_path):
    write_tones(tmp_path, lambda time, vin: 5 * vin)
    code, figures, error = run_command("tones", tmp_path)
    assert code != 0
    assert not figures
    assert "no third-order product" in error


def test_missing_source(tmp_path):
    write_tones(tmp_path, lambda time, vin: 5 * vin - vin ** 3, source=False)
    code, figures, error = run_command("tones", tmp_path)
    assert code != 0
    assert not figures
    assert "no column named vsrc" in error


def test_run_shorter_than_read(tmp_path):
    write_tones(tmp_path, lambda time, vin: 5 * vin - vin ** 3, stop=START + 0.8e-6)
    code, figures, error = run_command("tones", tmp_path)
    assert code != 0
    assert "shorter than" in error


def test_read_of_part_periods(tmp_path):
    write_tones(tmp_path, lambda time, vin: 5 * vin - vin ** 3)
    code, figures, error = run_command("tones", tmp_path, "--span", 0.75e-6)
    assert code != 0
    assert "whole periods" in error
