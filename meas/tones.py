"""Two-tone IIP3 and gain from the tones transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, tone, wrdata

SAMPLES_PER_CYCLE = 64
# The cubic resampling's own floor is near -110 dBc at 0.1 ns steps, so a product under -100 dBc is not read
IM3_FLOOR = 1e-5
CYCLE_TOLERANCE = 1e-6


def amplitudes(time, signal, freqs, span):
    """Peak amplitude at each frequency over the last span seconds, which hold whole cycles of each."""
    count = int(np.ceil(span * max(freqs) * SAMPLES_PER_CYCLE))
    grid = time[-1] - span + span * np.arange(count) / count
    _, phasors = tone.fit(grid, tone.cubic(time, signal, grid), freqs)
    return list(abs(phasors))


def dbm(peak, rs):
    """Available power of a source with this peak open-circuit voltage."""
    return 10 * np.log10(peak ** 2 / (8 * rs) / 1e-3)


def measure(directory, low=402e6, high=403e6, span=1e-6, rs=50.0):
    path = Path(directory) / "tones.txt"
    data = wrdata.read(path, ["time", "vsrc", "vin", "vout"])
    time = data["time"]
    if np.any(np.diff(time) <= 0):
        raise wrdata.DataError(f"{path}: the time scale does not rise from point to point")
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s is shorter than the {span:g} s read")
    spacing = high - low
    for cycles in (span * spacing, span * low):
        if cycles < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE * cycles:
            raise wrdata.DataError(f"a {span:g} s read does not hold whole periods of {low:g} Hz and of the "
                                   f"{spacing:g} Hz spacing")

    # Tones and third-order products
    freqs = [low, high, 2 * low - high, 2 * high - low]
    source = amplitudes(time, data["vsrc"], freqs[:2], span)
    vin = amplitudes(time, data["vin"], freqs[:2], span)
    vout = amplitudes(time, data["vout"], freqs, span)
    if min(source) == 0 or min(vin) == 0 or min(vout[:2]) == 0:
        raise wrdata.DataError(f"{path}: a tone at {low:g} or {high:g} Hz is missing")
    for fundamental, product, freq in ((vout[0], vout[2], freqs[2]), (vout[1], vout[3], freqs[3])):
        if product < IM3_FLOOR * fundamental:
            raise wrdata.DataError(f"{path}: no third-order product at {freq:g} Hz above the numerical floor")

    # IIP3 on each side from the available input powers
    pin = [dbm(peak, rs) for peak in source]
    level = 20 * np.log10(vout)
    iip3_low = (pin[0] + pin[1] + level[0] - level[2]) / 2
    iip3_high = (pin[0] + pin[1] + level[1] - level[3]) / 2
    gain = [20 * np.log10(out / inp) for out, inp in zip(vout[:2], vin)]

    return {
        "pin_dbm": float(np.mean(pin)),
        "gain_db": float(np.mean(gain)),
        "im3_low_dbc": float(level[2] - level[0]),
        "im3_high_dbc": float(level[3] - level[1]),
        "iip3_low_dbm": float(iip3_low),
        "iip3_high_dbm": float(iip3_high),
        "iip3_dbm": float((iip3_low + iip3_high) / 2),
    }


def main(argv=None):
    parser = cli.parser("tones", "Two-tone IIP3 and gain from tones.txt.")
    parser.add_argument("--low", type=float, default=402e6, help="lower tone in Hz")
    parser.add_argument("--high", type=float, default=403e6, help="upper tone in Hz")
    parser.add_argument("--span", type=float, default=1e-6, help="read over the last span of the run, in s")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in Ohm")
    arguments = parser.parse_args(argv)
    return cli.run("tones", lambda args: measure(args.directory, args.low, args.high, args.span, args.rs), arguments)


if __name__ == "__main__":
    sys.exit(main())
