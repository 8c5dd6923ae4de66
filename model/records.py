"""Recorded model runs outside CI (make model-compress, model-wake, model-cosim) and doc/model_records.md."""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from meas import compress, p1db, tone, wrdata
from meas.wrdata import DataError
from model import bench, decks

RECORDS = decks.ROOT / "build" / "model_records"
DOCUMENT = decks.ROOT / "doc" / "model_records.md"
LIMITS = decks.ROOT / "signoff" / "micwake.limits.toml"
CORNER = "tt"

COMPRESS_LEVELS = list(range(-60, -5, 5))
COMPRESS_HOLD = 1.5e-6
WAKE_LIMIT_US = 2.0
CLOCK_PERIOD = 1 / 24e6
CLOCK_START = 10e-9
# Each burst holds enable for BURST_ON; the duty cycles set the time off between bursts
BURST_ON = 2.5e-6
DUTY_CYCLES = (0.75, 0.5, 0.25)
PHASES = 8
BURST_SETTLED = 0.3e-6


def fitted_run(folder, bench_name):
    """Corner and model card that a signoff sim of the model bench left in folder."""
    directory = Path(folder).resolve() / "spec" / bench_name / CORNER
    card_path = directory / bench.CARD
    if not card_path.is_file():
        raise DataError(f"{card_path} is missing: the {bench_name} bench did not fit the model at {CORNER}")
    log = directory / "command.log"
    last = {"model": "tau_wake_ns", "model_tones": "k_comp"}[bench_name]
    if not log.is_file() or last not in figures_in(log):
        raise DataError(f"{log}: the {bench_name} bench did not finish at {CORNER}")
    with open(LIMITS, "rb") as file:
        corners = {entry["name"]: entry for entry in tomllib.load(file)["corner"]}
    entry = corners[CORNER]
    environ = {"SIGNOFF_DIR": str(RECORDS), "SIGNOFF_HEADER": str(directory / "header.spice"),
               "SIGNOFF_NETLIST": str(directory / "cells.spice"), "SIGNOFF_CORNER": CORNER,
               "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_VDDD": str(entry["params"]["vddd"]),
               "SIGNOFF_TEMP": str(entry["temp"])}
    return decks.Corner(environ), card_path.read_text(), directory


def figures_in(log):
    """name = value lines of a bench log."""
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+.\deE]+|inf)$", Path(log).read_text())}


# model-compress

def record_compress(folder):
    corner, card, directory = fitted_run(folder, "model_tones")
    run = decks.run(RECORDS / "compress", "p1db", decks.model_levels(corner, card, COMPRESS_LEVELS, COMPRESS_HOLD),
                    with_model=True)
    model = p1db.measure(run, decks.FREQ, COMPRESS_HOLD, COMPRESS_LEVELS)

    # Transistor points: make p1db's run if there is one, else the compress bench's two levels
    p1db_log = decks.ROOT / "build" / "signoff" / "p1db" / "spec" / "p1db" / CORNER / "post.log"
    if p1db_log.is_file():
        transistor = figures_in(p1db_log)
        source = "the run of make p1db at tt"
    else:
        found = compress.measure(directory / "transistors" / "compress", decks.FREQ, decks.COMPRESS_STEP,
                                 decks.COMPRESS_SMALL_DBM, decks.COMPRESS_LARGE_DBM)
        transistor = {"gain_50dbm_db": found["gain_small_db"], "gain_30dbm_db": found["gain_large_db"]}
        source = "the settled -50 and -30 dBm levels of the compress bench, run inside model_tones"
    rows = [{"dbm": dbm, "model_db": model[f"gain_{-dbm:g}dbm_db"],
             "transistor_db": transistor.get(f"gain_{-dbm:g}dbm_db")} for dbm in COMPRESS_LEVELS]
    return {"card": card, "source": source, "rows": rows, "p1db_dbm": model["p1db_dbm"],
            "p1db_transistor_dbm": transistor.get("p1db_dbm"), "fit": figures_in(directory / "command.log")}


# model-wake

def burst_stimulus(corner, phase, duty):
    """Enable bursts of BURST_ON, the first rising phase clock periods after a clock edge."""
    period = BURST_ON / duty
    first = CLOCK_START + 4 * CLOCK_PERIOD + phase * CLOCK_PERIOD
    rises = [first + index * period for index in range(2)]
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.9g} 0", f"{rise + 1e-9:.9g} {corner.vddd:g}",
                   f"{rise + BURST_ON:.9g} {corner.vddd:g}", f"{rise + BURST_ON + 1e-9:.9g} 0"]
    return rises, f"ven en_src 0 pwl({' '.join(points)})"


def burst_wakes(directory, rises):
    """Enable to 1 dB of each burst's own settled amplitude, read over its last BURST_SETTLED."""
    data = wrdata.read(directory / "wake.txt", ["time", "vout"])
    grid, signals = tone.resample(data["time"], {"vout": data["vout"]}, decks.FREQ)
    times, amplitude = tone.envelope(grid, signals["vout"], decks.FREQ)
    limit = 10 ** (1 / 20)
    result = []
    for rise in rises:
        end = rise + BURST_ON
        settled = amplitude[(times >= end - BURST_SETTLED) & (times < end)]
        if settled.size == 0 or settled.mean() == 0:
            raise DataError(f"{directory}/wake.txt: no output in the burst from {rise:g} s")
        inside = (times >= rise) & (times < end - BURST_SETTLED)
        outside = inside & ((amplitude < settled.mean() / limit) | (amplitude > settled.mean() * limit))
        result.append(float(times[np.flatnonzero(outside)[-1]] - rise) if outside.any() else 0.0)
    return result


def record_wake(folder):
    corner, card, _ = fitted_run(folder, "model")
    rows = []
    for duty in DUTY_CYCLES:
        for step in range(PHASES):
            phase = step / PHASES
            rises, enable = burst_stimulus(corner, phase, duty)
            row = {"duty": duty, "phase": phase}
            try:
                text = decks.model_wake(corner, card, stop=rises[-1] + BURST_ON, enable_line=enable)
                run = decks.run(RECORDS / "wake" / f"duty{round(duty * 100)}_phase{step}", "wake", text,
                                with_model=True)
                row["wake_us"] = [float(value) * 1e6 for value in burst_wakes(run, rises)]
                row["passed"] = bool(max(row["wake_us"]) <= WAKE_LIMIT_US)
            except DataError as error:
                row["error"] = str(error)
                row["passed"] = False
            rows.append(row)
    return {"card": card, "rows": rows}


# model-cosim

def record_cosim(folder):
    corner, card, _ = fitted_run(folder, "model")
    run = decks.run(RECORDS / "cosim", "wake", decks.model_wake(corner, card), with_model=True)
    return {"card": card, "wake_us": bench.wake_time(run, corner.vdd) * 1e6,
            "bias_en_delay_us": bench.bias_en_delay(run, corner.vddd) * 1e6,
            "transistor": figures_in(Path(folder) / "spec" / "model" / CORNER / "command.log")}


# Document

def card_values(card):
    line = next(line for line in card.splitlines() if line.startswith(".model"))
    return dict(re.findall(r"(\w+)=(\S+)", line))


def render():
    results = {}
    for name in ("compress", "wake", "cosim"):
        path = RECORDS / f"{name}.json"
        results[name] = json.loads(path.read_text()) if path.is_file() else None

    lines = ["<!-- Generated by python3 -m model.records from the results in build/model_records; do not edit. -->",
             "", "# micwake model records", "",
             "These runs use the Verilog-A model of micwake fitted at tt (1.2 V, 27 C) by the model and "
             "model_tones benches, with the LNA core extracted from its layout and the other blocks "
             "from their schematics. They are too long for CI and are rerun by the make targets named "
             "in each section. Every figure below comes from the model unless its column says transistors.", ""]

    lines += ["## Gain against input power (make model-compress)", ""]
    found = results["compress"]
    if found is None:
        lines += ["Not run yet.", ""]
    else:
        values = card_values(found["card"])
        lines += [f"One 403 MHz tone from the 50 Ohm port, each level held {COMPRESS_HOLD * 1e6:g} us and read over its "
                  f"last microsecond. The model's compression has b_comp = {values['b_comp']} and "
                  f"k_comp = {values['k_comp']}. The transistor points come from {found['source']}.", "",
                  "| Available power (dBm) | Model gain (dB) | Transistor gain (dB) |", "|---|---|---|"]
        for row in found["rows"]:
            transistor = f"{row['transistor_db']:.2f}" if row["transistor_db"] is not None else "not in that run"
            lines.append(f"| {row['dbm']} | {row['model_db']:.2f} | {transistor} |")
        transistor = found["p1db_transistor_dbm"]
        lines += ["", f"Input P1dB is {found['p1db_dbm']:.1f} dBm on the model"
                  + (f" and {transistor:.1f} dBm on the transistors." if transistor is not None else "."), ""]
        fit = found["fit"]
        lines += [f"The fit meets the transistors' two-tone IIP3 ({fit['iip3_dbm']:.2f} dBm on the model against "
                  f"{fit['iip3_transistor_dbm']:.2f} dBm) and their P1dB as the model_tones bench estimates it from the "
                  f"settled drop at -30 dBm ({fit['p1db_transistor_estimate_dbm']:.2f} dBm; the model's stepped run in "
                  f"that bench gives {fit['p1db_dbm']:.2f} dBm). The estimate takes the drop to grow in proportion to "
                  "the input power. The transistors compress more sharply than the model between -30 dBm and their "
                  f"P1dB, so the model's drop at -30 dBm is {fit['drop_30dbm_db']:.2f} dB against "
                  f"{fit['drop_30dbm_transistor_db']:.2f} dB. Their third-order products at -40 dBm are stronger than "
                  "their compression alone would give, so the family cannot match both the drop and "
                  "the IIP3.", ""]

    lines += ["## Wake-up at many enable phases (make model-wake)", ""]
    found = results["wake"]
    if found is None:
        lines += ["Not run yet.", ""]
    else:
        failed = [row for row in found["rows"] if not row["passed"]]
        lines += [f"The sequencer runs in Icarus through d_cosim and drives the model's en. Each run holds two enable "
                  f"bursts of {BURST_ON * 1e6:g} us, the first at the given fraction of a 24 MHz clock period after a rising "
                  f"clock edge, and the wake-up of each burst is read against its own last "
                  f"{BURST_SETTLED * 1e6:g} us. The limit is {WAKE_LIMIT_US:g} us from enable. "
                  f"{len(found['rows']) - len(failed)} of {len(found['rows'])} runs passed.", "",
                  "| Duty cycle | Enable phase (periods) | Wake-up, first burst (us) | Wake-up, second burst (us) | Result |",
                  "|---|---|---|---|---|"]
        for row in found["rows"]:
            if "error" in row:
                lines.append(f"| {row['duty']:.2f} | {row['phase']:.3f} | failed | failed | {row['error']} |")
                continue
            first, second = row["wake_us"]
            lines.append(f"| {row['duty']:.2f} | {row['phase']:.3f} | {first:.3f} | {second:.3f} | "
                         f"{'pass' if row['passed'] else 'fail'} |")
        lines.append("")

    lines += ["## One wake-up through d_cosim (make model-cosim)", ""]
    found = results["cosim"]
    if found is None:
        lines += ["Not run yet.", ""]
    else:
        transistor = found["transistor"].get("wake_transistor_us")
        lines += [f"The model, driven by the sequencer with enable at {decks.WAKE_ENABLE * 1e6:g} us, is within 1 dB "
                  f"of its settled output {found['wake_us']:.3f} us after enable, and bias_en reaches it "
                  f"{found['bias_en_delay_us'] * 1e3:.1f} ns after enable."
                  + (f" The transistors took {transistor:.3f} us in the model bench's run." if transistor else ""), ""]
    DOCUMENT.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records", description=__doc__)
    parser.add_argument("record", choices=["compress", "wake", "cosim"])
    parser.add_argument("folder", type=Path, help="signoff sim output folder of the bench that fitted the model")
    arguments = parser.parse_args(argv)
    action = {"compress": record_compress, "wake": record_wake, "cosim": record_cosim}[arguments.record]
    try:
        RECORDS.mkdir(parents=True, exist_ok=True)
        result = action(arguments.folder)
    except DataError as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        return 1
    (RECORDS / f"{arguments.record}.json").write_text(json.dumps(result, indent=1))
    render()

    if arguments.record == "compress":
        for row in result["rows"]:
            print(f"gain_{-row['dbm']}dbm_db = {row['model_db']:.6g}")
        print(f"p1db_dbm = {result['p1db_dbm']:.6g}")
    elif arguments.record == "wake":
        failures = sum(not row["passed"] for row in result["rows"])
        worst = max((max(row["wake_us"]) for row in result["rows"] if "wake_us" in row), default=float("nan"))
        print(f"wake_max_us = {worst:.6g}")
        print(f"failures = {failures}")
    else:
        print(f"wake_us = {result['wake_us']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
