"""Datasheet plots from the runs that make datasheet leaves in build/."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from meas import ports, wrdata  # noqa: E402
from meas.tone import envelope, resample  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
BAND = (401e6, 406e6)
BOLTZMANN = 1.380649e-23
REFERENCE_KELVIN = 290.0
RS = 50.0
DPI = 90


def db(ratio):
    return 20 * np.log10(np.abs(ratio))


def _figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(6.4, 2.6 * rows + 0.6), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def _band(axis):
    axis.axvspan(BAND[0] / 1e6, BAND[1] / 1e6, color="0.85", zorder=0)
    axis.grid(True, which="both", alpha=0.3)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def gain_s11(spec, out):
    figure, (gain_axis, s11_axis) = _figure(2)
    for corner in CORNERS:
        data = wrdata.read(spec / "ac_wide" / corner / "ac_wide.txt", ["frequency"], ("v1", "i1", "vout"))
        freq = data["frequency"]
        gain_axis.semilogx(freq / 1e6, db(data["vout"] / data["v1"]), label=corner)
        s11_axis.semilogx(freq / 1e6, db(ports.reflection(freq, data["v1"], data["i1"], RS)), label=corner)
    gain_axis.axhline(13, color="k", lw=0.8, ls="--")
    s11_axis.axhline(-8, color="k", lw=0.8, ls="--")
    gain_axis.set_ylabel("gain (dB)")
    s11_axis.set_ylabel("S11 (dB)")
    s11_axis.set_xlabel("frequency (MHz)")
    gain_axis.set_title("Gain into the mixer load and S11, extracted core")
    for axis in (gain_axis, s11_axis):
        _band(axis)
    gain_axis.legend(fontsize=7, ncol=5, loc="lower center")
    _save(figure, out / "gain_s11.png")


def noise_figure(spec, out):
    figure, (axis,) = _figure()
    thermal = 4 * BOLTZMANN * REFERENCE_KELVIN * RS
    for corner in CORNERS:
        data = wrdata.read(spec / "noise_wide" / corner / "noise_wide.txt",
                           ["frequency", "onoise_spectrum", "inoise_spectrum"])
        source = data["inoise_spectrum"] ** 2
        if np.any(source <= 0):
            raise wrdata.DataError(f"{corner}: zero input-referred noise")
        axis.semilogx(data["frequency"] / 1e6, 10 * np.log10(1 + source / thermal), label=corner)
    axis.axhline(6, color="k", lw=0.8, ls="--")
    axis.set_ylabel("NF (dB)")
    axis.set_xlabel("frequency (MHz)")
    axis.set_title("Noise figure against a 290 K source, extracted core")
    _band(axis)
    axis.legend(fontsize=7, ncol=5, loc="upper center")
    _save(figure, out / "noise_figure.png")


def wake(runs, enable, freq, out):
    figure, (axis,) = _figure()
    for label, directory in runs:
        data = wrdata.read(Path(directory) / "wake.txt", ["time", "vout"])
        grid, signals = resample(data["time"], {"vout": data["vout"]}, freq)
        times, amplitude = envelope(grid, signals["vout"], freq)
        settled = amplitude[times >= grid[-1] - 1e-6].mean()
        axis.plot((times - enable) * 1e6, db(amplitude / settled), label=label)
    axis.axhline(-1, color="k", lw=0.8, ls="--")
    axis.axvline(2, color="k", lw=0.8, ls=":")
    axis.set_ylim(-40, 3)
    axis.set_xlabel("time after enable (us)")
    axis.set_ylabel("output amplitude (dB, settled = 0)")
    axis.set_title("Wake-up envelope at tt, 403 MHz at -50 dBm, extracted core")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    _save(figure, out / "wake.png")


def compression(model_record, transistor_post, out):
    figure, (axis,) = _figure()
    rows = json.loads(Path(model_record).read_text())["rows"]
    if len(rows) < 2:
        raise wrdata.DataError(f"{model_record}: fewer than two levels")
    axis.plot([row["dbm"] for row in rows], [row["model_db"] for row in rows], "-", label="model")
    levels, gains = [], []
    for line in Path(transistor_post).read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name.startswith("gain_") and name.endswith("dbm_db"):
            levels.append(-float(name[len("gain_"):-len("dbm_db")]))
            gains.append(float(value))
    if len(levels) < 2:
        raise wrdata.DataError(f"{transistor_post}: no gain_NNdbm_db lines")
    axis.plot(levels, gains, "o", label="transistors, extracted core")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain at 403 MHz (dB)")
    axis.set_title("Gain against input power at tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    _save(figure, out / "compression.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", type=Path, required=True, help="spec folder of the ac_wide and noise_wide runs")
    parser.add_argument("--wake", type=Path, required=True, help="run folder of the wake bench")
    parser.add_argument("--wake-nofs", type=Path, required=True, help="run folder of the wake_nofs bench")
    parser.add_argument("--model-compress", type=Path, required=True, help="compress.json of make model-compress")
    parser.add_argument("--p1db", type=Path, required=True, help="post.log of the p1db bench")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        gain_s11(args.corners, args.out)
        noise_figure(args.corners, args.out)
        wake([("fast-settle", args.wake), ("fs held low", args.wake_nofs)], 1e-6, 403e6, args.out)
        compression(args.model_compress, args.p1db, args.out)
    except (OSError, KeyError, ValueError, wrdata.DataError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
