#!/usr/bin/env python3
# ==============================================================================
# tone_check.py  Tone run on transistors, probed, at two tolerances
# ==============================================================================

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from prawakesigma import measure  # noqa: E402

TS = 1 / 64e6
RECORD = 512
READ_DELAY = 0.8 * TS
TONE_HZ = 125e3
BAND_BINS = round(1e6 * RECORD * TS)
TOLERANCES = {"tone_probe": "3e-4", "tone_probe_fine": "1e-4"}
# allowance of each run in minutes, about twice as long at 1e-4, which takes about twice the
# time points
MINUTES = {"tone_probe": 140, "tone_probe_fine": 280}


def write_setup(out):
    """A configuration with the probed deck at each tolerance, decks written with absolute includes."""
    template = (ROOT / "review" / "tone_probe.sp").read_text()
    template = template.replace(".include ../benches/modulator.spice", f".include {ROOT / 'benches' / 'modulator.spice'}")
    template = template.replace(".include ../build/", f".include {ROOT / 'build'}/")
    lines = ["# written by review/tone_check.py", 'include = "signoff/prawakesigma.toml"', ""]
    for name, tolerance in TOLERANCES.items():
        deck = out / f"{name}.sp"
        deck.write_text(template.replace("option reltol=3e-4", f"option reltol={tolerance}"))
        lines += ["[[bench]]", f'name    = "{name}"', f'deck    = "{deck.relative_to(ROOT)}"',
                  f"minutes = {MINUTES[name]}", ""]
    config = out / "check.toml"
    config.write_text("\n".join(lines))
    return config


# ------------------------------------------------------------------ figures of one run
def period_codes(waves, vddd):
    start = measure.first_time(waves, "valid", vddd / 2) - READ_DELAY
    codes = measure.sample_codes(waves, vddd, start, RECORD, READ_DELAY)
    edges = measure.rising_edges(measure.column(waves, "time"), measure.column(waves, "clk"), vddd / 2)
    return codes, edges[edges >= start][:RECORD]


def dac1_current(waves):
    """Differential DAC1 current into the virtual grounds, in units of V over one unit resistor."""
    vgp, vgn = measure.column(waves, "xdut.vgp"), measure.column(waves, "xdut.vgn")
    into_p = measure.column(waves, "xdut.xdac1.s_hin") + measure.column(waves, "xdut.xdac1.s_lon") - 2 * vgp
    into_n = measure.column(waves, "xdut.xdac1.s_hip") + measure.column(waves, "xdut.xdac1.s_lop") - 2 * vgn
    return into_p - into_n


def window_integral(time, signal, starts, span):
    grid_points = 200
    out = np.zeros(len(starts))
    for index, start in enumerate(starts):
        grid = np.linspace(start, start + span, grid_points)
        out[index] = np.trapezoid(np.interp(grid, time, signal), grid)
    return out


def figures(folder, vddd):
    waves = measure.read_wrdata(folder / "tone_probe.dat")
    time = measure.column(waves, "time")
    codes, edges = period_codes(waves, vddd)
    phase = 2 * math.pi * TONE_HZ * edges[0]
    sndr, level = measure.tone_figures(codes, round(TONE_HZ * RECORD * TS), BAND_BINS, phase)

    # DAC1 charge of each period, taken from one clock edge to the next, so the delayed DAC
    # edge splits it between two codes
    charge = window_integral(time, dac1_current(waves), edges[1:-1], TS)
    fit = measure.transition_charge(codes[1:-1], codes[:-2], charge)

    vg = measure.column(waves, "xdut.vgp") - measure.column(waves, "xdut.vgn")
    window = time >= edges[0]
    refp = measure.column(waves, "vrefp")[window]
    refn = measure.column(waves, "vrefn")[window]
    taps = (measure.column(waves, "xdut.thp") - measure.column(waves, "xdut.thn"))[window]
    return {
        "sndr_db": sndr,
        "tone_dbfs": level,
        "inband_noise_dbfs": level - sndr,
        "dac1_delay_share": fit["previous"] / (fit["previous"] + fit["present"]),
        "dac1_isi_per_transition": fit["transition"] / (fit["previous"] + fit["present"]),
        "dac1_fit_residual": fit["residual"] / (fit["previous"] + fit["present"]),
        "vg_peak_mv": 1e3 * float(np.abs(vg[window]).max()),
        "vrefp_ripple_uv": 1e6 * float(np.ptp(refp)),
        "vrefn_ripple_uv": 1e6 * float(np.ptp(refn)),
        "taps_ripple_mv": 1e3 * float(np.ptp(taps)),
    }, codes


def main():
    parser = argparse.ArgumentParser(description="Probed tone runs at tt, reltol 3e-4 and 1e-4")
    parser.add_argument("--out", default="build/tone_check")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the out folder")
    args = parser.parse_args()
    out = ROOT / args.out
    runs = out / "runs"
    if not args.reuse:
        out.mkdir(parents=True, exist_ok=True)
        config = write_setup(out)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), *TOLERANCES, "--corner", "tt", "--samples", "0",
                   "-j", "2", "--out", str(runs.relative_to(ROOT))]
        print(" ".join(command), flush=True)
        if subprocess.run(command, cwd=ROOT).returncode:
            print("tone_check: a probed run failed", file=sys.stderr)

    vddd = 1.2
    results = {}
    try:
        for name, tolerance in TOLERANCES.items():
            folder = runs / "spec" / name / "tt"
            if not folder.is_dir():
                raise measure.MeasureError(f"{folder}: no run folder for {name}")
            results[tolerance], codes = figures(folder, vddd)
            np.savetxt(out / f"codes_{tolerance}.txt", codes, fmt="%d")
    except measure.MeasureError as error:
        sys.exit(f"tone_check: {error}")

    names = list(next(iter(results.values())))
    print(f"{'figure':<26}" + "".join(f"{'reltol ' + tolerance:>16}" for tolerance in results))
    for name in names:
        print(f"{name:<26}" + "".join(f"{results[tolerance][name]:>16.5g}" for tolerance in results))
    first, second = (np.loadtxt(out / f"codes_{tolerance}.txt") for tolerance in results)
    differ = np.nonzero(first != second)[0]
    print(f"codes agree up to clock {differ[0] if len(differ) else len(first)} of {len(first)}")


if __name__ == "__main__":
    main()
