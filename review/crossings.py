#!/usr/bin/env python3
# ==============================================================================
# crossings.py  Whole modulator and model at the crossing corners
# ==============================================================================

import argparse
import csv
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/prawakesigma.toml"

# ------------------------------------------------------------------ corners
# name, process, supply, temperature, passives
CORNERS = [
    ("ff_hot_low",      "ff", 1.08, 85, "bcs"),
    ("ff_cold_low",     "ff", 1.08, 0,  "bcs"),
    ("ss_cold_high",    "ss", 1.32, 0,  "wcs"),
    ("ss_cold_fastpas", "ss", 1.08, 0,  "bcs"),
    ("ff_hot_slowpas",  "ff", 1.32, 85, "wcs"),
    ("tt_cold",         "tt", 1.20, 0,  "typ"),
    ("tt_hot",          "tt", 1.20, 85, "typ"),
]
BENCHES = ["dc", "wake", "model"]


def config_text():
    lines = [
        "# written by review/crossings.py: the project's configuration with the crossing corners added",
        f'include = "{CONFIG}"',
        "",
    ]
    for name, process, supply, temperature, passives in CORNERS:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {supply:.2f}",
                  f"temp    = {temperature}"]
        if passives != "typ":
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"', f'hbt     = "{passives}"']
        lines += [f"params  = {{ vddd = {supply:.2f} }}", ""]
    return "\n".join(lines)


def read_values(path):
    if not path.is_file():
        sys.exit(f"crossings: {path} is missing, so the run gave no figure")
    values = defaultdict(dict)
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            values[entry["row"]][entry["where"]] = entry["value"]
    return values


def main():
    parser = argparse.ArgumentParser(description="dc, wake and model benches at the crossing corners")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("-j", "--jobs", default="6")
    args = parser.parse_args()

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    config = out / "crossings.toml"
    config.write_text(config_text())
    names = ",".join(name for name, *_ in CORNERS)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES, "--corner", names, "--samples", "0",
               "-j", args.jobs, "--out", str((out / "runs").relative_to(ROOT))]
    print(" ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode

    values = read_values(out / "runs" / "spec" / "values.csv")
    rows = sorted(values)
    print(f"\n{'corner':<18}" + "".join(f"{row:>20}" for row in rows))
    for name, *_ in CORNERS:
        print(f"{name:<18}" + "".join(f"{values[row].get(name, 'no value'):>20}" for row in rows))
    return status


if __name__ == "__main__":
    sys.exit(main())
