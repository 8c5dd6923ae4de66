"""Least-squares fits of DC and sines at known frequencies, with the resampling and sliding averages they need."""

import numpy as np

from meas.wrdata import DataError

SAMPLES_PER_CYCLE = 32
WINDOW_CYCLES = 4


# Uneven time points

def rising(time, *signals):
    """Time and signals with repeated time points dropped, the later value kept."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if np.any(steps < 0):
        raise DataError("the time scale runs backwards")
    keep = np.append(steps > 0, True)
    if keep.sum() < 4:
        raise DataError(f"{keep.sum()} distinct time points, at least 4 needed")
    return (time[keep], *(np.asarray(signal, dtype=float)[keep] for signal in signals))


def cubic(time, signal, grid):
    """Cubic through the four nearest points, on uneven steps."""
    # Straight lines between the simulator's points would leave an error near (w h)^2 / 8, about
    # 1% at 0.1 ns and 400 MHz, whose uneven steps spread it over the spectrum and onto weak tones.
    start = np.clip(np.searchsorted(time, grid) - 2, 0, len(time) - 4)
    nodes = time[start[:, None] + np.arange(4)]
    values = signal[start[:, None] + np.arange(4)]
    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for k in range(4):
            if k != j:
                weight *= (grid - nodes[:, k]) / (nodes[:, j] - nodes[:, k])
        result += weight * values[:, j]
    return result


def resample(time, signals, freq, samples_per_cycle=SAMPLES_PER_CYCLE):
    """Every signal on a uniform grid of samples_per_cycle points per cycle of freq."""
    time, *values = rising(time, *signals.values())
    step = 1 / (freq * samples_per_cycle)
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    return grid, {name: cubic(time, value, grid) for name, value in zip(signals, values)}


def integral(time, signal, points):
    """Integral from time[0] to each point of the piecewise-linear waveform through the samples."""
    areas = np.concatenate(([0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    into = points - time[index]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return areas[index] + into * (signal[index] + slope * into / 2)


def running_mean(time, signal, width, centers):
    """Mean of the piecewise-linear waveform over width seconds around each center."""
    time, signal = rising(time, signal)
    centers = np.asarray(centers, dtype=float)
    slack = 1e-9 * width
    if centers.size and (centers[0] - width / 2 < time[0] - slack or centers[-1] + width / 2 > time[-1] + slack):
        raise DataError(f"a {width:g} s average around {centers[0]:g} to {centers[-1]:g} s leaves the run "
                        f"from {time[0]:g} to {time[-1]:g} s")
    return (integral(time, signal, centers + width / 2) - integral(time, signal, centers - width / 2)) / width


def time_average(time, signal, start, stop):
    """Mean of the piecewise-linear waveform from start to stop."""
    time, signal = rising(time, signal)
    return float(running_mean(time, signal, stop - start, [(start + stop) / 2])[0])


# Fits

def fit(time, signal, freqs, weight=None):
    """DC and, for each frequency, the phasor A exp(j phi) of A cos(2 pi f t + phi), by least squares."""
    time = np.asarray(time, dtype=float)
    columns = [np.ones(len(time))]
    for freq in freqs:
        angle = 2 * np.pi * freq * time
        columns += [np.cos(angle), -np.sin(angle)]
    basis = np.column_stack(columns)
    if len(time) < basis.shape[1]:
        raise DataError(f"{len(time)} samples cannot fit DC and {len(freqs)} tones")

    scale = np.ones(len(time)) if weight is None else np.sqrt(weight)
    solution, _, rank, _ = np.linalg.lstsq(basis * scale[:, None], signal * scale, rcond=None)
    if rank < basis.shape[1]:
        raise DataError(f"the window cannot separate the tones at {', '.join(f'{freq:g}' for freq in freqs)} Hz")
    return solution[0], solution[1::2] + 1j * solution[2::2]


def window_fit(time, signal, freqs, start, stop, samples_per_cycle=SAMPLES_PER_CYCLE):
    """DC and phasors over start to stop, from a uniform resampling of the simulator's points."""
    time, signal = rising(time, signal)
    if start < time[0] or stop > time[-1] + 1e-9 * (stop - start):
        raise DataError(f"the window from {start:g} to {stop:g} s leaves the run from {time[0]:g} to {time[-1]:g} s")
    count = int(np.ceil((stop - start) * max(freqs) * samples_per_cycle)) + 1
    grid = np.linspace(start, min(stop, time[-1]), count)
    return fit(grid, cubic(time, signal, grid), freqs)


def amplitude(grid, signal, freq, start, stop):
    """Amplitude at freq from start to stop, triangle-weighted over whole cycles ending at stop."""
    # The triangle is two cascaded boxcars of whole cycles. Its double spectral nulls reject a
    # DC level that drifts linearly, and on this grid they make DC, cos and sin orthogonal.
    inside = (grid >= start) & (grid <= stop)
    grid, signal = grid[inside], signal[inside]
    if len(grid) < 2:
        raise DataError(f"no samples from {start:g} to {stop:g} s")
    per_cycle = round(1 / (freq * (grid[1] - grid[0])))
    half = int((stop - start) * freq / 2) * per_cycle
    if half == 0 or 2 * half - 1 > len(grid):
        raise DataError(f"the span from {start:g} to {stop:g} s holds less than two cycles of {freq:g} Hz")
    weight = np.convolve(np.ones(half), np.ones(half))
    tail = slice(len(grid) - len(weight), len(grid))
    _, (phasor,) = fit(grid[tail], signal[tail], [freq], weight)
    return abs(phasor)


# Sliding averages on a uniform grid

def boxcar(values, width):
    total = np.concatenate(([0], np.cumsum(values)))
    return (total[width:] - total[:-width]) / width


def cycle_average(grid, signal, per_cycle=SAMPLES_PER_CYCLE):
    """Mean over one whole period, sliding, with the times of the window centers."""
    mean = boxcar(signal, per_cycle)
    return grid[per_cycle // 2:per_cycle // 2 + len(mean)], mean


def envelope(grid, signal, freq, per_cycle=SAMPLES_PER_CYCLE):
    """Amplitude at freq on a sliding window, with the times of the window centers."""
    # Two cascaded boxcars of whole cycles make a triangle window. Its double
    # spectral nulls reject a DC level that drifts linearly during wake-up,
    # which a single boxcar would let through as a false amplitude.
    width = WINDOW_CYCLES * per_cycle
    baseband = signal * np.exp(-2j * np.pi * freq * grid)
    smooth = boxcar(boxcar(baseband, width), width)
    return grid[width - 1:width - 1 + len(smooth)], 2 * np.abs(smooth)
