#!/usr/bin/env python3
# ==============================================================================
# agreement_bench.py  Loop model against transistors on a DC staircase
# ==============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from prawakesigma import measure  # noqa: E402
from prawakesigma.blocks import BlockError, block_figures  # noqa: E402
from prawakesigma.loop import FULL_SCALE, TS, CellError  # noqa: E402
from prawakesigma.model import simulate  # noqa: E402

TEMPLATE = ROOT / "benches" / "dc.sp"
DECK = "agreement"

# ------------------------------------------------------------------ staircase
LEVELS_FS = (-0.45, 0.45)
SETTLE = 16
CODES = 256
READ_DELAY = 0.8 * TS
PREROLL = 64              # model clocks ahead of the first code, as the reset holds the loop at zero
FIRST_EDGE = 5.05e-9      # 50% point of the first rising clock edge in dc.sp
STEP_AFTER = 344          # valid rises on edge 69 and the first level ends on edge 340, so valid may slip 3 clocks
STEP_DELAY = 5.8e-9       # ramp start after that edge, clear of the decision and the DAC edges
STEP_RAMP = 4e-9
TAIL = 7.5e-9


class AgreementError(RuntimeError):
    pass


def label(level_fs):
    return f"{level_fs:+.3f}".replace("+", "p").replace("-", "m").replace(".", "p")


def edge(index):
    return FIRST_EDGE + index * TS


def step_time():
    return edge(STEP_AFTER) + STEP_DELAY + STEP_RAMP / 2


def stop_time():
    last = STEP_AFTER + SETTLE + CODES
    return edge(last) + READ_DELAY + TAIL


# ------------------------------------------------------------------ code picking
def level_codes(times, codes, step, settle=SETTLE, count=CODES):
    """Codes of the two levels of a staircase record, each count codes after settle codes.

    times are the clock edges of the codes, the first level's starting at valid, and step is
    the time of the input step. Codes between the first level's record and the step are left
    out, and so are those after the second level's record.
    """
    times = np.asarray(times, dtype=float)
    codes = np.asarray(codes)
    if times.ndim != 1 or codes.shape != times.shape:
        raise measure.MeasureError("codes and edge times differ in shape")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("edge times do not increase")
    if not np.all(np.isin(codes, (-1, 0, 1))):
        raise measure.MeasureError("codes must be -1, 0 or +1")
    before = codes[times < step]
    after = codes[times > step]
    for name, part in (("before", before), ("after", after)):
        if len(part) < settle + count:
            raise measure.MeasureError(f"{len(part)} codes {name} the step, {settle + count} needed")
    return before[settle:settle + count], after[settle:settle + count]


# ------------------------------------------------------------------ transistor deck
def source(name, node, sign):
    first, second = (0.6 + sign * level * FULL_SCALE / 2 for level in LEVELS_FS)
    start = step_time() - STEP_RAMP / 2
    return (f"{name:<7} {node:<7} 0  pwl(0 {first:.6f} {start * 1e9:.4f}n {first:.6f} "
            f"{(start + STEP_RAMP) * 1e9:.4f}n {second:.6f})")


def deck(folder, header, netlist):
    text = TEMPLATE.read_text()
    replaced = {
        "Vsp     sp      0  0.6625": source("Vsp", "sp", +1),
        "Vsn     sn      0  0.5375": source("Vsn", "sn", -1),
        ".tran 1n 9.15u": f".tran 1n {stop_time() * 1e9:.2f}n",
        "wrdata dc.dat": f"wrdata {DECK}.dat",
    }
    for old, new in replaced.items():
        if old not in text:
            raise AgreementError(f"{TEMPLATE.relative_to(ROOT)} has no line '{old}'")
        text = text.replace(old, new)

    # comments of the template that no longer hold
    stale = ("* 62.5 mV per side", "* The mean of 512 codes", "* takes a third fewer", "* code is read near")
    text = "\n".join(line for line in text.split("\n") if not line.startswith(stale))

    path = folder / f"{DECK}.sp"
    title = f"prawakesigma agreement: {LEVELS_FS[0]:+.2f} FS then {LEVELS_FS[1]:+.2f} FS, {CODES} codes each"
    path.write_text(model_bench.deck_text(TEMPLATE, header, netlist, text, title))
    return path


def transistor_record(path, vddd):
    """Edge times and codes from the first code after valid to the last code the run holds."""
    waves = measure.read_wrdata(path)
    time = measure.column(waves, "time")
    start = measure.first_time(waves, "valid", vddd / 2) - READ_DELAY
    edges = measure.rising_edges(time, measure.column(waves, "clk"), vddd / 2)
    edges = edges[(edges >= start) & (edges + READ_DELAY <= time[-1])]
    codes = measure.sample_codes(waves, vddd, start, len(edges), READ_DELAY)
    return edges, codes


# ------------------------------------------------------------------ model
def model_record(circuit, density, before, after):
    """Codes of the loop model on the same staircase, clock for clock after its preroll."""
    vin = np.concatenate([np.full(PREROLL + before, LEVELS_FS[0] * FULL_SCALE),
                          np.full(after, LEVELS_FS[1] * FULL_SCALE)])
    run = simulate(circuit, vin, model_bench.JITTER_RMS, density, model_bench.NOISE_SEED)
    return np.arange(before + after) * TS, run.codes[PREROLL:], (before - 0.5) * TS


def main():
    parser = argparse.ArgumentParser(description="Loop model against transistors on a DC staircase")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in SIGNOFF_DIR")
    arguments = parser.parse_args()
    try:
        env = model_bench.environment()
        folder = Path(env["SIGNOFF_DIR"])
        vddd = float(env["SIGNOFF_VDDD"])
        temperature = float(env["SIGNOFF_TEMP"])
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"]).resolve()

        # One simulation at a time, since signoff counts a command bench as one core
        staircase = deck(folder, header, netlist)
        if not arguments.reuse:
            model_bench.block_runs(folder, header, netlist, vddd)
            model_bench.finish(staircase, *model_bench.start(staircase))

        blocks = block_figures(folder, temperature, vddd)
        density = blocks["noise_power"] / model_bench.BAND_HZ
        circuit = model_bench.circuit_of(blocks)

        times, codes = transistor_record(staircase.with_suffix(".dat"), vddd)
        step = step_time()
        transistor = level_codes(times, codes, step)
        before, after = int(np.sum(times < step)), int(np.sum(times > step))
        model = level_codes(*model_record(circuit, density, before, after))
    except (AgreementError, BlockError, CellError, measure.MeasureError, OSError, ValueError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        return 1

    errors = []
    for level, measured, modelled in zip(LEVELS_FS, transistor, model):
        errors.append(abs(modelled.mean() - measured.mean()))
        print(f"transistor_mean_{label(level)} = {measured.mean():.5f}")
        print(f"model_mean_{label(level)} = {modelled.mean():.5f}")
    print(f"dc_transfer_error_fs = {max(errors):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
