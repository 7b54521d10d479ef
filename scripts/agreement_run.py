#!/usr/bin/env python3
# ==============================================================================
# agreement_run.py  Agreement bench outside the sign-off
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/prawakesigma.toml"
CELLS = ["ota", "int1_rc", "passive", "resonator", "preamp", "comparator", "clkdly", "qref", "dac1", "dac2", "bias"]


def config_text():
    return "\n".join([
        "# written by scripts/agreement_run.py: the project's configuration with the agreement bench",
        f'include = "{CONFIG}"',
        "",
        "[[bench]]",
        'name    = "agreement"',
        'command = "python3 scripts/agreement_bench.py"',
        "cell    = [" + ", ".join(f'"{cell}"' for cell in CELLS) + "]",
        "minutes = 150",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="Agreement bench at the named corners, outside the sign-off")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/agreement")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    config = out / "agreement.toml"
    config.write_text(config_text())
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "agreement", "--corner", args.corner,
               "--samples", "0", "-j", "1", "--out", str((out / "runs").relative_to(ROOT))]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
