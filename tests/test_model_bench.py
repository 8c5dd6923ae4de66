"""Readings and deck assembly of the model bench, on written tables and files."""

import numpy as np
import pytest

from meas.wrdata import DataError
from model import bench, decks
from test_files import write_table

FREQ = 403e6


def uneven_time(stop, seed=5):
    steps = np.random.default_rng(seed).uniform(20e-12, 80e-12, int(stop / 40e-12) + 10)
    time = np.concatenate(([0], np.cumsum(steps)))
    return time[time <= stop]


def write_wake(directory, bias_en_at, tau=190e-9, vddd=1.2):
    time = uneven_time(decks.WAKE_STOP)
    ven = vddd * (time >= bias_en_at) if bias_en_at is not None else np.zeros(len(time))
    since = np.clip(time - (bias_en_at or decks.WAKE_STOP), 0, None)
    envelope = (time >= (bias_en_at or decks.WAKE_STOP)) * (1 - np.exp(-since / tau))
    phase = 2 * np.pi * FREQ * time
    write_table(directory / "wake.txt", [("time", time), ("vin", 1e-3 * np.sin(phase)),
                                         ("vout", 9e-3 * envelope * np.sin(phase + 0.4)),
                                         ("idd", np.zeros(len(time))), ("ven", ven)])


def test_bias_en_delay(tmp_path):
    write_wake(tmp_path, decks.WAKE_ENABLE + 36e-9)
    assert bench.bias_en_delay(tmp_path, 1.2) == pytest.approx(36e-9, abs=0.1e-9)


def test_bias_en_never_rises(tmp_path):
    write_wake(tmp_path, None)
    with pytest.raises(DataError, match="does not rise"):
        bench.bias_en_delay(tmp_path, 1.2)


def test_wake_time(tmp_path):
    write_wake(tmp_path, decks.WAKE_ENABLE + 36e-9)
    expected = 36e-9 + 190e-9 * np.log(1 / (1 - 10 ** (-1 / 20)))
    assert bench.wake_time(tmp_path, 1.2) == pytest.approx(expected, rel=0.03)


def test_wake_not_settled(tmp_path):
    write_wake(tmp_path, decks.WAKE_ENABLE + 36e-9, tau=600e-9)
    with pytest.raises(DataError, match="not settled"):
        bench.wake_time(tmp_path, 1.2)


@pytest.mark.parametrize("drop_db", [0.3, 1.2])
def test_gain_drop(tmp_path, drop_db):
    time = uneven_time(2.5e-6)
    after = time >= decks.COMPRESS_STEP
    source = np.where(after, 20e-3, 2e-3) * np.sin(2 * np.pi * FREQ * time)
    vin = 0.56 * source
    vout = 9.0 * np.where(after, 10 ** (-drop_db / 20), 1.0) * vin
    write_table(tmp_path / "compress.txt", [("time", time), ("vsrc", source), ("vin", vin), ("vout", vout)])
    assert bench.gain_drop(tmp_path) == pytest.approx(drop_db, abs=0.01)


def test_gain_drop_without_tone(tmp_path):
    time = uneven_time(2.5e-6)
    source = 2e-3 * np.sin(2 * np.pi * FREQ * time)
    write_table(tmp_path / "compress.txt", [("time", time), ("vsrc", source), ("vin", source),
                                            ("vout", np.zeros(len(time)))])
    with pytest.raises(DataError, match="no tone"):
        bench.gain_drop(tmp_path)


def test_missing_table(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        bench.gain_drop(tmp_path)


# Deck assembly

def test_corner_outside_signoff():
    with pytest.raises(DataError, match="not run by signoff"):
        decks.Corner({"SIGNOFF_DIR": "/tmp"})


def test_corner_garbled(tmp_path):
    environ = {name: str(tmp_path) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    environ |= {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2 V", "SIGNOFF_VDDD": "1.2", "SIGNOFF_TEMP": "27"}
    with pytest.raises(DataError, match="unreadable"):
        decks.Corner(environ)


def test_top_level_without_includes():
    text = decks.top_level()
    assert ".subckt micwake " in text
    assert ".include" not in text.lower()


def test_expand_drops_the_top_level():
    body = decks.expand(decks.BENCHES / "wake_body.inc")
    assert "micwake.spice" not in body
    assert "xdut in out" in body


def test_expand_drops_the_reference():
    body = decks.expand(decks.BENCHES / "sequencer.inc", drop_reference=True)
    assert "d_cosim" in body and str(decks.ROOT) in body and "$ROOT" not in body
    assert not any(line.startswith("bref ") for line in body.splitlines())
    assert any(line.startswith("bref ") for line in decks.expand(decks.BENCHES / "sequencer.inc").splitlines())


def test_expand_missing_include(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\n.include nowhere.inc\n.end\n")
    with pytest.raises(DataError, match="nowhere.inc is missing"):
        decks.expand(deck)


@pytest.mark.parametrize("line, benign", [
    ("Error: time reversal (1.35547e-07->1.355449179e-07) in Icarus Shim VPI!", True),
    ("Error: time reversal (1.35547e-07->1.2e-07) in Icarus Shim VPI!", False),
    ("Error: unknown subckt: xdut", False),
])
def test_shim_reversal(line, benign):
    assert decks.benign_reversal(line) is benign
