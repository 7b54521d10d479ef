#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Loop model SNDR from block runs at the corner
# ==============================================================================

import argparse
import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from prawakesigma import measure  # noqa: E402
from prawakesigma.blocks import (OVERDRIVES_MV, SEARCH_STEPS, SEQUENCE, BlockError, block_figures,  # noqa: E402
                                 check_log, middle_level_error, phase_start, sequence_start, trial_clocks)
from prawakesigma.loop import FULL_SCALE, TS, CellError, read_threshold_sigma  # noqa: E402
from prawakesigma.model import Circuit, spacing_shift, tone_sndr  # noqa: E402
from synth_seq import CELL_SPICE  # noqa: E402

DECKS = ROOT / "benches" / "model"
THRESHOLD_SIGMA = ROOT / "data" / "threshold_sigma.csv"

# ------------------------------------------------------------------ record
RECORD = 65536
LEVEL_DBFS = -3.0
LOW_LEVELS_DBFS = (-40.0, -60.0)   # the low-level rows, the same tone and record
SILENT_DB = -99.0                  # printed for a record with no nonzero code, under every row
BAND_HZ = 1e6
JITTER_RMS = 5e-12
NOISE_SEED = 7

# ------------------------------------------------------------------ quantizer stimulus
CLOCK_DELAY = 5e-9            # pulse delay, the 50% point is 50 ps later
FAR = 50e-3                   # V, the decision ahead of every trial
SEARCH_OPEN = 5e-9            # servo window after each clock edge
SEARCH_RAMP = 0.2e-9
SEARCH_FLAT = 2.8e-9
OFFSET_AT = 2.5e-9            # overdrive steps change this long after the previous edge
TRAN_STEP = 0.5e-9            # also the largest step, so the DAC2 lag is read to about 1%


# ------------------------------------------------------------------ decks
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def deck_text(template, header, netlist, text=None, title=None):
    """A deck with the corner header and the cells after its title line, and its includes made absolute.

    text is the template's text, changed by the caller, and title replaces its title line.
    """
    lines = (template.read_text() if text is None else text).split("\n")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (template.parent / words[1]).exists():
            line = f".include {(template.parent / words[1]).resolve()}"
        body.append(line)
    return "\n".join([title or lines[0], f".include {header}", f".include {netlist}"] + body)


def write_deck(name, folder, header, netlist):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(DECKS / f"{name}.sp", header, netlist))
    return deck


def block_runs(folder, header, netlist, vddd):
    """Write the three block decks into folder and run them one after the other."""
    (folder / "quantizer_stimulus.spice").write_text(stimulus(vddd))
    for name in ("passives", "int1", "quantizer"):
        deck = write_deck(name, folder, header, netlist)
        finish(deck, *start(deck))


def start(deck):
    """ngspice on deck, its output in DECK.log and its messages in DECK.err.

    The two streams go to files of their own: in one file, a message on the unbuffered error
    stream (a note of gmin stepping, say) could land inside a printed line and hide its value.
    """
    logs = (open(deck.with_suffix(".log"), "w"), open(deck.with_suffix(".err"), "w"))
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=logs[0], stderr=logs[1])
    return process, logs


def finish(deck, process, logs):
    code = process.wait()
    for log in logs:
        log.close()
    check_log(deck.with_suffix(".log"), code)


# ------------------------------------------------------------------ quantizer stimulus
def edge(index):
    return CLOCK_DELAY + 50e-12 + index * TS


def pwl(name, node, points):
    rows = " ".join(f"{time * 1e9:.4f}n {value:.8g}" for time, value in points)
    return f"{name} {node} 0 pwl({rows})"


def stimulus(vddd):
    rates = {unit: [(0.0, 0.0)] for unit in ("hi", "lo")}
    offset = [(0.0, 0.0)]
    levels = {}
    for unit in ("hi", "lo"):
        for number, (clock, step) in enumerate(trial_clocks(unit)):
            level = step / (SEARCH_FLAT + SEARCH_RAMP)
            opened = edge(clock) + SEARCH_OPEN
            rates[unit] += [(opened, 0.0), (opened + SEARCH_RAMP, level), (opened + SEARCH_RAMP + SEARCH_FLAT, level),
                            (opened + 2 * SEARCH_RAMP + SEARCH_FLAT, 0.0)]
            levels[clock - 1] = -FAR if number < SEARCH_STEPS else FAR
            levels[clock] = 0.0
        for position, (overdrive, _) in enumerate(SEQUENCE):
            levels[sequence_start(unit) + position] = overdrive * 1e-3
    for clock in sorted(levels):
        moved = edge(clock - 1) + OFFSET_AT
        offset += [(moved, offset[-1][1]), (moved + SEARCH_RAMP, levels[clock])]

    # p follows the lo servo from the clock ahead of its first far decision
    switched = edge(phase_start("lo") - 1) + OFFSET_AT
    select = [(0.0, 0.0), (switched, 0.0), (switched + SEARCH_RAMP, 1.0)]
    stop = edge(sequence_start("lo") + len(SEQUENCE)) + 1e-9
    return "\n".join([
        "* written by scripts/model_bench.py",
        f".include {CELL_SPICE}",
        f"Vclk clk_src 0 pulse(0 {vddd} {CLOCK_DELAY * 1e9:.4f}n 100p 100p {TS / 2 * 1e9 - 0.1:.4f}n {TS * 1e9:.4f}n)",
        pwl("Vratehi", "rate_hi", rates["hi"]),
        pwl("Vratelo", "rate_lo", rates["lo"]),
        pwl("Vsel", "sel", select),
        pwl("Voff", "off", offset),
        "* KLU: the same points and figures as the sparse solver, 8% less time at ss_cold",
        ".options klu",
        f".tran {TRAN_STEP * 1e9:g}n {stop * 1e9:.3f}n",
        "",
    ])


# ------------------------------------------------------------------ model
def circuit_of(blocks):
    return Circuit(
        rin=blocks["rin"], c1=blocks["c1"], r3=blocks["r3"], rc=blocks["rc"], r4=blocks["r4"], c3=blocks["c3"],
        cp=blocks["cp"], threshold_hi=blocks["th_hi"], threshold_lo=blocks["th_lo"], tau=blocks["tau"],
        rdac1=blocks["rdac1"], cvg=blocks["cvg"], ota_a0=blocks["ota_a0"], ota_gbw=blocks["ota_gbw"],
        tau2=blocks["tau2"], dac1=blocks["dac1"], dac2=blocks["dac2"], timing=blocks["timing"], rr=blocks.get("rr"))


def shifted(circuit, sigma, inward):
    """Both thresholds moved towards zero (inward) or away from it, so that the spacing is 3 sigma narrow or wide."""
    step = spacing_shift(sigma, "inward" if inward else "outward")
    return dataclasses.replace(circuit, threshold_hi=circuit.threshold_hi - step,
                               threshold_lo=circuit.threshold_lo + step)


def low_level(circuit, density, count=RECORD, note=print):
    """SNDR at the low input levels. A record with no nonzero code has no SNDR, and fails its row."""
    figures = []
    for level in LOW_LEVELS_DBFS:
        value, run = tone_sndr(circuit, level, count, BAND_HZ, JITTER_RMS, density, NOISE_SEED)
        name = f"sndr_m{-level:g}_db"
        if not np.any(run.codes):
            note(f"* {name}: every code of the record is 0, printed as {SILENT_DB:g} dB")
            value = SILENT_DB
        figures.append((name, value))
    return figures


def report(blocks, sndr, run, extra=()):
    noise_dbfs = 10 * math.log10(blocks["noise_power"] / (FULL_SCALE ** 2 / 2))
    lines = [
        ("sndr_db", sndr),
        *extra,
        ("clk_to_dac_ns", blocks["clk_to_dac"] * 1e9),
        *((("retime_margin_ns", blocks["retime_margin"] * 1e9),) if "retime_margin" in blocks else ()),
        ("edge_skew_ps", blocks["edge_skew"] * 1e12),
        ("tau_ns", blocks["tau"] * 1e9),
        ("th_hi_mv", blocks["th_hi"] * 1e3),
        ("th_lo_mv", blocks["th_lo"] * 1e3),
        ("hysteresis_hi_mv", blocks["hysteresis_hi"] * 1e3),
        ("hysteresis_lo_mv", blocks["hysteresis_lo"] * 1e3),
        ("ota_a0_db", 20 * math.log10(blocks["ota_a0"])),
        ("ota_gbw_mhz", blocks["ota_gbw"] / 1e6),
        ("noise_dbfs", noise_dbfs),
        *((f"edge_{value:g}mv_ns".replace(".", "p"), blocks[f"edge_{value:g}mv"] * 1e9)
          for value in OVERDRIVES_MV if f"edge_{value:g}mv" in blocks),
        ("late_edges", run.late_edges),
        ("dac1_middle_error_pct", 100 * middle_level_error(blocks["dac1"])),
        ("dac2_lag_ns", blocks["tau2"] * 1e9),
        ("p_load_ff", blocks["cp"] * 1e15),
        ("rin_kohm", blocks["rin"] / 1e3),
        ("c1_ff", blocks["c1"] * 1e15),
        ("r3_kohm", blocks["r3"] / 1e3),
        ("r4_kohm", blocks["r4"] / 1e3),
        ("c3_pf", blocks["c3"] * 1e12),
        ("rc_kohm", blocks["rc"] / 1e3),
        *((("rr_kohm", blocks["rr"] / 1e3),) if "rr" in blocks else ()),
        ("swing_p_mv", float(np.abs(run.states[:, 1]).max() * 1e3)),
    ]
    print("* ngspice has no periodic noise analysis, so noise_dbfs is an estimate from .noise of the")
    print("* first integrator, injected into the model as white noise of the same in-band power")
    for name, value in lines:
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description="Loop model SNDR from block runs at the corner")
    parser.add_argument("--reuse", action="store_true", help="read the block runs already in SIGNOFF_DIR")
    arguments = parser.parse_args()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vddd = float(env["SIGNOFF_VDDD"])
        temperature = float(env["SIGNOFF_TEMP"])
        if not arguments.reuse:
            header = Path(env["SIGNOFF_HEADER"]).resolve()
            netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
            block_runs(folder, header, netlist, vddd)

        blocks = block_figures(folder, temperature, vddd)
        density = blocks["noise_power"] / BAND_HZ
        circuit = circuit_of(blocks)
        sndr, run = tone_sndr(circuit, LEVEL_DBFS, RECORD, BAND_HZ, JITTER_RMS, density, NOISE_SEED)

        # Threshold spacing at its 3 sigma limits, sigma from the quantizer's sample run
        sigma = read_threshold_sigma(THRESHOLD_SIGMA)
        extra = [("spacing_sigma_mv", sigma * math.sqrt(2) * 1e3)]
        for name, inward in (("sndr_inward_db", True), ("sndr_outward_db", False)):
            extra.append((name, tone_sndr(shifted(circuit, sigma, inward), LEVEL_DBFS, RECORD, BAND_HZ, JITTER_RMS,
                                          density, NOISE_SEED)[0]))

        extra += low_level(circuit, density)
    except (BlockError, CellError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    report(blocks, sndr, run, extra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
