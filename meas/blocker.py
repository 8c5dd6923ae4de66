"""Mf gate shift and gain recovery after a blocker, from the blocker transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, tone, wrdata
from meas.compress import shift_from

REFERENCE_SPAN = 200e-9
RECOVERED_DB = 1.0
NODES = {"vgf": "gf", "vx": "x", "vstack": "stack"}


def measure(directory, freq, start, stop):
    path = Path(directory) / "blocker.txt"
    data = wrdata.read(path, ["time", "vsrc", "vin", "vout", *NODES])
    time = data.pop("time")
    if not time[0] + REFERENCE_SPAN <= start < stop <= time[-1] - 1e-6:
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not hold the "
                               f"blocker from {start:g} to {stop:g} s with time before and after it")
    grid, signals = tone.resample(time, data, freq)

    # Gain before the blocker, and its envelope after
    before = (start - REFERENCE_SPAN, start)
    reference = 20 * np.log10(tone.amplitude(grid, signals["vout"], freq, *before)
                              / tone.amplitude(grid, signals["vin"], freq, *before))
    times, output = tone.envelope(grid, signals["vout"], freq)
    _, inputs = tone.envelope(grid, signals["vin"], freq)
    after = times >= stop + 2 * tone.WINDOW_CYCLES / freq
    gain = 20 * np.log10(output[after] / inputs[after])
    outside = np.flatnonzero(abs(gain - reference) > RECOVERED_DB)
    recovery = times[after][outside[-1]] - stop if outside.size else 0.0
    if outside.size and outside[-1] == len(gain) - 1:
        raise wrdata.DataError(f"{path}: the gain is still more than {RECOVERED_DB:g} dB off at the end of the run")

    figures = {"gain_before_db": reference, "recovery_us": recovery * 1e6,
               "gain_during_db": 20 * np.log10(tone.amplitude(grid, signals["vout"], freq, stop - 0.5e-6, stop)
                                               / tone.amplitude(grid, signals["vin"], freq, stop - 0.5e-6, stop))}

    # Each node's cycle average against its level before the blocker
    for column, node in NODES.items():
        _, moved = shift_from(grid, signals[column], start, REFERENCE_SPAN)
        figures[f"{node}_shift_mv"] = moved[np.argmax(abs(moved))] * 1000
    return figures


def main(argv=None):
    parser = cli.parser("blocker", "Gain recovery and bias shifts from blocker.txt.")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--start", type=float, required=True, help="time at which the blocker starts, in s")
    parser.add_argument("--stop", type=float, required=True, help="time at which the blocker ends, in s")
    arguments = parser.parse_args(argv)
    return cli.run("blocker", lambda args: measure(args.directory, args.freq, args.start, args.stop), arguments)


if __name__ == "__main__":
    sys.exit(main())
