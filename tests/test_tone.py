"""The shared fit of DC and sines, on uneven time points with known phasors."""

import math

import numpy as np
import pytest

from meas import iq, tone
from meas.wrdata import DataError


def uneven_time(start, stop, seed=3):
    # Uneven steps of 20 to 80 ps, as a simulator takes them
    steps = np.random.default_rng(seed).uniform(20e-12, 80e-12, int((stop - start) / 40e-12) + 100)
    time = start + np.concatenate(([0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def test_sine_and_dc():
    time = uneven_time(0.2e-6, 0.7e-6)
    signal = 0.45 + 3e-3 * np.cos(2 * np.pi * 403e6 * time + 1.2)
    dc, (phasor,) = tone.window_fit(time, signal, [403e6], 0.3e-6, 0.7e-6)
    assert dc == pytest.approx(0.45, abs=1e-7)
    assert abs(phasor) == pytest.approx(3e-3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(1.2, abs=1e-4)


def test_sine_phase_sign():
    # A sin is A cos shifted by -90 degrees
    time = uneven_time(0, 2e-6)
    _, (phasor,) = tone.window_fit(time, 0.2 * np.sin(2 * np.pi * 1e6 * time), [1e6], 0, 2e-6)
    assert abs(phasor) == pytest.approx(0.2, rel=1e-5)
    assert math.degrees(np.angle(phasor)) == pytest.approx(-90, abs=0.01)


def test_close_tones_in_half_a_difference_period():
    time = uneven_time(0, 0.8e-6)
    parts = {403e6: 1e-3 * np.exp(0.3j), 402e6: 2e-4 * np.exp(-2.0j), 804e6: 5e-5 * np.exp(1.0j)}
    signal = 0.6 + sum(abs(value) * np.cos(2 * np.pi * freq * time + np.angle(value)) for freq, value in parts.items())
    dc, phasors = tone.window_fit(time, signal, list(parts), 0.3e-6, 0.8e-6)
    assert dc == pytest.approx(0.6, abs=1e-7)
    for found, expected in zip(phasors, parts.values()):
        assert abs(found - expected) < 1e-4 * abs(expected)


def test_triangle_amplitude_under_drift():
    grid = np.arange(0, 2e-6, 1 / (403e6 * tone.SAMPLES_PER_CYCLE))
    signal = 0.3 + 0.05 * grid / 1e-6 + 2e-3 * np.sin(2 * np.pi * 403e6 * grid)
    assert tone.amplitude(grid, signal, 403e6, 1e-6, 2e-6) == pytest.approx(2e-3, rel=1e-4)


def test_running_mean_over_whole_periods():
    time = uneven_time(0, 100e-9)
    signal = 0.9 + 0.014 * np.cos(2 * np.pi * 402e6 * time) + 0.004 * np.cos(2 * np.pi * 3 * 402e6 * time)
    centers = np.linspace(20e-9, 80e-9, 7)
    averaged = iq.lo_average(time, signal, 402e6, centers)
    assert np.allclose(averaged, 0.9, atol=2e-6)


def test_ramp_mean():
    time = uneven_time(0, 1e-6)
    assert tone.time_average(time, 2 * time / 1e-6, 0.25e-6, 0.75e-6) == pytest.approx(1.0, rel=1e-9)


def test_backwards_time():
    with pytest.raises(DataError, match="backwards"):
        tone.resample(np.array([0, 2e-9, 1e-9, 3e-9, 4e-9]), {"v": np.zeros(5)}, 403e6)


@pytest.mark.parametrize("gain, error_deg, expected_db", [(1.171, 0.0, 22.1), (1 / 1.171, 0.0, 22.1),
                                                          (1.0, 2.0, 35.2), (1.0, 180.0, -math.inf)])
def test_image_rejection(gain, error_deg, expected_db):
    i_phasor = 0.03 * np.exp(0.7j)
    q_phasor = gain * i_phasor * np.exp(1j * math.radians(90 + error_deg))
    figures = iq.quadrature(i_phasor, q_phasor)
    assert figures["irr_db"] == pytest.approx(expected_db, abs=0.1)
    assert figures["amp_ratio"] == pytest.approx(gain, rel=1e-9)
    assert figures["phase_error_deg"] == pytest.approx(error_deg, abs=1e-9)


@pytest.mark.parametrize("q_phase_deg, error_deg", [(90, 0), (-90, 180), (-100, 170), (280, -170), (0, -90)])
def test_phase_error_wrap(q_phase_deg, error_deg):
    figures = iq.quadrature(1.0 + 0j, np.exp(1j * math.radians(q_phase_deg)))
    assert figures["phase_error_deg"] == pytest.approx(error_deg, abs=1e-9)
