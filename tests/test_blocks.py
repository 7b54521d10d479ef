# ==============================================================================
# test_blocks.py  Known-answer tests of the block figures
# ==============================================================================

import math

import numpy as np
import pytest

from prawakesigma import blocks, measure
from prawakesigma.loop import TS

OMEGA = 2 * math.pi * 1e6
VDDD = 1.2
STEP = 0.05e-9
RAMP = 0.1e-9
FIRST_EDGE = 5.05e-9
KICK = 0.3e-3
SERVO = {"hi": (12.2e-3, 12.5e-3), "lo": (-12.5e-3, -12.2e-3)}
DELAY = {"rise": 1.6e-9, "fall": 1.8e-9}
PREAMP = {"preamp_delay": 0.9e-9, "preamp_gain": 5.0}
LAG = 1.2e-9
DAC1 = 25e-6
DAC2_STEPS = {"hi": -3.7e-6, "lo": -3.7e-6}
NETWORK = {"r3": 40e3, "rc": 133e3, "cp": 0.4e-12, "r4": 2.2e3, "c3": 7e-12}


def write_table(path, columns):
    rows = np.column_stack(list(columns.values()))
    lines = [" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------ simulator logs
def test_printed_values_are_read_once(tmp_path):
    log = tmp_path / "block.log"
    log.write_text("Circuit: block\nalpha = 1.5e-3\nbeta =  -2.0e+00  \n")
    assert blocks.printed(log, ["alpha", "beta"]) == {"alpha": 1.5e-3, "beta": -2.0}


@pytest.mark.parametrize("text", [
    "",
    "alpha = 1\n",
    "alpha = 1\nbeta = 2\nbeta = 3\n",
    "alpha = 1\nbeta = 2 V\n",
    "alpha = 1\nbeta = failed\n",
    "alpha = 1\nbeta = inf\n",
    "alpha = 1\nbeta = 2\nError: no such vector x\n",
    "alpha = 1\nbeta = 2\ndoAnalyses: TRAN:  Timestep too small\n",
])
def test_bad_log_fails(tmp_path, text):
    log = tmp_path / "block.log"
    log.write_text(text)
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["alpha", "beta"])


def test_missing_log_and_exit_code_fail(tmp_path):
    with pytest.raises(blocks.BlockError, match="no simulator output"):
        blocks.check_log(tmp_path / "absent.log")
    log = tmp_path / "block.log"
    log.write_text("alpha = 1\n")
    with pytest.raises(blocks.BlockError, match="exited with 1"):
        blocks.check_log(log, 1)


def test_messages_file_is_checked_and_keeps_printed_lines_whole(tmp_path):
    log = tmp_path / "block.log"
    log.write_text("alpha = 1\nbeta = 2\n")
    (tmp_path / "block.err").write_text("Note: Starting dynamic gmin stepping\n")
    assert blocks.printed(log, ["alpha", "beta"]) == {"alpha": 1.0, "beta": 2.0}
    (tmp_path / "block.err").write_text("Error: no such vector x\n")
    with pytest.raises(blocks.BlockError, match="no such vector"):
        blocks.printed(log, ["alpha", "beta"])


def test_crossing_interpolates_in_its_direction():
    time = np.arange(5.0)
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert blocks.crossing(time, signal, 0.25, "rise") == pytest.approx(0.25)
    assert blocks.crossing(time, signal, 0.25, "fall") == pytest.approx(1.75)
    assert blocks.crossing(time[1:], signal[1:], 0.25, None) == pytest.approx(1.75)
    assert blocks.crossing(time, np.zeros(5), 0.5, None) is None
    assert blocks.crossing(time[:1], signal[:1], 0.5, None) is None


# ------------------------------------------------------------------ passives
def passive_run(folder, resonator=True, **changes):
    values = {
        "thp_thn": 8.6e-3, "int_yvg_re": 1 / 20e3, "int_yvg_im": OMEGA * 950e-15, "int_yout_im": -OMEGA * 900e-15,
        "dac1_01_shift": -0.01 / 20e3, "dac2_01_shift": -0.01 / 130e3, "res_g": 1 / 450e3,
        "dac1_00": DAC1, "dac1_01": 0.0, "dac1_10": 0.0, "dac1_11": -DAC1,
        "dac2_00": 3.7e-6, "dac2_01": 0.0, "dac2_10": 0.0, "dac2_11": -3.7e-6,
    }
    values.update(changes)
    (folder / "passives.log").write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    subckt = ".subckt resonator a b\n.ends\n" if resonator else ""
    (folder / "cells.spice").write_text(f"* cells\n{subckt}.subckt dac1 a b\n.ends\n")

    frequency = np.logspace(4, 8, 41)
    omega = 2 * math.pi * frequency
    c3 = NETWORK["c3"]
    admittance = (1 / NETWORK["r3"] + 1 / NETWORK["rc"] + 1j * omega * NETWORK["cp"]
                  + 1j * omega * c3 / (1 + 1j * omega * NETWORK["r4"] * c3))
    transfer = 1 / NETWORK["r3"] / admittance
    write_table(folder / "p_drive.dat", {"frequency": frequency, "h_re": transfer.real, "h_im": transfer.imag})
    write_table(folder / "p_load.dat", {"frequency": frequency, "z_re": (1 / admittance).real,
                                        "z_im": (1 / admittance).imag})


def test_passive_figures(tmp_path):
    passive_run(tmp_path)
    figures = blocks.passives(tmp_path)
    assert figures["rin"] == pytest.approx(20e3, rel=1e-6, abs=0)
    assert figures["c1"] == pytest.approx(900e-15, rel=1e-6, abs=0)
    assert figures["cvg"] == pytest.approx(50e-15, rel=1e-6, abs=0)
    assert figures["rdac1"] == pytest.approx(20e3, rel=1e-6, abs=0)
    assert figures["rdac2"] == pytest.approx(130e3, rel=1e-6, abs=0)
    assert figures["rr"] == pytest.approx(450e3, rel=1e-6, abs=0)
    assert figures["qref_mv"] == pytest.approx(8.6, rel=1e-6, abs=0)
    assert figures["dac1"][0, 0] == pytest.approx(DAC1, rel=1e-6, abs=0)
    for name, value in NETWORK.items():
        assert figures[name] == pytest.approx(value, rel=1e-4, abs=0)


def test_resonator_only_when_drawn(tmp_path):
    passive_run(tmp_path, resonator=False, res_g=float("nan"))
    assert "rr" not in blocks.passives(tmp_path)


@pytest.mark.parametrize("changes", [
    {"dac1_00": -DAC1, "dac1_11": DAC1},
    {"int_yvg_re": -1 / 20e3},
    {"int_yout_im": OMEGA * 900e-15},
])
def test_passives_of_the_wrong_sign_fail(tmp_path, changes):
    passive_run(tmp_path, **changes)
    with pytest.raises(blocks.BlockError):
        blocks.passives(tmp_path)


def test_p_network_that_does_not_fit_fails(tmp_path):
    passive_run(tmp_path)
    load = measure.read_wrdata(tmp_path / "p_load.dat")
    scatter = 1 + 0.2 * np.random.default_rng(3).standard_normal(len(load["frequency"]))
    write_table(tmp_path / "p_load.dat", {"frequency": load["frequency"], "z_re": load["z_re"] * scatter,
                                          "z_im": load["z_im"]})
    with pytest.raises(blocks.BlockError, match="misses the load"):
        blocks.p_network(tmp_path, 130e3)


def test_p_network_sweeps_must_match(tmp_path):
    passive_run(tmp_path)
    load = measure.read_wrdata(tmp_path / "p_load.dat")
    write_table(tmp_path / "p_load.dat", {name: values[:-1] for name, values in load.items()})
    with pytest.raises(blocks.BlockError, match="sweeps differ"):
        blocks.p_network(tmp_path, 130e3)


# ------------------------------------------------------------------ first integrator
def integrator_run(folder, density, band=None):
    (folder / "int1.log").write_text("Circuit: int1\n")
    frequency = np.logspace(3, 9.5, 131)
    gain = 500 / (1 + 1j * frequency / 600e3)
    write_table(folder / "ota_gain.dat", {"frequency": frequency, "a_re": gain.real, "a_im": gain.imag})
    sweep = np.logspace(3, 6, 61)
    band = sweep if band is None else band
    write_table(folder / "int_gain.dat", {"frequency": sweep, "h_mag": 22 / (1 + sweep / 1e5)})
    write_table(folder / "int_noise.dat", {"frequency": band, "onoise_spectrum": 22 / (1 + band / 1e5) * math.sqrt(density)})


def test_ota_gain_and_input_noise(tmp_path):
    integrator_run(tmp_path, 4e-15)
    figures = blocks.integrator(tmp_path, 27.0, 20e3, 20e3)
    assert figures["ota_a0"] == pytest.approx(500, rel=1e-4, abs=0)
    assert figures["ota_gbw"] == pytest.approx(300e6, rel=0.01, abs=0)
    assert figures["noise_power"] == pytest.approx(4e-15 * (1e6 - 1e3), rel=1e-6, abs=0)
    assert figures["noise_floor"] == pytest.approx(16 * blocks.BOLTZMANN * 300.15 * 20e3 * (1e6 - 1e3), rel=1e-9, abs=0)


def test_noise_below_the_resistor_floor_fails(tmp_path):
    integrator_run(tmp_path, 0.5e-15)
    with pytest.raises(blocks.BlockError, match="resistor floor"):
        blocks.integrator(tmp_path, 27.0, 20e3, 20e3)


def test_noise_sweeps_must_match(tmp_path):
    integrator_run(tmp_path, 4e-15, band=np.logspace(3, 6.1, 61))
    with pytest.raises(blocks.BlockError, match="sweeps differ"):
        blocks.integrator(tmp_path, 27.0, 20e3, 20e3)


def test_integrator_without_its_log_fails(tmp_path):
    integrator_run(tmp_path, 4e-15)
    (tmp_path / "int1.log").unlink()
    with pytest.raises(blocks.BlockError):
        blocks.integrator(tmp_path, 27.0, 20e3, 20e3)


# ------------------------------------------------------------------ quantizer
def edge_at(clock):
    return FIRST_EDGE + clock * TS


def ramps(time, start, changes):
    points = [(time[0], start)]
    for moment, value in changes:
        points += [(moment - RAMP / 2, points[-1][1]), (moment + RAMP / 2, value)]
    points.append((time[-1], points[-1][1]))
    moments, values = zip(*points)
    return np.interp(time, moments, values)


def quantizer_waves(actual=None, silent=(), servo=SERVO):
    """Quantizer run with known thresholds, DAC1 edges and DAC2 lag.

    actual replaces the overdrive at p (V) of chosen (unit, position) clocks of the sequence,
    and the waves named in silent never switch in the sequence.
    """
    actual = actual or {}
    clocks = blocks.sequence_start("lo") + len(blocks.SEQUENCE) + 1
    time = np.arange(0, edge_at(clocks), STEP)
    waves = {"time": time}
    waves["clk"] = ramps(time, 0.0, [(edge_at(clock) + shift, level) for clock in range(clocks)
                                     for shift, level in ((0.0, VDDD), (TS / 2, 0.0))])
    at_p = np.zeros(clocks)
    for unit in ("hi", "lo"):
        rise, fall = servo[unit]
        switch = blocks.trial_clocks(unit)[blocks.SEARCH_STEPS][0] - 1
        first, start = blocks.phase_start(unit), blocks.sequence_start(unit)
        waves[f"s{unit}"] = ramps(time, rise, [(edge_at(switch) + TS / 2, fall)])
        at_p[first:start] = [(rise if clock <= switch else fall) + KICK for clock in range(first, start)]
        changes = {"q": [], "i1": [], "i2": []}
        for position, (overdrive, direction) in enumerate(blocks.SEQUENCE):
            clock = start + position
            reference = {"rise": rise, "fall": fall}.get(direction, (rise + fall) / 2) + KICK
            at_p[clock] = reference + actual.get((unit, position), overdrive * 1e-3)
            if direction:
                high = overdrive > 0
                dac_edge = edge_at(clock) + DELAY[direction] + 0.1e-9 / abs(overdrive)
                changes["q"].append((edge_at(clock) + 0.5e-9, VDDD * high))
                changes["i1"].append((dac_edge, DAC1 if high else -DAC1))
                changes["i2"].append((dac_edge + LAG, DAC2_STEPS[unit] * high))
        for name, start_value in (("q", 0.0), ("i1", -DAC1), ("i2", 0.0)):
            waves[f"{name}{unit}"] = ramps(time, start_value, [] if name in silent else changes[name])
    waves["p"] = ramps(time, at_p[0], [(edge_at(clock) - TS / 2, at_p[clock]) for clock in range(1, clocks)])
    return waves


def quantizer_figures(waves, notes=None):
    return blocks.quantizer_figures(waves, PREAMP, VDDD, DAC2_STEPS, (notes if notes is not None else []).append)


def test_thresholds_and_hysteresis_at_p():
    figures = quantizer_figures(quantizer_waves())
    assert figures["th_hi"] == pytest.approx(12.35e-3 + KICK, abs=1e-9)
    assert figures["th_lo"] == pytest.approx(-12.35e-3 + KICK, abs=1e-9)
    assert figures["hysteresis_hi"] == pytest.approx(-0.3e-3, abs=1e-9)
    assert figures["hysteresis_lo"] == pytest.approx(-0.3e-3, abs=1e-9)


def test_dac_edges_against_overdrive():
    notes = []
    figures = quantizer_figures(quantizer_waves(), notes)
    preamp = PREAMP["preamp_delay"]
    for (unit, direction), timing in figures["timing"].items():
        assert list(timing.overdrive) == pytest.approx([0.1e-3, 0.5e-3, 1e-3, 5e-3, 50e-3], abs=1e-9)
        assert timing.delay[-1] == pytest.approx(DELAY[direction] + 2e-12 + preamp, abs=1e-13)
    assert figures["tau"] == pytest.approx(1.7e-9 + 2e-12 + preamp, abs=1e-13)
    assert figures["edge_0.1mv"] == pytest.approx(1.8e-9 + 1e-9 + preamp, abs=1e-13)
    assert figures["edge_5mv"] == pytest.approx(1.8e-9 + 20e-12 + preamp, abs=1e-13)
    assert figures["tau2"] == pytest.approx(LAG / math.log(2), abs=1e-13)
    assert notes == ["note: preamplifier delay 0.900 ns and gain 5.00 at 1 MHz, small signal with the comparators"
                     " in reset; the delay is in every DAC edge"]


def test_edge_skew_is_fall_less_rise_with_its_sign(monkeypatch):
    assert quantizer_figures(quantizer_waves())["edge_skew"] == pytest.approx(0.2e-9, abs=1e-13)
    monkeypatch.setitem(DELAY, "rise", 1.85e-9)
    assert quantizer_figures(quantizer_waves())["edge_skew"] == pytest.approx(-0.05e-9, abs=1e-13)


def test_smallest_overdrive_lost_to_kickback_is_left_out():
    notes = []
    figures = quantizer_figures(quantizer_waves(actual={("hi", 13): -0.05e-3}), notes)
    assert list(figures["timing"]["hi", "rise"].overdrive) == pytest.approx([0.5e-3, 1e-3, 5e-3, 50e-3], abs=1e-9)
    assert notes[0] == "note: hi rise at 0.1 mV left out, p was -0.050 mV from the threshold"


@pytest.mark.parametrize("actual, silent, message", [
    ({("lo", 7): 1e-3}, (), "wrong side"),
    ({}, ("q",), "no rise decision"),
    ({}, ("i1",), "did not switch"),
    ({}, ("i2",), "half its step"),
])
def test_quantizer_faults_fail(actual, silent, message):
    with pytest.raises(blocks.BlockError, match=message):
        quantizer_figures(quantizer_waves(actual, silent))


@pytest.mark.parametrize("rise, fall", [(27.2e-3, 27.5e-3), (12.2e-3, 10.2e-3)])
def test_servo_outside_its_span_fails(rise, fall):
    waves = quantizer_waves(servo={**SERVO, "hi": (rise, fall)})
    with pytest.raises(blocks.BlockError, match="outside the search span"):
        quantizer_figures(waves)


def test_falling_search_is_centred_on_the_rising_threshold():
    figures = quantizer_figures(quantizer_waves(servo={**SERVO, "hi": (8.0e-3, 8.2e-3)}))
    assert figures["hysteresis_hi"] == pytest.approx(-0.2e-3, abs=1e-9)


def test_short_quantizer_run_fails():
    waves = quantizer_waves()
    kept = waves["time"] < edge_at(100)
    with pytest.raises(blocks.BlockError, match="clock edges"):
        quantizer_figures({name: values[kept] for name, values in waves.items()})


def test_quantizer_run_files_must_be_there(tmp_path):
    (tmp_path / "quantizer.log").write_text("preamp_delay = 9.0e-10\npreamp_gain = 5.0\n")
    with pytest.raises(measure.MeasureError, match="no such waveform file"):
        blocks.quantizer(tmp_path, VDDD, DAC2_STEPS)
    (tmp_path / "quantizer.log").write_text("preamp_delay = 2.0e-8\npreamp_gain = 5.0\n")
    with pytest.raises(blocks.BlockError, match="preamplifier delay"):
        blocks.quantizer(tmp_path, VDDD, DAC2_STEPS)


# ------------------------------------------------------------------ clock to DAC and retiming
PIN_LEAD = 0.06e-9
GATES = [f"{gate}_{unit}{leg}" for unit in ("hi", "lo") for gate in ("gp", "gn") for leg in "pn"]


def timing_waves(gate_delay=None, decision_delay=None, silent=()):
    """Pin, clkd, SR latch and DAC1 gate waves whose delays from the pin edge are known.

    gate_delay and decision_delay map (wave, position) to a delay; the rest take 2.0 ns, and
    1.4 ns for sq and 1.45 ns for sqb, its complement. clkd rises 1.6 ns after every pin edge.
    """
    gate_delay, decision_delay = gate_delay or {}, decision_delay or {}
    clocks = blocks.sequence_start("lo") + len(blocks.SEQUENCE) + 1
    time = np.arange(0, edge_at(clocks), STEP / 5)
    pins = [edge_at(clock) - PIN_LEAD for clock in range(clocks)]
    waves = {"time": time}
    waves["clk_pin"] = ramps(time, 0.0, [(pin + shift, level) for pin in pins
                                         for shift, level in ((0.0, VDDD), (TS / 2, 0.0))])
    waves["xq.clkd"] = ramps(time, 0.0, [(pin + shift, level) for pin in pins
                                         for shift, level in ((1.6e-9, VDDD), (TS / 2 + 1.6e-9, 0.0))])
    for unit in ("hi", "lo"):
        start = blocks.sequence_start(unit)
        steps = [(position, overdrive > 0) for position, (overdrive, direction) in enumerate(blocks.SEQUENCE) if direction]
        names = [name for name in GATES if name.endswith(unit + "p") or name.endswith(unit + "n")]
        for name in names + [f"xq.xc{unit}.sq", f"xq.xc{unit}.sqb"]:
            default = {"sq": 1.4e-9, "sqb": 1.45e-9}.get(name.split(".")[-1], 2.0e-9)
            delays = decision_delay if name.split(".")[-1] in ("sq", "sqb") else gate_delay
            complement = name.endswith(".sqb")
            changes = [(pins[start + position] + delays.get((name, position), default), VDDD * (high != complement))
                       for position, high in steps]
            waves[name] = ramps(time, VDDD * complement, [] if name in silent else changes)
    return waves


def position_of(overdrive):
    return next(index for index, (value, _) in enumerate(blocks.SEQUENCE) if value == overdrive)


def test_clock_to_dac_is_the_latest_gate_at_5mv():
    late = {("gn_lon", position_of(-5)): 2.3e-9, ("gp_hip", position_of(5)): 2.2e-9,
            ("gp_hip", position_of(1)): 2.9e-9}
    figures = blocks.quantizer_timing(timing_waves(gate_delay=late), VDDD)
    assert figures["clk_to_dac"] == pytest.approx(2.3e-9, abs=2e-12)
    swapped = {("gn_lon", position_of(-5)): 2.2e-9, ("gp_hip", position_of(5)): 2.3e-9}
    assert blocks.quantizer_timing(timing_waves(gate_delay=swapped), VDDD)["clk_to_dac"] == pytest.approx(2.3e-9, abs=2e-12)


def test_retiming_margin_is_the_latest_decision_at_half_a_millivolt():
    late = {("xq.xclo.sq", position_of(-0.5)): 1.55e-9, ("xq.xchi.sq", position_of(0.5)): 1.5e-9,
            ("xq.xchi.sq", position_of(0.1)): 1.7e-9}
    figures = blocks.quantizer_timing(timing_waves(decision_delay=late), VDDD)
    assert figures["retime_margin"] == pytest.approx(0.05e-9, abs=2e-12)
    swapped = {("xq.xclo.sq", position_of(-0.5)): 1.5e-9, ("xq.xchi.sq", position_of(0.5)): 1.55e-9}
    assert blocks.quantizer_timing(timing_waves(decision_delay=swapped), VDDD)["retime_margin"] == pytest.approx(0.05e-9, abs=2e-12)


def test_retiming_margin_waits_for_the_later_of_sq_and_sqb():
    late = {("xq.xchi.sqb", position_of(0.5)): 1.58e-9, ("xq.xchi.sq", position_of(0.5)): 1.52e-9}
    assert blocks.quantizer_timing(timing_waves(decision_delay=late), VDDD)["retime_margin"] == pytest.approx(0.02e-9, abs=2e-12)
    swapped = {("xq.xchi.sqb", position_of(0.5)): 1.52e-9, ("xq.xchi.sq", position_of(0.5)): 1.58e-9}
    assert blocks.quantizer_timing(timing_waves(decision_delay=swapped), VDDD)["retime_margin"] == pytest.approx(0.02e-9, abs=2e-12)


def test_decision_after_clkd_gives_a_negative_margin():
    late = {("xq.xchi.sq", position_of(-0.5)): 1.75e-9}
    assert blocks.quantizer_timing(timing_waves(decision_delay=late), VDDD)["retime_margin"] == pytest.approx(-0.15e-9, abs=2e-12)


def test_lost_retiming_decision_leaves_the_margin_out():
    notes = []
    waves = timing_waves()
    start = blocks.sequence_start("lo") + position_of(-0.5)
    # the -0.5 mV fall is the last decision of the sequence, so the latch simply stays high
    waves["xq.xclo.sq"] = np.where(waves["time"] < edge_at(start) - 1e-9, waves["xq.xclo.sq"], VDDD)
    figures = blocks.quantizer_timing(waves, VDDD, notes.append)
    assert "retime_margin" not in figures
    assert notes == ["note: lo made no fall decision at -0.5 mV, so the retiming margin is left out"]


def test_silent_dac_gate_fails():
    with pytest.raises(blocks.BlockError, match="did not switch"):
        blocks.quantizer_timing(timing_waves(silent=("gn_hin",)), VDDD)


def test_short_timing_run_fails():
    waves = timing_waves()
    kept = waves["time"] < edge_at(60)
    with pytest.raises(blocks.BlockError, match="clock pin edges"):
        blocks.quantizer_timing({name: values[kept] for name, values in waves.items()}, VDDD)


def test_timing_without_its_waves_fails():
    waves = timing_waves()
    del waves["xq.clkd"]
    with pytest.raises(measure.MeasureError, match="no waveform"):
        blocks.quantizer_timing(waves, VDDD)


def test_corner_conditions_from_header(tmp_path):
    (tmp_path / "header.spice").write_text(".lib x\n.temp 85\n.param vddd = 1.08\n")
    assert blocks.corner_conditions(tmp_path) == (85.0, 1.08)


def test_corner_conditions_without_vddd_fail(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 85\n")
    with pytest.raises(blocks.BlockError):
        blocks.corner_conditions(tmp_path)


# ------------------------------------------------------------------ DAC1 middle level
def dac1_levels(middle, disagreeing=0.0, outer=(25e-6, -25e-6)):
    return {(0, 0): outer[0], (1, 1): outer[1], (0, 1): middle, (1, 0): disagreeing}


@pytest.mark.parametrize("middle", [0.385e-6, -0.385e-6])
def test_middle_level_error_reads_the_loops_middle_code(middle):
    # the disagreeing pair carries the opposite error, which an average of the two would cancel
    error = blocks.middle_level_error(dac1_levels(middle, disagreeing=-middle))
    assert error == pytest.approx(middle / 25e-6)


def test_middle_level_error_is_taken_from_the_outer_midpoint():
    levels = dac1_levels(0.5e-6, outer=(26e-6, -25e-6))
    assert blocks.middle_level_error(levels) == pytest.approx(0.0)
    levels = dac1_levels(0.5e-6, outer=(25e-6, -26e-6))
    assert blocks.middle_level_error(levels) == pytest.approx(1e-6 / 25.5e-6)


@pytest.mark.parametrize("levels", [dac1_levels(0.0, outer=(-25e-6, 25e-6)), dac1_levels(0.0, outer=(1e-6, 1e-6))])
def test_middle_level_error_of_unopposed_levels_fails(levels):
    with pytest.raises(blocks.BlockError):
        blocks.middle_level_error(levels)


def test_middle_level_error_needs_every_code():
    levels = dac1_levels(0.0)
    del levels[0, 1]
    with pytest.raises(KeyError):
        blocks.middle_level_error(levels)
