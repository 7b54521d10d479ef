# ==============================================================================
# test_run_times.py  Known-answer tests of the run time report
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import run_times  # noqa: E402


def run_folder(spec, bench, point, start, stop):
    folder = spec / bench / point
    folder.mkdir(parents=True)
    for name, stamp in (("cells.spice", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))
    return folder


def test_minutes_from_first_to_last_file(tmp_path):
    folder = run_folder(tmp_path, "dc", "tt", 1000.0, 1000.0 + 17 * 60)
    assert run_times.run_minutes(folder) == pytest.approx(17.0)


@pytest.mark.parametrize("first, second", [(("dc", 5.0), ("tone", 20.0)), (("dc", 20.0), ("tone", 5.0))])
def test_longest_run_comes_first(tmp_path, first, second):
    for bench, minutes in (first, second):
        run_folder(tmp_path, bench, "tt", 0.0, minutes * 60)
    rows = run_times.runs(tmp_path)
    assert [row[2] for row in rows] == pytest.approx([20.0, 5.0])
    assert rows[0][0] == (first if first[1] > second[1] else second)[0]


def test_folder_with_one_file_fails(tmp_path):
    folder = tmp_path / "dc" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("x\n")
    with pytest.raises(run_times.TimesError, match="fewer than two files"):
        run_times.runs(tmp_path)


def test_missing_or_empty_output_fails(tmp_path):
    with pytest.raises(run_times.TimesError, match="no such folder"):
        run_times.runs(tmp_path / "spec")
    with pytest.raises(run_times.TimesError, match="no run folders"):
        run_times.runs(tmp_path)
