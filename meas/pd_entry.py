"""Supply current after enable falls, from the pd_entry transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, wrdata

ENTRY_WINDOW = (1.0e-6, 1.2e-6)
SPOTS = {"i_200ns_ua": 0.2e-6, "i_500ns_ua": 0.5e-6}
AWAKE_SPAN = 0.5e-6


def mean_between(time, values, start, stop):
    """Time average of a piecewise-linear waveform from start to stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / (2 * (stop - start)))


def measure(directory, disable, awake_min=100e-6):
    path = Path(directory) / "pd_entry.txt"
    data = wrdata.read(path, ["time", "idd"])
    time, current = data["time"], data["idd"]
    if np.any(np.diff(time) <= 0):
        raise wrdata.DataError(f"{path}: the time scale does not rise from point to point")
    if not time[0] <= disable - AWAKE_SPAN or time[-1] < disable + ENTRY_WINDOW[1]:
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not cover "
                               f"{AWAKE_SPAN:g} s before and {ENTRY_WINDOW[1]:g} s after enable falls at {disable:g} s")

    # The chain must have been awake, or the entry current proves nothing
    awake = mean_between(time, current, disable - AWAKE_SPAN, disable)
    if awake < awake_min:
        raise wrdata.DataError(f"{path}: {awake * 1e6:.4g} uA before enable falls, below the "
                               f"{awake_min * 1e6:.4g} uA of an awake chain")

    figures = {"i_awake_ua": awake * 1e6}
    for name, delay in SPOTS.items():
        figures[name] = float(np.interp(disable + delay, time, current)) * 1e6
    figures["i_entry_ua"] = mean_between(time, current, disable + ENTRY_WINDOW[0], disable + ENTRY_WINDOW[1]) * 1e6
    return figures


def main(argv=None):
    parser = cli.parser("pd_entry", "Supply current after enable falls, from pd_entry.txt.")
    parser.add_argument("--disable", type=float, required=True, help="time at which enable falls, in s")
    parser.add_argument("--awake-min", type=float, default=100e-6,
                        help="least supply current before enable falls, in A")
    arguments = parser.parse_args(argv)
    return cli.run("pd_entry", lambda args: measure(args.directory, args.disable, args.awake_min), arguments)


if __name__ == "__main__":
    sys.exit(main())
