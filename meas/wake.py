"""Wake-up time, settled gain and active power from the wake transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, wrdata

SAMPLES_PER_CYCLE = 32
WINDOW_CYCLES = 4
SETTLED_DB = 1.0


def resample(time, signals, freq):
    """Put every signal on a uniform grid of SAMPLES_PER_CYCLE points per RF cycle."""
    if np.any(np.diff(time) < 0):
        raise wrdata.DataError("the time scale runs backwards")
    step = 1 / (freq * SAMPLES_PER_CYCLE)
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    return grid, {name: np.interp(grid, time, values) for name, values in signals.items()}


def envelope(grid, signal, freq):
    """Amplitude at freq on a sliding window, with the times of the window centers."""
    # Two cascaded boxcars of whole cycles make a triangle window. Its double
    # spectral nulls reject a DC level that drifts linearly during wake-up,
    # which a single boxcar would let through as a false amplitude.
    width = WINDOW_CYCLES * SAMPLES_PER_CYCLE
    baseband = signal * np.exp(-2j * np.pi * freq * grid)
    smooth = _boxcar(_boxcar(baseband, width), width)
    return grid[width - 1:width - 1 + len(smooth)], 2 * np.abs(smooth)


def _boxcar(values, width):
    total = np.concatenate(([0], np.cumsum(values)))
    return (total[width:] - total[:-width]) / width


def tone_amplitude(grid, signal, freq, span):
    """Amplitude at freq over the last span seconds, triangle-weighted over whole cycles."""
    half = int(span * freq / 2) * SAMPLES_PER_CYCLE
    weight = np.convolve(np.ones(half), np.ones(half))
    tail = slice(len(grid) - len(weight), len(grid))
    baseband = signal[tail] * np.exp(-2j * np.pi * freq * grid[tail])
    return 2 * abs(np.sum(weight * baseband) / np.sum(weight))


def measure(directory, enable, freq, vdd, vddd=None, settle=1e-6):
    path = Path(directory) / "wake.txt"
    header = wrdata.columns(path)
    if ("iddd" in header) != (vddd is not None):
        raise wrdata.DataError(f"{path}: iddd and --vddd must be given together")
    currents = ["idd", "iddd"] if vddd is not None else ["idd"]
    data = wrdata.read(path, ["time", "vin", "vout", *currents])

    time = data.pop("time")
    if settle * freq < 2 * WINDOW_CYCLES:
        raise wrdata.DataError(f"the settling span of {settle:g} s is shorter than the envelope window")
    if not time[0] <= enable <= time[-1] - settle:
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not hold "
                               f"enable at {enable:g} s followed by {settle:g} s of settling")
    grid, signals = resample(time, data, freq)
    settled_span = grid >= grid[-1] - settle

    # Settled gain
    vin = tone_amplitude(grid, signals["vin"], freq, settle)
    vout = tone_amplitude(grid, signals["vout"], freq, settle)
    if vin == 0 or vout == 0:
        raise wrdata.DataError(f"{path}: no {freq:g} Hz tone at vin or vout")

    # Wake-up from the envelope
    times, amplitude = envelope(grid, signals["vout"], freq)
    settled = amplitude[times >= grid[-1] - settle].mean()
    limit = 10 ** (SETTLED_DB / 20)
    outside = ((amplitude < settled / limit) | (amplitude > settled * limit)) & (times >= enable)
    wake = 0.0
    if outside.any():
        wake = times[np.flatnonzero(outside)[-1]] + (grid[1] - grid[0]) - enable

    # Active power
    power = signals["idd"] * vdd
    if vddd is not None:
        power = power + signals["iddd"] * vddd

    # Energy from enable until the output is settled
    waking = (grid >= enable) & (grid < enable + wake)
    energy = np.sum(power[waking]) * (grid[1] - grid[0])

    return {
        "wake_us": wake * 1e6,
        "gain_db": 20 * np.log10(vout / vin),
        "p_active_mw": power[settled_span].mean() * 1e3,
        "e_wake_pj": energy * 1e12,
    }


def main(argv=None):
    parser = cli.parser("wake", "Wake-up time, gain and power from wake.txt.")
    parser.add_argument("--enable", type=float, required=True, help="time at which enable rises, in s")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--vdd", type=float, required=True, help="vdd supply voltage in V")
    parser.add_argument("--vddd", type=float, help="vddd supply voltage in V, when iddd is recorded")
    parser.add_argument("--settle", type=float, default=1e-6, help="settled span at the end of the run, in s")
    arguments = parser.parse_args(argv)
    return cli.run("wake", lambda args: measure(args.directory, args.enable, args.freq, args.vdd, args.vddd, args.settle),
                   arguments)


if __name__ == "__main__":
    sys.exit(main())
