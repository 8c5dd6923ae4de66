"""Noise figure against a 290 K source and each device's share of F - 1."""

import re
import sys
from pathlib import Path

import numpy as np

from meas import band, cli, wrdata

BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
BAND = (401e6, 406e6)
CENTER = 403e6
DEVICE_PREFIX = "onoise_"
TOTAL = "onoise_spectrum"


def measure(directory, rs=50.0, shares=False):
    path = Path(directory) / "noise.txt"
    devices = [name for name in dict.fromkeys(wrdata.columns(path)) if name.startswith(DEVICE_PREFIX) and name != TOTAL]
    # A row bench may run on an extracted netlist, whose devices are renumbered, so it must
    # print totals only. Device columns there mean a deck that will void the row after layout.
    if devices and not shares:
        raise wrdata.DataError(f"{path}: device columns ({' '.join(devices)}) in a row bench, "
                               "which must read totals only (a shares bench passes --shares)")
    if shares and not devices:
        raise wrdata.DataError(f"{path}: no device columns ({DEVICE_PREFIX}NAME) for the shares")
    data = wrdata.read(path, ["frequency", TOTAL, "inoise_spectrum", *devices])
    freq = data["frequency"]
    output = data[TOTAL] ** 2
    source = data["inoise_spectrum"] ** 2
    if np.any(output <= 0) or np.any(source <= 0):
        raise wrdata.DataError(f"{path}: zero total noise density, the gain to the output is undefined")

    # Noise figure
    thermal = 4 * BOLTZMANN * REFERENCE_KELVIN * rs
    nf_db = 10 * np.log10(1 + source / thermal)
    figures = {
        "nf_max_db": band.band_max(freq, nf_db, *BAND)[0],
        "nf_403_db": band.value_at(freq, nf_db, CENTER),
    }
    if not shares:
        return figures

    # Device shares, referred to the input through |H|^2 = onoise^2 / inoise^2
    found = {}
    for name in devices:
        label = "share_" + re.sub(r"\W", "_", name[len(DEVICE_PREFIX):], flags=re.ASCII)
        if label in found:
            raise wrdata.DataError(f"{path}: two device columns both print as {label}")
        found[label] = band.value_at(freq, data[name] ** 2 * source / (output * thermal), CENTER)
    figures |= dict(sorted(found.items(), key=lambda item: -item[1]))
    figures["share_sum"] = sum(found.values())
    # Every device that the deck does not name, such as the bias generator's
    figures["share_other"] = band.value_at(freq, source / thermal, CENTER) - figures["share_sum"]
    return figures


def main(argv=None):
    parser = cli.parser("noise", "Noise figure and device shares from noise.txt.")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in Ohm")
    parser.add_argument("--shares", action="store_true", help="also print each device's share of F - 1 at 403 MHz")
    arguments = parser.parse_args(argv)
    return cli.run("noise", lambda args: measure(args.directory, args.rs, args.shares), arguments)


if __name__ == "__main__":
    sys.exit(main())
