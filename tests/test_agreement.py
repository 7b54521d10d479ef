# ==============================================================================
# test_agreement.py  Code picking of the agreement staircase
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import agreement_bench  # noqa: E402
from prawakesigma.measure import MeasureError  # noqa: E402

TS = 15.625e-9
SETTLE = 4
COUNT = 8


def record(first, second, gap=3, extra=2):
    """Edge times, codes and step time of a staircase whose settling codes are +1 and gap codes 0."""
    codes = np.concatenate([np.ones(SETTLE), first, np.zeros(gap), np.ones(SETTLE), second, np.zeros(extra)])
    times = 1e-6 + np.arange(len(codes)) * TS
    step = times[SETTLE + COUNT + gap - 1] + TS / 2
    return times, codes.astype(int), step


# ------------------------------------------------------------------ known means
@pytest.mark.parametrize("low, high", [((-1, 0), (1, 0)), ((1, 0), (-1, 0))])
def test_levels_in_either_order(low, high):
    first = np.resize(low, COUNT)
    second = np.resize(high, COUNT)
    before, after = agreement_bench.level_codes(*record(first, second), settle=SETTLE, count=COUNT)
    assert before.mean() == pytest.approx(np.mean(low))
    assert after.mean() == pytest.approx(np.mean(high))


def test_settling_and_gap_codes_left_out():
    first = np.array([-1, -1, 0, -1, -1, 0, -1, -1])
    second = np.array([1, 0, 0, 1, 0, 0, 1, 0])
    before, after = agreement_bench.level_codes(*record(first, second, gap=5), settle=SETTLE, count=COUNT)
    np.testing.assert_array_equal(before, first)
    np.testing.assert_array_equal(after, second)


def test_bench_staircase_fits_its_run():
    last_first = 69 + agreement_bench.SETTLE + agreement_bench.CODES - 1
    assert agreement_bench.edge(last_first) + agreement_bench.READ_DELAY < agreement_bench.step_time() - TS
    assert agreement_bench.step_time() < agreement_bench.edge(agreement_bench.STEP_AFTER + 1)
    last_second = agreement_bench.STEP_AFTER + agreement_bench.SETTLE + agreement_bench.CODES
    assert agreement_bench.edge(last_second) + agreement_bench.READ_DELAY < agreement_bench.stop_time()


# ------------------------------------------------------------------ bad records
def test_short_second_level_raises():
    times, codes, step = record(-np.ones(COUNT), np.ones(COUNT), extra=0)
    with pytest.raises(MeasureError):
        agreement_bench.level_codes(times[:-1], codes[:-1], step, settle=SETTLE, count=COUNT)


def test_short_first_level_raises():
    times, codes, step = record(-np.ones(COUNT), np.ones(COUNT))
    with pytest.raises(MeasureError):
        agreement_bench.level_codes(times[5:], codes[5:], step, settle=SETTLE, count=COUNT)


@pytest.mark.parametrize("garble", ["code", "time", "length"])
def test_garbled_record_raises(garble):
    times, codes, step = record(-np.ones(COUNT), np.ones(COUNT))
    if garble == "code":
        codes[10] = 2
    elif garble == "time":
        times[10] = times[9]
    else:
        codes = codes[:-1]
    with pytest.raises(MeasureError):
        agreement_bench.level_codes(times, codes, step, settle=SETTLE, count=COUNT)
