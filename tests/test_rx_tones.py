"""The rx_tones command on synthetic IF outputs with known third-order products."""

import math

import numpy as np
import pytest

from test_files import run_command, write_table
from test_rx import cosine

LOW, HIGH, LO = 403.0e6, 403.2e6, 402e6
START, STOP = 0.15e-6, 5.15e-6
SOURCE = 6.3e-3
FUNDAMENTAL = 0.1
PRODUCT = 1e-3


def write_tones(directory, low_product=PRODUCT, high_product=PRODUCT, stop=STOP):
    # Even 100 ps steps keep the table small; the fits see only whole LO averages of it
    time = np.arange(0, stop + 1e-13, 100e-12)
    source = cosine(time, LOW, SOURCE, 10) + cosine(time, HIGH, SOURCE, 70)
    outputs = []
    for shift in (0, 90):
        outputs.append(cosine(time, LOW - LO, FUNDAMENTAL, shift) + cosine(time, HIGH - LO, FUNDAMENTAL, 40 + shift)
                       + cosine(time, 2 * LOW - HIGH - LO, low_product, 15 + shift)
                       + cosine(time, 2 * HIGH - LOW - LO, high_product, 25 + shift)
                       + 0.05 + cosine(time, LO, 14e-3, shift))
    write_table(directory / "rx_tones.txt", [("time", time), ("vsrc", source), ("ifi", outputs[0]),
                                             ("ifq", outputs[1])])


def rx_tones(directory):
    return run_command("rx_tones", directory, "--low", LOW, "--high", HIGH, "--lo", LO, "--start", START)


def test_known_products(tmp_path):
    write_tones(tmp_path)
    code, figures, error = rx_tones(tmp_path)
    assert code == 0, error
    pin = 10 * math.log10(SOURCE ** 2 / (8 * 50) / 1e-3)
    assert figures["pin_dbm"] == pytest.approx(pin, abs=0.01)
    assert figures["im3_low_i_dbc"] == pytest.approx(-40, abs=0.05)
    assert figures["iip3_i_dbm"] == pytest.approx(pin + 20, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(pin + 20, abs=0.05)


def test_unequal_sides(tmp_path):
    write_tones(tmp_path, low_product=2 * PRODUCT)
    code, figures, error = rx_tones(tmp_path)
    assert code == 0, error
    assert figures["im3_low_q_dbc"] == pytest.approx(-40 + 20 * math.log10(2), abs=0.05)
    assert figures["im3_high_q_dbc"] == pytest.approx(-40, abs=0.05)


def test_window_shorter_than_the_spacing(tmp_path):
    write_tones(tmp_path, stop=3e-6)
    code, _, error = rx_tones(tmp_path)
    assert code != 0
    assert "shorter than one period" in error


def test_missing_product(tmp_path):
    write_tones(tmp_path, high_product=0)
    code, _, error = rx_tones(tmp_path)
    assert code != 0
    assert "third-order product" in error
