# ==============================================================================
# test_threshold_sweep.py  Cases of the threshold sweep
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "review"))
import threshold_sweep  # noqa: E402
from prawakesigma import blocks  # noqa: E402
from prawakesigma.loop import LoopInputs  # noqa: E402
from prawakesigma.model import Circuit  # noqa: E402

SIGMA = 1.5e-3


@pytest.fixture
def circuits():
    return {"tt": (Circuit.from_design(LoopInputs()), 1e-18)}


def test_moves_widen_for_positive_steps(circuits):
    circuit = circuits["tt"][0]
    rows = {label: case for corner, study, label, case in threshold_sweep.cases(circuits, SIGMA) if study == "move"}
    assert rows["hi +2 mV"].threshold_hi == pytest.approx(circuit.threshold_hi + 2e-3)
    assert rows["hi +2 mV"].threshold_lo == pytest.approx(circuit.threshold_lo)
    assert rows["lo -2 mV"].threshold_lo == pytest.approx(circuit.threshold_lo + 2e-3)
    assert rows["both +2 mV"].threshold_hi - rows["both +2 mV"].threshold_lo == pytest.approx(
        circuit.threshold_hi - circuit.threshold_lo + 4e-3)


def test_scales_keep_the_shifted_rows(circuits):
    circuit = circuits["tt"][0]
    rows = {label: case for corner, study, label, case in threshold_sweep.cases(circuits, SIGMA) if study == "scale"}
    assert len(rows) == 3 * len(threshold_sweep.SCALES)
    wide = rows["x1.1"]
    assert wide.threshold_hi == pytest.approx(1.1 * circuit.threshold_hi)
    narrow = rows["x1.1 inward"]
    assert narrow.threshold_hi - narrow.threshold_lo < wide.threshold_hi - wide.threshold_lo
    assert rows["x1.1 outward"].threshold_hi > wide.threshold_hi


def test_low_cases_cover_every_level_and_scale(circuits):
    lows = threshold_sweep.low_cases(circuits)
    assert len(lows) == 2 * len(threshold_sweep.LOW_SCALES)
    assert {level for _, level, _, _ in lows} == {-40.0, -60.0}


def test_missing_run_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no model bench run"):
        threshold_sweep.corner_circuit("tt", tmp_path)
