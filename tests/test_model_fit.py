"""Fits of the model parameters on responses with known answers."""

import math

import numpy as np
import pytest

from meas.wrdata import DataError
from model import fit

FREQ = np.geomspace(1e6, 10e9, 81)
CENTER = 403e6
THERMAL = 4 * fit.BOLTZMANN * 290 * 50


# Band shape

def test_one_pole():
    response = 7.0 / (1 + 1j * FREQ / 650e6)
    found = fit.fit_band_pass(FREQ, response, 10e6, 1.6e9, CENTER)
    assert found["gain"] == pytest.approx(7.0, rel=1e-6)
    assert found["f_pole"] == pytest.approx(650e6, rel=1e-6)
    assert found["f_low"] == pytest.approx(0, abs=1e3)


@pytest.mark.parametrize("f_low, f_pole", [(120e6, 400e6), (400e6, 120e6), (30e6, 2e9)])
def test_band_pass(f_low, f_pole):
    response = fit.band_pass(FREQ, 11.0, f_low, f_pole)
    found = fit.fit_band_pass(FREQ, response, 10e6, 1.6e9, CENTER)
    assert found["gain"] == pytest.approx(11.0, rel=1e-6)
    assert found["f_low"] == pytest.approx(f_low, rel=1e-6)
    assert found["f_pole"] == pytest.approx(f_pole, rel=1e-6)


def test_band_pass_formula():
    # Mid-band gain between corners far apart, and -3 dB at each of them
    gain = np.abs(fit.band_pass([1e3, 1e6, 1e9], 4.0, 1e3, 1e9))
    assert gain[1] == pytest.approx(4.0, rel=1e-3)
    assert gain[0] == pytest.approx(4.0 / math.sqrt(2), rel=1e-3)
    assert gain[2] == pytest.approx(4.0 / math.sqrt(2), rel=1e-3)


def test_gain_rising_to_dc():
    with pytest.raises(DataError, match="not a band-pass"):
        fit.fit_band_pass(FREQ, 5.0 * (1 + 200e6 / (1j * FREQ)), 10e6, 1.6e9, CENTER)


def test_too_few_points():
    with pytest.raises(DataError, match="at least 5"):
        fit.fit_band_pass(FREQ, 7.0 / (1 + 1j * FREQ / 650e6), 390e6, 420e6, CENTER)


# Ports

@pytest.mark.parametrize("susceptance", [1.4e-3, -1.4e-3])
def test_input_elements(susceptance):
    elements = fit.input_elements(15.8e-3 + 1j * susceptance, CENTER)
    assert fit.input_admittance(CENTER, **elements) == pytest.approx(15.8e-3 + 1j * susceptance, rel=1e-9)
    assert (elements["c_in"] > 0) == (susceptance > 0)
    assert (elements["l_in"] > 0) == (susceptance < 0)


def test_active_input():
    with pytest.raises(DataError, match="passive"):
        fit.input_elements(-1e-3 + 1e-3j, CENTER)


def test_output_resistance():
    assert fit.output_resistance(300 - 9j, CENTER) == 300
    with pytest.raises(DataError, match="output resistance"):
        fit.output_resistance(-5 + 1j, CENTER)


# Noise

def test_noise_figure_of_the_source_noise():
    assert fit.noise_figure_db(THERMAL) == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_input_noise_matched():
    # A matched input halves the source voltage, so its noise voltage counts a quarter at the source
    assert fit.input_noise(10 * math.log10(2), 0.0, 0.5) == pytest.approx(THERMAL / 4, rel=1e-9)
    assert fit.input_noise(10 * math.log10(3), THERMAL, 0.5) == pytest.approx(THERMAL / 4, rel=1e-9)


def test_load_noisier_than_the_target():
    with pytest.raises(DataError, match="load alone"):
        fit.input_noise(1.0, THERMAL, 0.5)


# Wake-up

def test_wake_time_constant():
    tau, delay = 190e-9, 36e-9
    wake = delay + tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert fit.wake_time_constant(wake, delay) == pytest.approx(tau, rel=1e-9)


def test_bias_en_after_wake():
    with pytest.raises(DataError, match="not before"):
        fit.wake_time_constant(100e-9, 120e-9)


# Compression

def test_small_signal_products():
    # For small amplitudes the function is x - k b x^3: drop (3/4) a3 A^2 and IM3 (3/4) a3 A^2
    amplitude, b, k = 1e-3, 400.0, 0.3
    third = 0.75 * k * b * amplitude ** 2
    assert 1 - fit.describing_gain(amplitude, b, k) == pytest.approx(third, rel=2e-3)
    assert fit.two_tone_ratio(amplitude, b, k) == pytest.approx(third, rel=1e-2)


def test_linear_function():
    assert fit.describing_gain(0.1, 0.0, 0.5) == pytest.approx(1.0, abs=1e-12)
    assert fit.two_tone_ratio(0.1, 0.0, 0.5) < 1e-12


@pytest.mark.parametrize("b, k", [(1950.0, 0.5), (3360.0, 0.3), (8000.0, 0.14)])
def test_compression_round_trip(b, k):
    tone = 3.5e-3
    im3 = 20 * math.log10(fit.two_tone_ratio(tone, b, k))
    found = fit.fit_compression(fit.p1db_amplitude(b, k), tone, im3)
    assert found["k_comp"] == pytest.approx(k, rel=1e-3)
    assert found["b_comp"] == pytest.approx(b, rel=1e-3)


def test_p1db_of_a_cubic_like_term():
    # For k = 1/2 and b = 1 the describing function of x / sqrt(1 + x^2), integrated by quadrature,
    # is 1 dB down at A = 0.593
    assert fit.p1db_amplitude(1.0, 0.5) == pytest.approx(0.593, abs=0.002)
    # Scaling b by 4 halves every amplitude
    assert fit.p1db_amplitude(4.0, 0.3) == pytest.approx(fit.p1db_amplitude(1.0, 0.3) / 2, rel=1e-6)


def test_p1db_from_drop():
    # A drop whose linear fraction is a third of the 1 dB one lies 4.77 dB below the P1dB
    fraction = (1 - 10 ** (-1 / 20)) / 3
    drop = -20 * math.log10(1 - fraction)
    assert fit.p1db_from_drop(-30, drop) == pytest.approx(-30 + 10 * math.log10(3), abs=1e-9)
    # More drop at the same level is a lower P1dB, in both orders
    assert fit.p1db_from_drop(-30, 0.6) < fit.p1db_from_drop(-30, 0.3)
    assert fit.p1db_from_drop(-25, 0.3) > fit.p1db_from_drop(-30, 0.3)
    for bad in (0.0, -0.2, 1.0, 3.0):
        with pytest.raises(DataError, match="no P1dB"):
            fit.p1db_from_drop(-30, bad)


def test_p1db_below_the_family():
    # The two-tone figure is met, and a P1dB lower than k = 1/2 gives is missed by the least amount
    tone = 3.5e-3
    b = 1950.0
    im3 = 20 * math.log10(fit.two_tone_ratio(tone, b, 0.5))
    found = fit.fit_compression(fit.p1db_amplitude(b, 0.5) / 2, tone, im3)
    assert found["k_comp"] == pytest.approx(0.5)
    assert 20 * math.log10(fit.two_tone_ratio(tone, found["b_comp"], found["k_comp"])) == pytest.approx(im3, abs=0.01)


@pytest.mark.parametrize("arguments, message", [
    ((-1e-3, 3e-3, -40), "must be positive"),
    ((10e-3, 0.0, -40), "must be positive"),
    ((10e-3, 3e-3, 3), "not below its tone"),
])
def test_compression_bad_targets(arguments, message):
    with pytest.raises(DataError, match=message):
        fit.fit_compression(*arguments)


def test_tone_amplitude():
    # -50 dBm from 50 Ohm is 2 mV peak open circuit, 1 mV across a matched input
    assert fit.tone_amplitude(-50, 0.5) == pytest.approx(1e-3, rel=1e-9)
