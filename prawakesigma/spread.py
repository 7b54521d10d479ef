# ==============================================================================
# spread.py  Spread of seeded model variants on one short tone record
# ==============================================================================

import dataclasses
import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .loop import FULL_SCALE, TS
from .model import simulate

PERCENTILES = (10, 50, 90)


@dataclass
class Record:
    """A coherent tone record as the tone bench reads it."""
    count: int = 512
    tone_hz: float = 125e3
    level_dbfs: float = -6.0
    band_hz: float = 1e6
    phase: float = 0.0       # rad, input sine at the first code of the record
    preroll: int = 64        # clocks run before the record

    @property
    def cycles(self):
        return round(self.tone_hz * self.count * TS)

    @property
    def band_bins(self):
        return round(self.band_hz * self.count * TS)


def record_phase(codes, cycles):
    """Phase of the tone in a record of codes, as the input phase when none was recorded.

    The loop delays the tone by less than a degree at 125 kHz, which moves the in-band noise of
    a variant far less than the spread between variants.
    """
    fit = measure.tone_fit(codes, cycles)[1]
    return math.atan2(fit[2], fit[1])


def variant_noise(circuit, record, noise_density, jitter_rms, seed):
    frequency = record.tone_hz * TS
    clocks = np.arange(-record.preroll, record.count)
    amplitude = FULL_SCALE * 10 ** (record.level_dbfs / 20)
    vin = amplitude * np.sin(2 * np.pi * frequency * clocks + record.phase)
    codes = simulate(circuit, vin, jitter_rms, noise_density, seed).codes[record.preroll:]
    return measure.in_band_noise_dbfs(codes, record.cycles, record.band_bins, record.phase)


def tone_spread(circuit, record, noise_density, threshold_sigma, rc_sigma=0.02, variants=30, jitter_rms=5e-12,
                seed=1):
    """In-band noise in dBFS of seeded variants on one record, and its percentiles.

    Each variant draws both thresholds within threshold_sigma, the loop-filter time constants
    within rc_sigma (one draw for C1 and C3 together) and its own noise and jitter.
    """
    rng = np.random.default_rng(seed)
    noise = []
    for index in range(variants):
        hi, lo, rc = rng.normal(0.0, 1.0, 3)
        scale = 1 + rc_sigma * rc
        variant = dataclasses.replace(circuit, threshold_hi=circuit.threshold_hi + hi * threshold_sigma,
                                      threshold_lo=circuit.threshold_lo + lo * threshold_sigma,
                                      c1=circuit.c1 * scale, c3=circuit.c3 * scale)
        noise.append(variant_noise(variant, record, noise_density, jitter_rms, seed * 1000 + index))
    noise = np.array(noise)
    return noise, {share: float(np.percentile(noise, share)) for share in PERCENTILES}


def rank(value, population):
    """Share in percent of the population at or below value."""
    return 100.0 * float(np.mean(np.asarray(population) <= value))


def standing(record_dbfs, variants_dbfs, count=None):
    """Rank of the record among the variants and the variants' percentiles.

    The rank is the share in percent of the variants whose in-band noise lies strictly below the
    record's. Every input must be a finite number, and count, where given, is the number of
    variants expected.
    """
    try:
        record = float(record_dbfs)
        noise = np.asarray(variants_dbfs, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError("in-band noise of the record or of a variant is not a number") from None
    if noise.ndim != 1 or not len(noise):
        raise measure.MeasureError("no model variant to rank the record against")
    if count is not None and len(noise) != count:
        raise measure.MeasureError(f"{len(noise)} model variants, {count} expected")
    if not math.isfinite(record) or not np.all(np.isfinite(noise)):
        raise measure.MeasureError("in-band noise of the record or of a variant is not finite")
    figures = {"rank_below_pct": 100.0 * float(np.mean(noise < record))}
    figures.update({f"p{share}": float(np.percentile(noise, share)) for share in PERCENTILES})
    return figures
