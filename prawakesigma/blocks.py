# ==============================================================================
# blocks.py  Block figures from the model bench runs
# ==============================================================================

import math
import re

import numpy as np
from scipy.optimize import least_squares

from . import measure
from .loop import TS
from .model import Timing

BOLTZMANN = 1.380649e-23


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------ quantizer schedule
SEARCH_STEPS = 9             # rising search, ends on a 31 uV step
FALL_STEPS = 7               # falling search, ends on a 16 uV step
FIRST_STEP = 8e-3             # V, so the first search spans 16 mV either side of the design threshold
SECOND_STEP = 1e-3            # V, the falling search starts from the rising threshold
OVERDRIVES_MV = (0.1, 0.5, 1.0, 5.0, 50.0)
CLOCK_TO_DAC_MV = 5.0         # overdrive of the clock-to-DAC figure
RETIME_MV = 0.5               # overdrive of the retiming margin
# Overdrive in mV for each clock after the search, with the transition it measures. Every
# small overdrive follows a 50 mV decision of the other sign. Each 50 mV decision is held for a
# second clock, because DAC2 takes more than a period to reach half its step at the slow corners.
SEQUENCE = [(-50, None), (50, "rise"), (50, None), (-50, "fall"), (-50, None), (5, "rise"), (50, None),
            (-5, "fall"), (-50, None), (1, "rise"), (50, None), (-1, "fall"), (-50, None), (0.1, "rise"),
            (50, None), (-0.1, "fall"), (-50, None), (0.5, "rise"), (50, None), (-0.5, "fall"), (-50, None)]


def phase_start(unit):
    """First clock of the search and sequence of one comparator. The lo comparator follows the hi one."""
    return 0 if unit == "hi" else 2 * (SEARCH_STEPS + FALL_STEPS) + len(SEQUENCE) + 1


def trial_clocks(unit):
    """Clock index and first step of every search trial. Each trial follows a far decision."""
    base = phase_start(unit)
    trials = [(base + 2 * step + 1, FIRST_STEP / 2 ** step) for step in range(SEARCH_STEPS)]
    trials += [(base + 2 * (SEARCH_STEPS + step) + 1, SECOND_STEP / 2 ** step) for step in range(FALL_STEPS)]
    return trials


def sequence_start(unit):
    return phase_start(unit) + 2 * (SEARCH_STEPS + FALL_STEPS)


# ------------------------------------------------------------------ simulator logs
def check_log(path, code=0):
    """A run's output in path, and its messages in the .err file beside it where the run wrote one."""
    text = path.read_text(errors="replace") if path.is_file() else ""
    if not text:
        raise BlockError(f"{path.name}: no simulator output")
    if code:
        raise BlockError(f"{path.name}: ngspice exited with {code}")
    messages = path.with_suffix(".err")
    if messages.is_file():
        text += "\n" + messages.read_text(errors="replace")
    for line in text.split("\n"):
        lower = line.lower()
        if lower.startswith("error") or "timestep too small" in lower or "simulation(s) aborted" in lower:
            raise BlockError(f"{path.name}: {line.strip()}")


def printed(path, names):
    """Values printed as 'name = number' in an ngspice log; each name must appear once, finite."""
    check_log(path)
    text = path.read_text(errors="replace")
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"{path.name}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BlockError(f"{path.name}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise BlockError(f"{path.name}: {name} is not finite")
        values[name] = value
    return values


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


# ------------------------------------------------------------------ all blocks
def corner_conditions(folder):
    """Temperature and vddd from the corner header that signoff wrote for the run."""
    text = (folder / "header.spice").read_text()
    temperature = re.search(r"^\.temp\s+(\S+)", text, re.MULTILINE)
    vddd = re.search(r"^\.param\s+vddd\s*=\s*(\S+)", text, re.MULTILINE)
    if not temperature or not vddd:
        raise BlockError(f"{folder}: no .temp or vddd in the header")
    return float(temperature.group(1)), float(vddd.group(1))


def block_figures(folder, temperature, vddd, note=print):
    blocks = passives(folder)
    blocks.update(integrator(folder, temperature, blocks["rin"], blocks["rdac1"]))
    steps = {"hi": blocks["dac2"][1, 0] - blocks["dac2"][0, 0], "lo": blocks["dac2"][0, 1] - blocks["dac2"][0, 0]}
    blocks.update(quantizer(folder, vddd, steps, note))
    return blocks


# ------------------------------------------------------------------ passives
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
            raise BlockError(f"passives: {name} = {figures[name]:.4g} is not positive")
    if not figures["dac1"][1, 1] < 0 < figures["dac1"][0, 0]:
        raise BlockError("passives: DAC1 currents do not oppose the code")
    figures.update(p_network(folder, figures["rdac2"]))
    return figures


def middle_level_error(dac1):
    """DAC1 middle level against the midpoint of the outer levels, as a share of half their span.

    Between the thresholds the hi comparator reads 0 and the lo comparator 1, so the loop's middle
    code is (0, 1); (1, 0) needs a disagreeing pair and is not the loop's level.
    """
    span = (dac1[0, 0] - dac1[1, 1]) / 2
    if not span > 0:
        raise BlockError("passives: DAC1 outer levels do not oppose the code")
    return (dac1[0, 1] - (dac1[0, 0] + dac1[1, 1]) / 2) / span


def p_network(folder, rdac2):
    """R3 from the drive and load runs together, then R4, C3, cp and the conductance to DAC2 by a fit."""
    drive = measure.read_wrdata(folder / "p_drive.dat")
    load = measure.read_wrdata(folder / "p_load.dat")
    frequency = measure.column(drive, "frequency")
    if len(frequency) != len(measure.column(load, "frequency")) or len(frequency) < 10:
        raise BlockError("p network: the drive and load sweeps differ")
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
        raise BlockError(f"p network: the fit misses the load by {worst:.1%}")
    return {"r3": r3, "rc": 1 / conductance, "cp": cp, "r4": r4, "c3": c3, "p_fit_error": worst}


# ------------------------------------------------------------------ first integrator
def integrator(folder, temperature, rin, rdac1):
    check_log(folder / "int1.log")
    gain = measure.read_wrdata(folder / "ota_gain.dat")
    frequency = measure.column(gain, "frequency")
    a = np.abs(measure.column(gain, "a_re") + 1j * measure.column(gain, "a_im"))
    a0 = a[0]
    middle = (a > 3) & (a < a0 / 10)
    if middle.sum() < 3:
        raise BlockError("OTA: too few points between the pole and the crossing")
    gbw = float(np.median(a[middle] * frequency[middle]))

    transfer = measure.read_wrdata(folder / "int_gain.dat")
    noise = measure.read_wrdata(folder / "int_noise.dat")
    band = measure.column(noise, "frequency")
    if not np.allclose(band, measure.column(transfer, "frequency"), rtol=1e-6):
        raise BlockError("noise: the transfer and noise sweeps differ")
    density = (measure.column(noise, "onoise_spectrum") / measure.column(transfer, "h_mag")) ** 2
    power = float(np.trapezoid(density, band))

    # Rin and Rdac of both sides alone, as a floor that catches silent resistors
    kelvin = temperature + 273.15
    floor = 2 * 4 * BOLTZMANN * kelvin * rin * (1 + rin / rdac1) * (band[-1] - band[0])
    if power < 0.5 * floor:
        raise BlockError(f"noise: {power:.3g} V^2 in band is below the resistor floor {floor:.3g} V^2")
    return {"ota_a0": a0, "ota_gbw": gbw, "noise_power": power, "noise_floor": floor}


# ------------------------------------------------------------------ quantizer
def quantizer(folder, vddd, dac2_steps, note=print):
    """Thresholds at p, DAC edge times against the overdrive at p, and the DAC2 lag behind DAC1."""
    check_log(folder / "quantizer.log")
    preamp = printed(folder / "quantizer.log", ["preamp_delay", "preamp_gain"])
    if not 0 < preamp["preamp_delay"] < TS:
        raise BlockError(f"quantizer: preamplifier delay of {preamp['preamp_delay']:.3g} s")
    waves = measure.read_wrdata(folder / "quantizer.dat")
    figures = quantizer_figures(waves, preamp, vddd, dac2_steps, note)
    figures.update(quantizer_timing(waves, vddd, note))
    return figures


def quantizer_figures(waves, preamp, vddd, dac2_steps, note=print):
    time = measure.column(waves, "time")
    edges = measure.rising_edges(time, measure.column(waves, "clk"), vddd / 2)
    if len(edges) < sequence_start("lo") + len(SEQUENCE):
        raise BlockError(f"quantizer: {len(edges)} clock edges")
    figures = {"preamp_delay": preamp["preamp_delay"], "preamp_gain": preamp["preamp_gain"]}
    timing = {}
    lags = []
    skews = []
    p = measure.column(waves, "p")
    for unit, start in (("hi", 0.011), ("lo", -0.011)):
        found = servo_thresholds(time, edges, p, measure.column(waves, f"s{unit}"), unit, start)
        figures[f"th_{unit}"] = (found["rise"] + found["fall"]) / 2
        figures[f"hysteresis_{unit}"] = found["rise"] - found["fall"]
        delays, unit_lags, dac2_edges = edge_delays(waves, edges, unit, found, vddd, figures["preamp_delay"],
                                                    dac2_steps, note)
        lags += unit_lags
        for direction, points in delays.items():
            points.sort()
            timing[(unit, direction)] = Timing(np.array([value for value, _ in points]),
                                               np.array([delay for _, delay in points]))

        # Rise against fall at 50 mV, for DAC1 and DAC2 alike
        skews.append(timing[(unit, "fall")].delay[-1] - timing[(unit, "rise")].delay[-1])
        skews.append(dac2_edges["fall"] - dac2_edges["rise"])

    note(f"note: preamplifier delay {figures['preamp_delay'] * 1e9:.3f} ns and gain {figures['preamp_gain']:.2f}"
         " at 1 MHz, small signal with the comparators in reset; the delay is in every DAC edge")
    figures["timing"] = timing
    figures["tau"] = float(np.mean([timing[key].delay[-1] for key in timing]))
    figures["tau2"] = max(float(np.mean(lags)), 0.0) / math.log(2)
    figures["edge_skew"] = max(skews, key=abs)
    for value in OVERDRIVES_MV:
        near = [delay for key in timing for overdrive, delay in zip(timing[key].overdrive, timing[key].delay)
                if abs(overdrive - value * 1e-3) < 0.5 * value * 1e-3]
        if near:
            figures[f"edge_{value:g}mv"] = max(near)
    return figures


def quantizer_timing(waves, vddd, note=print):
    """Clock pin to the latest DAC1 switch gate at 5 mV, and clkd less the later of sq and sqb at 0.5 mV.

    Both follow a 50 mV decision of the other sign, for each comparator and direction, as the
    loop sees them. A retiming point lost to kickback leaves the margin out rather than at zero.
    """
    time = measure.column(waves, "time")
    pins = measure.rising_edges(time, measure.column(waves, "clk_pin"), vddd / 2)
    if len(pins) < sequence_start("lo") + len(SEQUENCE):
        raise BlockError(f"quantizer: {len(pins)} clock pin edges")
    clkd = measure.column(waves, "xq.clkd")
    to_dac, margins = [], []
    for unit in ("hi", "lo"):
        gates = [measure.column(waves, f"{gate}_{unit}{leg}") for gate in ("gp", "gn") for leg in "pn"]
        decisions = [measure.column(waves, f"xq.xc{unit}.{name}") for name in ("sq", "sqb")]
        for position, (overdrive, direction) in enumerate(SEQUENCE):
            if direction is None or abs(overdrive) not in (CLOCK_TO_DAC_MV, RETIME_MV):
                continue
            begin = pins[sequence_start(unit) + position]
            window = (time >= begin - 0.05e-9) & (time < begin + TS)
            times = time[window]
            if abs(overdrive) == CLOCK_TO_DAC_MV:
                crossings = [crossing(times, gate[window], vddd / 2, None) for gate in gates]
                if None in crossings:
                    raise BlockError(f"quantizer: a DAC1 switch gate of {unit} did not switch at {overdrive} mV")
                to_dac.append(max(crossings) - begin)
                continue
            # the retiming stage waits for the later of sq and sqb
            decided = [crossing(times, decision[window], vddd / 2, None) for decision in decisions]
            retimed = crossing(times, clkd[window], vddd / 2, "rise")
            if retimed is None:
                raise BlockError(f"quantizer: clkd did not rise after clock {sequence_start(unit) + position}")
            if None in decided:
                note(f"note: {unit} made no {direction} decision at {overdrive} mV, so the retiming margin is left out")
                continue
            margins.append(retimed - max(decided))
    figures = {"clk_to_dac": max(to_dac)}
    if len(margins) == 4:
        figures["retime_margin"] = min(margins)
    return figures


def servo_thresholds(time, edges, p, servo, unit, start):
    """Rising threshold after a decision of 0, falling threshold after a decision of 1.

    p trails the servo by the settling of the kickback, so each threshold is read at p.
    """
    trials = trial_clocks(unit)
    found = {}
    for name, last, following, span, centre in (
            ("rise", trials[SEARCH_STEPS - 1][0], trials[SEARCH_STEPS][0] - 1, 2 * FIRST_STEP, start),
            ("fall", trials[-1][0], sequence_start(unit), 2 * SECOND_STEP, None)):
        final = float(np.interp(edges[following] - 1e-9, time, servo))
        centre = found["rise"] if centre is None else centre
        if abs(final - centre) > 0.98 * span:
            raise BlockError(f"quantizer: the {name} threshold of {unit} is outside the search span")
        found[name] = float(np.interp(edges[last], time, p) + final - np.interp(edges[last] - 1e-9, time, servo))
    return found


def edge_delays(waves, edges, unit, found, vddd, preamp_delay, dac2_steps, note=print):
    """DAC1 edge after each clock of the sequence against the overdrive at p, and the DAC2 lags at 50 mV.

    The p preamplifier lags p by its delay, which adds to the excess loop delay as a DAC edge
    that much later, so the delay is added to every measured edge.
    """
    time = measure.column(waves, "time")
    p = measure.column(waves, "p")
    decision = measure.column(waves, f"q{unit}")
    dac1 = measure.column(waves, f"i1{unit}")
    dac2 = measure.column(waves, f"i2{unit}")
    delays = {"rise": [], "fall": []}
    lags = []
    dac2_edges = {}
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
            note(f"note: {unit} {direction} at {overdrive} mV left out, p was {actual * 1e3:.3f} mV from the threshold")
            continue
        if actual * overdrive <= 0:
            raise BlockError(f"quantizer: {unit} overdrive of {overdrive} mV is on the wrong side")
        if not decided:
            raise BlockError(f"quantizer: {unit} made no {direction} decision at {overdrive} mV")
        settled = begin + TS - 0.5e-9
        before = float(np.interp(begin, time, dac1))
        after = float(np.interp(settled, time, dac1))
        if abs(after - before) < 1e-7:
            raise BlockError(f"quantizer: DAC1 unit {unit} did not switch at {overdrive} mV")
        dac_edge = measure.charge_edge(time, dac1, begin, settled, before, after)
        delays[direction].append((abs(actual), dac_edge - begin + preamp_delay))
        if abs(overdrive) == 50:
            # DAC2 settles over more than a period, so its edge takes the step of the DC run
            step = dac2_steps[unit] * (1 if direction == "rise" else -1)
            start = float(np.interp(begin, time, dac2))
            held = (time >= begin) & (time < begin + 2 * TS)
            half = crossing(time[held], dac2[held], start + step / 2, None)
            if half is None:
                raise BlockError(f"quantizer: DAC2 unit {unit} did not reach half its step in two periods")
            lags.append(half - dac_edge)
            dac2_edge = measure.charge_edge(time, dac2, begin, begin + 2 * TS, start, start + step)
            dac2_edges[direction] = dac2_edge - begin + preamp_delay
    return delays, lags, dac2_edges
