#!/usr/bin/env python3
# ==============================================================================
# dac2_step.py  DAC2 unit step, segmented against lumped, per corner
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "review" / "dac2_step.sp"
LIMITS = ROOT / "signoff" / "prawakesigma.limits.toml"
RUNS = ROOT / "build" / "dac2_step"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NGSPICE = PDK / "libs.tech" / "ngspice"
CELL = ROOT / "cells" / "dac2.spice"
CORNERS = ("tt", "ss_cold", "ff_hot")

# ------------------------------------------------------------------ printed figures
UNITS = (("lumped", "1 rppd"), ("cell", "8 segments"), ("fine", "32 segments"), ("matched", "32 matched"))
EDGES = ("rise", "fall")
POINTS = ("t50", "t90")
TIMES = [f"{unit}_{point}_{edge}_ns" for unit, _ in UNITS for point in POINTS for edge in EDGES]
STEPS = [f"{unit}_step_ua" for unit, _ in UNITS]


class StepError(RuntimeError):
    pass


# ------------------------------------------------------------------ corners
def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}


def header(corner, models=NGSPICE / "models"):
    """Model sections, temperature and supplies in the form signoff writes for its runs."""
    process = corner["process"]
    lines = [f"* {corner['name']}",
             f".lib {models}/cornerMOSlv.lib mos_{process}",
             f".lib {models}/cornerMOShv.lib mos_{process}",
             f".lib {models}/cornerRES.lib res_{corner.get('res', 'typ')}",
             f".lib {models}/cornerCAP.lib cap_{corner.get('cap', 'typ')}",
             f".lib {models}/cornerHBT.lib hbt_{corner.get('hbt', 'typ')}",
             f".lib {models}/cornerDIO.lib dio_{process}",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1 reltol=3e-4 method=gear",
             f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    lines += [f".param {name}={value:g}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def unit_length(cell=CELL):
    """Total drawn length of one dac2 unit resistor, the eight segments of XRHIP."""
    lengths = re.findall(r"^XRHIP[1-8]\s.*\bl=([0-9.]+)u\b", Path(cell).read_text(), re.MULTILINE | re.IGNORECASE)
    if len(lengths) != 8:
        raise StepError(f"{cell}: {len(lengths)} XRHIP segments found, not 8")
    return sum(float(length) for length in lengths) * 1e-6


def spiceinit(osdi=NGSPICE / "osdi"):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=6"]
    lines += [f"osdi {osdi / name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ deck and run
def deck_text(template, header_path):
    """The bench with the corner header after its title line and its includes made absolute."""
    lines = template.read_text().split("\n")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            line = f".include {(template.parent / words[1]).resolve()}"
        body.append(line)
    return "\n".join([lines[0], f".include {header_path}"] + body)


def check_log(text, messages="", code=0):
    if not text.strip():
        raise StepError("no simulator output")
    if code:
        raise StepError(f"ngspice exited with {code}")
    for line in (text + "\n" + messages).split("\n"):
        lower = line.strip().lower()
        if lower.startswith("error") or "timestep too small" in lower or "simulation(s) aborted" in lower:
            raise StepError(line.strip())


def figures(text, names):
    """Values printed as 'name = number', each exactly once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise StepError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise StepError(f"{name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise StepError(f"{name} is not finite")
        values[name] = value
    return values


def validate(values):
    # A time at or before the gate edge means the crossing came from a glitch or an unsettled level.
    for name in TIMES:
        if values[name] <= 0:
            raise StepError(f"{name} = {values[name]:g}, not after the gate edge")
    for name in STEPS:
        if abs(values[name]) < 0.1:
            raise StepError(f"{name} = {values[name]:g}, no step")
    return values


def run(name, corner, folder, ngspice="ngspice"):
    """The bench at one corner in folder, its figures checked."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner) + f".param unit_length={unit_length():.6g}\n")
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / "dac2_step.sp"
    deck.write_text(deck_text(DECK, (folder / "header.spice").resolve()))
    try:
        done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=900)
    except subprocess.TimeoutExpired:
        raise StepError(f"{name}: ngspice timed out") from None
    (folder / "dac2_step.log").write_text(done.stdout)
    (folder / "dac2_step.err").write_text(done.stderr)
    try:
        check_log(done.stdout, done.stderr, done.returncode)
        return validate(figures(done.stdout, TIMES + STEPS))
    except StepError as error:
        raise StepError(f"{name}: {error} (see {folder / 'dac2_step.log'})") from None


# ------------------------------------------------------------------ table
def table(results):
    """One row per corner, edge and point, the differences taken against the 32-segment unit.

    The matched unit is the 32-segment one with its heads and contacts scaled to those of the cell, so the
    last ratio shows the splitting alone.
    """
    head = ["corner", "edge", "point", "lumped", "8 seg", "32 seg", "32 matched", "8 - 32", "lumped - 32", "8 / 32",
            "8 / matched"]
    rows = []
    for corner, values in results.items():
        for edge in EDGES:
            for point in POINTS:
                lumped, cell, fine, matched = (values[f"{unit}_{point}_{edge}_ns"] for unit, _ in UNITS)
                rows.append([corner, edge, point, f"{lumped:.3f}", f"{cell:.3f}", f"{fine:.3f}", f"{matched:.3f}",
                             f"{cell - fine:+.3f}", f"{lumped - fine:+.3f}", f"{cell / fine:.3f}",
                             f"{cell / matched:.3f}"])
    widths = [max(len(row[column]) for row in [head] + rows) for column in range(len(head))]
    lines = ["  ".join(text.rjust(width) if column > 2 else text.ljust(width)
                       for column, (text, width) in enumerate(zip(line, widths))) for line in [head] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines)


def steps(results):
    lines = ["corner    " + "  ".join(f"{label:>12}" for _, label in UNITS)]
    for corner, values in results.items():
        lines.append(f"{corner:<10}" + "  ".join(f"{values[f'{unit}_step_ua']:12.4f}" for unit, _ in UNITS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="DAC2 unit step, segmented against lumped, per corner")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--out", type=Path, default=RUNS)
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)
    try:
        known = corners()
        missing = [name for name in arguments.corners if name not in known]
        if missing:
            raise StepError(f"no corner {', '.join(missing)} in {LIMITS.name}")
        results = {name: run(name, known[name], arguments.out / name, arguments.ngspice) for name in arguments.corners}
    except (StepError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"dac2_step: {error}", file=sys.stderr)
        return 1
    print("Time from the gate midpoint to 50% and 90% of the unit's current step, ns")
    print(table(results))
    print()
    print("Current step of the unit, uA")
    print(steps(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
