#!/usr/bin/env python3
# ==============================================================================
# model_run.py  Loop model SNDR with design-value parameters
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prawakesigma.loop import LoopInputs  # noqa: E402
from prawakesigma.model import Circuit, tone_sndr  # noqa: E402


def main():
    circuit = Circuit.from_design(LoopInputs())
    for level in (-3.0, -6.0):
        sndr, run = tone_sndr(circuit, level)
        swing = abs(run.states[:, 1]).max() * 1e3
        print(f"model, design values, {level:+.0f} dBFS: sndr_db = {sndr:.2f}, swing at p {swing:.1f} mV")


if __name__ == "__main__":
    main()
