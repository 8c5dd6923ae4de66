"""Command benches model and model_tones: fit the Verilog-A model to the transistors and compare."""

import argparse
import sys

import numpy as np

from meas import band, cli, compress, noise, p1db, ports, tone, tones, wake, wrdata
from meas.wrdata import DataError
from model import decks, fit

CARD = "micwake_card.spice"
# The band shape is fitted from 10 MHz, well above the coupling corners, to four times the band
SHAPE_RANGE = (10e6, 1.6e9)
SETTLED_DRIFT_DB = 0.1
# The model's P1dB is read from a stepped tone, 2 dB apart around the transistors' estimate
P1DB_LEVELS = (-50, -40, -35, -32, -30, -28, -26, -24, -22, -20, -17, -14, -10)
P1DB_HOLD = 1.5e-6


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


def at_center(freq, values):
    return band.value_at(freq, values, decks.FREQ)


def complex_at_center(freq, values):
    return complex(at_center(freq, values.real), at_center(freq, values.imag))


def port_figures(directory):
    """Gain and S11 at 403 MHz from an input_band.txt, as the ac bench reduces them."""
    data = wrdata.read(directory / "input_band.txt", ["frequency"], ["v1", "i1", "vout"])
    freq, v1, i1 = data["frequency"], data["v1"], data["i1"]
    return {
        "gain_db": at_center(freq, db(data["vout"] / v1)),
        "s11_db": at_center(freq, db(ports.reflection(freq, v1, i1))),
        "admittance": complex_at_center(freq, i1 / v1),
        "divider": abs(complex_at_center(freq, v1)),
    }


def bias_en_delay(directory, vddd):
    """Time from enable to the sequencer's bias_en at the macro, in the wake run."""
    data = wrdata.read(directory / "wake.txt", ["time", "ven"])
    time, level = data["time"], data["ven"]
    after = np.flatnonzero((time > decks.WAKE_ENABLE) & (level >= vddd / 2))
    if after.size == 0 or level[after[0] - 1] >= vddd / 2:
        raise DataError(f"{directory}/wake.txt: bias_en does not rise after enable")
    index = after[0]
    fraction = (vddd / 2 - level[index - 1]) / (level[index] - level[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1]) - decks.WAKE_ENABLE


class Unsettled(DataError):
    pass


def wake_time(directory, vdd):
    """Enable to 1 dB of settled, from a short wake run whose last WAKE_SETTLE must be settled."""
    figures = wake.measure(directory, decks.WAKE_ENABLE, decks.FREQ, vdd, settle=decks.WAKE_SETTLE)

    # The run is short, so a slow envelope would be read against a level still on its way.
    # Its two halves of the settled span must agree within SETTLED_DRIFT_DB.
    data = wrdata.read(directory / "wake.txt", ["time", "vout"])
    grid, signals = tone.resample(data["time"], {"vout": data["vout"]}, decks.FREQ)
    middle = grid[-1] - decks.WAKE_SETTLE / 2
    first, second = (tone.amplitude(grid, signals["vout"], decks.FREQ, start, stop)
                     for start, stop in ((grid[-1] - decks.WAKE_SETTLE, middle), (middle, grid[-1])))
    if first == 0 or abs(20 * np.log10(second / first)) > SETTLED_DRIFT_DB:
        raise Unsettled(f"{directory}/wake.txt: the output is not settled over the last "
                        f"{decks.WAKE_SETTLE * 1e6:g} us of the run")
    return figures["wake_us"] * 1e-6


# Transistor runs and the small-signal fit

def small_signal(corner, with_wake=True):
    """Transistor AC, noise and wake runs, the fitted card and the model's figures beside the transistors'."""
    base = corner.directory / "transistors"

    # Gain, Zin and Zout
    ac = decks.run(base / "ac", "ac", decks.transistor_ac(corner))
    transistor = port_figures(ac)
    wide = wrdata.read(ac / "input_wide.txt", ["frequency"], ["v1", "vout"])
    output = wrdata.read(ac / "output_band.txt", ["frequency"], ["vout"])
    load_band = fit.load_impedance(output["frequency"], decks.LOAD_OHM, decks.LOAD_FARAD)
    # itest drives the load and the macro in parallel, so the load is taken off again
    zout = 1 / (1 / output["vout"] - 1 / load_band)
    r_out = fit.output_resistance(complex_at_center(output["frequency"], zout), decks.FREQ)
    load_wide = fit.load_impedance(wide["frequency"], decks.LOAD_OHM, decks.LOAD_FARAD)
    open_circuit = wide["vout"] / wide["v1"] * (load_wide + r_out) / load_wide
    parameters = fit.input_elements(transistor["admittance"], decks.FREQ)
    parameters |= fit.fit_band_pass(wide["frequency"], open_circuit, *SHAPE_RANGE, decks.FREQ)
    parameters["r_out"] = r_out

    # Noise figure, and the model's own load noise with its input noise off
    noise_run = decks.run(base / "noise", "noise", decks.bench_deck(corner, "noise"))
    nf_transistor = noise.measure(noise_run)["nf_403_db"]
    quiet = dict(parameters, vn2=0.0)
    quiet_run = decks.run(corner.directory / "model" / "load_noise", "noise",
                          decks.model_noise(corner, decks.card_text(corner, quiet, "input noise off")),
                          with_model=True)
    quiet_data = wrdata.read(quiet_run / "noise.txt", ["frequency", "inoise_spectrum"])
    load_only = at_center(quiet_data["frequency"], quiet_data["inoise_spectrum"] ** 2)
    quiet_ports = decks.run(quiet_run, "ac", decks.model_ac(corner, decks.card_text(corner, quiet, "input noise off")),
                            with_model=True)
    parameters["vn2"] = fit.input_noise(nf_transistor, load_only, port_figures(quiet_ports)["divider"])

    # Wake-up with the sequencer
    figures = {}
    if with_wake:
        wake_run = decks.run(base / "wake", "wake", decks.transistor_wake(corner))
        delay = bias_en_delay(wake_run, corner.vddd)
        figures["bias_en_delay_us"] = delay * 1e6
        # A circuit that wakes slower than the short run cannot give the envelope. The bench then
        # says so and goes on with the small-signal figures, which need no envelope.
        try:
            wake_transistor = wake_time(wake_run, corner.vdd)
        except Unsettled as error:
            print(f"model.bench: {error}, so the envelope is not fitted", file=sys.stderr)
            figures["wake_settled"] = 0
        else:
            parameters["tau_wake"] = fit.wake_time_constant(wake_transistor, delay)
            figures |= {"wake_settled": 1, "wake_transistor_us": wake_transistor * 1e6}
    return parameters, transistor, nf_transistor, figures


def write_card(corner, parameters, bench):
    comment = (f"micwake model card, generated by model.bench {bench} at corner {corner.describe()} from the "
               "transistor runs beside it")
    if "tau_wake" not in parameters:
        comment += ". It has no wake-up fit, so it serves with en held high only"
    card = decks.card_text(corner, parameters, comment)
    (corner.directory / CARD).write_text(card)
    return card


def small(corner):
    parameters, transistor, nf_transistor, figures = small_signal(corner)
    card = write_card(corner, parameters, "small")

    # The model in ngspice
    base = corner.directory / "model"
    model = port_figures(decks.run(base / "ac", "ac", decks.model_ac(corner, card), with_model=True))
    nf_model = noise.measure(decks.run(base / "noise", "noise", decks.model_noise(corner, card),
                                       with_model=True))["nf_403_db"]
    if "tau_wake" in parameters:
        wake_model = wake_time(decks.run(base / "wake", "wake", decks.model_wake(corner, card), with_model=True),
                               corner.vdd)
        figures |= {"wake_us": wake_model * 1e6, "tau_wake_ns": parameters["tau_wake"] * 1e9}

    return {
        "gain_error_db": model["gain_db"] - transistor["gain_db"],
        "gain_db": model["gain_db"],
        "gain_transistor_db": transistor["gain_db"],
        "s11_db": model["s11_db"],
        "s11_transistor_db": transistor["s11_db"],
        "nf_db": nf_model,
        "nf_transistor_db": nf_transistor,
        "f_low_mhz": parameters["f_low"] / 1e6,
        "f_pole_mhz": parameters["f_pole"] / 1e6,
        "r_out_ohm": parameters["r_out"],
        **figures,
    }


# Large-signal fit

def gain_drop(directory):
    """Settled gain drop of a model compress run, windows as the compress bench takes them."""
    data = wrdata.read(directory / "compress.txt", ["time", "vsrc", "vin", "vout"])
    time = data.pop("time")
    grid, signals = tone.resample(time, data, decks.FREQ)
    step = decks.COMPRESS_STEP
    windows = {"small": (step - compress.SMALL_SPAN, step),
               "large": (grid[-1] - compress.SETTLED_SPAN, grid[-1])}
    gains = {}
    for name, (start, stop) in windows.items():
        vin, vout = (tone.amplitude(grid, signals[column], decks.FREQ, start, stop)
                     for column in ("vin", "vout"))
        if vin == 0 or vout == 0:
            raise DataError(f"{directory}/compress.txt: no tone from {start:g} to {stop:g} s")
        gains[name] = 20 * np.log10(vout / vin)
    return gains["small"] - gains["large"]


def large_signal(corner):
    # The envelope is left out to save the wake run, because every run here holds en high
    parameters, _, _, _ = small_signal(corner, with_wake=False)

    # Settled transistor tones, as the compress and tones benches read them
    base = corner.directory / "transistors"
    step = decks.COMPRESS_STEP
    compressed = compress.measure(decks.run(base / "compress", "compress", decks.bench_deck(corner, "compress")),
                                  decks.FREQ, step, decks.COMPRESS_SMALL_DBM, decks.COMPRESS_LARGE_DBM)
    two_tone = tones.measure(decks.run(base / "tones", "tones", decks.bench_deck(corner, "tones")))

    # Compression at the model's own input amplitudes, which its linear input sets
    linear = decks.card_text(corner, parameters, "no compression")
    divider = port_figures(decks.run(corner.directory / "model" / "ac", "ac", decks.model_ac(corner, linear),
                                     with_model=True))["divider"]
    im3_dbc = -2 * (two_tone["iip3_dbm"] - two_tone["pin_dbm"])
    p1db_transistor = fit.p1db_from_drop(decks.COMPRESS_LARGE_DBM, compressed["gain_drop_db"])
    parameters |= fit.fit_compression(fit.tone_amplitude(p1db_transistor, divider),
                                      fit.tone_amplitude(two_tone["pin_dbm"], divider), im3_dbc)
    card = write_card(corner, parameters, "tones")

    # The fitted model in ngspice
    base = corner.directory / "model"
    model_tones = tones.measure(decks.run(base / "tones", "tones", decks.model_tones(corner, card), with_model=True))
    drop = gain_drop(decks.run(base / "compress", "compress", decks.model_compress(corner, card), with_model=True))
    levels = decks.run(base / "levels", "p1db", decks.model_levels(corner, card, P1DB_LEVELS, P1DB_HOLD),
                       with_model=True)
    p1db_model = p1db.measure(levels, decks.FREQ, P1DB_HOLD, list(P1DB_LEVELS))["p1db_dbm"]
    return {
        "iip3_dbm": model_tones["iip3_dbm"],
        "iip3_transistor_dbm": two_tone["iip3_dbm"],
        "p1db_dbm": p1db_model,
        "p1db_transistor_estimate_dbm": p1db_transistor,
        "drop_30dbm_db": drop,
        "drop_30dbm_transistor_db": compressed["gain_drop_db"],
        **{f"compress_{name}": value for name, value in compressed.items() if name != "gain_drop_db"},
        "b_comp": parameters["b_comp"],
        "k_comp": parameters["k_comp"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Fit the micwake model at the signoff corner and compare it.")
    parser.add_argument("mode", choices=["small", "tones"], help="small-signal and wake-up, or large-signal")
    arguments = parser.parse_args(argv)

    def figures():
        corner = decks.Corner()
        return small(corner) if arguments.mode == "small" else large_signal(corner)
    return cli.report("model.bench", figures)


if __name__ == "__main__":
    sys.exit(main())
