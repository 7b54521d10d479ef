#!/usr/bin/env python3
# ==============================================================================
# post.py  Figures of the whole-modulator decks from their waveforms
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prawakesigma import measure  # noqa: E402

TS = 1 / 64e6
RECORD = 512
READ_DELAY = 0.8 * TS     # codes settle 3 ns after the edge and hold until the next one
BAND_HZ = 1e6


def supply():
    value = os.environ.get("SIGNOFF_VDDD")
    if value is None:
        raise measure.MeasureError("SIGNOFF_VDDD is not set, so the logic level is unknown")
    return float(value)


def waves(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    return measure.read_wrdata(folder / f"{name}.dat")


def record_start(data, vddd):
    """First clock edge whose code is read after valid has risen."""
    return measure.first_time(data, "valid", vddd / 2) - READ_DELAY


def average_power(data, start, stop, vdd, vddd):
    """Mean power in W from the supplies, the bias source and the references over a window."""
    time = measure.column(data, "time")
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise measure.MeasureError("too few points in the power window")
    sources = {"i(vvdda)": vdd, "i(vvddd)": vddd, "i(vbsup)": vdd, "i(vrefp)": 0.85, "i(vrefn)": 0.35}
    total = 0.0
    for name, volts in sources.items():
        current = np.trapezoid(measure.column(data, name)[window], time[window]) / (time[window][-1] - time[window][0])
        total += abs(volts * current)
    return total


# ------------------------------------------------------------------ benches
def tone_report(folder, vddd, vdd, tone_hz):
    """Print the figures of the tone deck's record in folder and write its codes.

    Returns the codes and the time of the clock edge of the first one.
    """
    data = measure.read_wrdata(folder / "tone.dat")
    start = record_start(data, vddd)
    codes = measure.sample_codes(data, vddd, start, RECORD, READ_DELAY)
    edges = measure.rising_edges(measure.column(data, "time"), measure.column(data, "clk"), vddd / 2)
    first = float(edges[edges >= start][0])

    # The input sine started at zero phase at t = 0
    cycles = round(tone_hz * RECORD * TS)
    phase = 2 * math.pi * tone_hz * first
    sndr, level = measure.tone_figures(codes, cycles, round(BAND_HZ * RECORD * TS), phase)
    power = average_power(data, first, first + RECORD * TS, vdd, vddd)
    print(f"sndr_db = {sndr:.3f}")
    print(f"tone_dbfs = {level:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    np.savetxt(folder / "tone_codes.txt", codes, fmt="%d")
    return codes, first


def tone(args):
    vddd = supply()
    tone_report(Path(os.environ.get("SIGNOFF_DIR", ".")), vddd, float(os.environ.get("SIGNOFF_VDD", vddd)),
                args.tone_hz)


def dc(args):
    vddd = supply()
    data = waves("dc")
    codes = measure.sample_codes(data, vddd, record_start(data, vddd), RECORD, READ_DELAY)
    print(f"mean_code = {codes.mean():.5f}")
    print(f"mean_code_error_fs = {abs(codes.mean() - args.input_fs):.5f}")


def falling_time(data, name, level):
    time, signal = measure.column(data, "time"), measure.column(data, name)
    edges = measure.rising_edges(time, -signal, -level)
    if not len(edges):
        raise measure.MeasureError(f"{name} never falls through {level:g}")
    return float(edges[0])


def period_mean(time, signal):
    """Signal averaged over one clock period, on a uniform 0.1 ns grid."""
    grid = np.arange(time[0], time[-1], 0.1e-9)
    values = np.interp(grid, time, signal)
    width = int(round(TS / 0.1e-9))
    return grid[width - 1:], np.convolve(values, np.ones(width) / width, mode="valid")


def wake(args):
    vddd = supply()
    data = waves("wake")
    time = measure.column(data, "time")
    release = falling_time(data, "pd", vddd / 2)
    valid = measure.first_time(data, "valid", vddd / 2, release)
    reset_open = falling_time(data, "xdut.rst", vddd / 2)
    final = time[-1] - args.final_ns * 1e-9

    # Analog state that must have settled before the integrators are released, each averaged
    # over a clock period because comparator kickback and clock feedthrough repeat every period
    signals = {
        "vdda_current": -measure.column(data, "i(vvdda)"),
        "ota_cm": (measure.column(data, "xdut.xp") + measure.column(data, "xdut.xn")) / 2,
        "threshold": measure.column(data, "xdut.thp") - measure.column(data, "xdut.thn"),
        "vcm": measure.column(data, "xdut.vcm"),
    }
    settled = {}
    for name, signal in signals.items():
        grid, mean = period_mean(time, signal)
        settled[name] = measure.settle_time(grid, mean, 0.02, final)
    for name, moment in settled.items():
        print(f"settle_{name}_us = {(moment - release) * 1e6:.4f}")
    print(f"valid_us = {(valid - release) * 1e6:.4f}")
    print(f"reset_open_us = {(reset_open - release) * 1e6:.4f}")
    print(f"settle_margin_ns = {(reset_open - max(settled.values())) * 1e9:.2f}")
    print(f"wake_us = {(max(valid, settled['vdda_current'], settled['ota_cm']) - release) * 1e6:.4f}")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="bench", required=True)
    one = sub.add_parser("tone")
    one.add_argument("--tone-hz", type=float, default=125e3)
    one = sub.add_parser("dc")
    one.add_argument("--input-fs", type=float, default=0.25)
    one = sub.add_parser("wake")
    one.add_argument("--final-ns", type=float, default=300, help="window at the end of the run taken as final")
    args = parser.parse_args()
    try:
        {"tone": tone, "dc": dc, "wake": wake}[args.bench](args)
    except measure.MeasureError as error:
        sys.exit(f"post: {error}")


if __name__ == "__main__":
    main()
