"""Gain, input match and internal ratios of the chain from its AC sweep."""

import sys
from pathlib import Path

import numpy as np

from meas import band, cli, ports, wrdata

VECTORS = ("v1", "i1", "vout", "vstack", "vx", "vgn", "vgp")
BAND = (401e6, 406e6)
CENTER = 403e6


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


def measure(directory):
    data = wrdata.read(Path(directory) / "ac.txt", ["frequency"], VECTORS)
    freq = data["frequency"]
    v1, vx = data["v1"], data["vx"]
    admittance_ms = data["i1"] / v1 * 1e3

    # Band rows
    gain_min, _ = band.band_min(freq, db(data["vout"] / v1), *BAND)
    s11_max, _ = band.band_max(freq, db(ports.reflection(freq, v1, data["i1"])), *BAND)

    # Diagnostics at the band center
    def center(values):
        return band.value_at(freq, values, CENTER)

    return {
        "gain_min_db": gain_min,
        "s11_max_db": s11_max,
        "stack_gain_db": center(db(data["vstack"] / vx)),
        "buffer_loss_db": center(db(data["vstack"] / data["vout"])),
        "gate_n_ratio": center(np.abs(data["vgn"] / vx)),
        "gate_p_ratio": center(np.abs(data["vgp"] / vx)),
        "yin_re_ms": center(admittance_ms.real),
        "yin_im_ms": center(admittance_ms.imag),
    }


def main(argv=None):
    parser = cli.parser("ac", "Gain, S11 and stage figures from ac.txt.")
    arguments = parser.parse_args(argv)
    return cli.run("ac", lambda args: measure(args.directory), arguments)


if __name__ == "__main__":
    sys.exit(main())
