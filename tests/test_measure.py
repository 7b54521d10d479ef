# ==============================================================================
# test_measure.py  Known-answer tests of the measurement code
# ==============================================================================

import math

import numpy as np
import pytest

from prawakesigma import measure

N = 512
BAND = 8


def sine(amplitude, cycles, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(N) / N + phase)


# ------------------------------------------------------------------ spectrum
def test_known_sndr_from_in_band_spur():
    codes = sine(0.5, 1) + sine(0.5e-3, 3)
    sndr, level = measure.tone_figures(codes, 1, BAND)
    assert sndr == pytest.approx(60.0, abs=0.01)
    assert level == pytest.approx(20 * math.log10(0.5), abs=0.01)


def test_spur_out_of_band_is_ignored():
    codes = sine(0.5, 1) + sine(0.5e-3, 3) + sine(0.1, 40)
    sndr, _ = measure.tone_figures(codes, 1, BAND)
    assert sndr == pytest.approx(60.0, abs=0.01)


def test_out_of_band_noise_does_not_leak_into_band():
    """A -16 dBFS component between bins far out of band, as shaped noise is, costs a plain
    window about 10 dB of a 60 dB figure, and this measure little."""
    codes = sine(0.5, 1) + sine(0.5e-3, 3) + 0.1 * np.sin(2 * np.pi * 100.5 * np.arange(N) / N)
    sndr, _ = measure.tone_figures(codes, 1, BAND)
    assert sndr == pytest.approx(60.0, abs=1.5)


def test_white_noise_level():
    """Averaged over seeds, white noise of variance s^2 puts 2 s^2 / N in each bin but the tone's."""
    sigma = 1e-3
    ratios = []
    for seed in range(200):
        rng = np.random.default_rng(seed)
        sndr, _ = measure.tone_figures(sine(0.5, 1) + rng.normal(0, sigma, N), 1, BAND)
        ratios.append(10 ** (-sndr / 10))
    expected = 0.125 / ((BAND - 1) * 2 * sigma ** 2 / N)
    assert 10 * math.log10(1 / np.mean(ratios)) == pytest.approx(10 * math.log10(expected), abs=0.3)


def test_factor_of_two_amplitude():
    _, full = measure.tone_figures(sine(0.5, 1) + sine(1e-3, 5), 1, BAND)
    _, half = measure.tone_figures(sine(0.25, 1) + sine(1e-3, 5), 1, BAND)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.01)
    assert half == pytest.approx(-12.04, abs=0.01)


def test_swapped_sign_bitstream_fails():
    codes = sine(0.5, 1) + sine(1e-3, 3)
    with pytest.raises(measure.MeasureError, match="inverted"):
        measure.tone_figures(-codes, 1, BAND)


def test_start_phase_is_taken_into_account():
    codes = sine(0.5, 1, phase=2.0) + sine(1e-3, 3)
    _, level = measure.tone_figures(codes, 1, BAND, start_phase=2.0)
    assert level == pytest.approx(-6.02, abs=0.01)
    with pytest.raises(measure.MeasureError):
        measure.tone_figures(codes, 1, BAND, start_phase=2.0 + math.pi)


def test_three_level_modulator_output():
    """Error-feedback loop with NTF (1 - z^-1)^2 and a 3-level quantizer, -6 dBFS, OSR 32."""
    previous = older = 0.0
    codes = []
    for value in sine(0.5, 1):
        wanted = value - 2 * previous + older
        code = 1 if wanted > 0.5 else (-1 if wanted < -0.5 else 0)
        previous, older = code - wanted, previous
        codes.append(code)
    sndr, level = measure.tone_figures(np.array(codes), 1, BAND)
    assert set(codes) == {-1, 0, 1}
    assert 45 < sndr < 80
    assert level == pytest.approx(-6.02, abs=0.3)


def test_record_too_short_fails():
    with pytest.raises(measure.MeasureError):
        measure.tone_figures(np.ones(8), 1, BAND)


# ------------------------------------------------------------------ waveform files
def write(path, text):
    path.write_text(text)
    return path


def test_read_wrdata(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "a.dat", " time v(clk)\n 0 0\n 1e-9 1.2\n 2e-9 0\n"))
    assert list(data["v(clk)"]) == [0, 1.2, 0]


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.read_wrdata(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    " time v(clk)\n 0 0\n 1e-9 x\n 2e-9 0\n",
    " time v(clk)\n 0 0\n 1e-9\n 2e-9 0\n",
    " time v(clk)\n 0 0\n 1e-9 nan\n 2e-9 0\n",
    " time v(clk)\n 0 0\n 0 1\n 2e-9 0\n",
    " time v(clk)\n",
])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(write(tmp_path / "bad.dat", text))


# ------------------------------------------------------------------ code sampling
def logic_waves(codes, vdd=1.2, period=10e-9, step=0.1e-9, change=3e-9):
    """Clock with rising edges at k period, and codes that change change after each edge."""
    time = np.arange(0, (len(codes) + 1) * period, step)
    clock = np.where((time % period) < period / 2, vdd, 0.0)
    index = np.clip(((time - change) // period).astype(int), 0, len(codes) - 1)
    code = np.array(codes)[index]
    return {"time": time, "v(clk)": clock, "v(d_hi)": vdd * (code > 0), "v(d_lo)": vdd * (code >= 0)}


def test_codes_are_read_after_rising_edges():
    codes = [1, 0, -1, -1, 0, 1, 1, 0]
    got = measure.sample_codes(logic_waves(codes), 1.2, 0.5e-9, 6, 8e-9)
    assert list(got) == codes[1:7]


def test_reading_too_early_gives_the_old_code():
    codes = [1, -1, 1, -1, 1, -1, 1, -1]
    got = measure.sample_codes(logic_waves(codes), 1.2, 0.5e-9, 6, 1e-9)
    assert list(got) == codes[0:6]


def test_too_few_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample_codes(logic_waves([1, 0, 1]), 1.2, 0.5e-9, 10, 8e-9)


def test_code_between_levels_fails():
    data = logic_waves([1, 0, 1, 0])
    data["v(d_hi)"] = np.full_like(data["time"], 0.6)
    with pytest.raises(measure.MeasureError, match="between"):
        measure.sample_codes(data, 1.2, 0.5e-9, 2, 8e-9)


# ------------------------------------------------------------------ settling
def test_settle_time_of_exponential():
    time = np.linspace(0, 10e-6, 20001)
    signal = 1 - np.exp(-time / 1e-6)
    got = measure.settle_time(time, signal, 0.02, 8e-6)
    assert got == pytest.approx(1e-6 * math.log(1 / 0.02), rel=0.01)


def test_settle_time_of_falling_exponential():
    time = np.linspace(0, 10e-6, 20001)
    signal = 1 + np.exp(-time / 0.5e-6)
    got = measure.settle_time(time, signal, 0.02, 8e-6)
    assert got == pytest.approx(0.5e-6 * math.log(1 / 0.02), rel=0.01)


def test_unsettled_final_window_fails():
    time = np.linspace(0, 10e-6, 2001)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, 1 + 0.1 * np.sin(time / 1e-7), 0.02, 8e-6)


# ------------------------------------------------------------------ DAC charge per period
def dac_charges(codes, unit, lag, loss, seed=3):
    previous = np.concatenate([[0], codes[:-1]])
    charge = unit * ((1 - lag) * codes + lag * previous) + loss * np.abs(codes - previous)
    return codes, previous, charge + np.random.default_rng(seed).normal(0, 1e-6, len(codes))


def test_transition_charge_known_split():
    codes = np.random.default_rng(1).integers(-1, 2, 400)
    present, previous, charge = dac_charges(codes, 2.0, 0.13, -0.004)
    fit = measure.transition_charge(present, previous, charge)
    assert fit["present"] + fit["previous"] == pytest.approx(2.0, rel=1e-4)
    assert fit["previous"] / 2.0 == pytest.approx(0.13, abs=1e-4)
    assert fit["transition"] == pytest.approx(-0.004, abs=1e-5)
    assert fit["residual"] < 1e-5


def test_transition_charge_sign_of_loss():
    codes = np.random.default_rng(2).integers(-1, 2, 400)
    gained = measure.transition_charge(*dac_charges(codes, 1.0, 0.1, 0.002))
    lost = measure.transition_charge(*dac_charges(codes, 1.0, 0.1, -0.002))
    assert gained["transition"] > 0 > lost["transition"]
    assert gained["transition"] == pytest.approx(0.002, rel=0.01)


def test_transition_charge_needs_steps():
    codes = np.ones(50)
    with pytest.raises(measure.MeasureError):
        measure.transition_charge(codes, codes, codes)


@pytest.mark.parametrize("charge", [np.ones(30), np.full(40, np.nan)])
def test_transition_charge_bad_input(charge):
    codes = np.random.default_rng(4).integers(-1, 2, 40)
    with pytest.raises(measure.MeasureError):
        measure.transition_charge(codes, np.roll(codes, 1), charge)


# ------------------------------------------------------------------ charge-equivalent edge
def two_half_steps(first, second, before, after, ramp=20e-12):
    """Half the step at first, the other half at second, each a linear ramp."""
    time = np.linspace(0, 10e-9, 20001)
    half = (after - before) / 2
    current = before + sum(half * np.clip((time - at) / ramp + 0.5, 0, 1) for at in (first, second))
    return time, current


@pytest.mark.parametrize("first, second", [(2.0e-9, 2.09e-9), (2.09e-9, 2.0e-9)])
@pytest.mark.parametrize("before, after", [(-25e-6, 25e-6), (25e-6, -25e-6)])
def test_charge_edge_of_two_half_steps_is_their_mean(first, second, before, after):
    time, current = two_half_steps(first, second, before, after)
    edge = measure.charge_edge(time, current, 0.5e-9, 9e-9, before, after)
    assert edge == pytest.approx((first + second) / 2, abs=0.5e-12)


def test_charge_edge_of_a_full_step():
    time, current = two_half_steps(3e-9, 3e-9, 0.0, 1.0)
    assert measure.charge_edge(time, current, 1e-9, 8e-9, 0.0, 1.0) == pytest.approx(3e-9, abs=0.5e-12)


def test_charge_edge_counts_a_half_step_as_half():
    # a step that stops at its midpoint delivers half the charge of the full step after it
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time >= 2e-9, 0.5, 0.0)
    edge = measure.charge_edge(time, current, 1e-9, 9e-9, 0.0, 1.0)
    assert edge == pytest.approx(2e-9 + 0.5 * 7e-9, abs=1e-11)


@pytest.mark.parametrize("start, stop, before, after", [
    (-1e-9, 5e-9, 0.0, 1.0), (1e-9, 11e-9, 0.0, 1.0), (5e-9, 1e-9, 0.0, 1.0), (1e-9, 5e-9, 1.0, 1.0)])
def test_charge_edge_bad_window_or_step_fails(start, stop, before, after):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.charge_edge(time, np.zeros_like(time), start, stop, before, after)
