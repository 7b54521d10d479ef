# ==============================================================================
# test_model_low_level.py  Low-level figures of the model bench
# ==============================================================================

import dataclasses
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench  # noqa: E402
from prawakesigma.loop import LoopInputs  # noqa: E402
from prawakesigma.model import Circuit  # noqa: E402

COUNT = 16384


def test_design_loop_answers_at_low_levels():
    figures = dict(model_bench.low_level(Circuit.from_design(LoopInputs()), 0.0, COUNT, note=lambda text: None))
    assert set(figures) == {"sndr_m40_db", "sndr_m60_db"}
    assert figures["sndr_m40_db"] > 18
    assert figures["sndr_m60_db"] > model_bench.SILENT_DB


def test_silent_record_is_printed_under_every_row():
    # thresholds far outside the swing at p: every code stays at the middle level
    design = Circuit.from_design(LoopInputs())
    deaf = dataclasses.replace(design, threshold_hi=50.0, threshold_lo=-50.0)
    notes = []
    figures = dict(model_bench.low_level(deaf, 0.0, COUNT, note=notes.append))
    assert figures == {"sndr_m40_db": model_bench.SILENT_DB, "sndr_m60_db": model_bench.SILENT_DB}
    assert len(notes) == 2 and all("every code" in text for text in notes)
