# ==============================================================================
# measure.py  Code sampling, spectra and settling from bench waveforms
# ==============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------ waveform files
def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0].split()]
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, index] for index, name in enumerate(names)}


def column(waves, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no waveform {name} among {sorted(waves)}")


# ------------------------------------------------------------------ codes
def rising_edges(time, signal, level):
    """Times at which signal rises through level, linearly interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def sample_codes(waves, supply, start, count, delay):
    """count codes d_hi + d_lo - 1, each read delay after a rising clock edge at or after start."""
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, "clk"), supply / 2)
    edges = edges[edges >= start][:count]
    if len(edges) < count:
        raise MeasureError(f"only {len(edges)} clock edges after {start:.4g} s, {count} needed")
    if edges[-1] + delay > time[-1]:
        raise MeasureError("the run ends before the last code is read")
    codes = np.zeros(count, dtype=int)
    for name in ("d_hi", "d_lo"):
        level = np.interp(edges + delay, time, column(waves, name)) / supply
        if np.any((level > 0.2) & (level < 0.8)):
            raise MeasureError(f"{name} is between logic levels when read")
        codes += (level > 0.5).astype(int)
    return codes - 1


def first_time(waves, name, level, after=0.0):
    """First time after a given time that a waveform rises through level."""
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, name), level)
    edges = edges[edges >= after]
    if not len(edges):
        raise MeasureError(f"{name} never rises through {level:g} after {after:.4g} s")
    return float(edges[0])


# ------------------------------------------------------------------ DAC edges
def charge_edge(time, current, start, stop, before, after):
    """Charge-equivalent time of a step from before to after between start and stop.

    The time at which an ideal step would deliver the same charge: start plus the integral of
    (i - after) / (before - after). A differential DAC current whose two sides switch apart rests
    at its midpoint between two half-steps, and this gives the mean of the two, where a
    first-crossing time would read either half-step.
    """
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasureError("the edge window lies outside the run")
    if not abs(before - after) > 0:
        raise MeasureError("the step is zero, so there is no edge")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    share = (values - after) / (before - after)
    return float(start + np.trapezoid(share, points))


# ------------------------------------------------------------------ spectrum
def blackman_harris(count):
    """Periodic 4-term Blackman-Harris window, sidelobes below -92 dB."""
    phase = 2 * np.pi * np.arange(count) / count
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def tone_fit(codes, tone_cycles, start_phase=0.0):
    """Least-squares fit of DC, sine and cosine of a coherent tone to a record.

    Returns the basis (one column each) and the three coefficients, so that basis @ fit is the
    fitted tone with its DC.
    """
    codes = np.asarray(codes, dtype=float)
    phase = 2 * np.pi * tone_cycles * np.arange(len(codes)) / len(codes) + start_phase
    basis = np.column_stack([np.ones(len(codes)), np.sin(phase), np.cos(phase)])
    return basis, np.linalg.lstsq(basis, codes, rcond=None)[0]


def tone_figures(codes, tone_cycles, band_bins, start_phase=0.0):
    """SNDR (dB) and tone level (dBFS) of a coherent tone in a record of codes of +-1 full scale.

    The tone completes tone_cycles whole cycles in the record, and the input sine had the phase
    start_phase (radians) at the first code. The tone and DC are fitted by least squares and
    taken out. The rest is windowed before its spectrum is taken, because the shaped noise far
    out of band would otherwise leak into a short record's band through a plain window. Noise
    and distortion are summed over bins 1 to band_bins. Noise in the tone bin can't be told
    from the tone, so white noise reads as if the band had one bin fewer. Out-of-band noise
    that the plain fit takes for tone is counted as noise, which errs low.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 16 or not 0 < tone_cycles < band_bins < count // 2:
        raise MeasureError("the record is too short for its tone and band")
    basis, fit = tone_fit(codes, tone_cycles, start_phase)

    # in_phase is the part of the tone in phase with the input sine
    in_phase, quadrature = fit[1], fit[2]
    if in_phase <= 0:
        raise MeasureError("the tone is inverted or more than 90 degrees away from the input")
    amplitude = math.hypot(in_phase, quadrature)

    window = blackman_harris(count)
    rest = np.fft.rfft((codes - basis @ fit) * window)
    noise = 2 * np.sum(np.abs(rest[1:band_bins + 1]) ** 2) / (count * np.sum(window ** 2))
    if noise <= 0:
        raise MeasureError("no noise in band, the record is not a modulator output")
    return 10 * math.log10(amplitude ** 2 / 2 / noise), 20 * math.log10(amplitude)


# ------------------------------------------------------------------ DAC charge
def transition_charge(present, previous, charge):
    """Least-squares split of the DAC charge of each clock period.

    charge[k] = p present[k] + q previous[k] + t |present[k] - previous[k]| + c, where present and
    previous are the codes whose DAC levels share the period. p + q is the charge of a steady
    code of 1, q / (p + q) the share of the period that the DAC edge lags the clock edge, and t
    the charge lost or gained at each unit step whatever its sign, which no linear DAC model
    holds. residual is the rms of what the four terms leave.
    """
    present, previous, charge = (np.asarray(values, dtype=float) for values in (present, previous, charge))
    if not len(present) == len(previous) == len(charge) or len(charge) < 8:
        raise MeasureError("codes and charges differ in length or are too few")
    if not np.all(np.isfinite(charge)):
        raise MeasureError("a charge is not finite")
    steps = np.abs(present - previous)
    basis = np.column_stack([present, previous, steps, np.ones(len(charge))])
    if np.linalg.matrix_rank(basis) < 4:
        raise MeasureError("the codes do not step often enough to separate the terms")
    fit, *_ = np.linalg.lstsq(basis, charge, rcond=None)
    residual = float(np.sqrt(np.mean((charge - basis @ fit) ** 2)))
    return {"present": fit[0], "previous": fit[1], "transition": fit[2], "offset": fit[3], "residual": residual}


# ------------------------------------------------------------------ settling
def settle_time(time, signal, tolerance, final_from):
    """Last time that signal lies outside tolerance (a share) of its final value, the mean after final_from."""
    time, signal = np.asarray(time), np.asarray(signal)
    tail = time >= final_from
    if tail.sum() < 2 or final_from <= time[0]:
        raise MeasureError("no final window in the run")
    final = signal[tail].mean()
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    outside = np.nonzero(np.abs(signal - final) > tolerance * abs(final))[0]
    if not len(outside):
        return float(time[0])
    last = outside[-1]
    if time[last] >= final_from:
        raise MeasureError("the signal leaves its band inside the final window")
    return float(time[min(last + 1, len(time) - 1)])


# ------------------------------------------------------------------ code records
def read_codes(path, count=None):
    """Codes of a record, one integer of -1, 0 or +1 a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such codes file")
    words = path.read_text().split()
    try:
        codes = np.array([int(word) for word in words])
    except ValueError:
        raise MeasureError(f"{path}: a code is not an integer") from None
    if not len(codes) or np.any(np.abs(codes) > 1):
        raise MeasureError(f"{path}: codes must be -1, 0 or +1")
    if count is not None and len(codes) != count:
        raise MeasureError(f"{path}: {len(codes)} codes, {count} expected")
    return codes


def in_band_noise_dbfs(codes, tone_cycles, band_bins, start_phase=0.0):
    """Noise and distortion in band against a full-scale sine, measured as tone_figures measures them."""
    sndr, level = tone_figures(codes, tone_cycles, band_bins, start_phase)
    return level - sndr
