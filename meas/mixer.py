"""Image rejection and conversion gain of the I/Q mixer alone, from the mixer transient."""

import sys
from pathlib import Path

from meas import cli, iq, wrdata


def measure(directory, rf, lo, start):
    path = Path(directory) / "mixer.txt"
    data = wrdata.read(path, ["time", "vin", "ifi", "ifq"], min_rows=4)
    time = data.pop("time")
    figures, _, _ = iq.conversion(path, time, data, rf, lo, start)
    return {name: figures[name] for name in ("irr_db", "amp_ratio", "phase_error_deg", "cg_db", "cg_i_db", "cg_q_db")}


def main(argv=None):
    parser = cli.receiver_parser("mixer", "Image rejection and conversion gain from mixer.txt.")
    arguments = parser.parse_args(argv)
    return cli.run("mixer", lambda args: measure(args.directory, args.rf, args.lo, args.start), arguments)


if __name__ == "__main__":
    sys.exit(main())
