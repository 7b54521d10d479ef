#!/usr/bin/env python3
# ==============================================================================
# model_bench.py  Loop model SNDR from block runs at the corner
# ==============================================================================

import argparse
import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from prawakesigma import measure  # noqa: E402
from prawakesigma.loop import FULL_SCALE, TS, CellError, read_threshold_sigma  # noqa: E402
from prawakesigma.model import Circuit, Timing, spacing_shift, tone_sndr  # noqa: E402

DECKS = ROOT / "benches" / "model"
THRESHOLD_SIGMA = ROOT / "data" / "threshold_sigma.csv"
BOLTZMANN = 1.380649e-23

# ------------------------------------------------------------------ record
RECORD = 65536
LEVEL_DBFS = -3.0
BAND_HZ = 1e6
JITTER_RMS = 5e-12
NOISE_SEED = 7

# ------------------------------------------------------------------ quantizer stimulus
CLOCK_DELAY = 5e-9            # pulse delay, the 50% point is 50 ps later
SEARCH_STEPS = 12
FIRST_STEP = 8e-3             # V, so the first search spans 16 mV either side of the design threshold
SECOND_STEP = 1e-3            # V, the falling search starts from the rising threshold
FAR = 50e-3                   # V, the decision ahead of every trial
SEARCH_OPEN = 5e-9            # servo window after each clock edge
SEARCH_RAMP = 0.2e-9
SEARCH_FLAT = 2.8e-9
OFFSET_AT = 2.5e-9            # overdrive steps change this long after the previous edge
OVERDRIVES_MV = (0.1, 1.0, 5.0, 50.0)
# Overdrive in mV for each clock after the search, with the transition it measures. Every
# small overdrive follows a 50 mV decision of the other sign. Each 50 mV decision is held for a
# second clock, because DAC2 takes more than a period to reach half its step at the slow corners.
SEQUENCE = [(-50, None), (50, "rise"), (50, None), (-50, "fall"), (-50, None), (5, "rise"), (50, None),
            (-5, "fall"), (-50, None), (1, "rise"), (50, None), (-1, "fall"), (-50, None), (0.1, "rise"),
            (50, None), (-0.1, "fall"), (-50, None)]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------ decks
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def write_deck(name, folder, header, netlist):
    """The block deck with the corner header and the cells after its title line."""
    template = DECKS / f"{name}.sp"
    lines = template.read_text().split("\n")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and (template.parent / words[1]).exists():
            line = f".include {(template.parent / words[1]).resolve()}"
        body.append(line)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + body))
    return deck


def start(deck):
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish(deck, process, log):
    code = process.wait()
    log.close()
    check_log(deck.with_suffix(".log"), code)


def check_log(path, code=0):
    text = path.read_text(errors="replace") if path.is_file() else ""
    if not text:
        raise BenchError(f"{path.name}: no simulator output")
    if code:
        raise BenchError(f"{path.name}: ngspice exited with {code}")
    for line in text.split("\n"):
        lower = line.lower()
        if lower.startswith("error") or "timestep too small" in lower or "simulation(s) aborted" in lower:
            raise BenchError(f"{path.name}: {line.strip()}")


def printed(path, names):
    """Values printed as 'name = number' in an ngspice log; each name must appear once, finite."""
    check_log(path)
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{path.name}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{path.name}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path.name}: {name} is not finite")
        values[name] = value
    return values


# ------------------------------------------------------------------ quantizer stimulus
def edge(index):
    return CLOCK_DELAY + 50e-12 + index * TS


def pwl(name, node, points):
    rows = " ".join(f"{time * 1e9:.4f}n {value:.8g}" for time, value in points)
    return f"{name} {node} 0 pwl({rows})"


def phase_start(unit):
    """First clock of the search and sequence of one comparator. The lo comparator follows the hi one."""
    return 0 if unit == "hi" else 4 * SEARCH_STEPS + len(SEQUENCE) + 1


def trial_clocks(unit):
    """Clock index and first step of every search trial. Each trial follows a far decision."""
    base = phase_start(unit)
    trials = [(base + 2 * step + 1, FIRST_STEP / 2 ** step) for step in range(SEARCH_STEPS)]
    trials += [(base + 2 * (SEARCH_STEPS + step) + 1, SECOND_STEP / 2 ** step) for step in range(SEARCH_STEPS)]
    return trials


def sequence_start(unit):
    return phase_start(unit) + 4 * SEARCH_STEPS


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
        f"Vclk clk_src 0 pulse(0 {vddd} {CLOCK_DELAY * 1e9:.4f}n 100p 100p {TS / 2 * 1e9 - 0.1:.4f}n {TS * 1e9:.4f}n)",
        pwl("Vratehi", "rate_hi", rates["hi"]),
        pwl("Vratelo", "rate_lo", rates["lo"]),
        pwl("Vsel", "sel", select),
        pwl("Voff", "off", offset),
        f".tran 50p {stop * 1e9:.3f}n 0 100p",
        "",
    ])


# ------------------------------------------------------------------ block figures
def passives(folder):
    # The resonator's conductance is printed only when the netlist has one
    resonator = (folder / "cells.spice").is_file() and re.search(
        r"^\.subckt\s+resonator\b", (folder / "cells.spice").read_text(), re.MULTILINE | re.IGNORECASE)
    names = ["thp_thn", "int_yvg_re", "int_yvg_im", "int_yout_im", "dac1_01_shift", "dac2_01_shift"]
    names += ["res_g"] if resonator else []
    names += [f"dac{dac}_{hi}{lo}" for dac in (1, 2) for hi in (0, 1) for lo in (0, 1)]
    values = printed(folder / "passives.log", names)
    omega = 2 * math.pi * 1e6
    figures = {
        "rin": 1 / values["int_yvg_re"],
        "c1": -values["int_yout_im"] / omega,
        "dac1": {(hi, lo): values[f"dac1_{hi}{lo}"] for hi in (0, 1) for lo in (0, 1)},
        "dac2": {(hi, lo): values[f"dac2_{hi}{lo}"] for hi in (0, 1) for lo in (0, 1)},
        "rdac1": -0.01 / (values["dac1_01_shift"] - values["dac1_01"]),
        "rdac2": -0.01 / (values["dac2_01_shift"] - values["dac2_01"]),
        "qref_mv": values["thp_thn"] * 1e3,
    }
    if resonator:
        figures["rr"] = 1 / values["res_g"] if values["res_g"] > 0 else -1.0
    figures["cvg"] = values["int_yvg_im"] / omega - figures["c1"]
    for name in ("rin", "c1", "rdac1", "rdac2", "rr"):
        if name in figures and not figures[name] > 0:
            raise BenchError(f"passives: {name} = {figures[name]:.4g} is not positive")
    if not figures["dac1"][1, 1] < 0 < figures["dac1"][0, 0]:
        raise BenchError("passives: DAC1 currents do not oppose the code")
    figures.update(p_network(folder, figures["rdac2"]))
    return figures


def p_network(folder, rdac2):
    """R3 from the drive and load runs together, then R4, C3, cp and the conductance to DAC2 by a fit."""
    drive = measure.read_wrdata(folder / "p_drive.dat")
    load = measure.read_wrdata(folder / "p_load.dat")
    frequency = measure.column(drive, "frequency")
    if len(frequency) != len(measure.column(load, "frequency")) or len(frequency) < 10:
        raise BenchError("p network: the drive and load sweeps differ")
    transfer = measure.column(drive, "h_re") + 1j * measure.column(drive, "h_im")
    admittance = 1 / (measure.column(load, "z_re") + 1j * measure.column(load, "z_im"))
    low = frequency < 1e6
    r3 = 1 / np.real(np.mean((transfer * admittance)[low]))
    rest = admittance - 1 / r3
    omega = 2 * math.pi * frequency

    def branches(values):
        conductance, cp, r4, c3 = np.exp(values)
        return conductance + 1j * omega * cp + 1j * omega * c3 / (1 + 1j * omega * r4 * c3)

    def residual(values):
        error = (branches(values) - rest) / np.abs(rest)
        return np.concatenate([error.real, error.imag])

    start_values = np.log([1 / rdac2, 0.4e-12, 3e3, 8e-12])
    fit = least_squares(residual, start_values, method="lm")
    conductance, cp, r4, c3 = np.exp(fit.x)
    worst = np.abs(residual(fit.x)).max()
    if not fit.success or worst > 0.05:
        raise BenchError(f"p network: the fit misses the load by {worst:.1%}")
    return {"r3": r3, "rc": 1 / conductance, "cp": cp, "r4": r4, "c3": c3, "p_fit_error": worst}


def integrator(folder, temperature, rin, rdac1):
    check_log(folder / "int1.log")
    gain = measure.read_wrdata(folder / "ota_gain.dat")
    frequency = measure.column(gain, "frequency")
    a = np.abs(measure.column(gain, "a_re") + 1j * measure.column(gain, "a_im"))
    a0 = a[0]
    middle = (a > 3) & (a < a0 / 10)
    if middle.sum() < 3:
        raise BenchError("OTA: too few points between the pole and the crossing")
    gbw = float(np.median(a[middle] * frequency[middle]))

    transfer = measure.read_wrdata(folder / "int_gain.dat")
    noise = measure.read_wrdata(folder / "int_noise.dat")
    band = measure.column(noise, "frequency")
    if not np.allclose(band, measure.column(transfer, "frequency"), rtol=1e-6):
        raise BenchError("noise: the transfer and noise sweeps differ")
    density = (measure.column(noise, "onoise_spectrum") / measure.column(transfer, "h_mag")) ** 2
    power = float(np.trapezoid(density, band))

    # Rin and Rdac of both sides alone, as a floor that catches silent resistors
    kelvin = temperature + 273.15
    floor = 2 * 4 * BOLTZMANN * kelvin * rin * (1 + rin / rdac1) * (band[-1] - band[0])
    if power < 0.5 * floor:
        raise BenchError(f"noise: {power:.3g} V^2 in band is below the resistor floor {floor:.3g} V^2")
    return {"ota_a0": a0, "ota_gbw": gbw, "noise_power": power, "noise_floor": floor}


def quantizer(folder, vddd, dac2_steps):
    """Thresholds at p, DAC edge times against the overdrive at p, and the DAC2 lag behind DAC1."""
    check_log(folder / "quantizer.log")
    preamp = printed(folder / "quantizer.log", ["preamp_delay", "preamp_gain"])
    if not 0 < preamp["preamp_delay"] < TS:
        raise BenchError(f"quantizer: preamplifier delay of {preamp['preamp_delay']:.3g} s")
    waves = measure.read_wrdata(folder / "quantizer.dat")
    time = measure.column(waves, "time")
    edges = measure.rising_edges(time, measure.column(waves, "clk"), vddd / 2)
    if len(edges) < sequence_start("lo") + len(SEQUENCE):
        raise BenchError(f"quantizer: {len(edges)} clock edges")
    figures = {"preamp_delay": preamp["preamp_delay"], "preamp_gain": preamp["preamp_gain"]}
    timing = {}
    lags = []
    p = measure.column(waves, "p")
    for unit, start in (("hi", 0.011), ("lo", -0.011)):
        servo = measure.column(waves, f"s{unit}")
        trials = trial_clocks(unit)

        # Rising threshold after a decision of 0, falling threshold after a decision of 1. p trails
        # the servo by the settling of the kickback, so each threshold is read at p.
        found = {}
        for name, last, following, span, centre in (
                ("rise", trials[SEARCH_STEPS - 1][0], trials[SEARCH_STEPS][0] - 1, 2 * FIRST_STEP, start),
                ("fall", trials[-1][0], sequence_start(unit), 2 * SECOND_STEP, None)):
            final = float(np.interp(edges[following] - 1e-9, time, servo))
            centre = found["rise"] if centre is None else centre
            if abs(final - centre) > 0.98 * span:
                raise BenchError(f"quantizer: the {name} threshold of {unit} is outside the search span")
            found[name] = float(np.interp(edges[last], time, p) + final - np.interp(edges[last] - 1e-9, time, servo))
        figures[f"th_{unit}"] = (found["rise"] + found["fall"]) / 2
        figures[f"hysteresis_{unit}"] = found["rise"] - found["fall"]

        # The p preamplifier lags p by its delay, which adds to the excess loop delay as a DAC edge
        # that much later, so the delay is added to every measured edge.
        decision = measure.column(waves, f"q{unit}")
        dac1 = measure.column(waves, f"i1{unit}")
        dac2 = measure.column(waves, f"i2{unit}")
        delays = {"rise": [], "fall": []}
        for position, (overdrive, direction) in enumerate(SEQUENCE):
            if direction is None:
                continue
            begin = edges[sequence_start(unit) + position]
            window = (time >= begin) & (time < begin + TS)
            times = time[window]
            actual = float(np.interp(begin, time, p)) - found[direction]
            decided = crossing(times, decision[window], vddd / 2, direction) is not None

            # Kickback left on p can exceed a 0.1 mV overdrive, so such a point may be lost. It
            # is left out, and the larger overdrives still give the delay curve.
            if abs(overdrive) < 1 and (actual * overdrive <= 0 or not decided):
                print(f"note: {unit} {direction} at {overdrive} mV left out, p was {actual * 1e3:.3f} mV from the threshold")
                continue
            if actual * overdrive <= 0:
                raise BenchError(f"quantizer: {unit} overdrive of {overdrive} mV is on the wrong side")
            if not decided:
                raise BenchError(f"quantizer: {unit} made no {direction} decision at {overdrive} mV")
            before = float(np.interp(begin, time, dac1))
            after = float(np.interp(begin + TS - 0.5e-9, time, dac1))
            dac_edge = crossing(times, dac1[window], (before + after) / 2, None)
            if dac_edge is None or abs(after - before) < 1e-7:
                raise BenchError(f"quantizer: DAC1 unit {unit} did not switch at {overdrive} mV")
            delays[direction].append((abs(actual), dac_edge - begin + figures["preamp_delay"]))
            if abs(overdrive) == 50:
                step = dac2_steps[unit] * (1 if direction == "rise" else -1)
                level = float(np.interp(begin, time, dac2)) + step / 2
                held = (time >= begin) & (time < begin + 2 * TS)
                dac2_edge = crossing(time[held], dac2[held], level, None)
                if dac2_edge is None:
                    raise BenchError(f"quantizer: DAC2 unit {unit} did not reach half its step in two periods")
                lags.append(dac2_edge - dac_edge)
        for direction, points in delays.items():
            points.sort()
            timing[(unit, direction)] = Timing(np.array([value for value, _ in points]),
                                               np.array([delay for _, delay in points]))

    print(f"note: preamplifier delay {figures['preamp_delay'] * 1e9:.3f} ns and gain {figures['preamp_gain']:.2f}"
          " at 1 MHz, small signal with the comparators in reset; the delay is in every DAC edge")
    figures["timing"] = timing
    figures["tau"] = float(np.mean([timing[key].delay[-1] for key in timing]))
    figures["tau2"] = max(float(np.mean(lags)), 0.0) / math.log(2)
    for value in OVERDRIVES_MV:
        near = [delay for key in timing for overdrive, delay in zip(timing[key].overdrive, timing[key].delay)
                if abs(overdrive - value * 1e-3) < 0.5 * value * 1e-3]
        if near:
            figures[f"edge_{value:g}mv"] = max(near)
    return figures


def crossing(time, signal, level, direction):
    """First crossing of level in a window, in the given direction or either."""
    if level is None or len(time) < 2:
        return None
    above = signal >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(above[:-1] != above[1:])[0]
    if not len(index):
        return None
    first = index[0]
    share = (level - signal[first]) / (signal[first + 1] - signal[first])
    return float(time[first] + share * (time[first + 1] - time[first]))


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


def report(blocks, sndr, run, extra=()):
    noise_dbfs = 10 * math.log10(blocks["noise_power"] / (FULL_SCALE ** 2 / 2))
    ideal = abs(blocks["dac1"][0, 0] - blocks["dac1"][1, 1]) / 2
    middle = (blocks["dac1"][0, 1] + blocks["dac1"][1, 0]) / 2
    lines = [
        ("sndr_db", sndr),
        *extra,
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
        ("dac1_middle_error_pct", 100 * middle / ideal),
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
            (folder / "quantizer_stimulus.spice").write_text(stimulus(vddd))
            decks = {name: write_deck(name, folder, header, netlist) for name in ("quantizer", "passives", "int1")}

            # The transient runs alongside the two short decks, two processes at most
            long_run = start(decks["quantizer"])
            for name in ("passives", "int1"):
                finish(decks[name], *start(decks[name]))
            finish(decks["quantizer"], *long_run)

        blocks = passives(folder)
        blocks.update(integrator(folder, temperature, blocks["rin"], blocks["rdac1"]))
        steps = {"hi": blocks["dac2"][1, 0] - blocks["dac2"][0, 0], "lo": blocks["dac2"][0, 1] - blocks["dac2"][0, 0]}
        blocks.update(quantizer(folder, vddd, steps))
        density = blocks["noise_power"] / BAND_HZ
        circuit = circuit_of(blocks)
        sndr, run = tone_sndr(circuit, LEVEL_DBFS, RECORD, BAND_HZ, JITTER_RMS, density, NOISE_SEED)

        # Threshold spacing at its 3 sigma limits, sigma from the quantizer's sample run
        sigma = read_threshold_sigma(THRESHOLD_SIGMA)
        extra = [("spacing_sigma_mv", sigma * math.sqrt(2) * 1e3)]
        for name, inward in (("sndr_inward_db", True), ("sndr_outward_db", False)):
            extra.append((name, tone_sndr(shifted(circuit, sigma, inward), LEVEL_DBFS, RECORD, BAND_HZ, JITTER_RMS,
                                          density, NOISE_SEED)[0]))
    except (BenchError, CellError, measure.MeasureError, OSError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    report(blocks, sndr, run, extra)
    return 0


if __name__ == "__main__":
    sys.exit(main())
