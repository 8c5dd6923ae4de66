"""Conversion gain, image rejection, match, LO leakage and power from the settled rx transient."""

import sys
from pathlib import Path

import numpy as np

from meas import cli, iq, tone, wrdata


def dbm(peak, rs):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(peak ** 2 / (2 * rs) / 1e-3)


def measure(directory, rf, lo, start, vdd, vddlo, rs=50.0):
    path = Path(directory) / "rx.txt"
    data = wrdata.read(path, ["time", "vsrc", "vin", "ifi", "ifq", "idd", "idlo"], min_rows=4)
    time = data.pop("time")
    figures, vin, dc = iq.conversion(path, time, data, rf, lo, start)

    # Match and LO leakage at the in pin
    source = iq.rf_fit(time, data["vsrc"], rf, lo, start, time[-1])
    if abs(source["rf"]) < iq.MIN_AMPLITUDE:
        raise wrdata.DataError(f"{path}: no {rf:g} Hz tone at vsrc")
    with np.errstate(divide="ignore"):
        figures["s11_db"] = 20 * np.log10(abs(2 * vin["rf"] / source["rf"] - 1))
    figures["lo_leak_dbm"] = dbm(max(abs(vin["lo"]), abs(vin["lo2"])), rs)

    # Supplies
    figures["p_signal_mw"] = tone.time_average(time, data["idd"] * vdd, start, time[-1]) * 1e3
    figures["p_lo_mw"] = tone.time_average(time, data["idlo"] * vddlo, start, time[-1]) * 1e3
    figures["ifi_dc_v"], figures["ifq_dc_v"] = dc["ifi"], dc["ifq"]
    return figures


def main(argv=None):
    parser = cli.receiver_parser("rx", "Conversion gain, image rejection, S11, LO leakage and power from rx.txt.")
    parser.add_argument("--vdd", type=float, required=True, help="vdd supply voltage in V")
    parser.add_argument("--vddlo", type=float, required=True, help="vddlo supply voltage in V")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance in Ohm")
    arguments = parser.parse_args(argv)
    return cli.run("rx", lambda args: measure(args.directory, args.rf, args.lo, args.start, args.vdd, args.vddlo,
                                              args.rs), arguments)


if __name__ == "__main__":
    sys.exit(main())
