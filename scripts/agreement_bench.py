#!/usr/bin/env python3
# ==============================================================================
# agreement_bench.py  Loop model against transistors at one corner
# ==============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from prawakesigma import measure, spread  # noqa: E402
from prawakesigma.blocks import BlockError, block_figures  # noqa: E402
from prawakesigma.loop import FULL_SCALE, TS, CellError, read_threshold_sigma  # noqa: E402
from prawakesigma.model import simulate  # noqa: E402

BENCHES = ROOT / "benches"

# ------------------------------------------------------------------ records
INPUTS_FS = (-0.5, 0.125, 0.5)
CODES = 256
READ_DELAY = 0.8 * TS
PREROLL = 64              # model clocks ahead of the first code, as the reset holds the loop at zero
DC_STOP_US = 5.2          # valid near 1.09 us, 256 codes after it
TONE_CODES = 512
TONE_HZ = 125e3
VARIANTS = 30


class AgreementError(RuntimeError):
    pass


# ------------------------------------------------------------------ transistor decks
def label(level_fs):
    return f"{level_fs:+.3f}".replace("+", "p").replace("-", "m").replace(".", "p")


def dc_deck(folder, header, netlist, level_fs):
    """The dc deck at another input and record length."""
    template = BENCHES / "dc.sp"
    text = template.read_text()
    side = level_fs * FULL_SCALE / 2
    name = f"dc_{label(level_fs)}"
    replaced = {
        "Vsp     sp      0  0.6625": f"Vsp     sp      0  {0.6 + side:.6f}",
        "Vsn     sn      0  0.5375": f"Vsn     sn      0  {0.6 - side:.6f}",
        ".tran 1n 9.15u": f".tran 1n {DC_STOP_US}u",
        "wrdata dc.dat": f"wrdata {name}.dat",
    }
    for old, new in replaced.items():
        if old not in text:
            raise AgreementError(f"benches/dc.sp has no line '{old}'")
        text = text.replace(old, new)
    deck = folder / f"{name}.sp"
    deck.write_text(model_bench.deck_text(template, header, netlist, text,
                                          f"prawakesigma agreement: mean of {CODES} codes at {level_fs:+.3f} FS"))
    return deck


def tone_deck(folder, header, netlist):
    template = BENCHES / "tone.sp"
    text = template.read_text()
    if "wrdata tone.dat" not in text:
        raise AgreementError("benches/tone.sp writes no tone.dat")
    deck = folder / "tone_agreement.sp"
    deck.write_text(model_bench.deck_text(template, header, netlist, text.replace("wrdata tone.dat",
                                                                                   "wrdata tone_agreement.dat")))
    return deck


def transistor_codes(deck, vddd, count):
    waves = measure.read_wrdata(deck.with_suffix(".dat"))
    start = measure.first_time(waves, "valid", vddd / 2) - READ_DELAY
    codes = measure.sample_codes(waves, vddd, start, count, READ_DELAY)
    edges = measure.rising_edges(measure.column(waves, "time"), measure.column(waves, "clk"), vddd / 2)
    return codes, float(edges[edges >= start][0])


# ------------------------------------------------------------------ model
def model_mean(circuit, level_fs, density):
    vin = np.full(PREROLL + CODES, level_fs * FULL_SCALE)
    run = simulate(circuit, vin, model_bench.JITTER_RMS, density, model_bench.NOISE_SEED)
    return float(run.codes[PREROLL:].mean())


def tone_gap(circuit, density, codes, first_edge):
    record = spread.Record(count=TONE_CODES, tone_hz=TONE_HZ, phase=2 * math.pi * TONE_HZ * first_edge)
    transistor = measure.in_band_noise_dbfs(codes, record.cycles, record.band_bins, record.phase)
    sigma = read_threshold_sigma(model_bench.THRESHOLD_SIGMA)
    noise, percentiles = spread.tone_spread(circuit, record, density, sigma, variants=VARIANTS,
                                            jitter_rms=model_bench.JITTER_RMS)
    return transistor, percentiles, spread.rank(transistor, noise)


def main():
    parser = argparse.ArgumentParser(description="Loop model against transistors at the corner")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in SIGNOFF_DIR")
    arguments = parser.parse_args()
    try:
        env = model_bench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        vddd = float(env["SIGNOFF_VDDD"])
        temperature = float(env["SIGNOFF_TEMP"])
        typical = os.environ.get("SIGNOFF_CORNER") == "tt"
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        dc_decks = {level: dc_deck(folder, header, netlist, level) for level in INPUTS_FS}
        tone = tone_deck(folder, header, netlist) if typical else None
        if not arguments.reuse:
            (folder / "quantizer_stimulus.spice").write_text(model_bench.stimulus(vddd))
            blocks_decks = {name: model_bench.write_deck(name, folder, header, netlist)
                            for name in ("quantizer", "passives", "int1")}

            # Every long run starts at once, the two short block decks one after the other
            long_runs = [(deck, *model_bench.start(deck)) for deck in [*dc_decks.values(), blocks_decks["quantizer"]]]
            if tone:
                long_runs.append((tone, *model_bench.start(tone)))
            for name in ("passives", "int1"):
                model_bench.finish(blocks_decks[name], *model_bench.start(blocks_decks[name]))
            for deck, process, log in long_runs:
                model_bench.finish(deck, process, log)

        blocks = block_figures(folder, temperature, vddd)
        density = blocks["noise_power"] / model_bench.BAND_HZ
        circuit = model_bench.circuit_of(blocks)

        errors = []
        for level, deck in dc_decks.items():
            transistor = float(transistor_codes(deck, vddd, CODES)[0].mean())
            model = model_mean(circuit, level, density)
            errors.append(abs(model - transistor))
            print(f"transistor_mean_{label(level)} = {transistor:.5f}")
            print(f"model_mean_{label(level)} = {model:.5f}")
        if tone:
            codes, first_edge = transistor_codes(tone, vddd, TONE_CODES)
            transistor, percentiles, share = tone_gap(circuit, density, codes, first_edge)
    except (AgreementError, BlockError, CellError, measure.MeasureError, OSError, ValueError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1

    print(f"dc_transfer_error_fs = {max(errors):.5f}")
    if tone:
        print("* in-band noise of the 512-code tone at -6 dBFS against seeded model variants, each with")
        print("* its thresholds and time constants drawn within their sigma and the model's noise on")
        print(f"tone_noise_dbfs = {transistor:.3f}")
        print(f"model_p90_dbfs = {percentiles[90]:.3f}")
        print(f"model_median_dbfs = {percentiles[50]:.3f}")
        print(f"tone_rank_pct = {share:.1f}")
        print(f"tone_noise_headroom_db = {percentiles[90] - transistor:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
