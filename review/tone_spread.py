#!/usr/bin/env python3
# ==============================================================================
# tone_spread.py  Transistor tone record against seeded model variants
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from prawakesigma import blocks as block_runs, loop, measure, model, spread  # noqa: E402

BAND_HZ = 1e6


def circuit_from(arguments):
    """Model circuit and in-band noise density from a block-figure table or a model bench run."""
    if arguments.run:
        import corner_blocks
        blocks = corner_blocks.blocks_of(arguments.run)
        cells = loop.cell_values(arguments.run / "cells.spice", ROOT / "cells")
    else:
        cells, corners = loop.read_corner_blocks(arguments.blocks)
        if arguments.corner not in corners:
            raise loop.CellError(f"{arguments.blocks}: no {arguments.corner} row")
        blocks = corners[arguments.corner]
    return model.corner_circuit(cells, cells, blocks), blocks["noise_power"] / BAND_HZ


def main():
    parser = argparse.ArgumentParser(description="Transistor tone record against seeded model variants")
    parser.add_argument("codes", type=Path, help="tone_codes.txt written by the tone bench")
    parser.add_argument("--blocks", type=Path, default=ROOT / "data" / "corner_blocks.csv")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path, help="model or tone bench run folder, in place of --blocks")
    parser.add_argument("--phase", type=float, help="input phase at the first code, rad; from the codes if left out")
    parser.add_argument("--variants", type=int, default=30)
    parser.add_argument("--sigma", type=Path, default=ROOT / "data" / "threshold_sigma.csv")
    arguments = parser.parse_args()
    try:
        record = spread.Record()
        codes = measure.read_codes(arguments.codes, record.count)
        if arguments.phase is None:
            record.phase = spread.record_phase(codes, record.cycles)
        else:
            record.phase = arguments.phase
        transistor = measure.in_band_noise_dbfs(codes, record.cycles, record.band_bins, record.phase)
        circuit, density = circuit_from(arguments)
        sigma = loop.read_threshold_sigma(arguments.sigma)
        noise, percentiles = spread.tone_spread(circuit, record, density, sigma, variants=arguments.variants)
    except (loop.CellError, measure.MeasureError, block_runs.BlockError, OSError) as error:
        print(f"tone_spread: {error}", file=sys.stderr)
        return 1

    print(f"record: {record.count} codes, {record.tone_hz / 1e3:g} kHz at {record.level_dbfs:g} dBFS, "
          f"input phase {math.degrees(record.phase):.1f} deg")
    print(f"transistor_noise_dbfs = {transistor:.2f}")
    for share, value in percentiles.items():
        print(f"model_p{share}_noise_dbfs = {value:.2f}")
    print(f"model_variants = {len(noise)}")
    print(f"transistor_rank_pct = {spread.rank(transistor, noise):.0f}")
    print(f"transistor_over_p90_db = {transistor - percentiles[90]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
