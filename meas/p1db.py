"""Gain against input power and the input P1dB from the p1db transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, tone, wrdata

SETTLED_SPAN = 1e-6


def measure(directory, freq, hold, levels):
    path = Path(directory) / "p1db.txt"
    data = wrdata.read(path, ["time", "vsrc", "vin", "vout"])
    time = data.pop("time")
    if time[-1] < len(levels) * hold * (1 - 1e-6):
        raise wrdata.DataError(f"{path}: the run ends at {time[-1]:g} s, before the last of "
                               f"{len(levels)} levels held {hold:g} s each")
    grid, signals = tone.resample(time, data, freq)

    # Gain over the last microsecond of each level
    figures, gains = {}, []
    for index, dbm in enumerate(levels):
        stop = (index + 1) * hold
        source, vin, vout = (tone.amplitude(grid, signals[column], freq, stop - SETTLED_SPAN, stop)
                             for column in ("vsrc", "vin", "vout"))
        expected = 0.02 * 10 ** ((dbm + 30) / 20)
        if abs(20 * np.log10(source / expected)) > 0.1:
            raise wrdata.DataError(f"{path}: the source is {source:g} V at level {index}, not {expected:g} V")
        gains.append(20 * np.log10(vout / vin))
        figures[f"gain_{-dbm:g}dbm_db"] = gains[-1]

    # Input P1dB: where the gain first falls 1 dB below the lowest level's, by linear interpolation
    drop = gains[0] - np.array(gains)
    over = np.flatnonzero(drop >= 1)
    if over.size == 0:
        figures["p1db_dbm"] = float("inf")
    else:
        upper = over[0]
        fraction = (1 - drop[upper - 1]) / (drop[upper] - drop[upper - 1])
        figures["p1db_dbm"] = levels[upper - 1] + fraction * (levels[upper] - levels[upper - 1])
    figures["drop_last_db"] = drop[-1]
    return figures


def main(argv=None):
    parser = cli.parser("p1db", "Gain at each input level and the input P1dB from p1db.txt.")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--hold", type=float, required=True, help="time each level is held, in s")
    parser.add_argument("--levels", type=float, nargs="+", required=True, help="available power of each level, dBm")
    arguments = parser.parse_args(argv)
    return cli.run("p1db", lambda args: measure(args.directory, args.freq, args.hold, args.levels), arguments)


if __name__ == "__main__":
    sys.exit(main())
