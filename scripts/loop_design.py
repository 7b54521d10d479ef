#!/usr/bin/env python3
# ==============================================================================
# loop_design.py  Prints the loop component values used in the cells
# ==============================================================================

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prawakesigma.loop import LoopInputs, cmim_side, design, rppd_length  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tau", type=float, default=0.13, help="retiming delay, in Ts")
    parser.add_argument("--skew", type=float, default=1.05, help="time constants over ideal")
    parser.add_argument("--p-load", type=float, default=0.0, help="load at p per side, F")
    args = parser.parse_args()
    values = design(LoopInputs(tau=args.tau, skew=args.skew, p_load=args.p_load))

    print(f"{'quantity':<16}{'value':>14}")
    for name, value in values.items():
        print(f"{name:<16}{value:>14.5g}")

    print("\nkit devices (rppd w = 2 um, square cap_cmim)")
    for name in ("rin_chip_ohm", "rdac1_unit_ohm", "r3_ohm", "r4_ohm"):
        print(f"{name:<16}l = {rppd_length(values[name], 2e-6) * 1e6:8.2f} um")
    print(f"{'rdac2_segment':<16}l = {rppd_length(values['rdac2_unit_ohm'] / 8, 0.5e-6) * 1e6:8.2f} um at w = 0.5 um, 8 segments")
    for name in ("c1_f", "c3_floating_f"):
        print(f"{name:<16}side = {cmim_side(values[name]) * 1e6:8.2f} um")
    print(f"{'c3 half':<16}side = {cmim_side(values['c3_floating_f'] / 2) * 1e6:8.2f} um, two caps in opposite sense")


if __name__ == "__main__":
    main()
