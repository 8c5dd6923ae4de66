"""Receiver wake-up time against the same receiver enabled from its operating point, from the rx_wake transients."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, iq, tone, wrdata

SETTLED_DB = 1.0
LIMIT = 2e-6
MARGIN = 1e-6
WOKEN = "rx_wake.txt"
REFERENCE = "rx_wake_ref.txt"


def read(path):
    data = wrdata.read(path, ["time", "ifi", "ifq"], min_rows=4)
    iq.check_time(path, data["time"])
    return data["time"], (data["ifi"], data["ifq"])


def envelope(time, signals, lo, intermediate, centers, fitted):
    """Magnitude of I + jQ after the LO average, each output's DC over the fitted centers taken off."""
    parts = []
    for signal in signals:
        averaged = iq.lo_average(time, signal, lo, centers)
        dc, _ = tone.fit(centers[fitted], averaged[fitted], [intermediate])
        parts.append(averaged - dc)
    return np.abs(parts[0] + 1j * parts[1])


def check_tone(path, copy, level, span):
    if level < iq.MIN_AMPLITUDE:
        raise wrdata.DataError(f"{path}: no IF tone on the {copy} copy over {span}")


def measure(directory, enable, rf, lo, settle=0.5e-6, reference_start=0.5e-6):
    iq.check_frequencies(rf, lo)
    intermediate = rf - lo
    if not 0 < settle <= LIMIT + MARGIN:
        raise wrdata.DataError(f"the settled span of {settle:g} s must lie within the last {(LIMIT + MARGIN):g} s")

    # Woken run
    path = Path(directory) / WOKEN
    time, signals = read(path)
    if not time[0] <= enable or time[-1] < (enable + LIMIT + MARGIN) * (1 - 1e-9):
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not hold enable at "
                               f"{enable:g} s followed by {(LIMIT + MARGIN) * 1e6:g} us")
    centers = iq.average_grid(time, lo, time[0], time[-1])
    settled = centers >= centers[-1] - settle
    woken = envelope(time, signals, lo, intermediate, centers, settled)
    woken_level = woken[settled].mean()
    check_tone(path, "woken", woken_level, f"the last {settle:g} s")

    # Reference run, read over whole IF periods at its end
    # Its I and Q are IF sines, so a part of a period would bias both the DC and the mean envelope.
    reference_path = Path(directory) / REFERENCE
    reference_time, reference_signals = read(reference_path)
    periods = np.floor((reference_time[-1] - reference_start) * intermediate * (1 + 1e-9))
    if reference_start < reference_time[0] or periods < 1:
        raise wrdata.DataError(f"{reference_path}: the run from {reference_time[0]:g} to {reference_time[-1]:g} s "
                               f"holds no whole IF period ({1 / intermediate:g} s) after {reference_start:g} s")
    window_start = reference_time[-1] - periods / intermediate
    reference_centers = iq.average_grid(reference_time, lo, window_start, reference_time[-1])
    whole = np.ones(len(reference_centers), dtype=bool)
    reference = envelope(reference_time, reference_signals, lo, intermediate, reference_centers, whole)
    reference_level = reference.mean()
    check_tone(reference_path, "reference", reference_level, f"{window_start:g} to {reference_time[-1]:g} s")

    # Last time outside 1 dB of the reference
    ratio_db = 20 * np.log10(np.maximum(woken, 1e-30) / reference_level)
    outside = (abs(ratio_db) > SETTLED_DB) & (centers >= enable)
    wake = centers[np.flatnonzero(outside)[-1]] - enable if outside.any() else 0.0

    return {"wake_us": wake * 1e6,
            "settled_ratio_db": 20 * np.log10(woken_level / reference_level)}


def main(argv=None):
    parser = cli.receiver_parser("rx_wake", "Receiver wake-up time against the same receiver enabled, from "
                                 f"{WOKEN} and {REFERENCE}.", window=False)
    parser.add_argument("--enable", type=float, required=True, help="time at which enable rises, in s")
    parser.add_argument("--settle", type=float, default=0.5e-6,
                        help="settled span at the end of the woken run, for its DC, in s")
    parser.add_argument("--reference-start", type=float, default=0.5e-6,
                        help="time after which the reference run is settled, in s")
    arguments = parser.parse_args(argv)
    return cli.run("rx_wake", lambda args: measure(args.directory, args.enable, args.rf, args.lo, args.settle,
                                                   args.reference_start), arguments)


if __name__ == "__main__":
    sys.exit(main())
