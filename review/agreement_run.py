#!/usr/bin/env python3
# ==============================================================================
# agreement_run.py  Agreement bench at one corner outside CI
# ==============================================================================

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/prawakesigma.toml"


def main():
    parser = argparse.ArgumentParser(description="Agreement bench at one corner, outside CI")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/agreement")
    args = parser.parse_args()

    command = ["signoff", "sim", CONFIG, "agreement", "--corner", args.corner, "--samples", "0", "-j", "1",
               "--out", args.out]
    print(" ".join(command), flush=True)
    return subprocess.run(command, cwd=ROOT).returncode


if __name__ == "__main__":
    sys.exit(main())
