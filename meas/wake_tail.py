"""Settling tail of a woken chain against a chain enabled from its operating point, from the wake_tail transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, tone, wrdata

BANDS_DB = {"0p1db": 0.1, "1db": 1.0}
SPOTS_US = (1, 2, 3, 5)
HOLD = 0.5e-6
CURRENT_SPAN = 0.1e-6


def last_outside(times, ratio_db, band_db, enable, step):
    """Time after enable from which the ratio stays within the band, or None if it never gets there."""
    outside = np.abs(ratio_db) > band_db
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    return max(times[np.flatnonzero(outside)[-1]] + step - enable, 0.0)


def measure(directory, enable, freq):
    path = Path(directory) / "wake_tail.txt"
    data = wrdata.read(path, ["time", "vout", "vout_ref", "idd", "idd_ref"])
    time = data.pop("time")
    last_spot = max(SPOTS_US) * 1e-6
    if not time[0] <= enable or time[-1] < enable + last_spot + HOLD:
        raise wrdata.DataError(f"{path}: the run from {time[0]:g} to {time[-1]:g} s does not hold enable at "
                               f"{enable:g} s followed by {(last_spot + HOLD) * 1e6:g} us")
    grid, signals = tone.resample(time, data, freq)
    step = grid[1] - grid[0]

    # Envelope of each output, the woken one against the reference
    times, woken = tone.envelope(grid, signals["vout"], freq)
    _, reference = tone.envelope(grid, signals["vout_ref"], freq)
    after = times >= enable
    times, woken, reference = times[after], woken[after], reference[after]
    if reference.min() <= 0 or woken[-1] <= 0:
        raise wrdata.DataError(f"{path}: no {freq:g} Hz tone at vout or vout_ref after enable")
    ratio_db = 20 * np.log10(np.maximum(woken, 1e-30) / reference)

    figures = {}
    for name, band_db in BANDS_DB.items():
        settled = last_outside(times, ratio_db, band_db, enable, step)
        if settled is None or settled > times[-1] - enable - HOLD:
            raise wrdata.DataError(f"{path}: the woken envelope is not within {band_db:g} dB of the reference "
                                   f"for the last {HOLD * 1e6:g} us of the run (it ends at "
                                   f"{ratio_db[-1]:+.3f} dB)")
        figures[f"t_{name}_us"] = settled * 1e6

    # Tail and supply current difference at a few times after enable
    mean_woken = tone.running_mean(grid, signals["idd"], CURRENT_SPAN, enable + np.array(SPOTS_US) * 1e-6)
    mean_reference = tone.running_mean(grid, signals["idd_ref"], CURRENT_SPAN, enable + np.array(SPOTS_US) * 1e-6)
    for spot, current, current_reference in zip(SPOTS_US, mean_woken, mean_reference):
        figures[f"tail_{spot}us_db"] = float(np.interp(enable + spot * 1e-6, times, ratio_db))
        figures[f"di_{spot}us_ua"] = (current - current_reference) * 1e6

    # The reference must hold still over the run for the tail to be the woken chain's own
    figures["ref_span_db"] = float(20 * np.log10(reference.max() / reference.min()))
    figures["end_ratio_db"] = float(ratio_db[-1])
    return figures


def main(argv=None):
    parser = cli.parser("wake_tail", "Settling tail of the woken chain against the reference, from wake_tail.txt.")
    parser.add_argument("--enable", type=float, required=True, help="time at which enable rises, in s")
    parser.add_argument("--freq", type=float, required=True, help="tone frequency in Hz")
    arguments = parser.parse_args(argv)
    return cli.run("wake_tail", lambda args: measure(args.directory, args.enable, args.freq), arguments)


if __name__ == "__main__":
    sys.exit(main())
