# ==============================================================================
# test_datasheet.py  Worst-figure choice of the datasheet generator
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"


def run(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), str(output), "--run", "a test run"],
                          capture_output=True, text=True)


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def worst_line(text, about):
    lines = text.split("\n")
    index = next(number for number, line in enumerate(lines) if about in line)
    return lines[index + 2].strip()


@pytest.mark.parametrize("order", [(1.5, 0.5), (0.5, 1.5)])
def test_lower_bound_takes_least(tmp_path, order):
    write_values(tmp_path / "run", [f"wake_time,tt,{order[0]},us,schematic", f"wake_time,ss_cold,{order[1]},us,schematic",
                                    f"ota_ugbw,tt,{order[0] * 200},MHz,schematic", f"ota_ugbw,ff_hot,{order[1] * 200},MHz,schematic"])
    assert run(tmp_path / "run", tmp_path / "d.rst").returncode == 0
    text = (tmp_path / "d.rst").read_text()
    assert worst_line(text, "Power-down release to the first valid code") == "- 1.5"
    assert worst_line(text, "OTA unity-gain bandwidth") == "- 100"


def test_missing_run_fails(tmp_path):
    done = run(tmp_path / "absent", tmp_path / "d.rst")
    assert done.returncode != 0 and "missing" in done.stderr


def test_garbled_value_fails(tmp_path):
    write_values(tmp_path / "run", ["wake_time,tt,fast,us,schematic"])
    done = run(tmp_path / "run", tmp_path / "d.rst")
    assert done.returncode != 0 and "not a number" in done.stderr


def test_readme_table_replaced(tmp_path):
    write_values(tmp_path / "run", ["wake_time,tt,1.5,us,schematic", "wake_time,ss_cold,0.5,us,schematic"])
    readme = tmp_path / "README.md"
    readme.write_text("before\n<!-- results table: written by scripts/datasheet.py -->\nstale row\n"
                      "<!-- end of results table -->\nafter\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), str(tmp_path / "d.rst"), "--run", "a test run",
                           "--readme", str(readme)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = readme.read_text()
    assert "stale row" not in text and text.startswith("before\n") and text.endswith("after\n")
    assert "| Power-down release to the first valid code | at most 2 | 1.5 | us | tt |" in text


def test_readme_without_markers_fails(tmp_path):
    write_values(tmp_path / "run", ["wake_time,tt,1.5,us,schematic"])
    readme = tmp_path / "README.md"
    readme.write_text("no table here\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), str(tmp_path / "d.rst"), "--run", "a test run",
                           "--readme", str(readme)], capture_output=True, text=True)
    assert done.returncode != 0 and "markers" in done.stderr
    assert readme.read_text() == "no table here\n"
