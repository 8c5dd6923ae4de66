"""Image rejection of the rx reduction when the IF amplitude drifts across its window."""

import math

import numpy as np
import pytest

from test_files import run_command, write_table
from test_rx import IF, IF_AMPLITUDE, LO, RF, cosine, uneven_time, vin_and_source

START = 0.15e-6
DRIFT_PER_S = 0.04e6


def write_drifting(directory, stop):
    # I and Q in exact quadrature, both growing by 4% a microsecond about the window's centre
    time = uneven_time(stop, seed=31)
    source, vin = vin_and_source(time)
    amplitude = IF_AMPLITUDE * (1 + DRIFT_PER_S * (time - (START + stop) / 2))
    ifi = 1.0 + amplitude * np.cos(2 * np.pi * IF * time + 0.3) + cosine(time, LO, 14e-3)
    ifq = 1.0 + amplitude * np.cos(2 * np.pi * IF * time + 0.3 + math.pi / 2) + cosine(time, LO, 14e-3, 90)
    idd = np.full(time.size, 0.8e-3)
    write_table(directory / "rx.txt", [("time", time), ("vsrc", source), ("vin", vin), ("ifi", ifi),
                                       ("ifq", ifq), ("idd", idd), ("idlo", idd / 4)])


def irr(directory, stop):
    write_drifting(directory, stop)
    code, figures, error = run_command("rx", directory, "--rf", RF, "--lo", LO, "--start", START,
                                       "--vdd", 1.2, "--vddlo", 1.2)
    assert code == 0, error
    return figures["irr_db"]


def test_drift_over_half_and_whole_period(tmp_path):
    # Over one whole IF period T a linear drift k leaks k T / (4 pi) into the other sideband, so
    # 4% a period reads 49.9 dB however well I and Q are matched.
    whole = irr(tmp_path, START + 1 / IF)
    assert whole == pytest.approx(20 * math.log10(4 * math.pi * IF / DRIFT_PER_S), abs=0.3)

    # Half a period sees half the amplitude change but fits it less well, and reads about 1 dB lower
    half = irr(tmp_path, START + 0.5 / IF)
    assert whole - 1.5 < half < whole
