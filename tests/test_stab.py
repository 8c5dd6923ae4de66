"""Two-port reduction and the stab command on port data synthesised from known circuits."""

import numpy as np
import pytest

from meas import ports, stab, wrdata
from test_files import run_command, write_table

Z0 = 50.0
FREQ = np.geomspace(10e6, 3e9, 51)
SWAP = np.array([[0, 1], [1, 0]])


def pi_pad():
    # 6.02 dB matched pad: 150 Ohm shunt arms around a 37.5 Ohm series arm
    series, shunt = 1 / 37.5, 1 / 150
    return np.tile([[series + shunt, -series], [-series, series + shunt]], (len(FREQ), 1, 1)).astype(complex)


def amplifier():
    # Unequal ports: 100 Ohm || 0.5 pF input, 20 mS transconductor,
    # 300 Ohm || 0.2 pF output, 2 kOhm || 50 fF feedback
    omega = 2 * np.pi * FREQ
    feedback = 1 / 2000 + 1j * omega * 50e-15
    y = np.zeros((len(FREQ), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 100 + 1j * omega * 0.5e-12 + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = 0.02 - feedback
    y[:, 1, 1] = 1 / 300 + 1j * omega * 0.2e-12 + feedback
    return y


def write_ports(directory, admittance):
    """Drive each port in turn from a source behind Z0, with the other port terminated in Z0."""
    # Unequal sources keep the port voltage and current matrices from commuting,
    # so an inverse taken on the wrong side shows.
    loaded = admittance + np.eye(2) / Z0
    for port, source in ((0, 1.0), (1, 0.5j)):
        drive = np.zeros(2, dtype=complex)
        drive[port] = source / Z0
        voltage = np.linalg.solve(loaded, drive)
        current = np.einsum("fij,fj->fi", admittance, voltage)
        write_table(directory / f"stab_p{port + 1}.txt",
                    [("frequency", FREQ), ("v1", voltage[:, 0]), ("i1", current[:, 0]),
                     ("v2", voltage[:, 1]), ("i2", current[:, 1])])


def network(directory):
    first = wrdata.read(directory / "stab_p1.txt", ["frequency"], stab.PORT_VECTORS)
    second = wrdata.read(directory / "stab_p2.txt", ["frequency"], stab.PORT_VECTORS)
    return ports.two_port(FREQ, first, second, Z0)


def test_attenuator(tmp_path):
    write_ports(tmp_path, pi_pad())
    s = network(tmp_path).s
    assert np.all(np.abs(20 * np.log10(np.abs(s[:, 1, 0])) - 20 * np.log10(0.5)) < 0.01)
    assert np.all(np.abs(20 * np.log10(np.abs(s[:, 0, 1])) - 20 * np.log10(0.5)) < 0.01)
    assert np.all(np.abs(s[:, 0, 0]) < 1e-6)
    assert np.all(np.abs(s[:, 1, 1]) < 1e-6)

    # K = (1 + |delta|^2) / (2 |s21 s12|) with delta = -s21 s12 = -0.25
    code, figures, _ = run_command("stab", tmp_path)
    assert code == 0
    for name in ("k_min", "k_10mhz", "k_100mhz", "k_403mhz", "k_3ghz"):
        assert figures[name] == pytest.approx(2.125, rel=1e-5)
    assert figures["delta_max"] == pytest.approx(0.25, rel=1e-5)


def test_unequal_ports_in_both_orders(tmp_path):
    forward, reverse = tmp_path / "forward", tmp_path / "reverse"
    forward.mkdir()
    reverse.mkdir()
    y = amplifier()
    write_ports(forward, y)
    write_ports(reverse, SWAP @ y @ SWAP)
    s = network(forward).s
    swapped = network(reverse).s

    # The reduction against S = (I - z0 Y)(I + z0 Y)^-1, and the device really is one-way
    expected = (np.eye(2) - Z0 * y) @ np.linalg.inv(np.eye(2) + Z0 * y)
    np.testing.assert_allclose(s, expected, atol=1e-7)
    assert np.all(np.abs(s[:, 1, 0]) > 5 * np.abs(s[:, 0, 1]))
    assert np.all(np.abs(s[:, 0, 0] - s[:, 1, 1]) > 0.1)

    np.testing.assert_allclose(swapped, SWAP @ s @ SWAP, atol=1e-7)
    forward_figures = run_command("stab", forward)[1]
    reverse_figures = run_command("stab", reverse)[1]
    assert forward_figures == pytest.approx(reverse_figures, rel=1e-6)

    # Worst K and |delta| against the same expected S
    delta = np.abs(expected[:, 0, 0] * expected[:, 1, 1] - expected[:, 0, 1] * expected[:, 1, 0])
    k = (1 - np.abs(expected[:, 0, 0]) ** 2 - np.abs(expected[:, 1, 1]) ** 2 + delta ** 2) / (
        2 * np.abs(expected[:, 0, 1] * expected[:, 1, 0]))
    assert forward_figures["k_min"] == pytest.approx(k.min(), rel=1e-5)
    assert forward_figures["k_min_freq_mhz"] == pytest.approx(FREQ[np.argmin(k)] / 1e6, rel=1e-5)
    assert forward_figures["delta_max"] == pytest.approx(delta.max(), rel=1e-5)


def test_truncated_port_file(tmp_path):
    write_ports(tmp_path, pi_pad())
    path = tmp_path / "stab_p2.txt"
    text = path.read_text()
    path.write_text(text[:text.rstrip().rfind(" ")] + "\n")
    code, figures, error = run_command("stab", tmp_path)
    assert code != 0
    assert not figures
    assert "stab_p2.txt: line 52 has 8 columns, 9 expected" in error


def test_sweep_short_of_3ghz(tmp_path):
    write_ports(tmp_path, pi_pad())
    for name in ("stab_p1.txt", "stab_p2.txt"):
        path = tmp_path / name
        path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    code, _, error = run_command("stab", tmp_path)
    assert code != 0
    assert "does not cover" in error
