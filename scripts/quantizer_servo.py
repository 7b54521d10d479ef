#!/usr/bin/env python3
# ==============================================================================
# quantizer_servo.py  Servo stimulus and measures of the quantizer bench
# ==============================================================================
"""Write build/quantizer_servo.spice, which benches/quantizer.sp includes."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

TS = 15.625e-9
FIRST_EDGE = 5.05e-9          # 50% point of the first rising clock pin edge
OFFSET_AT = 7.0e-9            # offsets move this long after an edge, 8.6 ns ahead of the next
STEP_AT = 2.0e-9              # servo steps are set this long after an edge, ahead of the window
RAMP = 0.1e-9

FAR = 10e-3                   # V, the decision ahead of every trial and test
LO_BASE = -22e-3              # V, added to the servo while the lo comparator is searched
RISE_STEPS = [4e-3 / 2 ** n for n in range(9)]   # spans 8 mV, ends on 16 uV
FALL_STEPS = [2e-3 / 2 ** n for n in range(8)]   # spans 4 mV of hysteresis, ends on 16 uV
OVERDRIVES = [(5e-3, "5mv"), (0.5e-3, "0p5mv")]
UNITS = [("hi", 0.0), ("lo", LO_BASE)]


def edge(clock):
    return FIRST_EDGE + clock * TS


def schedule():
    """One entry a clock: (unit, offset, servo step, label). Clock 0 is left to settle.

    Every trial and test follows a far decision of the other sign, so the rising
    threshold is searched after a 0 and the falling one after a 1.
    """
    clocks = [(None, 0.0, 0.0, None)]
    for unit, base in UNITS:
        for sign, steps, found, side in ((-1, RISE_STEPS, "rise", "a"), (1, FALL_STEPS, "fall", "b")):
            far = base + sign * FAR
            for step in steps:
                clocks += [(unit, far, 0.0, None), (unit, base, step, None)]
            for number, (overdrive, name) in enumerate(OVERDRIVES):
                clocks.append((unit, far, 0.0, f"{unit}_{found}_found" if number == 0 else None))
                clocks.append((unit, base - sign * overdrive, 0.0, f"{unit}_{name}_{side}"))
    return clocks


def pwl(name, node, points):
    rows = [f"{time * 1e9:.3f}n {value:.8g}" for time, value in points]
    lines = [f"{name:<8s} {node:<8s} 0  pwl("]
    for start in range(0, len(rows), 6):
        lines.append("+ " + " ".join(rows[start:start + 6]))
    lines[-1] += ")"
    return lines


def sources(clocks):
    offset = [(0.0, 0.0)]
    steps = {unit: [(0.0, 0.0)] for unit, _ in UNITS}
    for clock, (unit, value, step, _) in enumerate(clocks):
        if clock > 0:
            moved = edge(clock - 1) + OFFSET_AT
            offset += [(moved, offset[-1][1]), (moved + RAMP, value)]
        for name in steps:
            level = step if name == unit else 0.0
            if level != steps[name][-1][1]:
                moved = edge(clock) + STEP_AT
                steps[name] += [(moved, steps[name][-1][1]), (moved + RAMP, level)]
    return offset, steps


def measures(clocks):
    labels = {label: clock for clock, (_, _, _, label) in enumerate(clocks) if label}
    lines = []

    def timed(name, node, clock, how):
        at = edge(clock)
        lines.append(f".meas tran {name:<14s} trig v(clk_pin) val={{vddd/2}} td={(at - 1e-9) * 1e9:.3f}n rise=1 "
                     f"targ v({node}) val={{vddd/2}} td={(at - 0.05e-9) * 1e9:.3f}n {how}=1")

    for unit, _ in UNITS:
        for _, name in OVERDRIVES:
            for side in "ab":
                timed(f"t{unit}_{name}_{side}", f"xqt.xc{unit}.sq", labels[f"{unit}_{name}_{side}"], "cross")
        for side in "ab":
            timed(f"k{unit}_0p5mv_{side}", "xqt.clkd", labels[f"{unit}_0p5mv_{side}"], "rise")
            timed(f"u{unit}_0p5mv_{side}", f"xqt.xc{unit}.sqb", labels[f"{unit}_0p5mv_{side}"], "cross")
        for side in "ab":
            for gate in ("gp", "gn"):
                for leg in ("p", "n"):
                    timed(f"d{unit}_{gate}_{leg}_{side}", f"t_{gate}_{unit}{leg}", labels[f"{unit}_5mv_{side}"], "cross")
        for direction in ("rise", "fall"):
            at = edge(labels[f"{unit}_{direction}_found"]) - 1e-9
            lines.append(f".meas tran sv_{unit}_{direction:<4s} find v(sv) at={at * 1e9:.3f}n")
    return lines


def nested(function, names):
    """function(function(a, b), c) and so on, since .meas takes two arguments a call."""
    text = names[0]
    for name in names[1:]:
        text = f"{function}({text}, {name})"
    return text


def figures():
    def latest(names):
        return nested("max", names)

    def earliest(names):
        return nested("min", names)

    units = [unit for unit, _ in UNITS]
    dac = [f"d{unit}_{gate}_{leg}_{side}" for unit in units for side in "ab" for gate in ("gp", "gn") for leg in ("p", "n")]
    # the retiming stage waits for the later of sq and sqb
    margins = [f"k{unit}_0p5mv_{side} - max(t{unit}_0p5mv_{side}, u{unit}_0p5mv_{side})"
               for unit in units for side in "ab"]
    lines = [
        f".meas tran clk_to_dac_ns param='1e9 * {latest(dac)}'",
        f".meas tran retime_margin_ns param='1e9 * {earliest(margins)}'",
        f".meas tran clkd_ns param='1e9 * {latest([f'k{unit}_0p5mv_{side}' for unit in units for side in 'ab'])}'",
    ]
    for _, name in OVERDRIVES:
        lines.append(f".meas tran tdec_{name}_ns param='1e9 * {latest([f't{unit}_{name}_{side}' for unit in units for side in 'ab'])}'")
    for unit, base in UNITS:
        shift = f" - {-base:g}" if base < 0 else ""
        lines.append(f".meas tran servo_{unit}_mv param='1e3 * ((sv_{unit}_rise + sv_{unit}_fall) / 2{shift})'")
        lines.append(f".meas tran hysteresis_{unit}_mv param='1e3 * (sv_{unit}_rise - sv_{unit}_fall)'")
    return lines


def write(out):
    clocks = schedule()
    offset, steps = sources(clocks)
    stop = edge(len(clocks)) + 2e-9
    text = [
        "* ==============================================================================",
        "* quantizer_servo.spice  Servo stimulus and measures of the quantizer bench",
        "* ==============================================================================",
        "* Generated by scripts/quantizer_servo.py. Do not edit.",
        f"* {len(clocks)} clocks",
        "",
        *pwl("Venvhi", "envhi", steps["hi"]),
        *pwl("Venvlo", "envlo", steps["lo"]),
        *pwl("Voff", "off", offset),
        "",
        *measures(clocks),
        "",
        *figures(),
        "",
        f".tran 0.5n {stop * 1e9:.1f}n",
        "",
    ]
    out.write_text("\n".join(text))
    return len(clocks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "quantizer_servo.spice")
    args = parser.parse_args()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    print(f"{args.out}: {write(args.out)} clocks")


if __name__ == "__main__":
    main()
