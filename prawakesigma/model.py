# ==============================================================================
# model.py  Discrete-time equivalent of the modulator loop
# ==============================================================================
"""Exact discretisation of the loop's CT state space over the two parts of a clock period.

States, per side of the differential circuit: x (first integrator output, differential),
p (passive node, differential) and z (C3 branch node, differential). The DAC holds each code
from tau after the sampling edge to tau after the next one (NRZ).
"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.linalg import expm

from .loop import FULL_SCALE, TS, LoopInputs, design


@dataclass
class Circuit:
    rin: float
    c1: float
    r3: float
    rc: float
    r4: float
    c3: float              # per side, twice the floating value
    cp: float              # load at p per side
    threshold_hi: float    # V differential at p
    threshold_lo: float
    tau: float             # s, sampling edge to DAC edge

    @classmethod
    def from_design(cls, inputs: LoopInputs, cp=0.4e-12):
        values = design(inputs)
        return cls(values["rin_ohm"], values["c1_f"], values["r3_ohm"], values["rc_ohm"], values["r4_ohm"],
                   values["c3_side_f"], cp, inputs.threshold, -inputs.threshold, inputs.tau * TS)


def matrices(circuit: Circuit):
    """dx/dt = A s + B [vin, vdac] for s = (x, p, z), all differential."""
    c = circuit
    a = np.array([
        [0.0, 0.0, 0.0],
        [1 / (c.r3 * c.cp), -(1 / c.r3 + 1 / c.rc + 1 / c.r4) / c.cp, 1 / (c.r4 * c.cp)],
        [0.0, 1 / (c.r4 * c.c3), -1 / (c.r4 * c.c3)],
    ])
    b = np.array([
        [1 / (c.rin * c.c1), -1 / (c.rin * c.c1)],
        [0.0, -1 / (c.rc * c.cp)],
        [0.0, 0.0],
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


@dataclass
class Run:
    codes: np.ndarray
    states: np.ndarray = field(repr=False)


def simulate(circuit: Circuit, vin, jitter_rms=0.0, seed=1):
    """Codes for a sequence of differential input voltages, one per clock period."""
    a, b = matrices(circuit)
    first = step_matrices(a, b, circuit.tau)
    second = step_matrices(a, b, TS - circuit.tau)
    rng = np.random.default_rng(seed)
    state = np.zeros(3)
    code = 0
    codes = np.zeros(len(vin), dtype=int)
    states = np.zeros((len(vin), 3))
    for index, value in enumerate(vin):
        new = int(state[1] > circuit.threshold_hi) + int(state[1] > circuit.threshold_lo) - 1
        # NRZ DAC jitter as a charge error on the first integrator
        edge = circuit.tau + (rng.normal(0.0, jitter_rms) if jitter_rms else 0.0)
        state = first[0] @ state + first[1] @ np.array([value, code * FULL_SCALE])
        if jitter_rms:
            state[0] -= (new - code) * FULL_SCALE * (edge - circuit.tau) / (circuit.rin * circuit.c1)
        state = second[0] @ state + second[1] @ np.array([value, new * FULL_SCALE])
        code = new
        codes[index] = new
        states[index] = state
    return Run(codes, states)


def sndr_of(codes, tone_bin, band_bins):
    """SNDR with a Hann window, signal over the tone bin and its two neighbours."""
    count = len(codes)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    signal = spectrum[tone_bin - 1:tone_bin + 2].sum()
    noise = spectrum[2:band_bins + 1].sum() - signal
    return 10 * math.log10(signal / noise)


def tone_sndr(circuit: Circuit, level_dbfs=-3.0, count=65536, band_hz=1e6, jitter_rms=0.0):
    tone_bin = int(round(count * 100e3 * TS)) | 1
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    vin = amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)
    run = simulate(circuit, vin, jitter_rms)
    return sndr_of(run.codes, tone_bin, int(band_hz * count * TS)), run
