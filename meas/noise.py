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


def measure(directory, rs=50.0):
    path = Path(directory) / "noise.txt"
    devices = [name for name in dict.fromkeys(wrdata.columns(path)) if name.startswith(DEVICE_PREFIX) and name != TOTAL]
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

    # Device shares, referred to the input through |H|^2 = onoise^2 / inoise^2
    shares = {}
    for name in devices:
        label = "share_" + re.sub(r"\W", "_", name[len(DEVICE_PREFIX):], flags=re.ASCII)
        if label in shares:
            raise wrdata.DataError(f"{path}: two device columns both print as {label}")
        shares[label] = band.value_at(freq, data[name] ** 2 * source / (output * thermal), CENTER)
    figures |= dict(sorted(shares.items(), key=lambda item: -item[1]))
    figures["share_sum"] = sum(shares.values())
    return figures


def main(argv=None):
    parser = cli.parser("noise", "Noise figure and device shares from noise.txt.")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in Ohm")
    arguments = parser.parse_args(argv)
    return cli.run("noise", lambda args: measure(args.directory, args.rs), arguments)


if __name__ == "__main__":
    sys.exit(main())
