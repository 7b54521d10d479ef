# ==============================================================================
# test_quantizer_stimulus.py  Schedule of the model bench's quantizer deck
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402


def points(text, name):
    line = next(line for line in text.split("\n") if line.startswith(name + " "))
    values = re.findall(r"(\S+)n (\S+)", line[line.index("pwl(") + 4:-1])
    return [(float(time) * 1e-9, float(value)) for time, value in values]


def level_at(series, time):
    before = [value for moment, value in series if moment <= time]
    return before[-1]


# ------------------------------------------------------------------ phases
def test_lo_phase_follows_hi_sequence():
    last_hi = model_bench.sequence_start("hi") + len(model_bench.SEQUENCE) - 1
    first_lo = model_bench.trial_clocks("lo")[0][0]
    assert first_lo - 1 > last_hi
    assert model_bench.sequence_start("lo") > model_bench.trial_clocks("lo")[-1][0]


def test_each_servo_runs_in_its_own_phase():
    text = model_bench.stimulus(1.2)
    switch = model_bench.edge(model_bench.phase_start("lo"))
    rate_hi = points(text, "Vratehi")
    rate_lo = points(text, "Vratelo")
    assert rate_hi[-1][0] < switch and rate_hi[-1][1] == 0
    assert max(value for time, value in rate_lo if time < switch) == 0
    assert max(value for _, value in rate_hi) > 0 and max(value for _, value in rate_lo) > 0


def test_p_follows_lo_servo_from_its_first_far_decision():
    text = model_bench.stimulus(1.2)
    select = points(text, "Vsel")
    first_far = model_bench.phase_start("lo")
    assert level_at(select, model_bench.edge(first_far) - 1e-12) == pytest.approx(1.0)
    assert level_at(select, model_bench.edge(first_far - 1) - 1e-12) == pytest.approx(0.0)


def test_overdrives_are_set_ahead_of_their_edges():
    text = model_bench.stimulus(1.2)
    offset = points(text, "Voff")
    for unit in ("hi", "lo"):
        for position, (overdrive, _) in enumerate(model_bench.SEQUENCE):
            clock = model_bench.sequence_start(unit) + position
            assert level_at(offset, model_bench.edge(clock)) == pytest.approx(overdrive * 1e-3)
