# ==============================================================================
# test_spread.py  In-band noise of code records and the model spread
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from prawakesigma import loop, measure, spread
from prawakesigma.loop import LoopInputs
from prawakesigma.model import Circuit

ROOT = Path(__file__).resolve().parent.parent
N = 512
BAND = 8


def sine(amplitude, cycles, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(N) / N + phase)


# ------------------------------------------------------------------ in-band noise
def test_in_band_noise_of_a_known_spur():
    # a 0.5e-3 spur is -66.02 dBFS against a full-scale sine
    codes = sine(0.5, 1) + sine(0.5e-3, 3)
    assert measure.in_band_noise_dbfs(codes, 1, BAND) == pytest.approx(-66.02, abs=0.05)


def test_in_band_noise_doubles_with_the_spur():
    quiet = measure.in_band_noise_dbfs(sine(0.5, 1) + sine(0.5e-3, 3), 1, BAND)
    loud = measure.in_band_noise_dbfs(sine(0.5, 1) + sine(1e-3, 3), 1, BAND)
    assert loud - quiet == pytest.approx(6.02, abs=0.05)


def test_in_band_noise_of_an_inverted_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.in_band_noise_dbfs(-(sine(0.5, 1) + sine(0.5e-3, 3)), 1, BAND)


def test_record_phase_is_found():
    assert spread.record_phase(sine(0.5, 1, 0.7), 1) == pytest.approx(0.7, abs=1e-6)
    assert spread.record_phase(sine(0.5, 1, -2.0), 1) == pytest.approx(-2.0, abs=1e-6)


# ------------------------------------------------------------------ codes file
def test_codes_file_is_read(tmp_path):
    path = tmp_path / "tone_codes.txt"
    np.savetxt(path, np.array([1, 0, -1, 0]), fmt="%d")
    assert list(measure.read_codes(path, 4)) == [1, 0, -1, 0]


@pytest.mark.parametrize("text", ["", "1\n0\nx\n", "1\n2\n0\n", "1.5\n0\n-1\n"])
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "tone_codes.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_codes(path)


def test_short_or_missing_codes_file_fails(tmp_path):
    path = tmp_path / "tone_codes.txt"
    np.savetxt(path, np.zeros(100), fmt="%d")
    with pytest.raises(measure.MeasureError):
        measure.read_codes(path, N)
    with pytest.raises(measure.MeasureError):
        measure.read_codes(tmp_path / "none.txt", N)


# ------------------------------------------------------------------ model spread
def test_spread_is_seeded_and_ordered():
    circuit = Circuit.from_design(LoopInputs())
    record = spread.Record(phase=0.3)
    first, percentiles = spread.tone_spread(circuit, record, 1e-15, 0.5e-3, variants=6)
    second, _ = spread.tone_spread(circuit, record, 1e-15, 0.5e-3, variants=6)
    assert np.array_equal(first, second)
    assert percentiles[10] <= percentiles[50] <= percentiles[90]
    assert -85 < percentiles[50] < -45
    assert spread.rank(first.max(), first) == 100.0
    assert spread.rank(first.min() - 1, first) == 0.0


def test_threshold_sigma_file(tmp_path):
    path = tmp_path / "threshold_sigma.csv"
    path.write_text("# made here\nname,value\nsigma_hi_mv,0.6\nsigma_lo_mv,0.8\nsigma_spacing_mv,1.2\nsamples,20\n")
    assert loop.read_threshold_sigma(path) == pytest.approx(1.2e-3 / math.sqrt(2))
    path.write_text("# made here\nname,value\nsigma_hi_mv,0.6\n")
    with pytest.raises(loop.CellError):
        loop.read_threshold_sigma(path)
    path.write_text("sigma_hi_mv,0.6\nsigma_spacing_mv,garbled\n")
    with pytest.raises(loop.CellError):
        loop.read_threshold_sigma(path)
    with pytest.raises(loop.CellError):
        loop.read_threshold_sigma(tmp_path / "none.csv")


# ------------------------------------------------------------------ standing of the record
def test_standing_of_a_known_record():
    figures = spread.standing(3.0, np.arange(10.0), count=10)
    assert figures == pytest.approx({"rank_below_pct": 30.0, "p10": 0.9, "p50": 4.5, "p90": 8.1})
    assert spread.rank(3.0, np.arange(10.0)) == pytest.approx(40.0)


@pytest.mark.parametrize("order", [1, -1])
def test_standing_does_not_hang_on_the_order(order):
    variants = np.array([-61.0, -57.5, -64.2, -59.0, -55.1])[::order]
    assert spread.standing(-58.0, variants)["rank_below_pct"] == pytest.approx(60.0)
    assert spread.standing(-66.0, variants)["rank_below_pct"] == 0.0
    assert spread.standing(-50.0, variants)["rank_below_pct"] == 100.0
    assert spread.standing(-58.0, variants)["p50"] == pytest.approx(-59.0)


@pytest.mark.parametrize("record, variants", [
    (-58.0, []),
    (None, [-60.0, -59.0]),
    ("low", [-60.0, -59.0]),
    (-58.0, [-60.0, "x"]),
    (-58.0, [-60.0, float("nan")]),
    (float("inf"), [-60.0, -59.0]),
    (-58.0, [[-60.0, -59.0]]),
])
def test_standing_of_a_missing_or_garbled_input_fails(record, variants):
    with pytest.raises(measure.MeasureError):
        spread.standing(record, variants)


def test_standing_with_a_variant_short_fails():
    with pytest.raises(measure.MeasureError, match="29 model variants, 30 expected"):
        spread.standing(-58.0, np.linspace(-62, -55, 29), count=30)


def test_tone_spread_script_fails_on_a_missing_codes_file(tmp_path):
    import subprocess
    result = subprocess.run([sys.executable, str(ROOT / "review" / "tone_spread.py"), str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "transistor_noise_dbfs" not in result.stdout
