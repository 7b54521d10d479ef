#!/usr/bin/env python3
# ==============================================================================
# loop_design.py  Loop component values, design values or centred
# ==============================================================================

import argparse
import itertools
import math
import sys
from multiprocessing import Pool
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from prawakesigma import loop, model  # noqa: E402
from prawakesigma.loop import LoopInputs, cmim_side, design, rppd_length  # noqa: E402

BLOCKS = ROOT / "data" / "corner_blocks.csv"
SIGMA = ROOT / "data" / "threshold_sigma.csv"

# ------------------------------------------------------------------ centring
BAND_HZ = 1e6
JITTER_RMS = 5e-12
NOISE_SEED = 7
SEARCH_SEEDS = (7, 8)          # noise and jitter seeds, so that one record's luck does not pick the values
SEARCH_RECORD = 32768
FINAL_RECORD = 65536
DRAWS = 4
ELD_GRID_NS = (1.7,)                     # near the middle of the corners' delays
SKEW_GRID = (1.1, 1.15, 1.2)
K1_GRID = (0.65, 0.75)       # k1 against the (1 - z^-1)^2 value
# 0 for none. A resonator gives a DC gain of about Rr/Rin from the input to p while the code
# rests at the middle level, which silenced -60 dBFS (doc/failures.rst, 5.8); --resonator
# still tries others, and the low-level rows judge them.
RESONATOR_GRID_KOHM = (0,)
TARGET_DB = 59.0              # worst scenario and threshold draw
SHIFT_TARGET_DB = 58.0        # thresholds 3 sigma inward or outward
WORKERS = 3


# ------------------------------------------------------------------ design values
def print_design(arguments):
    values = design(LoopInputs(tau=arguments.tau, skew=arguments.skew, p_load=arguments.p_load))
    print(f"{'quantity':<16}{'value':>14}")
    for name, value in values.items():
        print(f"{name:<16}{value:>14.5g}")

    print("\nkit devices (rppd w = 2 um, square cap_cmim)")
    for name in ("rin_chip_ohm", "rdac1_unit_ohm", "r3_ohm", "r4_ohm"):
        print(f"{name:<16}l = {rppd_length(values[name], 2e-6) * 1e6:8.2f} um")
    print(f"{'rdac2_segment':<16}l = {rppd_length(values['rdac2_unit_ohm'] / 8, 0.5e-6) * 1e6:8.2f} um at w = 0.5 um, 8 segments")
    for name in ("c1_f", "c3_floating_f"):
        print(f"{name:<16}side = {cmim_side(values[name]) * 1e6:8.2f} um")
    print(f"{'c3 half':<16}side = {cmim_side(values['c3_floating_f'] / 2) * 1e6:8.2f} um, two caps in opposite sense")


# ------------------------------------------------------------------ centred values
def run_one(job):
    values, cells, corners, scenario, sigma, offsets, count, seed = job
    circuit = model.scenario_circuit(values, cells, corners, scenario, sigma, offsets)
    density = corners[scenario.corner]["noise_power"] / BAND_HZ
    sndr, run = model.tone_sndr(circuit, -3.0, count, BAND_HZ, JITTER_RMS, density, seed)
    return sndr, float(np.abs(run.states[:, 0]).max()), float(np.abs(run.states[:, 1]).max())


def jobs_for(values, cells, corners, cases, sigma, count, seeds=(NOISE_SEED,)):
    """Every scenario at its measured thresholds and each draw; a shifted scenario once."""
    jobs = []
    for scenario in cases:
        draws = [(0.0, 0.0)] if scenario.shift else [(0.0, 0.0)] + model.threshold_draws(DRAWS)
        jobs += [(values, cells, corners, scenario, sigma, offsets, count, seed) for offsets in draws for seed in seeds]
    return jobs


def margin(jobs, results):
    """Margin of the worst case over its target, each case averaged over its seeds."""
    cases = {}
    for job, (sndr, _, _) in zip(jobs, results):
        cases.setdefault((job[3].name, job[5]), (job[3], []))[1].append(sndr)
    plain = [float(np.mean(values)) for scenario, values in cases.values() if not scenario.shift]
    shifted = [float(np.mean(values)) for scenario, values in cases.values() if scenario.shift]
    return min(min(plain) - TARGET_DB, min(shifted, default=math.inf) - SHIFT_TARGET_DB), min(plain), min(shifted)


def candidate(cells, corners, eld, skew, resonator, k1_scale=1.0):
    fitted, error = model.fit_values(cells, corners["tt"], eld, resonator=resonator, k1_scale=k1_scale)
    return model.skewed(fitted, skew), error


def centre(arguments, pool):
    cells, corners = loop.read_corner_blocks(arguments.blocks)
    sigma = loop.read_threshold_sigma(arguments.sigma)
    cases = model.scenarios(cells, corners)
    print(f"blocks from {arguments.blocks.name}, threshold sigma {sigma * 1e3:.2f} mV, "
          f"{len(cases)} scenarios, {DRAWS} threshold draws each")

    print(f"\nsearch over {SEARCH_RECORD} clocks, each case the mean of {len(SEARCH_SEEDS)} noise seeds")
    print(f"{'rr_kohm':>8}{'eld_ns':>7}{'k1':>6}{'skew':>7}{'fit_err':>9}{'worst_db':>10}{'shifted_db':>12}"
          f"{'margin_db':>11}")
    best = {}
    grid = arguments.resonator or RESONATOR_GRID_KOHM
    search = itertools.product(grid, arguments.elds or ELD_GRID_NS, arguments.k1s or K1_GRID, arguments.skews or SKEW_GRID)
    for resistance, eld_ns, k1_scale, skew in search:
        values, error = candidate(cells, corners, eld_ns * 1e-9, skew, resistance * 1e3 or None, k1_scale)
        jobs = jobs_for(values, cells, corners, cases, sigma, SEARCH_RECORD, SEARCH_SEEDS)
        result = margin(jobs, pool.map(run_one, jobs))
        print(f"{resistance:8.0f}{eld_ns:7.2f}{k1_scale:6.2f}{skew:7.3f}{error:9.3f}{result[1]:10.2f}{result[2]:12.2f}"
              f"{result[0]:11.2f}", flush=True)
        kind = bool(resistance)
        if kind not in best or result[0] > best[kind][0]:
            best[kind] = (result[0], resistance, eld_ns, k1_scale, skew, values)

    # A resonator is taken only when centring alone leaves the worst case under its target
    chosen = best.get(False)
    if chosen is None or (chosen[0] < 0 and True in best and best[True][0] > chosen[0]):
        chosen = best[True]
    for kind, (value, resistance, eld_ns, k1_scale, skew, _) in sorted(best.items()):
        print(f"best {'with' if kind else 'without'} resonator: rr {resistance:g} kohm, eld {eld_ns:.2f} ns, "
              f"k1 x{k1_scale:.2f}, skew {skew:.3f}, margin {value:.2f} dB")
    _, resistance, eld_ns, k1_scale, skew, values = chosen
    jobs = jobs_for(values, cells, corners, cases, sigma, FINAL_RECORD)
    results = pool.map(run_one, jobs)
    print(f"\ncentred: fit at eld {eld_ns:.2f} ns and k1 x{k1_scale:.2f} on the tt block figures, "
          f"time constants x{skew:.3f}, "
          f"resonator {f'{resistance:g} kohm' if resistance else 'none'}")
    print(f"model over {FINAL_RECORD} clocks at -3 dBFS, block figures of {arguments.blocks.name}")
    print(f"{'scenario':<28}{'corner':>8}{'rc':>6}{'eld_ns':>8}{'sndr_db':>9}{'worst_draw_db':>15}"
          f"{'swing_x_mv':>12}{'swing_p_mv':>12}")
    for scenario in cases:
        rows = [result for job, result in zip(jobs, results) if job[3] is scenario]
        delay = scenario.tau if scenario.tau is not None else corners[scenario.corner]["tau"]
        print(f"{scenario.name:<28}{scenario.corner:>8}{scenario.rc_scale:6.3f}{delay * 1e9:8.2f}"
              f"{rows[0][0]:9.2f}{min(row[0] for row in rows):15.2f}"
              f"{max(row[1] for row in rows) * 1e3:12.0f}{max(row[2] for row in rows) * 1e3:12.1f}")
    overall = margin(jobs, results)
    print(f"worst scenario and draw {overall[1]:.2f} dB (target {TARGET_DB:g}), "
          f"worst shifted {overall[2]:.2f} dB (target {SHIFT_TARGET_DB:g})")
    print_values(values, cells)
    if arguments.write_cells:
        changed = loop.write_cell_values(ROOT / "cells", values)
        print(f"\nwrote {len(changed)} device lines in {', '.join(sorted({item.split(':')[0] for item in changed}))}")
    return 0 if overall[0] >= 0 else 1


def print_values(values, cells):
    print("\ndrawn values per side, against the cells as they stand")
    print(f"{'value':<8}{'centred':>12}{'in cells':>12}")
    for name, unit, scale in (("rin", "kohm", 1e-3), ("c1", "fF", 1e15), ("r3", "kohm", 1e-3), ("r4", "kohm", 1e-3),
                              ("c3", "pF", 1e12), ("rc", "kohm", 1e-3), ("rdac1", "kohm", 1e-3), ("rr", "kohm", 1e-3)):
        if name in values:
            before = f"{cells[name] * scale:12.4g}" if name in cells else f"{'-':>12}"
            print(f"{name:<8}{values[name] * scale:12.4g}{before} {unit}")
    print("\nkit devices")
    print(f"{'XRinp/n':<10}rppd w = 2u l = {rppd_length(values['rin'] - loop.SOURCE_OHM, 2e-6) * 1e6:.2f}u")
    print(f"{'XC1p/n':<10}cap_cmim side {cmim_side(values['c1']) * 1e6:.2f}u")
    print(f"{'XR3p/n':<10}rppd w = 2u l = {rppd_length(values['r3'], 2e-6) * 1e6:.2f}u")
    print(f"{'XR4p/n':<10}rppd w = 2u l = {rppd_length(values['r4'], 2e-6) * 1e6:.2f}u")
    print(f"{'XC3a/b':<10}cap_cmim side {cmim_side(values['c3'] / 4) * 1e6:.2f}u (C3 floating {values['c3'] / 2e-12:.3f} pF)")
    segment = values["rc"] * 2 / 8
    print(f"{'XR*[1-8]':<10}dac2 rppd w = 0.5u l = {rppd_length(segment, 0.5e-6) * 1e6:.2f}u, "
          f"unit {values['rc'] * 2e-3:.1f} kohm in 8 segments")
    if "rr" in values:
        print(f"{'XRr':<10}rppd w = 0.5u l = {rppd_length(values['rr'], 0.5e-6) * 1e6:.2f}u")


def main():
    parser = argparse.ArgumentParser(description="Loop component values")
    parser.add_argument("--tau", type=float, default=0.13, help="retiming delay, in Ts")
    parser.add_argument("--skew", type=float, default=1.05, help="time constants over ideal")
    parser.add_argument("--p-load", type=float, default=0.0, help="load at p per side, F")
    parser.add_argument("--centre", action="store_true", help="fit and centre on the corner block figures")
    parser.add_argument("--blocks", type=Path, default=BLOCKS)
    parser.add_argument("--sigma", type=Path, default=SIGMA)
    parser.add_argument("--write-cells", action="store_true", help="put the centred sizes into the cells")
    parser.add_argument("--resonator", type=float, nargs="+", help="resonator resistors to try, kohm per side, 0 for none")
    parser.add_argument("--elds", type=float, nargs="+", help="excess loop delays to fit, ns, in place of the grid")
    parser.add_argument("--k1s", type=float, nargs="+", help="k1 scales to try in place of the grid")
    parser.add_argument("--skews", type=float, nargs="+", help="time-constant skews to try in place of the grid")
    parser.add_argument("--workers", type=int, default=WORKERS, help="model runs in parallel")
    arguments = parser.parse_args()
    if not arguments.centre:
        print_design(arguments)
        return 0
    try:
        with Pool(arguments.workers) as pool:
            return centre(arguments, pool)
    except (loop.CellError, ValueError) as error:
        print(f"loop_design: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
