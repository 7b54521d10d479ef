# ==============================================================================
# test_quantizer_servo.py  Schedule of the quantizer bench's servo
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import quantizer_servo as servo  # noqa: E402


@pytest.fixture(scope="module")
def clocks():
    return servo.schedule()


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    out = tmp_path_factory.mktemp("servo") / "quantizer_servo.spice"
    servo.write(out)
    return out.read_text()


# ------------------------------------------------------------------ schedule
def test_every_trial_and_test_follows_a_far_decision(clocks):
    bases = dict(servo.UNITS)
    for previous, current in zip(clocks, clocks[1:]):
        unit, offset, step, label = current
        if step or (label and label.endswith(("_a", "_b"))):
            assert previous[0] == unit
            far = previous[1] - bases[unit]
            assert abs(far) == pytest.approx(servo.FAR)
            moved = offset - bases[unit]
            # a trial sits on the threshold, a test beyond it on the far decision's other side
            assert moved == 0 or moved * far < 0


def test_rising_tests_come_after_a_low_decision(clocks):
    bases = dict(servo.UNITS)
    for previous, (unit, offset, _, label) in zip(clocks, clocks[1:]):
        if label and label.endswith("_a"):
            assert previous[1] - bases[unit] < 0 < offset - bases[unit]
        if label and label.endswith("_b"):
            assert previous[1] - bases[unit] > 0 > offset - bases[unit]


def test_searches_span_the_offsets_and_end_fine():
    assert sum(servo.RISE_STEPS) + servo.RISE_STEPS[-1] == pytest.approx(8e-3)
    assert sum(servo.FALL_STEPS) + servo.FALL_STEPS[-1] == pytest.approx(4e-3)
    assert servo.RISE_STEPS[-1] <= 20e-6 and servo.FALL_STEPS[-1] <= 20e-6


def test_servo_moves_only_on_trials(clocks):
    trials = [clock for clock, (_, offset, step, _) in enumerate(clocks) if step]
    assert len(trials) == 2 * (len(servo.RISE_STEPS) + len(servo.FALL_STEPS))


# ------------------------------------------------------------------ written deck
def test_sources_run_forward_in_time(deck):
    for name in ("Venvhi", "Venvlo", "Voff"):
        body = re.search(rf"^{name}\s.*?pwl\((.*?)\)", deck, re.MULTILINE | re.DOTALL)[1]
        times = [float(value) for value in re.findall(r"([\d.]+)n\s", body.replace("+", " "))]
        assert times == sorted(times)
        assert len(set(times)) == len(times)


def test_measures_sit_on_the_labelled_edges(deck, clocks):
    labels = {label: clock for clock, (_, _, _, label) in enumerate(clocks) if label}
    line = re.search(r"^\.meas tran thi_0p5mv_a .*$", deck, re.MULTILINE)[0]
    target = float(re.search(r"targ .* td=([\d.]+)n", line)[1]) * 1e-9
    assert target == pytest.approx(servo.edge(labels["hi_0p5mv_a"]) - 0.05e-9, abs=1e-12)


def test_every_figure_is_written(deck):
    for name in ("clk_to_dac_ns", "retime_margin_ns", "clkd_ns", "tdec_5mv_ns", "tdec_0p5mv_ns",
                 "servo_hi_mv", "servo_lo_mv", "hysteresis_hi_mv", "hysteresis_lo_mv"):
        assert re.search(rf"^\.meas tran {name} param=", deck, re.MULTILINE)
