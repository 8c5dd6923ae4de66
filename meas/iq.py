"""Quadrature figures of the receiver's I and Q outputs, shared by the rx, mixer and rx_wake reductions."""

import numpy as np

from meas import tone
from meas.wrdata import DataError

LO_PERIODS = 4
SAMPLES_PER_LO = 16
EXPECTED_PHASE_DEG = 90.0
# Ten times ngspice's default vntol. A weaker tone is the simulator's own error or the LO's
# residue after the average, so it is reported as missing rather than read as a gain.
MIN_AMPLITUDE = 10e-6


def check_frequencies(rf, lo):
    if not 0 < lo < rf:
        raise DataError(f"the tone at {rf:g} Hz must lie above the LO at {lo:g} Hz")


def check_time(path, time):
    if np.any(np.diff(time) < 0):
        raise DataError(f"{path}: the time scale runs backwards")


def lo_average(time, signal, lo, centers):
    """Mean over exactly LO_PERIODS periods of the LO around each center, which removes the LO and its harmonics."""
    return tone.running_mean(time, signal, LO_PERIODS / lo, centers)


def average_grid(time, lo, start, stop):
    """Centers of LO averages that stay inside start to stop."""
    half = LO_PERIODS / lo / 2
    first, last = max(start, time[0]) + half, min(stop, time[-1]) - half
    step = 1 / (lo * SAMPLES_PER_LO)
    return first + step * np.arange(int((last - first) / step) + 1)


def if_fit(time, signal, rf, lo, start, stop):
    """DC and IF phasor of the LO-averaged signal from start to stop."""
    intermediate = rf - lo
    centers = average_grid(time, lo, start, stop)
    dc, (phasor,) = tone.fit(centers, lo_average(time, signal, lo, centers), [intermediate])

    # The average's own loss at the IF is taken back out
    return dc, phasor / np.sinc(intermediate * LO_PERIODS / lo)


def rf_fit(time, signal, rf, lo, start, stop):
    """Phasors at rf, lo and 2 lo, fitted jointly with DC."""
    # Half an IF period cannot separate 402 from 403 MHz by a plain DFT, so they are fitted together
    _, phasors = tone.window_fit(time, signal, [rf, lo, 2 * lo], start, stop)
    return dict(zip(("rf", "lo", "lo2"), phasors))


def quadrature(i_phasor, q_phasor):
    """Amplitude ratio of Q to I, phase error from Q leading I by 90 degrees, and image rejection in dB."""
    ratio = q_phasor / i_phasor
    gain = abs(ratio)
    error = np.degrees(np.angle(ratio)) - EXPECTED_PHASE_DEG
    error -= 360 * np.ceil((error - 180) / 360)
    cross = 2 * gain * np.cos(np.radians(error))
    with np.errstate(divide="ignore"):
        rejection = 10 * np.log10((1 + cross + gain ** 2) / (1 - cross + gain ** 2))
    return {"irr_db": float(rejection), "amp_ratio": float(gain), "phase_error_deg": float(error)}


def conversion(path, time, data, rf, lo, start):
    """Image rejection and conversion gain of ifi and ifq over vin, with each output's fitted DC."""
    check_frequencies(rf, lo)
    check_time(path, time)
    intermediate = rf - lo
    if not time[0] <= start < time[-1]:
        raise DataError(f"{path}: the window start at {start:g} s lies outside the run "
                        f"from {time[0]:g} to {time[-1]:g} s")
    if time[-1] - start < 0.5 / intermediate * (1 - 1e-9):
        raise DataError(f"{path}: the window from {start:g} to {time[-1]:g} s is shorter than half a period "
                        f"of the {intermediate:g} Hz IF")

    fits = {column: if_fit(time, data[column], rf, lo, start, time[-1]) for column in ("ifi", "ifq")}
    vin = rf_fit(time, data["vin"], rf, lo, start, time[-1])
    if abs(vin["rf"]) < MIN_AMPLITUDE:
        raise DataError(f"{path}: no {rf:g} Hz tone at vin")
    for column, (_, phasor) in fits.items():
        if abs(phasor) < MIN_AMPLITUDE:
            raise DataError(f"{path}: no {intermediate:g} Hz IF tone at {column}")

    gains = {f"cg_{column[-1]}_db": 20 * np.log10(abs(phasor) / abs(vin["rf"])) for column, (_, phasor) in fits.items()}
    figures = quadrature(fits["ifi"][1], fits["ifq"][1])
    figures |= {"cg_db": min(gains.values()), **gains}
    return figures, vin, {column: dc for column, (dc, _) in fits.items()}
