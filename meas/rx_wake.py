"""Receiver wake-up time against a settled copy in the same deck, from the rx_wake transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, iq, tone, wrdata

SETTLED_DB = 1.0
LIMIT = 2e-6
MARGIN = 1e-6
COPIES = {"woken": ("ifi", "ifq"), "reference": ("ifi_ref", "ifq_ref")}


def envelope(time, columns, rf, lo, centers, settle):
    """Magnitude of I + jQ after the LO average, each output's settled DC taken off."""
    settled = centers >= centers[-1] - settle
    parts = []
    for signal in columns:
        averaged = iq.lo_average(time, signal, lo, centers)
        dc, _ = tone.fit(centers[settled], averaged[settled], [rf - lo])
        parts.append(averaged - dc)
    return np.abs(parts[0] + 1j * parts[1])


def measure(directory, enable, rf, lo, settle=0.5e-6):
    path = Path(directory) / "rx_wake.txt"
    names = [column for pair in COPIES.values() for column in pair]
    data = wrdata.read(path, ["time", *names], min_rows=4)
    time = data.pop("time")
    iq.check_frequencies(rf, lo)
    iq.check_time(path, time)
    if not time[0] <= enable or time[-1] < (enable + LIMIT + MARGIN) * (1 - 1e-9):
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not hold enable at "
                               f"{enable:g} s followed by {(LIMIT + MARGIN) * 1e6:g} us")
    if not 0 < settle <= LIMIT + MARGIN:
        raise wrdata.DataError(f"the settled span of {settle:g} s must lie within the last {(LIMIT + MARGIN):g} s")

    centers = iq.average_grid(time, lo, time[0], time[-1])
    envelopes = {copy: envelope(time, [data[column] for column in columns], rf, lo, centers, settle)
                 for copy, columns in COPIES.items()}
    settled = centers >= centers[-1] - settle
    levels = {copy: values[settled].mean() for copy, values in envelopes.items()}
    for copy, level in levels.items():
        if level < iq.MIN_AMPLITUDE:
            raise wrdata.DataError(f"{path}: no IF tone on the {copy} copy over the last {settle:g} s")

    # Last time outside 1 dB of the reference, point by point
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio_db = 20 * np.log10(envelopes["woken"] / envelopes["reference"])
    outside = ~(abs(ratio_db) <= SETTLED_DB) & (centers >= enable)
    wake = centers[np.flatnonzero(outside)[-1]] - enable if outside.any() else 0.0

    return {"wake_us": wake * 1e6,
            "settled_ratio_db": 20 * np.log10(levels["woken"] / levels["reference"])}


def main(argv=None):
    parser = cli.receiver_parser("rx_wake", "Receiver wake-up time against a settled copy, from rx_wake.txt.",
                                 window=False)
    parser.add_argument("--enable", type=float, required=True, help="time at which enable rises, in s")
    parser.add_argument("--settle", type=float, default=0.5e-6, help="settled span at the end of the run, in s")
    arguments = parser.parse_args(argv)
    return cli.run("rx_wake", lambda args: measure(args.directory, args.enable, args.rf, args.lo, args.settle),
                   arguments)


if __name__ == "__main__":
    sys.exit(main())
