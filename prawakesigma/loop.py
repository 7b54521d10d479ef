# ==============================================================================
# loop.py  Loop coefficients and component values
# ==============================================================================
"""Maps L(s) = k2/s^2 + k1/s + k0 onto the active-passive loop filter."""

import math
from dataclasses import dataclass

# ------------------------------------------------------------------ fixed quantities
FS_HZ = 64e6
TS = 1 / FS_HZ
FULL_SCALE = 0.5          # V differential peak, the bench reference
SOURCE_OHM = 1e3          # bench source resistance, part of Rin
RPPD_SHEET = 260.0        # ohm/sq, typical
RPPD_HEAD = 35e-6         # ohm m, kit rzspec for each end
RPPD_WIDTH_GROWTH = 0.006e-6
CMIM_AREA = 1.5e-3        # F/m^2


@dataclass
class LoopInputs:
    tau: float = 0.13           # excess loop delay, in Ts
    wu1: float = 1.0            # first integrator unity gain, times Ts
    wp: float = 0.05            # passive pole, times Ts
    threshold: float = 0.011    # V at p, each side of zero
    rin: float = 20e3           # ohm per side, with the source
    r3: float = 40e3            # ohm per side
    skew: float = 1.05          # every time constant this much above ideal
    p_load: float = 0.0         # F per side at p, comparators and caps


def ntf_coefficients(tau):
    """k2, k1, k0 of the CT loop equal to NTF = (1 - z^-1)^2 for an NRZ pulse delayed by tau Ts."""
    return 1.0, 1.5 + tau, 1.5 * tau + tau ** 2 / 2


def design(inputs: LoopInputs):
    """Component values. Time constants in seconds, per-side values."""
    k2, k1, k0 = ntf_coefficients(inputs.tau)
    gain = 2 * inputs.threshold / FULL_SCALE
    a = gain * k2 / (inputs.wp * inputs.wu1)
    if not 0 < a < 1:
        raise ValueError(f"a = Rp/R3 = {a:.3f} has no resistor solution")

    # u = b/(a wu1) and v = R4 C3/Ts solve u + v = k1/k2, u v = k0/k2; the small root of u keeps DAC2 weak
    discriminant = (k1 / k2) ** 2 - 4 * k0 / k2
    if discriminant < 0:
        raise ValueError("no real split of k1 and k0")
    u = (k1 / k2 - math.sqrt(discriminant)) / 2
    v = k1 / k2 - u
    b = u * a * inputs.wu1

    rp = a * inputs.r3
    rc = rp / b
    c3_side = TS / inputs.wp / rp / (1 + v * inputs.wp)
    r4 = v * TS / c3_side
    c1 = TS / (inputs.wu1 * inputs.rin)

    skew = inputs.skew
    return {
        "k2": k2, "k1": k1, "k0": k0, "a": a, "b": b, "gain": gain,
        "rin_ohm": inputs.rin, "rin_chip_ohm": inputs.rin - SOURCE_OHM, "rdac1_unit_ohm": 2 * inputs.rin,
        "c1_f": c1 * skew,
        "r3_ohm": inputs.r3, "rc_ohm": rc, "rdac2_unit_ohm": 2 * rc,
        "r4_ohm": r4, "c3_side_f": c3_side * skew, "c3_floating_f": c3_side * skew / 2,
        "p_load_f": inputs.p_load,
        "wp_hz": 1 / (2 * math.pi * c3_side * (rp + r4)),
    }


# ------------------------------------------------------------------ layout of kit devices
def rppd_length(ohms, width):
    """Drawn length of an unbent rppd for a resistance, with the kit's end resistance."""
    weff = width + RPPD_WIDTH_GROWTH
    return (ohms - 2 * RPPD_HEAD / width) * weff / RPPD_SHEET


def cmim_side(farads):
    """Side of a square cap_cmim."""
    return math.sqrt(farads / CMIM_AREA)
