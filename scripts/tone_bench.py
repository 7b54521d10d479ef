#!/usr/bin/env python3
# ==============================================================================
# tone_bench.py  Transistor tone against seeded model variants
# ==============================================================================

import argparse
import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import post  # noqa: E402
from prawakesigma import measure, spread  # noqa: E402
from prawakesigma.blocks import BlockError, block_figures  # noqa: E402
from prawakesigma.loop import CellError, read_threshold_sigma  # noqa: E402

TEMPLATE = ROOT / "benches" / "tone.sp"
TONE_HZ = 125e3
VARIANTS = 30


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tone_gap(circuit, density, codes, first_edge):
    """In-band noise of the transistor record, the variants' percentiles, its rank with ties and its standing."""
    record = spread.Record(count=post.RECORD, tone_hz=TONE_HZ, phase=2 * math.pi * TONE_HZ * first_edge)
    transistor = measure.in_band_noise_dbfs(codes, record.cycles, record.band_bins, record.phase)
    sigma = read_threshold_sigma(model_bench.THRESHOLD_SIGMA)
    noise, percentiles = spread.tone_spread(circuit, record, density, sigma, variants=VARIANTS,
                                            jitter_rms=model_bench.JITTER_RMS)
    return transistor, percentiles, spread.rank(transistor, noise), spread.standing(transistor, noise, VARIANTS)


def main():
    parser = argparse.ArgumentParser(description="Transistor tone against seeded model variants at the corner")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in SIGNOFF_DIR")
    arguments = parser.parse_args()
    try:
        env = model_bench.environment()
        if not os.environ.get("SIGNOFF_VDD"):
            raise BlockError("not set: SIGNOFF_VDD")
        folder = Path(env["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(env["SIGNOFF_VDDD"])
        temperature = float(env["SIGNOFF_TEMP"])
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()

        # transistor tone
        deck = folder / "tone.sp"
        if not arguments.reuse:
            deck.write_text(model_bench.deck_text(TEMPLATE, header, netlist))
            model_bench.finish(deck, *model_bench.start(deck))
            print(f"* tone transient {cpu_seconds():.0f} CPU s", flush=True)
        codes, first_edge = post.tone_report(folder, vddd, vdd, TONE_HZ)

        # The block decks run after the tone and one at a time, because signoff counts
        # this bench as one simulation
        if not arguments.reuse:
            before = cpu_seconds()
            model_bench.block_runs(folder, header, netlist, vddd)
            print(f"* block decks {cpu_seconds() - before:.0f} CPU s", flush=True)
        blocks = block_figures(folder, temperature, vddd)
        density = blocks["noise_power"] / model_bench.BAND_HZ
        circuit = model_bench.circuit_of(blocks)
        transistor, percentiles, share, standing = tone_gap(circuit, density, codes, first_edge)
    except (BlockError, CellError, measure.MeasureError, OSError, ValueError) as error:
        print(f"tone_bench: {error}", file=sys.stderr)
        return 1

    print("* the model variants carry the first integrator's noise from .noise as white noise of the same")
    print("* in-band power, an estimate, because ngspice has no periodic noise analysis")
    print(f"tone_noise_dbfs = {transistor:.3f}")
    print(f"model_p90_dbfs = {percentiles[90]:.3f}")
    print(f"model_median_dbfs = {percentiles[50]:.3f}")
    print(f"tone_rank_pct = {share:.1f}")
    print(f"tone_noise_headroom_db = {percentiles[90] - transistor:.3f}")

    # spread of the variants, printed for the datasheet and gating nothing
    print("* tone_rank_pct counts the variants at or below the record, tone_rank_below_pct those below it")
    print(f"tone_rank_below_pct = {standing['rank_below_pct']:.1f}")
    print(f"model_p10_dbfs = {standing['p10']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
