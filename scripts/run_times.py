#!/usr/bin/env python3
# ==============================================================================
# run_times.py  Wall time of each run of a sign-off
# ==============================================================================
"""Minutes from the first file that signoff wrote into a run folder to the last file written there.

With no more simulations than cores, a run's wall time is close to its CPU time. A command
bench's inner simulations run one after the other, so its whole run counts.
"""

import argparse
import sys
from pathlib import Path


class TimesError(RuntimeError):
    pass


def run_minutes(folder):
    """Minutes between the oldest and the newest file of one run folder."""
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(stamps) < 2:
        raise TimesError(f"{folder}: fewer than two files")
    return (max(stamps) - min(stamps)) / 60


def runs(spec):
    """(bench, point, minutes) for every run folder under spec/BENCH/POINT, longest first."""
    if not spec.is_dir():
        raise TimesError(f"{spec}: no such folder")
    found = [(bench.name, point.name, run_minutes(point))
             for bench in sorted(spec.iterdir()) if bench.is_dir()
             for point in sorted(bench.iterdir()) if point.is_dir()]
    if not found:
        raise TimesError(f"{spec}: no run folders")
    return sorted(found, key=lambda row: -row[2])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a sign-off's output folder, for example build/signoff/prawakesigma")
    arguments = parser.parse_args()
    try:
        rows = runs(arguments.run / "spec")
    except (TimesError, OSError) as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print(f"{'bench':<12s} {'run':<18s} {'minutes':>8s}")
    for bench, point, minutes in rows:
        print(f"{bench:<12s} {point:<18s} {minutes:8.1f}")
    benches = sorted({bench for bench, _, _ in rows})
    for bench in benches:
        times = [minutes for name, _, minutes in rows if name == bench]
        print(f"{bench:<12s} {len(times):3d} runs, {sum(times):7.1f} minutes, longest {max(times):.1f}")
    print(f"all runs: {len(rows)}, {sum(minutes for _, _, minutes in rows):.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
