# ==============================================================================
# test_idle_frozen.py  Deck rewriting and failure paths of idle_frozen
# ==============================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "review"))
import idle_frozen  # noqa: E402
from idle_frozen import CODES, FrozenError, frozen_deck, state_levels  # noqa: E402

DECK = """\
* run at ff, 1.32 V, 85 C
.param vddd=1.32
.include cells.spice
Vpd     pd_src  0  {vddd}
.tran 1n 2.5u
.meas tran i_refp   avg i(vrefp) from=0.5u to=1.5u
.meas tran idd_d_stopped avg i(vvddd) from=1.7u to=2.5u
.meas tran vrefp_ua          param='-i_refp * 1e6'
.param vddd=1.32
.end
"""


def initial_conditions(text):
    return {node: float(value) for node, value in re.findall(r"^\.ic v\((\S+)\)=(\S+)$", text, re.MULTILINE)}


# ------------------------------------------------------------------ deck rewriting
@pytest.mark.parametrize("code, high, low", [("+1", 1, 1), ("0", 0, 1), ("-1", 0, 0)])
def test_code_sets_both_latches(code, high, low):
    text, vddd = frozen_deck(DECK, code)
    levels = initial_conditions(text)
    assert vddd == 1.32
    assert levels["xdut.xquant.xchi.sq"] == pytest.approx(high * 1.32)
    assert levels["xdut.xquant.xchi.sqb"] == pytest.approx((1 - high) * 1.32)
    assert levels["xdut.xquant.xclo.sq"] == pytest.approx(low * 1.32)
    assert levels["xdut.xquant.xclo.ld"] == pytest.approx((1 - low) * 1.32)
    assert levels["xdut.qhi"] == pytest.approx(high * 1.32)
    assert levels["xdut.qlo"] == pytest.approx(low * 1.32)


def test_dac_gates_follow_the_code():
    """A high bit turns on the vrefp switch of the p unit and the vrefn switch of the n unit."""
    levels = state_levels(CODES["+1"])
    assert levels["xdut.gp_hip"] == 0 and levels["xdut.gn_hip"] == 0
    assert levels["xdut.gp_hin"] == 1 and levels["xdut.gn_hin"] == 1
    levels = state_levels(CODES["-1"])
    assert levels["xdut.gp_lop"] == 1 and levels["xdut.gn_lop"] == 1
    assert levels["xdut.gp_lon"] == 0 and levels["xdut.gn_lon"] == 0


def test_power_down_opens_every_switch():
    levels = idle_frozen.powered_down_levels()
    for unit in ("hi", "lo"):
        for side in ("p", "n"):
            assert levels[f"xdut.gp_{unit}{side}"] == 1
            assert levels[f"xdut.gn_{unit}{side}"] == 0


def test_deck_keeps_the_bench_and_ends_once():
    text, _ = frozen_deck(DECK, "0")
    lines = text.rstrip("\n").split("\n")
    assert lines[0] == "prawakesigma idle with code 0 frozen by .ic"
    assert lines[1] == "* run at ff, 1.32 V, 85 C"
    assert lines[-1] == ".end"
    assert text.count("\n.end\n") == 1
    assert ".include cells.spice" in lines
    assert ".meas tran i_refp_stopped avg i(vrefp) from=1.7u to=2.5u" in lines
    assert ".meas tran i_refn_start find i(vrefn) at=0" in lines
    assert ".meas tran hi_sq_end   find v(xdut.xquant.xchi.sq) at=2.5u" in lines
    assert text.index(".tran") < text.index(".ic ") < text.rindex(".end")


def test_spiceinit_has_one_thread():
    text = idle_frozen.spiceinit("set num_threads=8\nset ng_nomodcheck\n")
    assert text.split("\n")[0] == "set num_threads=1"
    assert "num_threads=8" not in text
    assert "set ng_nomodcheck" in text


@pytest.mark.parametrize("broken, message", [
    (DECK.replace(".end\n", ""), "not .end"),
    (DECK.replace(".param vddd=1.32\n.end", ".param vddd=1.2\n.end"), "vddd"),
    (DECK.replace(".tran 1n 2.5u\n", ""), ".tran"),
    (DECK.replace("idd_d_stopped", "idd_d_late"), "idd_d_stopped"),
    (DECK.replace("i_refp   avg", "i_refp   max"), "i_refp window"),
])
def test_deck_without_a_setting_is_refused(broken, message):
    with pytest.raises(FrozenError, match=re.escape(message)):
        frozen_deck(broken, "+1")


def test_missing_signoff_run_is_refused(tmp_path):
    with pytest.raises(FrozenError, match="run signoff sim"):
        idle_frozen.prepare(tmp_path / "nothing", "ff_hot", tmp_path / "out")


def test_missing_include_is_refused(tmp_path):
    source = tmp_path / "run" / "spec" / "idle" / "ff_hot"
    source.mkdir(parents=True)
    (source / "run.sp").write_text(DECK)
    (tmp_path / "run" / "spice").mkdir()
    (tmp_path / "run" / "spice" / ".spiceinit").write_text("set ng_nomodcheck\n")
    with pytest.raises(FrozenError, match="cells.spice"):
        idle_frozen.prepare(tmp_path / "run", "ff_hot", tmp_path / "out")


# ------------------------------------------------------------------ runs, without ngspice
class FakeProcess:
    running = 0
    most = 0

    def __init__(self, deck, output, code):
        self.deck, self.output, self.code = deck, output, code
        FakeProcess.running += 1
        FakeProcess.most = max(FakeProcess.most, FakeProcess.running)

    def wait(self):
        FakeProcess.running -= 1
        self.deck.with_suffix(".log").write_text(self.output)
        return self.code


def fake_runs(monkeypatch, outputs, code=0):
    FakeProcess.running = FakeProcess.most = 0

    def start(deck):
        logs = (open(deck.with_suffix(".log"), "w"), open(deck.with_suffix(".err"), "w"))
        return FakeProcess(deck, outputs[deck.stem], code), logs

    monkeypatch.setattr(idle_frozen, "start", start)


def good_log(code):
    values = {"vrefp_start_ua": -11.0, "vrefn_start_ua": 10.9, "vrefp_ua": -4.3e-4, "vrefn_ua": 3.9e-6,
              "vrefp_stopped_ua": -4.1e-4, "vrefn_stopped_ua": 3.8e-6, "pd_current_ua": 0.618}
    down = idle_frozen.powered_down_levels()
    for node, level in state_levels(CODES[code]).items():
        values[f"{idle_frozen.label(node)}_start"] = level * 1.32
        values[f"{idle_frozen.label(node)}_end"] = down[node] * 1.32
    return "".join(f"{name:<20}=  {value:e}\n" for name, value in values.items())


def decks(tmp_path):
    names = {"+1": "code_p1", "0": "code_0", "-1": "code_m1"}
    for name in names.values():
        (tmp_path / f"{name}.sp").write_text("deck\n")
    return names


def test_runs_two_at_a_time(tmp_path, monkeypatch):
    names = decks(tmp_path)
    fake_runs(monkeypatch, {name: good_log(code) for code, name in names.items()})
    idle_frozen.run_all([tmp_path / f"{name}.sp" for name in names.values()])
    assert FakeProcess.most == 2
    results = {code: idle_frozen.figures(tmp_path / f"{name}.log") for code, name in names.items()}
    table = idle_frozen.report(results, 1.32, {"vrefp_ua": -4.3e-4, "vrefn_ua": 3.9e-6, "pd_current_ua": 0.618})
    assert re.search(r"^pd\s+-\s+-\s+-4\.300e-04\s+3\.900e-06\s+-\s+-\s+0\.6180$", table, re.MULTILINE)
    assert re.search(r"^\+1\s+-1\.100e\+01\s+1\.090e\+01\s", table, re.MULTILINE)
    assert re.search(r"^hi_sq\s+0\.00\s+1\.320\s+0\.000\s+0\.000\s+0\.000\s+0\.000\s+0\.000$", table, re.MULTILINE)
    assert "every state node ends within 132 mV of its power-down level" in table


def test_timestep_too_small_fails(tmp_path, monkeypatch):
    names = decks(tmp_path)
    outputs = {name: good_log(code) for code, name in names.items()}
    outputs["code_0"] = "doAnalyses: TRAN:  Timestep too small; time = 1e-07\n" + outputs["code_0"]
    fake_runs(monkeypatch, outputs)
    with pytest.raises(FrozenError, match="code_0.log.*Timestep too small"):
        idle_frozen.run_all([tmp_path / f"{name}.sp" for name in names.values()])


def test_exit_code_fails(tmp_path, monkeypatch):
    names = decks(tmp_path)
    fake_runs(monkeypatch, {name: good_log(code) for code, name in names.items()}, code=1)
    with pytest.raises(FrozenError, match="exited with 1"):
        idle_frozen.run_all([tmp_path / f"{name}.sp" for name in names.values()])


def test_missing_value_fails(tmp_path):
    log = tmp_path / "code_p1.log"
    log.write_text(good_log("+1").replace("vrefn_stopped_ua", "something_else"))
    with pytest.raises(idle_frozen.BlockError, match="vrefn_stopped_ua printed 0 times"):
        idle_frozen.figures(log)


def test_ic_that_did_not_hold_fails(tmp_path):
    log = tmp_path / "code_p1.log"
    log.write_text(good_log("+1"))
    values = idle_frozen.figures(log)
    values["lo_sq_start"] = 0.02
    with pytest.raises(FrozenError, match="lo_sq starts at 0.020 V"):
        idle_frozen.report({"+1": values}, 1.32)


def test_state_left_standing_is_listed(tmp_path):
    log = tmp_path / "code_p1.log"
    log.write_text(good_log("+1"))
    values = idle_frozen.figures(log)
    values["hi_sq_end"] = 1.32
    table = idle_frozen.report({"+1": values}, 1.32)
    assert table.endswith("not cleared by power-down: code +1: hi_sq ends at 1.320 V")


def test_main_fails_with_a_message(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(idle_frozen, "OUT", tmp_path / "out")
    monkeypatch.setattr(sys, "argv", ["idle_frozen.py", str(tmp_path / "nothing")])
    assert idle_frozen.main() == 1
    assert "idle_frozen:" in capsys.readouterr().err
