"""The ac command on a synthetic chain with known stage figures."""

import numpy as np
import pytest

from test_files import run_command, write_table

FREQ = np.arange(395e6, 412e6, 0.5e6)


def test_chain_figures(tmp_path):
    offset_mhz = (FREQ - 403e6) / 1e6

    # Inductive input, worst match at the top of the band
    impedance = 40 + 1j * (10 + offset_mhz)
    v1 = impedance / (impedance + 50)
    i1 = v1 / impedance

    # Stack gain rises with frequency, so gain is worst at the bottom of the band
    vx = 0.9 * v1
    vstack = vx * 10 ** ((20 + 0.2 * offset_mhz) / 20) * np.exp(-0.3j)
    vout = vstack * 10 ** (-2.5 / 20) * np.exp(0.1j)
    vgn = 0.95 * vx
    vgp = 0.93 * vx * np.exp(0.05j)
    write_table(tmp_path / "ac.txt", [("frequency", FREQ), ("v1", v1), ("i1", i1), ("vout", vout),
                                      ("vstack", vstack), ("vx", vx), ("vgn", vgn), ("vgp", vgp)])

    code, figures, _ = run_command("ac", tmp_path)
    assert code == 0
    worst_s11 = abs((impedance[FREQ == 406e6] - 50) / (impedance[FREQ == 406e6] + 50))[0]
    admittance = 1e3 / (40 + 10j)
    assert figures == pytest.approx({
        "gain_min_db": 20 * np.log10(0.9) + 20 - 0.4 - 2.5,
        "s11_max_db": 20 * np.log10(worst_s11),
        "stack_gain_db": 20,
        "buffer_loss_db": 2.5,
        "gate_n_ratio": 0.95,
        "gate_p_ratio": 0.93,
        "yin_re_ms": admittance.real,
        "yin_im_ms": admittance.imag,
    }, abs=1e-4)
    assert figures["yin_im_ms"] < 0


def test_band_not_covered(tmp_path):
    ones = np.ones(10, dtype=complex)
    columns = [("frequency", np.linspace(402e6, 410e6, 10))]
    columns += [(name, ones) for name in ("v1", "i1", "vout", "vstack", "vx", "vgn", "vgp")]
    write_table(tmp_path / "ac.txt", columns)
    code, figures, error = run_command("ac", tmp_path)
    assert code != 0
    assert "does not cover 4.01e+08 to 4.06e+08 Hz" in error
