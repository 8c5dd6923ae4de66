"""Settled gain drop, onset dip and bias shifts from the compress transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, tone, wrdata

SMALL_SPAN = 200e-9
SETTLED_SPAN = 1e-6
NODES = {"vstack": "stack", "vx": "x", "vgf": "gf", "vgn": "gn", "vgp": "gp"}


def shift_from(grid, signal, start, span):
    """Cycle average from start on against its mean over span before it, with the window centers."""
    centers, mean = tone.cycle_average(grid, signal)
    level = mean[(centers >= start - span) & (centers < start)].mean()
    return centers[centers >= start], mean[centers >= start] - level


def measure(directory, freq, step, small_dbm, large_dbm):
    path = Path(directory) / "compress.txt"
    data = wrdata.read(path, ["time", "vsrc", "vin", "vout", *NODES])
    time = data.pop("time")
    if not time[0] + SMALL_SPAN <= step <= time[-1] - 3 * SETTLED_SPAN:
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not hold "
                               f"{SMALL_SPAN:g} s of the small tone before {step:g} s and "
                               f"{3 * SETTLED_SPAN:g} s of the large one after it")
    grid, signals = tone.resample(time, data, freq)

    # Small-signal gain just before the step, settled gain over the last microsecond
    # Gain is the load voltage over the input node's voltage, as in the gain row. The input
    # level against the source shows how far the match moves with the tone.
    gains, match = {}, {}
    windows = {"small": (step - SMALL_SPAN, step), "large": (grid[-1] - SETTLED_SPAN, grid[-1]),
               "earlier": (grid[-1] - 2 * SETTLED_SPAN, grid[-1] - SETTLED_SPAN)}
    levels = {}
    for name, (start, stop) in windows.items():
        levels[name] = {column: tone.amplitude(grid, signals[column], freq, start, stop)
                        for column in ("vsrc", "vin", "vout")}
        if min(levels[name].values()) == 0:
            raise wrdata.DataError(f"{path}: no {freq:g} Hz tone at the source, input or output "
                                   f"from {start:g} to {stop:g} s")
        gains[name] = 20 * np.log10(levels[name]["vout"] / levels[name]["vin"])
        match[name] = 20 * np.log10(2 * levels[name]["vin"] / levels[name]["vsrc"])

    source_ratio_db = 20 * np.log10(levels["large"]["vsrc"] / levels["small"]["vsrc"])
    if abs(source_ratio_db - (large_dbm - small_dbm)) > 0.1:
        raise wrdata.DataError(f"{path}: the source steps by {source_ratio_db:.2f} dB, "
                               f"not by {large_dbm - small_dbm:g} dB")

    # Envelope after the step, against the small-signal gain
    times, output = tone.envelope(grid, signals["vout"], freq)
    _, inputs = tone.envelope(grid, signals["vin"], freq)
    after = times >= step + 2 * tone.WINDOW_CYCLES / freq
    envelope_gain = 20 * np.log10(output[after] / inputs[after])

    figures = {
        "gain_small_db": gains["small"],
        "gain_large_db": gains["large"],
        "gain_drop_db": gains["small"] - gains["large"],
        "dip_db": gains["small"] - envelope_gain.min(),
        "drift_db": gains["large"] - gains["earlier"],
        "input_rise_db": match["large"] - match["small"],
    }

    # Each bias node's cycle average against its level before the step
    for column, node in NODES.items():
        centers, moved = shift_from(grid, signals[column], step, SMALL_SPAN)
        figures[f"{node}_shift_mv"] = moved[np.argmax(abs(moved))] * 1000
        figures[f"{node}_settled_shift_mv"] = moved[centers >= grid[-1] - SETTLED_SPAN].mean() * 1000
    return figures


def main(argv=None):
    parser = cli.parser("compress", "Settled gain drop and onset dip from compress.txt.")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--step", type=float, required=True, help="time at which the tone steps up, in s")
    parser.add_argument("--small-dbm", type=float, required=True, help="available power before the step")
    parser.add_argument("--large-dbm", type=float, required=True, help="available power after the step")
    arguments = parser.parse_args(argv)
    return cli.run("compress", lambda args: measure(args.directory, args.freq, args.step, args.small_dbm,
                                                    args.large_dbm), arguments)


if __name__ == "__main__":
    sys.exit(main())
