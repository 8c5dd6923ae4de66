"""Port voltages and currents to S-parameters and stability through scikit-rf."""

import numpy as np
import skrf

from meas.wrdata import DataError


def two_port(freq, first, second, z0=50.0):
    """Network from two excitations (port 1 driven in first, port 2 in second), currents flowing into the device."""
    voltage = np.array([[first["v1"], second["v1"]], [first["v2"], second["v2"]]]).transpose(2, 0, 1)
    current = np.array([[first["i1"], second["i1"]], [first["i2"], second["i2"]]]).transpose(2, 0, 1)
    try:
        impedance = voltage @ np.linalg.inv(current)
    except np.linalg.LinAlgError:
        raise DataError("the port currents of the two excitations are linearly dependent") from None
    return skrf.Network.from_z(impedance, frequency=_frequency(freq), z0=z0)


def stability(network):
    """Rollett K and |delta| at each frequency."""
    s = network.s
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    return network.stability, delta


def reflection(freq, v1, i1, z0=50.0):
    """S11 of a one-port from its voltage and the current flowing into it."""
    impedance = (v1 / i1).reshape(-1, 1, 1)
    return skrf.Network.from_z(impedance, frequency=_frequency(freq), z0=z0).s[:, 0, 0]


def _frequency(freq):
    return skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")
