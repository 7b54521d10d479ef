# ==============================================================================
# test_seq_model.py  Event-driven sequencer model against the RTL sequence
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi", "r3_cmc.osdi"]

N_RST = 64
TS = 15.625e-9
FIRST_EDGE = 5.05e-9
RELEASE = 50.5e-9

DECK = """wake_seq model after power-down release
.lib {kit}/models/cornerMOSlv.lib mos_tt
.param vddd=1.2
.include {model}
Vvddd   vddd    0  1.2
Vclk    clk_src 0  pulse(0 1.2 5n 100p 100p 7.7125n 15.625n)
Rclk    clk_src clk 50
Vpd     pd      0  pwl(0 1.2 50n 1.2 51n 0)
Xseq    clk pd rst valid vddd 0 wake_seq
Crst    rst     0  20f
Cvalid  valid   0  20f
.tran 1n 1.2u
.meas tran rst_before   find v(rst) at=1u
.meas tran valid_before find v(valid) at=1u
.meas tran rst_fall     when v(rst)=0.6 fall=1
.meas tran valid_rise   when v(valid)=0.6 rise=1
.end
"""


def edge(number):
    """Rising clock edge number, counted from the first one after pd falls (edge 1)."""
    first = FIRST_EDGE + TS * int((RELEASE - FIRST_EDGE) // TS + 1)
    return first + (number - 1) * TS


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    for tool in ("yosys", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder = tmp_path_factory.mktemp("seq_model")
    synthesis = subprocess.run([sys.executable, str(ROOT / "scripts" / "synth_seq.py"), "--out",
                                str(folder / "wake_seq.spice")], capture_output=True, text=True)
    assert synthesis.returncode == 0, synthesis.stdout + synthesis.stderr

    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {KIT / 'osdi' / name}\n" for name in OSDI))
    (folder / "model.sp").write_text(DECK.format(kit=KIT, model=folder / "wake_seq_model.spice"))
    run = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.MULTILINE))
    names = ("rst_before", "valid_before", "rst_fall", "valid_rise")
    missing = [name for name in names if name not in values]
    assert not missing, f"no {missing} in the log:\n{log}"
    return {name: float(values[name]) for name in names}


# ------------------------------------------------------------------ sequence
def test_levels_during_the_count(figures):
    assert figures["rst_before"] > 1.0
    assert figures["valid_before"] < 0.2


def test_reset_opens_on_edge_n_plus_2(figures):
    delay = figures["rst_fall"] - edge(N_RST + 2)
    assert 0 < delay < 3e-9


def test_valid_rises_on_edge_n_plus_3(figures):
    delay = figures["valid_rise"] - edge(N_RST + 3)
    assert 0 < delay < 3e-9
