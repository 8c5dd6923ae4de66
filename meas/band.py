"""Worst and spot values over a frequency sweep."""

import numpy as np

from meas.wrdata import DataError

# A log sweep in ngspice can end a rounding error short of its stop frequency,
# so an edge this close to the last point still counts as covered.
EDGE_TOLERANCE = 1e-6


def value_at(freq, values, target):
    """Linear interpolation at one frequency, which the sweep must cover."""
    _check(freq, values, target, target)
    return float(np.interp(target, freq, values))


def band_min(freq, values, low, high):
    """Lowest value from low to high and its frequency, band edges interpolated."""
    points, picked = _band(freq, values, low, high)
    index = int(np.argmin(picked))
    return float(picked[index]), float(points[index])


def band_max(freq, values, low, high):
    """Highest value from low to high and its frequency, band edges interpolated."""
    points, picked = _band(freq, values, low, high)
    index = int(np.argmax(picked))
    return float(picked[index]), float(points[index])


def _band(freq, values, low, high):
    _check(freq, values, low, high)
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    return points, np.interp(points, freq, values)


def _check(freq, values, low, high):
    freq = np.asarray(freq)
    if len(freq) != len(values):
        raise DataError(f"{len(freq)} frequencies but {len(values)} values")
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise DataError("the frequency scale must rise from point to point")
    if freq[0] > low * (1 + EDGE_TOLERANCE) or freq[-1] < high * (1 - EDGE_TOLERANCE):
        raise DataError(f"the sweep from {freq[0]:.6g} to {freq[-1]:.6g} Hz does not cover {low:.6g} to {high:.6g} Hz")
