"""Rollett K and |delta| of a two-port from its two AC excitations."""

import sys
from pathlib import Path

import numpy as np

from meas import band, cli, ports, wrdata

PORT_VECTORS = ("v1", "i1", "v2", "i2")
SWEEP = (10e6, 3e9)
SPOT_FREQUENCIES = {"k_10mhz": 10e6, "k_100mhz": 100e6, "k_403mhz": 403e6, "k_3ghz": 3e9}


def measure(directory, z0=50.0):
    directory = Path(directory)
    first = wrdata.read(directory / "stab_p1.txt", ["frequency"], PORT_VECTORS)
    second = wrdata.read(directory / "stab_p2.txt", ["frequency"], PORT_VECTORS)
    freq = first["frequency"]
    if not np.array_equal(freq, second["frequency"]):
        raise wrdata.DataError("stab_p1.txt and stab_p2.txt have different frequency points")

    network = ports.two_port(freq, first, second, z0)
    k, delta = ports.stability(network)

    k_min, k_min_freq = band.band_min(freq, k, *SWEEP)
    figures = {
        "k_min": k_min,
        "delta_max": band.band_max(freq, delta, *SWEEP)[0],
        "k_min_freq_mhz": k_min_freq / 1e6,
    }
    for name, target in SPOT_FREQUENCIES.items():
        figures[name] = band.value_at(freq, k, target)
    return figures


def main(argv=None):
    parser = cli.parser("stab", "Rollett K and |delta| from stab_p1.txt and stab_p2.txt.")
    parser.add_argument("--z0", type=float, default=50.0, help="port reference impedance in Ohm")
    arguments = parser.parse_args(argv)
    return cli.run("stab", lambda args: measure(args.directory, args.z0), arguments)


if __name__ == "__main__":
    sys.exit(main())
