#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  Datasheet curves from a sign-off run
# ==============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402
from prawakesigma import blocks as block_runs, measure  # noqa: E402
from prawakesigma.loop import FULL_SCALE, TS  # noqa: E402
from prawakesigma.model import simulate, tone_sndr  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# ------------------------------------------------------------------ records
LEVELS_DBFS = np.r_[np.arange(-80.0, -7.0, 4.0), np.arange(-6.0, 0.1, 1.0)]
DC_INPUTS_FS = np.linspace(-0.5, 0.5, 21)
DC_CLOCKS = 4096
DC_SETTLE = 256
DPI = 90


class PlotError(RuntimeError):
    pass


def values_of(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path} is missing; run signoff first")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def worst_model_place(values):
    found = [(float(entry["value"]), entry["where"]) for entry in values if entry["row"] == "sndr_peak"]
    if not found:
        raise PlotError("the run holds no sndr_peak figure")
    return min(found)[1].replace(" sample ", "_sample_")


class ModelCorner:
    """The loop model that the model bench builds from the block runs of one place, with its record."""

    def __init__(self, run, place):
        folder = run / "spec" / "model" / place
        if not folder.is_dir():
            raise PlotError(f"{folder}: no block runs of the model bench")
        blocks = block_runs.block_figures(folder, *block_runs.corner_conditions(folder))
        self.place = place.replace("_sample_", " sample ")
        self.circuit = bench.circuit_of(blocks)
        self.density = blocks["noise_power"] / bench.BAND_HZ

    def tone(self, level):
        return tone_sndr(self.circuit, level, bench.RECORD, bench.BAND_HZ, bench.JITTER_RMS,
                         self.density, bench.NOISE_SEED)

    def mean_code(self, level_fs):
        vin = np.full(DC_SETTLE + DC_CLOCKS, level_fs * FULL_SCALE)
        run = simulate(self.circuit, vin, bench.JITTER_RMS, self.density, bench.NOISE_SEED)
        return run.codes[DC_SETTLE:].mean()


# ------------------------------------------------------------------ plots
def spectrum_plot(model, label, path):
    count = bench.RECORD
    sndr, run = model.tone(bench.LEVEL_DBFS)
    if not math.isfinite(sndr):
        raise PlotError(f"{model.place}: no SNDR at {bench.LEVEL_DBFS} dBFS")
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(run.codes * window)) / window.sum() * 2
    frequency = np.arange(len(spectrum)) / (count * TS)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=DPI)
    axes.semilogx(frequency[1:], 20 * np.log10(np.maximum(spectrum[1:], 1e-9)), linewidth=0.5)
    axes.axvline(1e6, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 10)
    axes.set_title(f"Loop model, {model.place}, {count} clocks at -3 dBFS, Hann: SNDR {sndr:.1f} dB", fontsize=9)
    axes.text(0.02, 0.05, label, transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return sndr


def level_plot(models, label, path):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=DPI)
    curves = {}
    for model in models:
        sndr = []
        for level in LEVELS_DBFS:
            value, run = model.tone(level)
            sndr.append(value if np.any(run.codes) else np.nan)
        curves[model.place] = np.array(sndr)
        axes.plot(LEVELS_DBFS, sndr, marker=".", linewidth=0.8, label=model.place)
    axes.axhline(58, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR over 1 MHz (dB)")
    axes.set_title("Loop model with block parameters, 65536 clocks per level", fontsize=9)
    axes.text(0.02, 0.80, "no point: every code 0 (input inside the dead zone)", transform=axes.transAxes, fontsize=7)
    axes.legend(fontsize=7)
    axes.text(0.02, 0.90, label, transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return curves


def dc_points(run):
    points = []
    for post in sorted((run / "spec" / "dc").glob("*/post.log")):
        mean = block_runs.printed(post, ["mean_code"])["mean_code"]
        points.append((post.parent.name.replace("_sample_", " sample "), mean))
    if not points:
        raise PlotError(f"{run}: no dc bench runs")
    return points


def dc_plot(models, points, label, path):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=DPI)
    for model in models:
        error = [model.mean_code(level) - level for level in DC_INPUTS_FS]
        axes.plot(DC_INPUTS_FS, error, marker=".", linewidth=0.8, label=f"model, {model.place}")
    for index, (place, mean) in enumerate(points):
        axes.plot([0.25], [mean - 0.25], "s", markersize=4, label=f"transistors, {place}" if index < 8 else None)
    axes.axhline(0.01, color="grey", linestyle=":", linewidth=0.8)
    axes.axhline(-0.01, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("mean code less input (FS)")
    axes.set_title(f"DC transfer error, model {DC_CLOCKS} clocks a point, transistors 512 codes", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.text(0.02, 0.05, label, transform=axes.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def wake_plot(run, label, path):
    waves = measure.read_wrdata(run / "spec" / "wake" / "tt" / "wake.dat")
    time = measure.column(waves, "time") * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=DPI, sharex=True)
    for name in ("pd", "xdut.rst", "valid"):
        top.plot(time, measure.column(waves, name), linewidth=0.8, label=name.split(".")[-1])
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="center right")
    supply = measure.column(waves, "pd").max()
    low = np.nonzero(measure.column(waves, "pd") < supply / 2)[0]
    if not len(low):
        raise PlotError("the wake run never releases pd")
    release = time[low[0]]
    valid = measure.first_time(waves, "valid", supply / 2) * 1e6
    top.set_title(f"Wake-up at tt on transistors: valid {valid - release:.3f} us after pd falls", fontsize=9)

    # VDDA current averaged over each clock period, since it is pulsed at the clock
    grid = np.arange(time[0], time[-1], TS * 1e6 / 16)
    current = np.interp(grid, time, -measure.column(waves, "i(vvdda)") * 1e3)
    average = np.convolve(current, np.ones(16) / 16, mode="same")
    bottom.plot(grid, average, linewidth=0.8, label="VDDA current over a clock (mA)")
    ota_cm = (measure.column(waves, "xdut.xp") + measure.column(waves, "xdut.xn")) / 2
    bottom.plot(time, ota_cm, linewidth=0.8, label="OTA output common mode (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=7, loc="center right")
    bottom.text(0.02, 0.05, label, transform=bottom.transAxes, fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet curves from a sign-off run")
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("output_folder", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the figures, printed on each plot")
    args = parser.parse_args()
    try:
        values = values_of(args.run_folder)
        worst = ModelCorner(args.run_folder, worst_model_place(values))
        typical = ModelCorner(args.run_folder, "tt")
        label = f"from {args.run}"
        out = args.output_folder
        sndr = spectrum_plot(worst, label, out / "model_spectrum.png")
        print(f"model spectrum at {worst.place}: sndr_db = {sndr:.2f}")
        curves = level_plot([typical, worst], label, out / "model_sndr_level.png")
        for place, sndr in curves.items():
            peak = int(np.nanargmax(sndr))
            silent = LEVELS_DBFS[np.isnan(sndr)]
            print(f"model SNDR against level at {place}: peak {sndr[peak]:.2f} dB at {LEVELS_DBFS[peak]:.0f} dBFS, "
                  f"every code 0 at {len(silent)} levels up to {silent.max() if len(silent) else float('nan'):.0f} dBFS")
        dc_plot([typical, worst], dc_points(args.run_folder), label, out / "dc_transfer.png")
        wake_plot(args.run_folder, label, out / "wake_tt.png")
    except (PlotError, measure.MeasureError, OSError, ValueError, KeyError, block_runs.BlockError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    print(f"plots written to {args.output_folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
