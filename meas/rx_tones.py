"""IIP3 of the receiver at IF, from two tones whose products land beside the wanted IF tones."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, iq, tone, wrdata
from meas.tones import dbm


def measure(directory, low, high, lo, start, rs=50.0):
    path = Path(directory) / "rx_tones.txt"
    data = wrdata.read(path, ["time", "vsrc", "ifi", "ifq"], min_rows=4)
    time = data["time"]
    iq.check_frequencies(low, lo)
    iq.check_time(path, time)
    spacing = high - low
    if not 0 < spacing < low - lo:
        raise wrdata.DataError(f"the tones at {low:g} and {high:g} Hz must lie above the LO, closer to each other "
                               f"than to it")
    if time[-1] - start < (1 - 1e-9) / spacing:
        raise wrdata.DataError(f"{path}: the window from {start:g} to {time[-1]:g} s is shorter than one period "
                               f"of the {spacing:g} Hz spacing")

    # Available power of each tone at the source
    _, (source_low, source_high) = tone.window_fit(time, data["vsrc"], [low, high], start, time[-1])
    pin = [dbm(abs(source_low), rs), dbm(abs(source_high), rs)]

    # The tones and third-order products at IF, on each output after the LO average
    freqs = [low - lo, high - lo, 2 * low - high - lo, 2 * high - low - lo]
    centers = iq.average_grid(time, lo, start, time[-1])
    figures = {"pin_dbm": float(np.mean(pin))}
    for column in ("ifi", "ifq"):
        _, phasors = tone.fit(centers, iq.lo_average(time, data[column], lo, centers), freqs)
        level = 20 * np.log10(np.maximum(abs(phasors), 1e-30))
        if min(abs(phasors[:2])) < iq.MIN_AMPLITUDE:
            raise wrdata.DataError(f"{path}: an IF tone is missing at {column}")
        for product in abs(phasors[2:]):
            if product < 1e-5 * max(abs(phasors[:2])):
                raise wrdata.DataError(f"{path}: no third-order product at {column} above the numerical floor")
        name = column[-1]
        figures[f"im3_low_{name}_dbc"] = float(level[2] - level[0])
        figures[f"im3_high_{name}_dbc"] = float(level[3] - level[1])
        figures[f"iip3_{name}_dbm"] = float((pin[0] + pin[1]) / 2 + (level[0] - level[2] + level[1] - level[3]) / 4)
    figures["iip3_dbm"] = min(figures["iip3_i_dbm"], figures["iip3_q_dbm"])
    return figures


def main(argv=None):
    parser = cli.parser("rx_tones", "Receiver IIP3 at IF from rx_tones.txt.")
    parser.add_argument("--low", type=float, required=True, help="lower tone in Hz")
    parser.add_argument("--high", type=float, required=True, help="upper tone in Hz")
    parser.add_argument("--lo", type=float, required=True, help="LO frequency in Hz, below the tones")
    parser.add_argument("--start", type=float, required=True, help="start of the read window, in s")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in Ohm")
    arguments = parser.parse_args(argv)
    return cli.run("rx_tones", lambda args: measure(args.directory, args.low, args.high, args.lo, args.start,
                                                    args.rs), arguments)


if __name__ == "__main__":
    sys.exit(main())
