#!/usr/bin/env python3
# ==============================================================================
# run.py  Sequencer testbench and reset test on Icarus
# ==============================================================================
"""Run the cocotb testbench and the reset test on the RTL and on the
synthesised gate-level netlist, then print seq_failures = N."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "seq_bench"
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog")
KIT_MODELS = [KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v"]
N_RST = 64


class SimulationError(Exception):
    pass


# ---------------------------------------------------------------- netlists

def netlists() -> dict[str, Path]:
    gates = BUILD / "wake_seq.spice"
    result = subprocess.run(
        [sys.executable, str(ROOT / "scripts" / "synth_seq.py"), "--out", str(gates)],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError("synthesis failed:\n" + result.stdout + result.stderr)
    return {"rtl": ROOT / "rtl" / "wake_seq.sv", "gates": gates.with_suffix(".v")}


# ---------------------------------------------------------------- cocotb testbench

def cocotb_failures(view: str, design: Path) -> int:
    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error

    build_dir = BUILD / f"cocotb_{view}"
    results_file = build_dir / "checks.txt"
    build_dir.mkdir(parents=True, exist_ok=True)
    results_file.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[design, *KIT_MODELS, HERE / "wake_seq_top.sv"],
            hdl_toplevel="wake_seq_top",
            build_dir=build_dir,
            timescale=("1ns", "1ps"),
            always=True,
            log_file=build_dir / "build.log",
        )
        results_xml = runner.test(
            test_module="test_wake_seq",
            hdl_toplevel="wake_seq_top",
            build_dir=build_dir,
            test_dir=HERE,
            extra_env={"SEQ_RESULTS": str(results_file), "SEQ_N_RST": str(N_RST),
                       "PYTHONPATH": str(HERE), "PYTHONDONTWRITEBYTECODE": "1"},
            results_xml=str(build_dir / "results.xml"),
            seed=1,
            log_file=build_dir / "test.log",
        )
        tests, failed_tests = get_results(Path(results_xml))
    except Exception as error:
        raise SimulationError(f"cocotb on {view} did not run: {error}") from error
    if tests == 0 or not results_file.exists():
        raise SimulationError(f"cocotb on {view} ran no tests")

    checks = failures = 0
    reported = 0
    for line in results_file.read_text().splitlines():
        name, test_checks, test_failures = line.split()
        checks += int(test_checks)
        failures += int(test_failures)
        reported += 1
        print(f"  {view:<6s} {name:<32s} {test_checks:>5s} checks {test_failures:>4s} failed")

    # A test that stopped before reporting counts once
    failures += max(tests - reported, 0)
    print(f"  {view:<6s} cocotb: {tests} tests, {failed_tests} failed, "
          f"{checks} checks, {failures} failed checks")
    return max(failures, failed_tests)


# ---------------------------------------------------------------- reset test
# The testbench files go first because their timescale carries over to the
# design files, which have none.

def reset_failures(view: str, design: Path) -> int:
    build_dir = BUILD / f"reset_{view}"
    build_dir.mkdir(parents=True, exist_ok=True)
    image = build_dir / "reset_tb.vvp"
    compile_log = build_dir / "compile.log"
    with compile_log.open("w") as log:
        result = subprocess.run(
            ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
             str(HERE / "reset_tb.sv"), str(HERE / "wake_seq_top.sv"),
             str(design), *map(str, KIT_MODELS)],
            stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"reset test on {view} did not compile, see {compile_log}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                            cwd=build_dir)
    (build_dir / "run.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^reset_failures = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or match is None:
        raise SimulationError(f"reset test on {view} did not finish")
    for line in result.stdout.splitlines():
        if line.startswith("reset_tb:"):
            print(f"  {view:<6s} {line}")
    return int(match.group(1))


# ---------------------------------------------------------------- main

def main() -> int:
    BUILD.mkdir(parents=True, exist_ok=True)
    total = 0
    try:
        for view, design in netlists().items():
            total += cocotb_failures(view, design)
            failures = reset_failures(view, design)
            print(f"  {view:<6s} reset test: {failures} failed checks")
            total += failures
    except SimulationError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"seq_failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
