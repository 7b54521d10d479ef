# ==============================================================================
# test_model.py  Known-answer tests of the loop model and its bench
# ==============================================================================

import dataclasses
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from prawakesigma import blocks
from prawakesigma.loop import LoopInputs
from prawakesigma.model import Circuit, Timing, simulate, tone_sndr

ROOT = Path(__file__).resolve().parent.parent

COUNT = 16384


@pytest.fixture(scope="module")
def design():
    return Circuit.from_design(LoopInputs())


@pytest.fixture(scope="module")
def ideal_sndr(design):
    return tone_sndr(design, count=COUNT)[0]


# ------------------------------------------------------------------ loop
def test_ideal_loop_sqnr(ideal_sndr):
    assert ideal_sndr > 60


def test_swapped_dac_sign_breaks_the_loop(design):
    dac1, dac2 = design.dac_levels()
    swapped = dataclasses.replace(design, dac1={key: -value for key, value in dac1.items()}, dac2=dac2)
    sndr, _ = tone_sndr(swapped, count=COUNT)
    assert sndr < 20


def test_ota_bandwidth_and_gain(design, ideal_sndr):
    fast = dataclasses.replace(design, ota_a0=500.0, ota_gbw=330e6)
    faster = dataclasses.replace(design, ota_a0=500.0, ota_gbw=660e6)
    low_gain = dataclasses.replace(design, ota_a0=5.0, ota_gbw=3.3e6)
    sndr_fast = tone_sndr(fast, count=COUNT)[0]
    assert abs(tone_sndr(faster, count=COUNT)[0] - sndr_fast) < 2.0
    assert tone_sndr(low_gain, count=COUNT)[0] < ideal_sndr - 6


def test_white_noise_sets_the_floor(design):
    # -50 dBFS of in-band noise: 0.125 V^2 * 1e-5 over 1 MHz
    sndr, _ = tone_sndr(design, count=COUNT, noise_density=0.125e-5 / 1e6)
    assert 44 < sndr < 48


def test_late_edge_for_small_overdrive(design):
    slow = Timing(np.array([1e-4, 1e-3, 5e-3, 5e-2]), np.array([6e-9, 4e-9, design.tau, design.tau]))
    timing = {(unit, direction): slow for unit in ("hi", "lo") for direction in ("rise", "fall")}
    late = dataclasses.replace(design, timing=timing)
    vin = 0.35 * np.sin(2 * np.pi * 5 * np.arange(4096) / 4096)
    assert simulate(late, vin).late_edges > 0
    assert simulate(design, vin).late_edges == 0
    assert slow.edge(2e-3) > slow.edge(5e-3)
    assert slow.edge(1e-6) > slow.edge(1e-4)


def test_hysteresis_moves_the_decision(design):
    vin = np.full(64, 0.2)
    plain = simulate(design, vin).codes
    shifted = simulate(dataclasses.replace(design, hysteresis_hi=8e-3, hysteresis_lo=8e-3), vin).codes
    assert not np.array_equal(plain, shifted)


# ------------------------------------------------------------------ bench outputs
def test_printed_values(tmp_path):
    log = tmp_path / "block.log"
    log.write_text("a = 1.5e-3\nb = -2\n")
    assert blocks.printed(log, ["a", "b"]) == {"a": 1.5e-3, "b": -2.0}
    log.write_text("a = 1.5e-3\n")
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["a", "b"])
    log.write_text("a = 1.5e-3\nb = nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["a", "b"])
    log.write_text("a = 1\nb = 2\nError: no such vector x\n")
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, ["a", "b"])


def test_crossing_directions():
    time = np.arange(5.0)
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert blocks.crossing(time, signal, 0.5, "rise") == pytest.approx(0.5)
    assert blocks.crossing(time, signal, 0.5, "fall") == pytest.approx(1.5)
    assert blocks.crossing(time, np.zeros(5), 0.5, None) is None


def run_bench(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDDD="1.2", SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py"), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_missing_block_runs_fail(tmp_path):
    result = run_bench(tmp_path, "--reuse")
    assert result.returncode != 0
    assert "sndr_db" not in result.stdout


def test_garbled_block_run_fails(tmp_path):
    (tmp_path / "passives.log").write_text("dac1_00 = 2.5e-05\ndac1_01 = garbled\n")
    result = run_bench(tmp_path, "--reuse")
    assert result.returncode != 0
    assert "passives.log" in result.stderr


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
