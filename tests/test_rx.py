"""The rx, mixer and rx_wake commands on synthetic I/Q outputs with known quadrature."""

import math

import numpy as np
import pytest

from test_files import run_command, write_table

RF, LO = 403e6, 402e6
IF = RF - LO
START, STOP = 0.3e-6, 0.8e-6
SOURCE = 2e-3
IF_AMPLITUDE = 30e-3
RIPPLE = 14e-3
OFFSET = 8e-3


def uneven_time(stop, seed=17):
    # Uneven steps of 20 to 80 ps, as a simulator takes them
    steps = np.random.default_rng(seed).uniform(20e-12, 80e-12, int(stop / 40e-12) + 100)
    time = np.concatenate(([0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def cosine(time, freq, amplitude, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * freq * time + math.radians(phase_deg))


def outputs(time, i_amplitude, q_amplitude, q_phase_deg, if_phase_deg=20.0):
    """Differential I and Q with their LO ripple, the harmonics of the switching and a DC offset."""
    ifi = (OFFSET + cosine(time, IF, i_amplitude, if_phase_deg) + cosine(time, LO, RIPPLE)
           + cosine(time, 2 * LO, 4e-3, 30))
    ifq = (-OFFSET + cosine(time, IF, q_amplitude, if_phase_deg + q_phase_deg) + cosine(time, LO, RIPPLE, 90)
           + cosine(time, 2 * LO, 4e-3, 210) + cosine(time, RF, 1e-3))
    return ifi, ifq


def vin_and_source(time, reflection=0.2 * np.exp(0.5j), lo_leak=1e-4, lo2_leak=2e-4):
    source = cosine(time, RF, SOURCE, 10)
    gain = (1 + reflection) / 2
    vin = (0.55 + cosine(time, RF, SOURCE * abs(gain), 10 + math.degrees(np.angle(gain)))
           + cosine(time, LO, lo_leak, -40) + cosine(time, 2 * LO, lo2_leak, 75))
    return source, vin


def write_rx(directory, i_amplitude=IF_AMPLITUDE, q_amplitude=IF_AMPLITUDE, q_phase_deg=90.0, stop=STOP, **match):
    time = uneven_time(stop)
    source, vin = vin_and_source(time, **match)
    ifi, ifq = outputs(time, i_amplitude, q_amplitude, q_phase_deg)
    idd = 0.8e-3 + 0.2e-3 * np.sin(2 * np.pi * LO * time)
    idlo = 0.2e-3 + 0.1e-3 * np.cos(2 * np.pi * 2 * LO * time)
    write_table(directory / "rx.txt", [("time", time), ("vsrc", source), ("vin", vin), ("ifi", 1.0 + ifi),
                                       ("ifq", ifq), ("idd", idd), ("idlo", idlo)])


def rx(directory, start=START):
    return run_command("rx", directory, "--rf", RF, "--lo", LO, "--start", start, "--vdd", 1.2, "--vddlo", 1.5)


def irr_db(gain, error_deg):
    cross = 2 * gain * math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + cross + gain ** 2) / (1 - cross + gain ** 2))


def vin_rf():
    return SOURCE * abs((1 + 0.2 * np.exp(0.5j)) / 2)


# Quadrature and its sign

def test_q_leads(tmp_path):
    write_rx(tmp_path, q_amplitude=1.01 * IF_AMPLITUDE, q_phase_deg=91.0)
    code, figures, error = rx(tmp_path)
    assert code == 0, error
    assert figures["amp_ratio"] == pytest.approx(1.01, rel=1e-4)
    assert figures["phase_error_deg"] == pytest.approx(1.0, abs=0.01)
    assert figures["irr_db"] == pytest.approx(irr_db(1.01, 1.0), abs=0.05)
    assert figures["irr_db"] > 35
    assert figures["cg_db"] == pytest.approx(20 * math.log10(IF_AMPLITUDE / vin_rf()), abs=0.01)


def test_q_lags(tmp_path):
    # The image: Q lags I, so the pair reads as swapped
    write_rx(tmp_path, q_amplitude=1.01 * IF_AMPLITUDE, q_phase_deg=-89.0)
    code, figures, error = rx(tmp_path)
    assert code == 0, error
    assert figures["phase_error_deg"] == pytest.approx(-179.0, abs=0.01)
    assert figures["irr_db"] == pytest.approx(-irr_db(1.01, 1.0), abs=0.05)
    assert figures["irr_db"] < -20


def test_duty_imbalance(tmp_path):
    write_rx(tmp_path, q_amplitude=1.171 * IF_AMPLITUDE)
    code, figures, error = rx(tmp_path)
    assert code == 0, error
    assert figures["amp_ratio"] == pytest.approx(1.171, rel=1e-4)
    assert figures["irr_db"] == pytest.approx(22.1, abs=0.1)


@pytest.mark.parametrize("i_scale, q_scale", [(1.0, 1.171), (1.171, 1.0)])
def test_unequal_amplitudes(tmp_path, i_scale, q_scale):
    write_rx(tmp_path, i_amplitude=i_scale * IF_AMPLITUDE, q_amplitude=q_scale * IF_AMPLITUDE)
    code, figures, error = rx(tmp_path)
    assert code == 0, error
    lesser = 20 * math.log10(IF_AMPLITUDE / vin_rf())
    assert figures["cg_db"] == pytest.approx(lesser, abs=0.01)
    assert figures["cg_i_db"] == pytest.approx(lesser + 20 * math.log10(i_scale), abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(lesser + 20 * math.log10(q_scale), abs=0.01)

    # Q over I in either order, so the same ratio in dB and the same rejection
    assert figures["amp_ratio"] == pytest.approx(q_scale / i_scale, rel=1e-4)
    assert figures["irr_db"] == pytest.approx(22.1, abs=0.1)


# Match, leakage, power and DC

def test_match_leakage_and_power(tmp_path):
    write_rx(tmp_path, reflection=0.1 * np.exp(-2.0j), lo_leak=3e-4, lo2_leak=1e-4)
    code, figures, error = rx(tmp_path)
    assert code == 0, error
    assert figures["s11_db"] == pytest.approx(-20, abs=0.01)

    # 0.3 mV of LO into 50 Ohm is 0.9 nW
    assert figures["lo_leak_dbm"] == pytest.approx(10 * math.log10(3e-4 ** 2 / 100 / 1e-3), abs=0.01)
    assert figures["p_signal_mw"] == pytest.approx(0.96, abs=1e-3)
    assert figures["p_lo_mw"] == pytest.approx(0.3, abs=1e-3)
    assert figures["ifi_dc_v"] == pytest.approx(1.0 + OFFSET, abs=1e-5)
    assert figures["ifq_dc_v"] == pytest.approx(-OFFSET, abs=1e-5)


def test_leakage_at_twice_the_lo(tmp_path):
    write_rx(tmp_path, reflection=0.5, lo_leak=1e-5, lo2_leak=1e-4)
    code, figures, error = rx(tmp_path)
    assert code == 0, error
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert figures["lo_leak_dbm"] == pytest.approx(10 * math.log10(1e-4 ** 2 / 100 / 1e-3), abs=0.01)


# Bad input to rx

def test_window_shorter_than_half_an_if_period(tmp_path):
    write_rx(tmp_path, stop=0.7e-6)
    code, figures, error = rx(tmp_path)
    assert code != 0 and not figures
    assert "half a period" in error


def test_no_if_tone(tmp_path):
    write_rx(tmp_path, q_amplitude=0.0)
    code, figures, error = rx(tmp_path)
    assert code != 0 and not figures
    assert "no 1e+06 Hz IF tone at ifq" in error


def test_missing_column(tmp_path):
    write_rx(tmp_path)
    path = tmp_path / "rx.txt"
    path.write_text(path.read_text().replace("idlo", "ilo", 1))
    code, figures, error = rx(tmp_path)
    assert code != 0 and not figures
    assert "no column named idlo" in error


# Mixer alone

def write_mixer(directory, q_phase_deg=90.0, q_amplitude=IF_AMPLITUDE, stop=STOP):
    time = uneven_time(stop, seed=23)
    _, vin = vin_and_source(time)
    ifi, ifq = outputs(time, IF_AMPLITUDE, q_amplitude, q_phase_deg)
    write_table(directory / "mixer.txt", [("time", time), ("vin", vin), ("ifi", ifi), ("ifq", ifq)])


def mixer(directory):
    return run_command("mixer", directory, "--rf", RF, "--lo", LO, "--start", START)


@pytest.mark.parametrize("q_phase_deg, sign", [(90.0, 1), (-90.0, -1)])
def test_mixer_quadrature(tmp_path, q_phase_deg, sign):
    write_mixer(tmp_path, q_phase_deg=q_phase_deg, q_amplitude=1.171 * IF_AMPLITUDE)
    code, figures, error = mixer(tmp_path)
    assert code == 0, error
    assert figures["irr_db"] == pytest.approx(sign * 22.1, abs=0.1)
    assert figures["cg_db"] == pytest.approx(20 * math.log10(IF_AMPLITUDE / vin_rf()), abs=0.01)
    assert figures["cg_q_db"] - figures["cg_i_db"] == pytest.approx(20 * math.log10(1.171), abs=0.01)


# Wake-up against the same receiver enabled

ENABLE = 0.5e-6
WAKE_STOP = ENABLE + 3.2e-6
REFERENCE_STOP = 1.5e-6
STEP_AT = ENABLE + 1.234e-6


def write_rx_wake(directory, settled=1.0, stop=WAKE_STOP, reference=1.0, reference_stop=REFERENCE_STOP):
    # The woken run's tone steps on at STEP_AT, at its own IF phase and with its own offset
    time = uneven_time(stop, seed=29)
    woken = np.where(time >= STEP_AT, settled * IF_AMPLITUDE, 0.0)
    ifi = OFFSET + woken * np.cos(2 * np.pi * IF * time + 1.0) + cosine(time, LO, RIPPLE, 45)
    ifq = 0.5 * OFFSET + woken * np.cos(2 * np.pi * IF * time + 1.0 + math.pi / 2) + cosine(time, LO, RIPPLE, 135)
    write_table(directory / "rx_wake.txt", [("time", time), ("ifi", 1.0 + ifi), ("ifq", 1.0 + ifq)])

    # The reference starts at a third of its level and is settled well before 0.5 us
    time = uneven_time(reference_stop, seed=31)
    ifi, ifq = outputs(time, IF_AMPLITUDE, IF_AMPLITUDE, 90.0)
    start = 1 - 2 / 3 * np.exp(-time / 30e-9)
    write_table(directory / "rx_wake_ref.txt", [("time", time), ("ifi", 1.0 + reference * start * ifi),
                                                ("ifq", 1.0 + reference * start * ifq)])


def rx_wake(directory):
    return run_command("rx_wake", directory, "--enable", ENABLE, "--rf", RF, "--lo", LO, "--settle", 0.5e-6,
                       "--reference-start", 0.5e-6)


def test_wake_step_under_ripple(tmp_path):
    write_rx_wake(tmp_path)
    code, figures, error = rx_wake(tmp_path)
    assert code == 0, error
    assert figures["wake_us"] == pytest.approx((STEP_AT - ENABLE) * 1e6, abs=0.01)
    assert figures["settled_ratio_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("settled", [0.8, 1.2])
def test_wake_off_the_reference(tmp_path, settled):
    write_rx_wake(tmp_path, settled=settled)
    code, figures, error = rx_wake(tmp_path)
    assert code == 0, error
    assert figures["wake_us"] == pytest.approx((WAKE_STOP - ENABLE) * 1e6, abs=0.01)
    assert figures["settled_ratio_db"] == pytest.approx(20 * math.log10(settled), abs=0.01)


@pytest.mark.parametrize("reference", [0.85, 1.15])
def test_wake_against_a_different_reference(tmp_path, reference):
    # 0.85 and 1.15 put the woken step's level 1.41 and 1.21 dB off, outside the band
    write_rx_wake(tmp_path, reference=reference)
    code, figures, error = rx_wake(tmp_path)
    assert code == 0, error
    assert figures["wake_us"] == pytest.approx((WAKE_STOP - ENABLE) * 1e6, abs=0.01)
    assert figures["settled_ratio_db"] == pytest.approx(-20 * math.log10(reference), abs=0.01)


def test_wake_run_too_short(tmp_path):
    write_rx_wake(tmp_path, stop=ENABLE + 2.8e-6)
    code, figures, error = rx_wake(tmp_path)
    assert code != 0 and not figures
    assert "does not hold enable" in error


def test_wake_reference_too_short(tmp_path):
    write_rx_wake(tmp_path, reference_stop=1.4e-6)
    code, figures, error = rx_wake(tmp_path)
    assert code != 0 and not figures
    assert "rx_wake_ref.txt" in error and "no whole IF period" in error


@pytest.mark.parametrize("copy", ["woken", "reference"])
def test_wake_no_if_tone(tmp_path, copy):
    write_rx_wake(tmp_path, **{"settled" if copy == "woken" else "reference": 0.0})
    code, figures, error = rx_wake(tmp_path)
    assert code != 0 and not figures
    assert f"no IF tone on the {copy} copy" in error


# Truncated and garbled tables

COMMANDS = {"rx": (write_rx, rx, "rx.txt"), "mixer": (write_mixer, mixer, "mixer.txt"),
            "rx_wake": (write_rx_wake, rx_wake, "rx_wake.txt"),
            "rx_wake_ref": (write_rx_wake, rx_wake, "rx_wake_ref.txt")}


@pytest.mark.parametrize("name", COMMANDS)
def test_truncated(tmp_path, name):
    write, command, file = COMMANDS[name]
    write(tmp_path)
    path = tmp_path / file
    text = path.read_text()
    path.write_text(text[:len(text) * 2 // 3])
    code, figures, error = command(tmp_path)
    assert code != 0 and not figures
    assert "columns" in error and "expected" in error


@pytest.mark.parametrize("name", COMMANDS)
def test_garbled(tmp_path, name):
    write, command, file = COMMANDS[name]
    write(tmp_path)
    path = tmp_path / file
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = command(tmp_path)
    assert code != 0 and not figures
    assert "line 501 has a non-numeric entry" in error


@pytest.mark.parametrize("name", COMMANDS)
def test_missing_file(tmp_path, name):
    _, command, _ = COMMANDS[name]
    code, figures, error = command(tmp_path)
    assert code != 0 and not figures
    assert "cannot read" in error
