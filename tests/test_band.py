"""Worst and spot values over a band."""

import numpy as np
import pytest

from meas.band import band_max, band_min, value_at
from meas.wrdata import DataError

FREQ = np.arange(400e6, 408.5e6, 1e6)


@pytest.mark.parametrize("order, min_freq, max_freq", [("falling", 406e6, 401e6), ("rising", 401e6, 406e6)])
def test_worst_at_either_edge(order, min_freq, max_freq):
    freq = np.arange(401e6, 406.5e6, 1e6)
    values = np.linspace(9, 4, len(freq))
    if order == "rising":
        values = values[::-1]
    assert band_min(freq, values, 401e6, 406e6) == pytest.approx((4, min_freq))
    assert band_max(freq, values, 401e6, 406e6) == pytest.approx((9, max_freq))


def test_worst_inside_band():
    values = np.zeros(len(FREQ))
    values[4] = -3
    values[5] = 2
    assert band_min(FREQ, values, 401e6, 406e6) == (-3, 404e6)
    assert band_max(FREQ, values, 401e6, 406e6) == (2, 405e6)


def test_edges_between_points():
    freq = np.array([400e6, 402e6, 404e6, 408e6])
    values = np.array([0.0, 2.0, 4.0, 8.0])
    assert band_min(freq, values, 401e6, 406e6) == pytest.approx((1, 401e6))
    assert band_max(freq, values, 401e6, 406e6) == pytest.approx((6, 406e6))
    assert value_at(freq, values, 403e6) == pytest.approx(3)


def test_band_not_covered():
    with pytest.raises(DataError, match="does not cover"):
        band_min(FREQ, np.zeros(len(FREQ)), 401e6, 410e6)
    with pytest.raises(DataError, match="does not cover"):
        value_at(FREQ, np.zeros(len(FREQ)), 3e9)


def test_falling_scale():
    with pytest.raises(DataError, match="must rise"):
        band_max(FREQ[::-1], np.zeros(len(FREQ)), 401e6, 406e6)
