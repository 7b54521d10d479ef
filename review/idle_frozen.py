#!/usr/bin/env python3
# ==============================================================================
# idle_frozen.py  Power-down currents with each quantizer code frozen
# ==============================================================================

import argparse
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from model_bench import finish, start  # noqa: E402
from prawakesigma.blocks import BlockError, printed  # noqa: E402

RUN = ROOT / "build" / "idle_frozen" / "signoff"
OUT = ROOT / "build" / "idle_frozen"
CORNER = "ff_hot"
PROCESSES = 2
HELD = 0.1                    # share of vddd a state node may sit from its level and still count

# ------------------------------------------------------------------ codes
# Code as (q_hi, q_lo). Power-down drives both low, as for code -1, and opens
# every DAC switch as well.
CODES = {"+1": (1, 1), "0": (0, 1), "-1": (0, 0)}
COMPARATORS = {"hi": "xdut.xquant.xchi", "lo": "xdut.xquant.xclo"}


def state_levels(bits):
    """Logic level of every state node for one code: the SR latch, the retiming latch and the DAC gates."""
    levels = {}
    for (unit, prefix), bit in zip(COMPARATORS.items(), bits):
        levels.update({
            f"{prefix}.sq": bit, f"{prefix}.sqb": 1 - bit,
            f"{prefix}.ld": 1 - bit, f"{prefix}.lq": bit,
            f"xdut.q{unit}": bit, f"xdut.xquant.qb_{unit}": 1 - bit,
            f"xdut.xdac1.{unit}b": 1 - bit,
            f"xdut.gp_{unit}p": 1 - bit, f"xdut.gn_{unit}p": 1 - bit,
            f"xdut.gp_{unit}n": bit, f"xdut.gn_{unit}n": bit,
        })
    return levels


def powered_down_levels():
    """The levels power-down drives, with every gp gate high and every gn gate low."""
    levels = state_levels(CODES["-1"])
    for unit in COMPARATORS:
        for side in ("p", "n"):
            levels[f"xdut.gp_{unit}{side}"] = 1
            levels[f"xdut.gn_{unit}{side}"] = 0
    return levels


def label(node):
    for prefix, short in ((COMPARATORS["hi"] + ".", "hi_"), (COMPARATORS["lo"] + ".", "lo_"),
                          ("xdut.xquant.", ""), ("xdut.xdac1.", ""), ("xdut.", "")):
        if node.startswith(prefix):
            return short + node[len(prefix):]
    return node.replace(".", "_")


# ------------------------------------------------------------------ deck
class FrozenError(RuntimeError):
    pass


def deck_setting(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise FrozenError(f"idle deck: {what} found {len(found)} times")
    return found[0]


def supply(text):
    """vddd of the deck. signoff sets it in the header and again at the end, and the two must agree."""
    values = set(re.findall(r"^\.param\s+vddd\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE))
    if len(values) != 1:
        raise FrozenError(f"idle deck: vddd set to {sorted(values) or 'nothing'}")
    try:
        return float(values.pop())
    except ValueError:
        raise FrozenError("idle deck: vddd is not a number") from None


def windows(text):
    """The idle deck's averaging windows, clock running and clock stopped."""
    pattern = r"^\.meas\s+tran\s+{}\s+avg\s+\S+\s+from=(\S+)\s+to=(\S+)"
    return {"running": deck_setting(text, pattern.format("i_refp"), "the i_refp window"),
            "stopped": deck_setting(text, pattern.format("idd_d_stopped"), "the idd_d_stopped window")}


def frozen_deck(text, code):
    """The idle deck with the quantizer state of code set by .ic, the state nodes measured at both ends
    and the reference currents also averaged over the clock-stopped window.
    """
    lines = text.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise FrozenError("idle deck: the last line is not .end")
    vddd = supply(text)
    stop = deck_setting(text, r"^\.tran\s+\S+\s+(\S+)", ".tran")
    start, end = windows(text)["stopped"]
    levels = state_levels(CODES[code])

    added = ["", "* ------------------------------------------------------------------ frozen code"]
    added += [f".ic v({node})={level * vddd:g}" for node, level in levels.items()]
    added.append(".save " + " ".join(f"v({node})" for node in levels))
    added += ["", "* ------------------------------------------------------------------ state nodes"]
    for node in levels:
        added.append(f".meas tran {label(node)}_start find v({node}) at=0")
        added.append(f".meas tran {label(node)}_end   find v({node}) at={stop}")
    added += ["", "* ------------------------------------------------------------------ references"]
    added += [f".meas tran i_refp_stopped avg i(vrefp) from={start} to={end}",
              f".meas tran i_refn_stopped avg i(vrefn) from={start} to={end}",
              ".meas tran i_refp_start find i(vrefp) at=0",
              ".meas tran i_refn_start find i(vrefn) at=0",
              ".meas tran vrefp_stopped_ua param='-i_refp_stopped * 1e6'",
              ".meas tran vrefn_stopped_ua param='-i_refn_stopped * 1e6'",
              ".meas tran vrefp_start_ua   param='-i_refp_start * 1e6'",
              ".meas tran vrefn_start_ua   param='-i_refn_start * 1e6'"]

    title = f"prawakesigma idle with code {code} frozen by .ic"
    return "\n".join([title, "*" + lines[0].lstrip("*")] + lines[1:-1] + added + [".end"]) + "\n", vddd


def spiceinit(text):
    """The run's .spiceinit with one solver thread, whatever it had."""
    lines = [line for line in text.split("\n") if line.strip() and not re.match(r"\s*set\s+num_threads\b", line)]
    return "\n".join(["set num_threads=1"] + lines) + "\n"


def prepare(run, corner, folder):
    """Frozen decks for every code in folder, from the idle deck that signoff wrote at corner."""
    source = run / "spec" / "idle" / corner
    deck = source / "run.sp"
    settings = run / "spice" / ".spiceinit"
    for path in (deck, settings):
        if not path.is_file():
            raise FrozenError(f"{path}: not found; run signoff sim on the idle bench at {corner} first")
    text = deck.read_text()
    folder.mkdir(parents=True, exist_ok=True)
    for name in re.findall(r"^\.include\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE):
        if not Path(name).is_absolute():
            if not (source / name).is_file():
                raise FrozenError(f"{source / name}: included by the idle deck, not found")
            shutil.copy(source / name, folder / name)
    (folder / ".spiceinit").write_text(spiceinit(settings.read_text()))
    decks = {}
    for code in CODES:
        body, vddd = frozen_deck(text, code)
        decks[code] = folder / f"code_{code.replace('+', 'p').replace('-', 'm')}.sp"
        decks[code].write_text(body)
    return decks, vddd, windows(text)


# ------------------------------------------------------------------ runs
def run_all(decks, processes=PROCESSES):
    """Every deck, at most processes at a time. All are waited for before a failure is raised."""
    waiting = list(decks)
    running = []
    failures = []
    while waiting or running:
        while waiting and len(running) < processes:
            deck = waiting.pop(0)
            running.append((deck, *start(deck)))
        deck, process, logs = running.pop(0)
        try:
            finish(deck, process, logs)
        except BlockError as error:
            failures.append(str(error))
    if failures:
        raise FrozenError("; ".join(failures))


CURRENTS = ["vrefp_start_ua", "vrefn_start_ua", "vrefp_ua", "vrefn_ua", "vrefp_stopped_ua", "vrefn_stopped_ua",
            "pd_current_ua"]


def figures(log):
    names = CURRENTS + [f"{label(node)}_{end}" for node in state_levels(CODES["-1"]) for end in ("start", "end")]
    return printed(log, names)


# ------------------------------------------------------------------ report
def current_table(results, baseline=None):
    """Reference currents in uA, positive from the reference into the macro. The baseline row is the
    plain idle run, whose state is the one power-down forces.
    """
    columns = CURRENTS[:-1]
    lines = ["code  " + "".join(f"{name:>18}" for name in CURRENTS)]
    for code, values in ([("pd", baseline)] if baseline else []) + list(results.items()):
        cells = [f"{values[name]:>18.3e}" if name in values else f"{'-':>18}" for name in columns]
        lines.append(f"{code:<6}" + "".join(cells) + f"{values['pd_current_ua']:>18.4f}")
    return lines


def state_table(results, vddd):
    """Every state node at t = 0 and at the end of each run, against the level power-down drives.

    A node that did not start at its .ic level fails the run, because that run froze no code.
    A node that did not end at its power-down level is listed under the table.
    """
    down = powered_down_levels()
    header = f"{'node':<10}{'pd_v':>6}" + "".join(f"{code + ' start':>11}{'end':>8}" for code in results)
    lines = [header]
    errors, standing = [], []
    for node in down:
        row = f"{label(node):<10}{down[node] * vddd:>6.2f}"
        for code, values in results.items():
            level = state_levels(CODES[code])[node] * vddd
            first, last = values[f"{label(node)}_start"], values[f"{label(node)}_end"]
            row += f"{first:>11.3f}{last:>8.3f}"
            if abs(first - level) > HELD * vddd:
                errors.append(f"code {code}: {label(node)} starts at {first:.3f} V, not {level:.3g} V")
            if abs(last - down[node] * vddd) > HELD * vddd:
                standing.append(f"code {code}: {label(node)} ends at {last:.3f} V")
        lines.append(row)
    if errors:
        raise FrozenError("the .ic did not take hold: " + "; ".join(errors))
    lines.append("")
    lines += ["not cleared by power-down: " + ", ".join(standing)] if standing else \
        [f"every state node ends within {HELD * vddd * 1e3:.0f} mV of its power-down level"]
    return lines


def report(results, vddd, baseline=None):
    return "\n".join(current_table(results, baseline) + [""] + state_table(results, vddd))


def main():
    parser = argparse.ArgumentParser(description="Power-down currents with each quantizer code frozen")
    parser.add_argument("run", type=Path, nargs="?", default=RUN,
                        help="output folder of signoff sim on the idle bench")
    parser.add_argument("--corner", default=CORNER)
    arguments = parser.parse_args()
    folder = OUT / arguments.corner
    try:
        decks, vddd, times = prepare(arguments.run, arguments.corner, folder)
        baseline = printed(arguments.run / "spec" / "idle" / arguments.corner / "run.log",
                           ["vrefp_ua", "vrefn_ua", "pd_current_ua"])
        run_all(list(decks.values()))
        results = {code: figures(deck.with_suffix(".log")) for code, deck in decks.items()}
        table = report(results, vddd, baseline)
    except (FrozenError, BlockError, OSError) as error:
        print(f"idle_frozen: {error}", file=sys.stderr)
        return 1
    title = (f"idle at {arguments.corner}, code frozen by .ic at t = 0, reference currents in uA from the "
             f"reference into the macro, start at t = 0, plain from {' to '.join(times['running'])} (clock "
             f"running), stopped from {' to '.join(times['stopped'])}")
    (folder / "table.txt").write_text(title + "\n\n" + table + "\n")
    print(title + "\n")
    print(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
