# ==============================================================================
# test_tone_bench.py  Tone record figures and the model spread around it
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import post  # noqa: E402
import tone_bench  # noqa: E402
from prawakesigma import measure, spread  # noqa: E402
from prawakesigma.loop import LoopInputs  # noqa: E402
from prawakesigma.model import Circuit  # noqa: E402

VDD = 1.2
TS = 1 / 64e6
TONE_HZ = 125e3
CLOCKS = 600
VALID_CLOCK = 64
EDGE = 100e-12
CURRENTS = {"i(vvdda)": -1e-3, "i(vvddd)": -1e-4, "i(vbsup)": -1e-5, "i(vrefp)": -2e-5, "i(vrefn)": 2e-5}
POWER_MW = 1e3 * (VDD * 1e-3 + VDD * 1e-4 + VDD * 1e-5 + 0.85 * 2e-5 + 0.35 * 2e-5)


# ------------------------------------------------------------------ synthetic run
def clock_edge(index):
    """50% point of the rising clock edge, as the deck's pulse source puts it."""
    return 5e-9 + EDGE / 2 + index * TS


def first_order_codes():
    """Codes of a first-order three-level loop on a -6 dBFS sine sampled at the clock edges."""
    state, codes = 0.0, []
    for index in range(CLOCKS):
        state += 0.5 * math.sin(2 * math.pi * TONE_HZ * clock_edge(index)) - (codes[-1] if codes else 0)
        codes.append(int(np.clip(np.round(state), -1, 1)))
    return np.array(codes)


def ramp(points, at, low, high):
    points += [(at - EDGE / 2, low), (at + EDGE / 2, high)]


def write_run(folder, codes, valid=True, stop=None):
    clock, hi, lo, flag = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)], [(0.0, 0.0)]
    for index in range(CLOCKS):
        ramp(clock, clock_edge(index), 0.0, VDD)
        ramp(clock, clock_edge(index) + TS / 2, VDD, 0.0)
        code = codes[index]
        ramp(hi, clock_edge(index) + 3e-9, hi[-1][1], VDD * (code > 0))
        ramp(lo, clock_edge(index) + 3e-9, lo[-1][1], VDD * (code >= 0))
    if valid:
        ramp(flag, clock_edge(VALID_CLOCK) + 2e-9, 0.0, VDD)
    end = stop or clock_edge(CLOCKS - 1) + TS / 2
    time = np.unique(np.array([point[0] for wave in (clock, hi, lo, flag) for point in wave] + [end]))
    time = time[time <= end]
    columns = {"time": time}
    for name, wave in (("v(clk)", clock), ("v(d_hi)", hi), ("v(d_lo)", lo), ("v(valid)", flag)):
        columns[name] = np.interp(time, *np.array(wave).T)
    for name, value in CURRENTS.items():
        columns[name] = np.full(len(time), value)
    rows = [" " + " ".join(columns)]
    rows += [" " + " ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values())]
    (folder / "tone.dat").write_text("\n".join(rows) + "\n")


def printed(text):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in text.splitlines() if " = " in line}


# ------------------------------------------------------------------ record figures
def test_tone_report_reads_the_record_after_valid(tmp_path, capsys):
    codes = first_order_codes()
    write_run(tmp_path, codes)
    got, first = post.tone_report(tmp_path, VDD, VDD, TONE_HZ)

    record = codes[VALID_CLOCK:VALID_CLOCK + post.RECORD]
    assert first == pytest.approx(clock_edge(VALID_CLOCK), abs=1e-12)
    assert np.array_equal(got, record)
    assert np.array_equal(measure.read_codes(tmp_path / "tone_codes.txt", post.RECORD), record)

    sndr, level = measure.tone_figures(record, 1, 8, 2 * math.pi * TONE_HZ * clock_edge(VALID_CLOCK))
    figures = printed(capsys.readouterr().out)
    assert figures == {"sndr_db": f"{sndr:.3f}", "tone_dbfs": f"{level:.3f}", "power_mw": f"{POWER_MW:.4f}"}
    assert -6.5 < level < -5.5


def test_tone_report_without_valid_fails(tmp_path):
    write_run(tmp_path, first_order_codes(), valid=False)
    with pytest.raises(measure.MeasureError, match="valid"):
        post.tone_report(tmp_path, VDD, VDD, TONE_HZ)


def test_tone_report_of_a_short_run_fails(tmp_path):
    write_run(tmp_path, first_order_codes(), stop=clock_edge(VALID_CLOCK + 300))
    with pytest.raises(measure.MeasureError):
        post.tone_report(tmp_path, VDD, VDD, TONE_HZ)
    assert not (tmp_path / "tone_codes.txt").exists()


def test_tone_report_without_waveforms_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        post.tone_report(tmp_path, VDD, VDD, TONE_HZ)


# ------------------------------------------------------------------ model spread
def test_tone_gap_on_the_record_phase():
    circuit = Circuit.from_design(LoopInputs())
    codes = first_order_codes()[:post.RECORD]
    first = clock_edge(0)
    transistor, percentiles, share, standing = tone_bench.tone_gap(circuit, 1e-15, codes, first)

    phase = 2 * math.pi * TONE_HZ * first
    assert transistor == pytest.approx(measure.in_band_noise_dbfs(codes, 1, 8, phase))
    assert percentiles[10] <= percentiles[50] <= percentiles[90]
    assert 0 <= share <= 100
    assert standing["rank_below_pct"] <= share
    assert [standing[f"p{value}"] for value in (10, 50, 90)] == [percentiles[value] for value in (10, 50, 90)]
    again = tone_bench.tone_gap(circuit, 1e-15, codes, first)
    assert again[1] == percentiles
    assert set(percentiles) == set(spread.PERCENTILES)


# ------------------------------------------------------------------ failures
def run_bench(folder, *extra, drop=()):
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
           "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDDD": "1.2",
           "SIGNOFF_TEMP": "27"}
    for name in drop:
        env.pop(name)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "tone_bench.py"), *extra], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("drop", [("SIGNOFF_VDD",), ("SIGNOFF_DIR",), ("SIGNOFF_HEADER",)])
def test_bench_without_its_environment_fails(tmp_path, drop):
    result = run_bench(tmp_path, "--reuse", drop=drop)
    assert result.returncode != 0
    assert "not set" in result.stderr
    assert " = " not in result.stdout


def test_bench_without_block_runs_fails(tmp_path):
    write_run(tmp_path, first_order_codes())
    result = run_bench(tmp_path, "--reuse")
    assert result.returncode != 0
    assert "tone_noise_headroom_db" not in result.stdout
