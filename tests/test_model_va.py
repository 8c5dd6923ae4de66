"""The Verilog-A model in ngspice against its own equations."""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from meas import noise, wake, wrdata
from model import fit
from test_files import ROOT

CARD = dict(g_in=15.8e-3, c_in=0.0, l_in=0.28e-6, gain=12.0, f_low=120e6, f_pole=400e6, r_out=300.0,
            vn2=2e-19, tau_wake=190e-9)
SETTLED_AT = math.log(1 / (1 - 10 ** (-1 / 20)))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is needed for this test"
    assert shutil.which("ngspice"), "ngspice is needed for this test"
    folder = tmp_path_factory.mktemp("osdi")
    done = subprocess.run(["openvaf", str(ROOT / "model" / "micwake.va"), "-o", str(folder / "micwake.osdi")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / "micwake.osdi"


def simulate(directory, compiled, card, body):
    values = " ".join(f"{name}={value:g}" for name, value in card.items())
    (directory / ".spiceinit").write_text(f"set num_threads=1\nosdi {compiled}\n")
    (directory / "run.sp").write_text(f"* micwake model test\n.model fitted micwake vddd=1.2 {values}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True, timeout=120,
                          env=os.environ | {"OMP_NUM_THREADS": "1"})
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout


def test_small_signal(tmp_path, compiled):
    simulate(tmp_path, compiled, CARD, """
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
ven en 0 1.2
n1 in out en 0 fitted
rl out 0 5k noisy=0
cl out 0 0.3p
.control
ac lin 11 401e6 406e6
let v1 = v(in)
let i1 = -i(vs)
let vout = v(out)
set wr_vecnames
set wr_singlescale
wrdata ac.txt v1 i1 vout
noise v(out) vs lin 11 401e6 406e6 1
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc""")
    data = wrdata.read(tmp_path / "ac.txt", ["frequency"], ["v1", "i1", "vout"])
    freq = data["frequency"]

    # Input admittance and the band-pass gain through r_out into the load
    elements = {name: CARD[name] for name in ("g_in", "c_in", "l_in")}
    admittance = fit.input_admittance(freq, **elements)
    assert np.abs(data["i1"] / data["v1"] / admittance - 1).max() < 2e-3
    load = fit.load_impedance(freq, 5e3, 0.3e-12)
    expected = fit.band_pass(freq, CARD["gain"], CARD["f_low"], CARD["f_pole"]) * load / (load + CARD["r_out"])
    assert np.abs(data["vout"] / data["v1"] / expected - 1).max() < 1e-6

    # Input noise alone, referred to the source through the input divider
    divider = np.abs(data["v1"][5])
    expected_nf = fit.noise_figure_db(CARD["vn2"] / divider ** 2)
    assert noise.measure(tmp_path)["nf_403_db"] == pytest.approx(expected_nf, abs=0.01)


def test_wake_envelope(tmp_path, compiled):
    # enable steps at 0.2 us; the envelope reaches 1 dB below settled tau ln(1 / (1 - 10^(-1/20))) later
    simulate(tmp_path, compiled, CARD, """
vrf src 0 sin(0 2m 403e6)
rs src in 50
ven en 0 pwl(0 0 0.2u 0 0.2001u 1.2)
n1 in out en 0 fitted
rl out 0 5k
cl out 0 0.3p
.control
tran 0.1n 2.4u 0 0.1n
let vin = v(in)
let vout = v(out)
let idd = 0 * v(in)
set wr_vecnames
set wr_singlescale
wrdata wake.txt vin vout idd
.endc""")
    figures = wake.measure(tmp_path, 0.2e-6, 403e6, 1.2, settle=0.4e-6)
    assert figures["wake_us"] * 1e-6 == pytest.approx(CARD["tau_wake"] * SETTLED_AT, rel=0.03)


def test_compression(tmp_path, compiled):
    # Two tones of 3.5 mV each at the input, straight from a source with no resistance
    card = dict(CARD, b_comp=3360.0, k_comp=0.3, f_low=0.0, f_pole=100e9, r_out=1.0)
    simulate(tmp_path, compiled, card, """
vlow low 0 sin(0 3.5m 402e6)
vhigh in low sin(0 3.5m 403e6)
ven en 0 1.2
n1 in out en 0 fitted
rl out 0 1meg
.control
tran 0.05n 2u 0.8u 0.05n
let vsrc = v(in)
let vin = v(in)
let vout = v(out)
set wr_vecnames
set wr_singlescale
wrdata tones.txt vsrc vin vout
.endc""")
    from meas import tones
    figures = tones.measure(tmp_path)
    expected = 20 * math.log10(fit.two_tone_ratio(3.5e-3, 3360.0, 0.3))
    assert figures["im3_low_dbc"] == pytest.approx(expected, abs=0.1)
    assert figures["im3_high_dbc"] == pytest.approx(expected, abs=0.1)
