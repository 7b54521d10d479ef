#!/usr/bin/env python3
# ==============================================================================
# model_run.py  Loop model SNDR at the worst corner
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from prawakesigma.blocks import BlockError, printed  # noqa: E402
from prawakesigma.loop import LoopInputs  # noqa: E402
from prawakesigma.model import Circuit, tone_sndr  # noqa: E402

CONFIG = "signoff/prawakesigma.toml"

# The corner with the lowest peak SNDR without mismatch in the CI run of commit afb1d37
WORST = "ss_cold"


def design_values():
    circuit = Circuit.from_design(LoopInputs())
    for level in (-3.0, -6.0):
        sndr, run = tone_sndr(circuit, level)
        swing = abs(run.states[:, 1]).max() * 1e3
        print(f"model, design values, {level:+.0f} dBFS: sndr_db = {sndr:.2f}, swing at p {swing:.1f} mV")
    return 0


def corner(name, out):
    command = ["signoff", "sim", CONFIG, "model", "--corner", name, "--samples", "0", "--out", out]
    print(" ".join(command), flush=True)
    if subprocess.run(command, cwd=ROOT).returncode:
        print("model_run: the model bench failed", file=sys.stderr)
        return 1
    log = ROOT / out / "spec" / "model" / name / "command.log"
    try:
        figures = printed(log, ("sndr_db", "noise_dbfs", "th_hi_mv", "th_lo_mv", "tau_ns"))
    except BlockError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    print(f"\nloop model at {name}, 65536 clocks at -3 dBFS, parameters from block runs at {name}")
    print(f"  SNDR over 1 MHz       {figures['sndr_db']:8.2f} dB")
    print(f"  in-band noise         {figures['noise_dbfs']:8.2f} dBFS, an estimate from .noise of the first integrator")
    print(f"  thresholds at p       {figures['th_hi_mv']:8.2f} and {figures['th_lo_mv']:.2f} mV")
    print(f"  DAC edge after clock  {figures['tau_ns']:8.3f} ns")
    return 0


def main():
    parser = argparse.ArgumentParser(description="Loop model over 65536 clocks")
    parser.add_argument("--corner", default=WORST)
    parser.add_argument("--out", default="build/model")
    parser.add_argument("--design", action="store_true", help="design values instead of block runs")
    args = parser.parse_args()
    return design_values() if args.design else corner(args.corner, args.out)


if __name__ == "__main__":
    sys.exit(main())
