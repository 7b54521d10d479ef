# ==============================================================================
# model.py  Discrete-time equivalent of the modulator loop
# ==============================================================================
"""Exact discretisation of the loop's CT state space between the edges of each clock period.

Every quantity is differential: a voltage is the difference of the two sides, a current is the
current into the p side less the current into the n side, and each R and C is the per-side value.
The states are x (OTA output), p (passive node), z (C3 branch node), vg (first virtual ground) and
i2 (DAC2 current after the distributed RC of its resistors). The inputs are vin, the DAC1 current
i1 and the DAC2 current i2 before its RC.

    (C1 + Cvg) dvg/dt = (vin - vg)/Rin - g1 vg + i1 - C1 dx/dt
    dx/dt             = wa (A0 vg - x)                         one-pole OTA, wa A0 = 2 pi GBW
    cp dp/dt          = (x - p)/R3 - g2 p + i2 - (p - z)/R4
    C3 dz/dt          = (p - z)/R4
    tau2 di2/dt       = i2_drive - i2

A resonator resistor Rr, when present, runs from each side of p to the opposite virtual ground and
adds -(p + vg)/Rr to the currents into vg and p.

Each comparator samples p at the clock edge, against a threshold that depends on its previous
decision (hysteresis), and switches its own unit of both DACs at a time that
depends on its overdrive (the retimed delay tau, or later when the decision comes after the
retiming clock). Clock jitter moves both DAC edges of a period together.
"""

import dataclasses
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from .loop import FULL_SCALE, TS, LoopInputs, design

EDGE_GRID = 1e-12          # s, edge times are cached on this grid, the rest is a first-order kick
LATE = 100e-12             # an edge this much after tau counts as late
LATEST_EDGE = 0.95 * TS    # a decision never moves the DAC edge past this
UNITS = ("hi", "lo")


@dataclass
class Timing:
    """DAC edge time after the sampling edge against overdrive, for one comparator and direction."""
    overdrive: np.ndarray  # V, ascending
    delay: np.ndarray      # s

    def edge(self, overdrive):
        """Interpolated in log overdrive, extrapolated below the smallest point along its last slope."""
        logs = np.log(self.overdrive)
        value = math.log(max(abs(overdrive), 1e-9))
        if value >= logs[-1]:
            return float(self.delay[-1])
        if value >= logs[0]:
            return float(np.interp(value, logs, self.delay))
        slope = min((self.delay[1] - self.delay[0]) / (logs[1] - logs[0]), 0.0)
        return float(min(self.delay[0] + slope * (value - logs[0]), LATEST_EDGE))


@dataclass
class Circuit:
    rin: float
    c1: float
    r3: float
    rc: float              # DAC2 output resistance
    r4: float
    c3: float              # per side, twice the floating value
    cp: float              # load at p
    threshold_hi: float    # V at p, midway between the rising and falling thresholds
    threshold_lo: float
    tau: float             # s, sampling edge to DAC edge for a clear decision
    rdac1: float = None    # DAC1 output resistance, rin when None
    hysteresis_hi: float = 0.0  # rising threshold less falling threshold
    hysteresis_lo: float = 0.0
    cvg: float = 0.0       # load at the virtual ground
    ota_a0: float = 1e6
    ota_gbw: float = 1e12  # Hz
    tau2: float = 0.0      # s, DAC2 distributed RC as a first-order lag
    dac1: dict = None      # (hi, lo) -> current, ideal levels when None
    dac2: dict = None
    timing: dict = None    # (unit, "rise" or "fall") -> Timing, fixed tau when None
    rr: float = None       # resonator, p crossed back to the virtual ground, none when None

    @classmethod
    def from_design(cls, inputs: LoopInputs, cp=0.4e-12):
        values = design(inputs)
        return cls(values["rin_ohm"], values["c1_f"], values["r3_ohm"], values["rc_ohm"], values["r4_ohm"],
                   values["c3_side_f"], cp, inputs.threshold, -inputs.threshold, inputs.tau * TS)

    def dac_levels(self):
        """Current of each DAC for each pair of unit states. Code +1 draws current out of vg and p."""
        ideal = {(hi, lo): -(hi + lo - 1) * FULL_SCALE for hi in (0, 1) for lo in (0, 1)}
        rdac1 = self.rdac1 or self.rin
        dac1 = self.dac1 or {key: value / rdac1 for key, value in ideal.items()}
        dac2 = self.dac2 or {key: value / self.rc for key, value in ideal.items()}
        return dac1, dac2


# ------------------------------------------------------------------ state space
def matrices(circuit: Circuit):
    """d/dt s = A s + B u for s = (x, p, z, vg, i2) and u = (vin, i1, i2_drive)."""
    c = circuit
    g1 = 1 / (c.rdac1 or c.rin)
    wa = 2 * math.pi * c.ota_gbw / c.ota_a0
    wt = wa * c.ota_a0
    cin = c.c1 + c.cvg
    tau2 = max(c.tau2, 1e-13)
    gr = 1 / c.rr if c.rr else 0.0
    a = np.array([
        [-wa, 0.0, 0.0, wt, 0.0],
        [1 / (c.r3 * c.cp), -(1 / c.r3 + 1 / c.rc + 1 / c.r4 + gr) / c.cp, 1 / (c.r4 * c.cp), -gr / c.cp, 1 / c.cp],
        [0.0, 1 / (c.r4 * c.c3), -1 / (c.r4 * c.c3), 0.0, 0.0],
        [c.c1 * wa / cin, -gr / cin, 0.0, -(1 / c.rin + g1 + gr) / cin - c.c1 * wt / cin, 0.0],
        [0.0, 0.0, 0.0, 0.0, -1 / tau2],
    ])
    b = np.array([
        [0.0, 0.0, 0.0],
        [0.0, 0.0, 0.0],
        [0.0, 0.0, 0.0],
        [1 / (c.rin * cin), 1 / cin, 0.0],
        [0.0, 0.0, 1 / tau2],
    ])
    return a, b


def step_matrices(a, b, span):
    """Zero-order-hold discretisation over span: s' = F s + G u."""
    size = a.shape[0] + b.shape[1]
    block = np.zeros((size, size))
    block[:a.shape[0], :a.shape[0]] = a
    block[:a.shape[0], a.shape[0]:] = b
    whole = expm(block * span)
    return whole[:a.shape[0], :a.shape[0]], whole[:a.shape[0], a.shape[0]:]


class Stepper:
    """Cached discretisations for spans on the edge grid."""

    def __init__(self, a, b):
        self.a, self.b = a, b
        self.cache = {}

    def __call__(self, state, drive, span):
        key = int(round(span / EDGE_GRID))
        if key <= 0:
            return state
        if key not in self.cache:
            self.cache[key] = step_matrices(self.a, self.b, key * EDGE_GRID)
        f, g = self.cache[key]
        return f @ state + g @ drive


# ------------------------------------------------------------------ loop
@dataclass
class Run:
    codes: np.ndarray
    states: np.ndarray = field(repr=False)
    late_edges: int = 0    # DAC edges that came after the retimed tau


def edge_time(circuit: Circuit, unit, rising, overdrive):
    if not circuit.timing:
        return circuit.tau
    return circuit.timing[(unit, "rise" if rising else "fall")].edge(overdrive)


def simulate(circuit: Circuit, vin, jitter_rms=0.0, noise_density=0.0, seed=1):
    """Codes for a sequence of differential input voltages, one per clock period.

    noise_density is the one-sided input-referred density in V^2/Hz, added to vin as white noise.
    """
    a, b = matrices(circuit)
    step = Stepper(a, b)
    dac1, dac2 = circuit.dac_levels()
    thresholds = {"hi": circuit.threshold_hi, "lo": circuit.threshold_lo}
    hysteresis = {"hi": circuit.hysteresis_hi, "lo": circuit.hysteresis_lo}
    rng = np.random.default_rng(seed)
    noise = rng.normal(0.0, math.sqrt(noise_density / (2 * TS)), len(vin)) if noise_density else np.zeros(len(vin))
    jitter = rng.normal(0.0, jitter_rms, len(vin)) if jitter_rms else np.zeros(len(vin))

    state = np.zeros(5)
    units = {"hi": 0, "lo": 1}
    codes = np.zeros(len(vin), dtype=int)
    states = np.zeros((len(vin), 5))
    late = 0
    for index, value in enumerate(vin):
        value = value + noise[index]
        p = state[1]

        # Quantizer: decisions and the edge of each unit that changes
        level = {unit: thresholds[unit] + hysteresis[unit] * (0.5 - units[unit]) for unit in UNITS}
        new = {unit: int(p > level[unit]) for unit in UNITS}
        edges = []
        for unit in UNITS:
            if new[unit] != units[unit]:
                time = edge_time(circuit, unit, new[unit] > units[unit], p - level[unit])
                late += time > circuit.tau + LATE
                edges.append((time, unit))
        edges.sort()

        # Propagate between edges. Each edge is placed on the grid and the rest of its offset,
        # with the jitter, is applied as the charge that the DAC step would have moved.
        now = 0.0
        current = dict(units)
        for time, unit in edges:
            placed = round(time / EDGE_GRID) * EDGE_GRID
            drive = np.array([value, dac1[current["hi"], current["lo"]], dac2[current["hi"], current["lo"]]])
            state = step(state, drive, placed - now)
            current[unit] = new[unit]
            after = np.array([value, dac1[current["hi"], current["lo"]], dac2[current["hi"], current["lo"]]])
            state = state - b @ (after - drive) * (time - placed + jitter[index])
            now = placed
        drive = np.array([value, dac1[current["hi"], current["lo"]], dac2[current["hi"], current["lo"]]])
        state = step(state, drive, TS - now)

        units = current
        codes[index] = units["hi"] + units["lo"] - 1
        states[index] = state
    return Run(codes, states, late)


# ------------------------------------------------------------------ spectrum
def sndr_of(codes, tone_bin, band_bins):
    """SNDR with a Hann window, signal over the tone bin and its two neighbours."""
    count = len(codes)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    signal = spectrum[tone_bin - 1:tone_bin + 2].sum()
    noise = spectrum[2:band_bins + 1].sum() - signal
    return 10 * math.log10(signal / noise)


def tone_sndr(circuit: Circuit, level_dbfs=-3.0, count=65536, band_hz=1e6, jitter_rms=0.0, noise_density=0.0,
              seed=1):
    tone_bin = int(round(count * 100e3 * TS)) | 1
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    vin = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    run = simulate(circuit, vin, jitter_rms, noise_density, seed)
    return sndr_of(run.codes, tone_bin, int(band_hz * count * TS)), run


# ------------------------------------------------------------------ centring
LOOP_VALUES = ("rin", "c1", "r3", "r4", "c3", "rc", "rdac1")


def corner_circuit(values, cells, blocks, rc_scale=1.0, inward=0.0):
    """The loop a corner's block figures describe, with the values drawn in the cells changed to values.

    Each resistor and capacitor keeps the ratio of its measured value to its drawn value. rc_scale
    multiplies every capacitor of the loop filter and the DAC2 lag, and inward moves both
    thresholds towards zero (outward when negative). Each unit switches at its measured edge for
    each direction, flat against overdrive. The DAC2 lag grows as the square of its
    resistance, because a longer rppd strip of the same width adds resistance and capacitance.
    """
    ratio = {name: values[name] / cells[name] for name in LOOP_VALUES}
    dac1 = {(hi, lo): blocks[f"dac1_{hi}{lo}"] / ratio["rdac1"] for hi in (0, 1) for lo in (0, 1)}
    dac2 = {(hi, lo): blocks[f"dac2_{hi}{lo}"] / ratio["rc"] for hi in (0, 1) for lo in (0, 1)}
    rr = values.get("rr")
    timing = {(unit, direction): Timing(np.array([1e-4, 5e-2]), np.full(2, blocks[f"edge_{unit}_{direction}"]))
              for unit in UNITS for direction in ("rise", "fall")}
    return Circuit(
        rin=blocks["rin"] * ratio["rin"], c1=blocks["c1"] * ratio["c1"] * rc_scale, r3=blocks["r3"] * ratio["r3"],
        rc=blocks["rc"] * ratio["rc"], r4=blocks["r4"] * ratio["r4"], c3=blocks["c3"] * ratio["c3"] * rc_scale,
        cp=blocks["cp"], threshold_hi=blocks["th_hi"] - inward, threshold_lo=blocks["th_lo"] + inward,
        tau=blocks["tau"], rdac1=blocks["rdac1"] * ratio["rdac1"], hysteresis_hi=blocks["hysteresis_hi"],
        hysteresis_lo=blocks["hysteresis_lo"], cvg=blocks["cvg"], ota_a0=blocks["ota_a0"],
        ota_gbw=blocks["ota_gbw"], tau2=blocks["tau2"] * ratio["rc"] ** 2 * rc_scale, dac1=dac1, dac2=dac2,
        timing=timing, rr=rr * blocks["r3"] / cells["r3"] if rr else None)


def pulse_response(circuit, count=12):
    """p at the next count sampling edges after a code of +1, over the threshold spacing. The DAC
    pulse runs from tau after the edge that decided the code to tau after the next edge."""
    a, b = matrices(circuit)
    dac1, dac2 = circuit.dac_levels()
    drive = np.array([0.0, (dac1[1, 1] - dac1[0, 0]) / 2, (dac2[1, 1] - dac2[0, 0]) / 2])
    off = np.zeros(3)
    first_f, first_g = step_matrices(a, b, circuit.tau)
    rest_f, rest_g = step_matrices(a, b, TS - circuit.tau)
    state = np.zeros(5)
    response = []
    for index in range(count):
        state = first_f @ state + first_g @ (drive if index == 1 else off)
        state = rest_f @ state + rest_g @ (drive if index == 0 else off)
        response.append(state[1])
    return np.array(response) / (circuit.threshold_hi - circuit.threshold_lo)


def ideal_response(eld, threshold, count=12):
    """Pulse response of the design-value loop with no load at p, no DAC2 lag and an ideal OTA."""
    ideal = Circuit.from_design(LoopInputs(tau=eld / TS, skew=1.0, threshold=threshold), cp=1e-18)
    return pulse_response(ideal, count)


def fit_values(cells, blocks, eld, count=12, resonator=None, k1_scale=1.0):
    """Drawn values whose loop, with a corner's load at p, DAC2 lag and retiming delay, has the pulse
    response of the design-value loop for a delay eld. Rin, R3 and the DAC1 resistance stay as drawn,
    and C1 gives wu1 Ts = 1 with the corner's Rin, because it sets the swing at the OTA output.

    With a resonator (Rr as drawn, per side) the target is the ideal response with the same
    resonator in place, so that its NTF zero moves into the band and the rest of the loop stays.
    """
    from scipy.optimize import least_squares

    start = {name: cells[name] for name in LOOP_VALUES}
    start["c1"] = TS / blocks["rin"] * cells["c1"] / blocks["c1"]
    threshold = (blocks["th_hi"] - blocks["th_lo"]) / 2
    target_circuit = Circuit.from_design(LoopInputs(tau=eld / TS, skew=1.0, threshold=threshold, k1_scale=k1_scale),
                                         cp=1e-18)
    if resonator:
        target_circuit = dataclasses.replace(target_circuit, rr=resonator)
        start["rr"] = resonator
    target = pulse_response(target_circuit, count)
    free = ("c3", "r4", "rc")

    def trial(logs):
        values = dict(start)
        values.update({name: start[name] * math.exp(log) for name, log in zip(free, logs)})
        return values

    def residual(logs):
        response = pulse_response(corner_circuit(trial(logs), cells, blocks), count)
        return (response - target) / np.abs(target)

    fit = least_squares(residual, np.zeros(len(free)), method="lm")
    error = float(np.abs(residual(fit.x)).max())
    return trial(fit.x), error


def skewed(values, skew):
    """Every time constant of the loop filter skew times its fitted value."""
    result = dict(values)
    result["c1"] *= skew
    result["c3"] *= skew
    return result


@dataclass
class Scenario:
    name: str
    corner: str            # block figures taken from this corner
    rc_scale: float = 1.0  # loop-filter capacitors and DAC2 lag against the corner's own
    tau: float = None      # s, retiming delay in place of the corner's
    shift: str = None      # "inward" or "outward": the spacing 3 sigma narrow or wide


def scenarios(cells, corners, rc_low=0.82, rc_high=1.21):
    """Measured corners, then the passive extremes against tt crossed with the shortest and longest delay.

    Each extreme takes the block figures of the corner whose RC is nearest, with its capacitors
    scaled to the extreme. Threshold shifts are checked inward where the RC is fast and outward
    where it is slow, because there each costs the most.
    """
    def product(name):
        return corners[name]["rin"] * corners[name]["c1"]

    typical = product("tt")
    delays = {name: corners[name]["tau"] for name in corners}
    shortest, longest = min(delays.values()), max(delays.values())
    result = [Scenario(name, name) for name in corners]
    for target in (rc_low, rc_high):
        nearest = min(corners, key=lambda name: abs(product(name) / typical - target))
        scale = target * typical / product(nearest)
        for label, delay in (("shortest", shortest), ("longest", longest)):
            if abs(scale - 1) < 0.01 and delay == corners[nearest]["tau"]:
                continue
            result.append(Scenario(f"rc_x{target:g}_{label}_eld", nearest, scale, delay))
    for scenario in list(result):
        ratio = product(scenario.corner) * scenario.rc_scale / typical
        if ratio < 0.95:
            result.append(dataclasses.replace(scenario, name=f"{scenario.name}_inward", shift="inward"))
        elif ratio > 1.05:
            result.append(dataclasses.replace(scenario, name=f"{scenario.name}_outward", shift="outward"))
    return result


# Each threshold moves this many of its own sigmas, so that the spacing is 3 of its sigmas narrow or wide
SPACING_SHIFT = 1.5 * math.sqrt(2)


def spacing_shift(sigma, shift):
    """Move of each threshold towards zero for shift "inward" (spacing 3 sigma narrow) or "outward"."""
    return {"inward": SPACING_SHIFT * sigma, "outward": -SPACING_SHIFT * sigma}.get(shift, 0.0)


def scenario_circuit(values, cells, corners, scenario, sigma, offsets=(0.0, 0.0)):
    """offsets are threshold draws in sigma, added to the hi and lo thresholds."""
    blocks = dict(corners[scenario.corner])
    if scenario.tau is not None:
        for unit in UNITS:
            for direction in ("rise", "fall"):
                blocks[f"edge_{unit}_{direction}"] += scenario.tau - blocks["tau"]
        blocks["tau"] = scenario.tau
    blocks["th_hi"] += offsets[0] * sigma
    blocks["th_lo"] += offsets[1] * sigma
    return corner_circuit(values, cells, blocks, scenario.rc_scale, spacing_shift(sigma, scenario.shift))


def threshold_draws(count, seed=11):
    """Seeded threshold offsets in sigma, one (hi, lo) pair a draw."""
    return [tuple(pair) for pair in np.random.default_rng(seed).normal(0.0, 1.0, (count, 2))]
