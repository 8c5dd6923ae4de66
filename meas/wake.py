"""Wake-up time, settled gain and vdd power from the wake transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, tone, wrdata

SETTLED_DB = 1.0


def measure(directory, enable, freq, vdd, settle=1e-6):
    path = Path(directory) / "wake.txt"
    data = wrdata.read(path, ["time", "vin", "vout", "idd"])

    time = data.pop("time")
    if settle * freq < 2 * tone.WINDOW_CYCLES:
        raise wrdata.DataError(f"the settling span of {settle:g} s is shorter than the envelope window")
    if not time[0] <= enable <= time[-1] - settle:
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not hold "
                               f"enable at {enable:g} s followed by {settle:g} s of settling")
    grid, signals = tone.resample(time, data, freq)
    settled_span = grid >= grid[-1] - settle

    # Settled gain
    vin, vout = (tone.amplitude(grid, signals[column], freq, grid[-1] - settle, grid[-1])
                 for column in ("vin", "vout"))
    if vin == 0 or vout == 0:
        raise wrdata.DataError(f"{path}: no {freq:g} Hz tone at vin or vout")

    # Wake-up from the envelope
    times, amplitude = tone.envelope(grid, signals["vout"], freq)
    settled = amplitude[times >= grid[-1] - settle].mean()
    limit = 10 ** (SETTLED_DB / 20)
    outside = ((amplitude < settled / limit) | (amplitude > settled * limit)) & (times >= enable)
    wake = 0.0
    if outside.any():
        wake = times[np.flatnonzero(outside)[-1]] + (grid[1] - grid[0]) - enable

    # vdd power, settled and from enable until the output is settled
    # The sequencer runs in d_cosim here, so the power of both supplies comes from the power bench.
    power = signals["idd"] * vdd
    waking = (grid >= enable) & (grid < enable + wake)
    active = power[settled_span].mean()
    energy = np.sum(power[waking]) * (grid[1] - grid[0])

    return {
        "wake_us": wake * 1e6,
        "gain_db": 20 * np.log10(vout / vin),
        "p_vdd_mw": active * 1e3,
        "e_wake_pj": energy * 1e12,
    }


def main(argv=None):
    parser = cli.parser("wake", "Wake-up time, gain and vdd power from wake.txt.")
    parser.add_argument("--enable", type=float, required=True, help="time at which enable rises, in s")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    parser.add_argument("--vdd", type=float, required=True, help="vdd supply voltage in V")
    parser.add_argument("--settle", type=float, default=1e-6, help="settled span at the end of the run, in s")
    arguments = parser.parse_args(argv)
    return cli.run("wake", lambda args: measure(args.directory, args.enable, args.freq, args.vdd, args.settle),
                   arguments)


if __name__ == "__main__":
    sys.exit(main())
