# ==============================================================================
# test_centre.py  Loop fit, corner figures and cell values
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from prawakesigma import loop, model
from prawakesigma.loop import FULL_SCALE, TS, LoopInputs, design

ROOT = Path(__file__).resolve().parent.parent
ELD = 0.13 * TS


def ideal_cells():
    values = design(LoopInputs(skew=1.0))
    return {"rin": values["rin_ohm"], "c1": values["c1_f"], "r3": values["r3_ohm"], "r4": values["r4_ohm"],
            "c3": values["c3_side_f"], "rc": values["rc_ohm"], "rdac1": values["rin_ohm"]}


def ideal_blocks(cells, **changes):
    blocks = dict(cells, cvg=0.0, cp=1e-18, tau=ELD, tau2=0.0, th_hi=0.011, th_lo=-0.011, hysteresis_hi=0.0,
                  hysteresis_lo=0.0, ota_a0=1e6, ota_gbw=1e12, noise_power=1e-12, edge_hi_rise=ELD,
                  edge_hi_fall=ELD, edge_lo_rise=ELD, edge_lo_fall=ELD)
    for dac, resistance in (("dac1", cells["rdac1"]), ("dac2", cells["rc"])):
        for hi in (0, 1):
            for lo in (0, 1):
                blocks[f"{dac}_{hi}{lo}"] = -(hi + lo - 1) * FULL_SCALE / resistance
    blocks.update(changes)
    return blocks


# ------------------------------------------------------------------ fit
def test_fit_of_the_ideal_loop_returns_its_values():
    cells = ideal_cells()
    values, error = model.fit_values(cells, ideal_blocks(cells), ELD)
    assert error < 1e-3
    for name in ("c1", "c3", "r4", "rc"):
        assert values[name] == pytest.approx(cells[name], rel=0.01)


def test_fit_makes_up_for_the_dac2_lag():
    cells = ideal_cells()
    lagging = ideal_blocks(cells, tau2=15e-9)
    values, error = model.fit_values(cells, lagging, ELD)
    target = model.ideal_response(ELD, 0.011)
    before = model.pulse_response(model.corner_circuit(cells, cells, lagging))
    after = model.pulse_response(model.corner_circuit(values, cells, lagging))
    assert np.abs(after - target).max() < 0.5 * np.abs(before - target).max()
    assert values["rc"] < cells["rc"]


def test_ideal_pulse_response_matches_the_ntf():
    # NTF = (1 - z^-1)^2 gives a loop response of -(n + 1) at sample n; the passive pole bends it later
    response = model.ideal_response(ELD, 0.011, 4)
    assert response[0] == pytest.approx(-2.0, rel=0.1)
    assert response[1] == pytest.approx(-3.0, rel=0.1)


def test_corner_circuit_keeps_the_measured_ratio():
    cells = ideal_cells()
    blocks = ideal_blocks(cells, c1=cells["c1"] * 0.82)
    values = dict(cells, c1=cells["c1"] * 1.1)
    circuit = model.corner_circuit(values, cells, blocks, inward=1e-3)
    assert circuit.c1 == pytest.approx(cells["c1"] * 0.82 * 1.1)
    assert circuit.threshold_hi == pytest.approx(0.010)
    assert circuit.threshold_lo == pytest.approx(-0.010)


def test_scenarios_shift_thresholds_at_the_extremes():
    cells = ideal_cells()
    corners = {"tt": ideal_blocks(cells), "ff_hot": ideal_blocks(cells, c1=cells["c1"] * 0.82, tau=1.1e-9),
               "ss_hot": ideal_blocks(cells, c1=cells["c1"] * 1.21, tau=2.9e-9)}
    cases = {case.name: case for case in model.scenarios(cells, corners)}
    assert cases["ff_hot_inward"].shift == "inward"
    assert cases["ss_hot_outward"].shift == "outward"
    assert "tt_inward" not in cases and "tt_outward" not in cases
    assert cases["rc_x0.82_longest_eld"].tau == pytest.approx(2.9e-9)


# ------------------------------------------------------------------ corner figures and cells
def test_corner_blocks_round_trip(tmp_path):
    cells = ideal_cells()
    path = tmp_path / "blocks.csv"
    loop.write_corner_blocks(path, "made here", cells, {"tt": ideal_blocks(cells)})
    read_cells, corners = loop.read_corner_blocks(path)
    assert read_cells["c3"] == pytest.approx(cells["c3"], rel=1e-5)
    assert corners["tt"]["tau"] == pytest.approx(ELD, rel=1e-5)
    assert path.read_text().startswith("# made here")


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_damaged_corner_blocks_fail(tmp_path, damage):
    cells = ideal_cells()
    path = tmp_path / "blocks.csv"
    loop.write_corner_blocks(path, "made here", cells, {"tt": ideal_blocks(cells)})
    lines = path.read_text().split("\n")
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text("\n".join(lines[:3] + [lines[3].replace(",", ",x", 1)]))
    else:
        path.write_text("\n".join(lines[:3] + [lines[3].rsplit(",", 1)[0]]))
    with pytest.raises(loop.CellError):
        loop.read_corner_blocks(path)


def test_cell_values_round_trip(tmp_path):
    folder = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", folder)
    before = loop.cell_values(folder)
    wanted = dict(before, c1=before["c1"] * 1.1, r4=before["r4"] * 0.8, c3=before["c3"] * 0.9, rc=before["rc"] * 0.5)
    changed = loop.write_cell_values(folder, wanted)
    after = loop.cell_values(folder)
    assert len(changed) == 4 + 2 + 32
    for name in wanted:
        assert after[name] == pytest.approx(wanted[name], rel=2e-3)
    assert (folder / "dac1.spice").read_text() == (ROOT / "cells" / "dac1.spice").read_text()


def test_cell_values_from_one_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))))
    assert loop.cell_values(netlist) == pytest.approx(loop.cell_values(ROOT / "cells"))
    netlist.write_text((ROOT / "cells" / "passive.spice").read_text())
    with pytest.raises(loop.CellError):
        loop.cell_values(netlist)
