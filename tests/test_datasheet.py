# ==============================================================================
# test_datasheet.py  Datasheet and README results from a sign-off run
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"
CASE = ROOT / "tests" / "cases" / "datasheet"
START = "<!-- results: written by scripts/datasheet.py from a sign-off run -->"
END = "<!-- end of results -->"

# Numbers of the README section that are design values, test levels, limits or citations
DESIGN_NUMBERS = {"1e-3", "3e-4", "4", "9", "58", "30", "2.18", "2.23", "5.8", "2.21", "2.17", "18", "0", "-40", "-60", "-0.45", "+0.45", "20",
                  "3"}


# ------------------------------------------------------------------ runs
def case_run(tmp_path, values=None, tone=None):
    """A copy of the synthetic run and its block runs, with values.csv or the tone log replaced where given."""
    shutil.copytree(CASE, tmp_path / "runs")
    run = tmp_path / "runs" / "prawakesigma"
    if values is not None:
        (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values) + "\n")
    if tone is not None:
        (run / "spec" / "tone" / "tt" / "command.log").write_text(tone)
    return run


def run(folder, output, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), "--run", "a test run", *extra],
                          capture_output=True, text=True)


def run_with_readme(folder, tmp_path, text=None):
    readme = tmp_path / "README.md"
    readme.write_text(text if text is not None else f"before\n{START}\nstale row\n{END}\nafter\n")
    blocks = [str(folder.parent / "core"), str(folder.parent / "quantizer")]
    return run(folder, tmp_path / "d.rst", "--blocks", *blocks, "--readme", str(readme)), readme


def worst_line(text, about):
    lines = text.split("\n")
    index = next(number for number, line in enumerate(lines) if about in line)
    return lines[index + 2].strip()


def tone_log(drop=(), replace=None):
    text = (CASE / "prawakesigma" / "spec" / "tone" / "tt" / "command.log").read_text()
    lines = [line for line in text.split("\n") if line.split(" = ")[0] not in drop]
    text = "\n".join(lines)
    return text.replace(*replace) if replace else text


# ------------------------------------------------------------------ worst figure
@pytest.mark.parametrize("order", [(1.5, 0.5), (0.5, 1.5)])
def test_lower_bound_takes_least(tmp_path, order):
    original = (CASE / "prawakesigma" / "spec" / "values.csv").read_text().split("\n")[1:]
    kept = [line for line in original if line and not line.startswith(("wake_time,", "ota_ugbw,"))]
    folder = case_run(tmp_path, kept + [
        f"wake_time,tt,{order[0]},us,schematic", f"wake_time,ss_cold,{order[1]},us,schematic",
        f"ota_ugbw,tt,{order[0] * 200},MHz,schematic", f"ota_ugbw,ff_hot,{order[1] * 200},MHz,schematic"])
    done = run(folder, tmp_path / "d.rst")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "d.rst").read_text()
    assert worst_line(text, "Power-down release to the first valid code") == "- 1.5"
    assert worst_line(text, "OTA unity-gain bandwidth") == "- 100"


def test_missing_run_fails(tmp_path):
    done = run(tmp_path / "absent", tmp_path / "d.rst")
    assert done.returncode != 0 and "missing" in done.stderr


def test_garbled_value_fails(tmp_path):
    folder = case_run(tmp_path, ["wake_time,tt,fast,us,schematic"])
    done = run(folder, tmp_path / "d.rst")
    assert done.returncode != 0 and "not a number" in done.stderr


# ------------------------------------------------------------------ tone record figures
def tone_table(text):
    section = text.split("4.1 Tone record and model variants")[1]
    return {label: value for label, value in re.findall(r"\* - (.+)\n     - (.+)\n", section)}


def test_tone_figures_beside_the_agreement_row(tmp_path):
    done = run(case_run(tmp_path), tmp_path / "d.rst")
    assert done.returncode == 0, done.stderr
    figures = tone_table((tmp_path / "d.rst").read_text())
    assert figures["In-band noise of the transistor record"] == "-63.10"
    assert figures["10th percentile of the model variants"] == "-61.88"
    assert figures["Median of the model variants"] == "-58.21"
    assert figures["90th percentile of the model variants"] == "-55.69"
    assert figures["Model variants with less in-band noise than the transistor record"] == "6.7"


def test_tone_figures_of_an_earlier_run(tmp_path):
    folder = case_run(tmp_path, tone=tone_log(drop=("model_p10_dbfs", "tone_rank_below_pct")))
    done = run(folder, tmp_path / "d.rst")
    assert done.returncode == 0, done.stderr
    figures = tone_table((tmp_path / "d.rst").read_text())
    assert figures["10th percentile of the model variants"] == "not printed by this run"
    assert figures["Model variants with less in-band noise than the transistor record"] == "not printed by this run"
    assert figures["Median of the model variants"] == "-58.21"


@pytest.mark.parametrize("tone", [
    tone_log(drop=("model_median_dbfs",)),
    tone_log(drop=("tone_noise_dbfs",)),
    tone_log(replace=("model_p10_dbfs = -61.880", "model_p10_dbfs = low")),
    tone_log(replace=("model_p90_dbfs = -55.693", "model_p90_dbfs = nan")),
    tone_log() + "\nmodel_p10_dbfs = -61.880\n",
])
def test_missing_or_garbled_tone_figure_fails(tmp_path, tone):
    done = run(case_run(tmp_path, tone=tone), tmp_path / "d.rst")
    assert done.returncode != 0 and "datasheet:" in done.stderr
    assert not (tmp_path / "d.rst").exists()


def test_missing_tone_log_fails(tmp_path):
    folder = case_run(tmp_path)
    (folder / "spec" / "tone" / "tt" / "command.log").unlink()
    done = run(folder, tmp_path / "d.rst")
    assert done.returncode != 0 and "missing" in done.stderr


# ------------------------------------------------------------------ README section
def section_of(readme):
    return readme.read_text().split(START)[1].split(END)[0]


def test_readme_section_figures_come_from_the_run(tmp_path):
    done, readme = run_with_readme(case_run(tmp_path), tmp_path)
    assert done.returncode == 0, done.stderr
    text = readme.read_text()
    assert "stale row" not in text and text.startswith("before\n") and text.endswith("after\n")
    assert "| Power-down release to the first valid code | at most 2 | 1.07 | us | ss_hot |" in text

    prose = "\n".join(line for line in section_of(readme).split("\n") if not line.startswith("|"))
    for phrase in ["from a test run, which ended SIGNOFF PASS for the modulator and the drawn core, and SIGNOFF OPEN "
                   "for the drawn quantizer path",
                   "59.23 dB (ss_cold sample 2) against the limit of 58 dB",
                   "the tone at tt gives 57.66 dB, with its in-band noise 7.412 dB below the 90th percentile",
                   "within 12.5 ps of each other at tt, ss_hot, ss_cold and ff_hot",
                   re.compile(r"18\.83 dB at -40 dBFS \(\w+\) and 1\.948 dB at -60 dBFS \(\w+\) at worst, "
                              r"against 18 and 0 dB, which both rows meet"),
                   "by 0.00586 FS at most",
                   "sigma of 2.04 mV",
                   "gives 59.47 dB at ff_hot against the limit of 58 dB",
                   "3.118 ns from clock to DAC at ss_hot"]:
        assert phrase.search(prose) if isinstance(phrase, re.Pattern) else phrase in prose

    # every other number is a design value, a limit or a citation
    run_numbers = {"59.23", "2", "57.66", "7.412", "12.5", "18.83", "1.948", "0.00586", "2.04", "59.47", "3.118"}
    numbers = re.findall(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e-?\d+)?(?![\w])", prose)
    assert set(numbers) <= run_numbers | DESIGN_NUMBERS, set(numbers) - run_numbers - DESIGN_NUMBERS


@pytest.mark.parametrize("row", ["sndr_peak", "tone_agreement", "sndr_level_m40", "model_agreement",
                                 "sndr_thresholds_inward"])
def test_readme_without_a_quoted_row_fails(tmp_path, row):
    original = (CASE / "prawakesigma" / "spec" / "values.csv").read_text().split("\n")[1:]
    folder = case_run(tmp_path, [line for line in original if line and not line.startswith(row + ",")])
    done, readme = run_with_readme(folder, tmp_path)
    assert done.returncode != 0 and row in done.stderr
    assert "stale row" in readme.read_text()


def test_readme_without_a_model_log_fails(tmp_path):
    folder = case_run(tmp_path)
    (folder / "spec" / "model" / "ss_cold" / "command.log").unlink()
    done, readme = run_with_readme(folder, tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr
    assert "stale row" in readme.read_text()


def test_readme_without_the_quantizer_run_fails(tmp_path):
    folder = case_run(tmp_path)
    shutil.rmtree(folder.parent / "quantizer")
    done, readme = run_with_readme(folder, tmp_path)
    assert done.returncode != 0 and "missing" in done.stderr
    assert "stale row" in readme.read_text()


def test_readme_without_markers_fails(tmp_path):
    done, readme = run_with_readme(case_run(tmp_path), tmp_path, "no table here\n")
    assert done.returncode != 0 and "markers" in done.stderr
    assert readme.read_text() == "no table here\n"


def test_readme_says_when_a_low_level_row_misses(tmp_path):
    original = (CASE / "prawakesigma" / "spec" / "values.csv").read_text().split("\n")[1:]
    lines = [line.replace("sndr_level_m60,ss_cold,1.948", "sndr_level_m60,ss_cold,-2.918") for line in original if line]
    done, readme = run_with_readme(case_run(tmp_path, lines), tmp_path)
    assert done.returncode == 0, done.stderr
    prose = section_of(readme)
    assert "-2.918 dB at -60 dBFS (ss_cold)" in prose
    assert "the rows that miss stand open in signoff/pending" in prose and "which both rows meet" not in prose
