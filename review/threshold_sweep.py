#!/usr/bin/env python3
# ==============================================================================
# threshold_sweep.py  Loop model against threshold moves, on the model bench's block runs
# ==============================================================================
# The runs are those of the model bench at each corner (make corner-blocks, or signoff sim of
# the model bench with --out build/corners/CORNER). Each case at -3 dBFS is the mean SNDR of
# three noise and jitter seeds, so that one record's luck does not pick a scale, and the
# low-level cases give the mean and the lowest of six seeds.

import argparse
import csv
import dataclasses
import math
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model_bench import BAND_HZ, JITTER_RMS, LEVEL_DBFS, LOW_LEVELS_DBFS, RECORD, SILENT_DB, circuit_of, shifted  # noqa: E402
from prawakesigma import blocks as block_runs  # noqa: E402
from prawakesigma.loop import read_threshold_sigma  # noqa: E402
from prawakesigma.model import tone_sndr  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot")
RUNS = ROOT / "build" / "corners"
SIGMA = ROOT / "data" / "threshold_sigma.csv"
OUTPUT = ROOT / "data" / "threshold_sweep.csv"
SEEDS = (7, 8, 9)
MOVE = 2e-3                                  # V, each threshold alone (design review, finding R1)
SCALES = (0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2)
LOW_SCALES = (1.0, 1.05, 1.1)
LOW_SEEDS = (7, 8, 9, 10, 11, 12)
WORKERS = 7


def corner_circuit(corner, runs):
    folder = runs / corner / "spec" / "model" / corner
    if not (folder / "header.spice").is_file():
        raise block_runs.BlockError(f"{corner}: no model bench run in {folder}")
    temperature, vddd = block_runs.corner_conditions(folder)
    blocks = block_runs.block_figures(folder, temperature, vddd, note=lambda text: None)
    return circuit_of(blocks), blocks["noise_power"] / BAND_HZ


def cases(circuits, sigma):
    """(corner, study, label, circuit) for every case of both studies."""
    result = []
    for corner, (circuit, _) in circuits.items():
        for name, hi, lo in (("hi", 1, 0), ("lo", 0, 1), ("both", 1, 1)):
            for sign in (-1, 1):
                # positive moves are away from zero: the spacing widens
                moved = dataclasses.replace(circuit, threshold_hi=circuit.threshold_hi + sign * hi * MOVE,
                                            threshold_lo=circuit.threshold_lo - sign * lo * MOVE)
                result.append((corner, "move", f"{name} {sign * MOVE * 1e3:+g} mV", moved))
        for scale in SCALES:
            scaled = dataclasses.replace(circuit, threshold_hi=circuit.threshold_hi * scale,
                                         threshold_lo=circuit.threshold_lo * scale)
            result.append((corner, "scale", f"x{scale:g}", scaled))
            result.append((corner, "scale", f"x{scale:g} inward", shifted(scaled, sigma, True)))
            result.append((corner, "scale", f"x{scale:g} outward", shifted(scaled, sigma, False)))
    return result


def low_cases(circuits):
    """(corner, level, scale, circuit) for the low-level rows with both thresholds scaled."""
    result = []
    for corner, (circuit, _) in circuits.items():
        for level in LOW_LEVELS_DBFS:
            for scale in LOW_SCALES:
                scaled = dataclasses.replace(circuit, threshold_hi=circuit.threshold_hi * scale,
                                             threshold_lo=circuit.threshold_lo * scale)
                result.append((corner, level, scale, scaled))
    return result


def run_one(job):
    circuit, density, seed, level = job
    sndr, run = tone_sndr(circuit, level, RECORD, BAND_HZ, JITTER_RMS, density, seed)
    return sndr if np.any(run.codes) else SILENT_DB


def main():
    parser = argparse.ArgumentParser(description="Loop model against threshold moves at each corner")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the model bench runs, one a corner")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args()
    try:
        sigma = read_threshold_sigma(SIGMA)
        circuits = {corner: corner_circuit(corner, arguments.runs) for corner in CORNERS}
    except (block_runs.BlockError, OSError, ValueError) as error:
        print(f"threshold_sweep: {error}", file=sys.stderr)
        return 1
    rows = cases(circuits, sigma)
    lows = low_cases(circuits)
    jobs = [(circuit, circuits[corner][1], seed, LEVEL_DBFS) for corner, _, _, circuit in rows for seed in SEEDS]
    low_jobs = [(circuit, circuits[corner][1], seed, level) for corner, level, _, circuit in lows for seed in LOW_SEEDS]
    with Pool(arguments.workers) as pool:
        values = pool.map(run_one, jobs + low_jobs)
    means = [float(np.mean(values[index * len(SEEDS):(index + 1) * len(SEEDS)])) for index in range(len(rows))]
    low_values = values[len(jobs):]
    low_runs = [low_values[index * len(LOW_SEEDS):(index + 1) * len(LOW_SEEDS)] for index in range(len(lows))]

    print(f"loop model at {LEVEL_DBFS:g} dBFS over {RECORD} clocks, mean of seeds {', '.join(map(str, SEEDS))}; "
          f"per-threshold sigma {sigma * 1e3:.2f} mV")
    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# generated by review/threshold_sweep.py from the model bench runs in "
                     f"{arguments.runs.relative_to(ROOT) if arguments.runs.is_relative_to(ROOT) else arguments.runs}"
                     f" (signoff sim, schematic, samples 0), seeds {' '.join(map(str, SEEDS))} at {LEVEL_DBFS:g} dBFS"
                     f" and {' '.join(map(str, LOW_SEEDS))} at the low levels\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "study", "case", "th_hi_mv", "th_lo_mv", "sndr_db"])
        for (corner, study, label, circuit), sndr in zip(rows, means):
            writer.writerow([corner, study, label, f"{circuit.threshold_hi * 1e3:.3f}",
                             f"{circuit.threshold_lo * 1e3:.3f}", f"{sndr:.2f}"])
        for (corner, level, scale, circuit), runs in zip(lows, low_runs):
            writer.writerow([corner, f"level {level:g} dBFS", f"x{scale:g} seed mean", f"{circuit.threshold_hi * 1e3:.3f}",
                             f"{circuit.threshold_lo * 1e3:.3f}", f"{np.mean(runs):.2f}"])
            writer.writerow([corner, f"level {level:g} dBFS", f"x{scale:g} seed lowest", f"{circuit.threshold_hi * 1e3:.3f}",
                             f"{circuit.threshold_lo * 1e3:.3f}", f"{min(runs):.2f}"])
    for study in ("move", "scale"):
        labels = list(dict.fromkeys(label for _, kind, label, _ in rows if kind == study))
        print(f"\n{'case':<20}" + "".join(f"{corner:>10}" for corner in CORNERS))
        for label in labels:
            cells = {corner: sndr for (corner, kind, name, _), sndr in zip(rows, means) if kind == study and name == label}
            print(f"{label:<20}" + "".join(f"{cells[corner]:10.2f}" for corner in CORNERS))
    print(f"\nlow levels, seeds {', '.join(map(str, LOW_SEEDS))}: mean and lowest")
    print(f"{'case':<20}" + "".join(f"{corner:>14}" for corner in CORNERS))
    for level in LOW_LEVELS_DBFS:
        for scale in LOW_SCALES:
            cells = {corner: runs for (corner, at, by, _), runs in zip(lows, low_runs) if at == level and by == scale}
            print(f"{f'{level:g} dBFS x{scale:g}':<20}"
                  + "".join(f"{np.mean(cells[corner]):7.2f}{min(cells[corner]):7.2f}" for corner in CORNERS))
    print(f"\nwrote {arguments.output}")
    return 0 if all(math.isfinite(value) for value in values) else 1


if __name__ == "__main__":
    sys.exit(main())
