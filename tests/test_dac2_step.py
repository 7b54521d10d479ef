# ==============================================================================
# test_dac2_step.py  Parsing and failure paths of the DAC2 step script
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "review"))
import dac2_step  # noqa: E402
from dac2_step import StepError  # noqa: E402


def good_values():
    values = {name: 1.0 + index / 10 for index, name in enumerate(dac2_step.TIMES)}
    values.update({name: 1.87 for name in dac2_step.STEPS})
    return values


def log_of(values):
    lines = ["No. of Data Rows : 20523", "cell_rise_t50       =  1.194485e-08"]
    lines += [f"{name} = {value:e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def fake_ngspice(folder, text, code=0):
    """A stand-in for ngspice that prints text and exits with code."""
    (folder / "printed.txt").write_text(text)
    script = folder / "fake_ngspice"
    script.write_text(f"#!/bin/sh\ncat {folder / 'printed.txt'}\nexit {code}\n")
    script.chmod(0o755)
    return str(script)


# ------------------------------------------------------------------ printed figures
def test_figures_read_every_name():
    values = good_values()
    assert dac2_step.figures(log_of(values), dac2_step.TIMES + dac2_step.STEPS) == pytest.approx(values)


def test_meas_lines_are_not_taken_for_figures():
    with pytest.raises(StepError, match="cell_t50_rise_ns printed 0 times"):
        dac2_step.figures("cell_rise_t50       =  1.194485e-08\n", ["cell_t50_rise_ns"])


@pytest.mark.parametrize("text, message", [
    ("", "printed 0 times"),
    ("cell_t50_rise_ns = 1.9\ncell_t50_rise_ns = 1.9\n", "printed 2 times"),
    ("cell_t50_rise_ns = nan\n", "not finite"),
    ("cell_t50_rise_ns = no\n", "not a number"),
])
def test_figures_refuse_a_bad_value(text, message):
    with pytest.raises(StepError, match=message):
        dac2_step.figures(text, ["cell_t50_rise_ns"])


@pytest.mark.parametrize("name, value", [("fine_t90_fall_ns", 0.0), ("lumped_t50_rise_ns", -0.2),
                                         ("cell_step_ua", 0.0)])
def test_validate_refuses_zero_times_and_steps(name, value):
    values = good_values()
    values[name] = value
    with pytest.raises(StepError, match=name):
        dac2_step.validate(values)


# ------------------------------------------------------------------ simulator log
@pytest.mark.parametrize("text, messages, code, message", [
    ("", "", 0, "no simulator output"),
    ("cell_step_ua = 1.8\n", "", 1, "exited with 1"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n", "", 0, "Timestep too small"),
    ("cell_step_ua = 1.8\n", "Error: no such vector cell_rise_t50\n", 0, "no such vector"),
    ("tran simulation(s) aborted\n", "", 0, "aborted"),
])
def test_check_log_fails_a_broken_run(text, messages, code, message):
    with pytest.raises(StepError, match=message):
        dac2_step.check_log(text, messages, code)


def test_check_log_passes_a_clean_run():
    dac2_step.check_log(log_of(good_values()), "Note: Simulation executed from .control section\n")


# ------------------------------------------------------------------ corners and deck
def test_header_follows_the_corner():
    corners = dac2_step.corners()
    slow = dac2_step.header(corners["ss_cold"], models="/kit")
    assert ".lib /kit/cornerMOSlv.lib mos_ss" in slow
    assert ".lib /kit/cornerRES.lib res_wcs" in slow
    assert ".temp 0\n" in slow
    assert ".param vddd=1.08\n" in slow
    typical = dac2_step.header(corners["tt"], models="/kit")
    assert ".lib /kit/cornerCAP.lib cap_typ" in typical
    assert ".param vdd=1.2\n" in typical


def test_deck_keeps_its_title_line_first(tmp_path):
    template = tmp_path / "benches" / "step.sp"
    template.parent.mkdir()
    template.write_text("title of the deck\n.include ../cells/dac2.spice\nR1 a 0 1k\n.end\n")
    lines = dac2_step.deck_text(template, "/runs/header.spice").split("\n")
    assert lines[0] == "title of the deck"
    assert lines[1] == ".include /runs/header.spice"
    assert lines[2] == f".include {(tmp_path / 'cells' / 'dac2.spice').resolve()}"


# ------------------------------------------------------------------ whole script
def test_script_prints_the_table(tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, log_of(good_values()))
    assert dac2_step.main(["--corners", "tt", "--out", str(tmp_path / "runs"), "--ngspice", ngspice]) == 0
    printed = capsys.readouterr().out
    assert "32 matched" in printed
    assert (tmp_path / "runs" / "tt" / "header.spice").is_file()


@pytest.mark.parametrize("drop", ["fine_t90_fall_ns", "lumped_step_ua"])
def test_script_fails_on_a_missing_value(tmp_path, capsys, drop):
    values = good_values()
    del values[drop]
    ngspice = fake_ngspice(tmp_path, log_of(values))
    assert dac2_step.main(["--corners", "tt", "--out", str(tmp_path / "runs"), "--ngspice", ngspice]) == 1
    captured = capsys.readouterr()
    assert drop in captured.err
    assert captured.out == ""


def test_script_fails_on_a_simulator_error(tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, log_of(good_values()) + "Timestep too small\n")
    assert dac2_step.main(["--corners", "tt", "--out", str(tmp_path / "runs"), "--ngspice", ngspice]) == 1
    assert "Timestep too small" in capsys.readouterr().err


def test_script_fails_on_an_exit_code(tmp_path, capsys):
    ngspice = fake_ngspice(tmp_path, log_of(good_values()), code=1)
    assert dac2_step.main(["--corners", "tt", "--out", str(tmp_path / "runs"), "--ngspice", ngspice]) == 1
    assert "exited with 1" in capsys.readouterr().err


def test_script_refuses_an_unknown_corner(tmp_path, capsys):
    assert dac2_step.main(["--corners", "tt_cold", "--out", str(tmp_path / "runs")]) == 1
    assert "tt_cold" in capsys.readouterr().err


# ------------------------------------------------------------------ table
def test_table_takes_differences_against_32_segments():
    values = good_values()
    values.update({"lumped_t50_rise_ns": 0.1, "cell_t50_rise_ns": 1.8, "fine_t50_rise_ns": 2.0,
                   "matched_t50_rise_ns": 1.9})
    row = next(line for line in dac2_step.table({"tt": values}).split("\n") if " rise " in line and " t50 " in line)
    assert row.split()[3:] == ["0.100", "1.800", "2.000", "1.900", "-0.200", "-1.900", "0.900", "0.947"]


def test_unit_length_is_read_from_the_cell(tmp_path):
    cell = tmp_path / "dac2.spice"
    cell.write_text("".join(f"XRHIP{index} a b vss rppd w=0.5u l=61.48u\n" for index in range(1, 9)))
    assert dac2_step.unit_length(cell) == pytest.approx(491.84e-6)
    cell.write_text("XRHIP1 a b vss rppd w=0.5u l=61.48u\n")
    with pytest.raises(dac2_step.StepError, match="1 XRHIP segments"):
        dac2_step.unit_length(cell)
