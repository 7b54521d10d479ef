#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  Datasheet tables from a sign-off run
# ==============================================================================

import argparse
import csv
import json
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

try:
    import tomllib
except ModuleNotFoundError:  # Python before 3.11
    sys.exit("datasheet: needs Python 3.11 or newer for tomllib")

SOURCE = {"schematic": "schematic", "extracted": "extracted layout", "layout": "extracted layout", "model": "model"}
README_START = "<!-- results: written by scripts/datasheet.py from a sign-off run -->"
README_END = "<!-- end of results -->"
BLOCK_NAMES = {"core": "the drawn core", "quantizer": "the drawn quantizer path"}
VARIANTS = 30

# ------------------------------------------------------------------ tone record figures
# The tone bench prints these beside the tone_agreement row, and none of them gates. A run
# made before the bench printed the 10th percentile and the strict rank holds neither, so the
# datasheet says "not printed by this run" for those two alone and fails on any other gap.
TONE_FIGURES = [
    ("tone_noise_dbfs", "In-band noise of the transistor record", "dBFS"),
    ("model_p10_dbfs", "10th percentile of the model variants", "dBFS"),
    ("model_median_dbfs", "Median of the model variants", "dBFS"),
    ("model_p90_dbfs", "90th percentile of the model variants", "dBFS"),
    ("tone_rank_below_pct", "Model variants with less in-band noise than the transistor record", "%"),
]
LATE_FIGURES = {"model_p10_dbfs", "tone_rank_below_pct"}
NOT_PRINTED = "not printed by this run"

# ------------------------------------------------------------------ fixed sections
DESCRIPTION = """\
1 Description
=============

prawakesigma is a second-order continuous-time delta-sigma modulator with a 3-level
quantizer, a hard macro on IHP SG13G2 with sg13_lv devices. It digitises one demodulated
Doppler channel of 1 MHz bandwidth at 64 MHz (oversampling ratio 32) and sleeps in
power-down between pulse bursts. An active-RC integrator on a two-stage Miller OTA drives
a passive RC integrator, whose node p feeds a shared preamplifier and two StrongARM
comparators. Each comparator output is retimed on a delayed clock and drives one unit of
the tri-level resistive DAC1 into the virtual grounds and one unit of the weak DAC2 into
p. The output code is d_hi + d_lo - 1. A sequencer holds the integrators in reset for 64
clocks after power-down is released, and then asserts valid.
"""

PINS = [
    ("inp, inn", "in", "differential input, common mode 0.6 V, each pin driven through 1 kOhm"),
    ("vrefp, vrefn", "in", "reference, 0.85 V and 0.35 V"),
    ("ibias", "in", "bias current, 10 uA into the macro, gated off in power-down"),
    ("clk", "in", "64 MHz clock, 100 ps edges"),
    ("pd", "in", "power-down, active high, asynchronous; must be high while the supplies come up"),
    ("d_hi, d_lo", "out", "thermometer code, updated after each rising clock edge"),
    ("valid", "out", "asserted from the first valid code after power-down is released"),
    ("vdda, vddd", "supply", "analog and digital supply, 1.08 to 1.32 V"),
    ("vss", "supply", "ground"),
]

CONDITIONS = [
    ("Supply vdda, vddd", "1.08", "1.20", "1.32", "V"),
    ("Temperature", "0", "27", "85", "C"),
    ("Clock frequency", "", "64", "", "MHz"),
    ("Full scale, differential peak", "", "0.5", "", "V"),
    ("Input common mode", "", "0.6", "", "V"),
    ("Source resistance, each input", "", "1", "", "kOhm"),
    ("Bias current", "", "10", "", "uA"),
    ("Signal band", "", "1", "", "MHz"),
    ("pd while vdda and vddd come up", "", "high, until both are within 1.08 to 1.32 V", "", ""),
]

POWER_UP = ("The sequencer has no power-on reset, so a power-up with pd low can leave valid high with the "
            "integrators held in reset until pd is pulsed.")

PLOTS = [
    ("model_spectrum.png", "The output spectrum of the loop model over 65536 clocks at -3 dBFS, at the corner and "
     "sample with the lowest peak SNDR, is shown below."),
    ("model_sndr_level.png", "SNDR against input level from the loop model at tt and at that corner is shown below. "
     "At the lowest levels every code is 0, because the input leaves p inside the quantizer's dead zone."),
    ("dc_transfer.png", "The DC transfer error of the model, and of the transistors at the +0.25 FS point of the dc "
     "bench, is shown below."),
    ("wake_tt.png", "The wake-up at tt on transistors is shown below."),
]


def rows_of(limits):
    rows = {}
    for row in tomllib.loads(limits.read_text())["spec"]:
        rows[row["name"]] = (row.get("about", row["name"]), row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False))
    return rows


def bound_text(lower, upper):
    words = []
    if lower is not None:
        words.append(f"at least {lower:g}")
    if upper is not None:
        words.append(f"at most {upper:g}")
    return " and ".join(words)


def read_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet: {path} is missing; run signoff first")
    values = defaultdict(list)
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            try:
                number = float(entry["value"])
            except ValueError:
                sys.exit(f"datasheet: {path}: '{entry['value']}' of {entry['row']} is not a number")
            values[entry["row"]].append((entry["where"], number, entry.get("netlist", "")))
    if not values:
        sys.exit(f"datasheet: {path} holds no figure")
    return values


def place(where):
    return re.sub(r"_sample_", " sample ", where)


def worst(values, rows, name):
    """Worst figure of a row over its runs, with its place and its limit."""
    found = values.get(name)
    if not found:
        sys.exit(f"datasheet: the run holds no {name} figure")
    lower, upper = rows[name][1], rows[name][2]
    where, value, _ = (min if lower is not None else max)(found, key=lambda item: item[1])
    return value, place(where), lower if lower is not None else upper


def printed(log, names, late=()):
    """Figures printed as 'name = number' in a bench log, each exactly once. A name in late may be absent."""
    if not log.is_file():
        sys.exit(f"datasheet: {log} is missing, so the run's printed figures cannot be read")
    text = log.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found and name in late:
            figures[name] = None
            continue
        if len(found) != 1:
            sys.exit(f"datasheet: {log}: {name} printed {len(found)} times")
        try:
            figures[name] = float(found[0])
        except ValueError:
            sys.exit(f"datasheet: {log}: {name} = {found[0]} is not a number")
        if not math.isfinite(figures[name]):
            sys.exit(f"datasheet: {log}: {name} is not finite")
    return figures


def bench_log(folder, bench, where):
    return folder / "spec" / bench / where.replace(" sample ", "_sample_") / "command.log"


def verdict(folder):
    report = folder / "report.json"
    if not report.is_file():
        sys.exit(f"datasheet: {report} is missing; run signoff on {folder.name} first")
    try:
        return json.loads(report.read_text())["verdict"]
    except (ValueError, KeyError, TypeError):
        sys.exit(f"datasheet: {report} holds no verdict")


def spoken(items, last=" and "):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + last + items[-1]


def table(lines, header, body):
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    lines.append("")


def drawn_cells(config):
    return [cell["name"] for cell in tomllib.loads(config.read_text()).get("cell", []) if "layout" in cell]


def own_rows(config):
    return {row["name"]: (row.get("about", row["name"]), row.get("min"), row.get("max"), row.get("unit", ""), False)
            for row in tomllib.loads(config.read_text()).get("spec", [])}


def electrical_rows(rows, values, drawn):
    body = []
    for name, (about, lower, upper, unit, stretch) in rows.items():
        label = about + " (stretch)" * (stretch and not about.lower().startswith("stretch"))
        bound, found = bound_text(lower, upper), values.get(name)
        if not found:
            body.append([label, bound, "not measured", unit, "", ""])
            continue
        source = SOURCE.get(found[0][2], found[0][2])
        if name.endswith("_agreement"):
            source = f"model against the {source}" + (f", {' and '.join(drawn)} extracted" if drawn else "")
        elif name.startswith("sndr"):
            source = "model"
        elif name == "seq_bench":
            source = "RTL and gate netlist"
        elif name.startswith("seq_"):
            source = "routed sequencer"
        elif source == "schematic" and drawn:
            source = f"schematic, {' and '.join(drawn)} extracted"
        if lower is not None and upper is not None and len(found) > 1:
            least, greatest = min(item[1] for item in found), max(item[1] for item in found)
            body.append([label, bound, f"{least:.4g} to {greatest:.4g}", unit, "every corner run", source])
            continue
        where, worst, _ = (min if lower is not None else max)(found, key=lambda item: item[1])
        where = "" if name.startswith("seq_") else re.sub(r"_sample_", " sample ", where)
        body.append([label, bound, f"{worst:.4g}", unit, where, source])
    return body


def block_rows(folders):
    """Rows of the drawn-block configurations: each cell's DRC and LVS, and each row's worst figure."""
    body = []
    for folder in folders:
        report = folder / "report.json"
        if not report.is_file():
            sys.exit(f"datasheet: {report} is missing; run signoff on {folder.name} first")
        checks = json.loads(report.read_text())["checks"]
        for check, label in (("drc", "DRC violations"), ("lvs", "LVS against the schematic")):
            for item in checks[check]["items"]:
                body.append([f"{item['name']}: {label}", "none" if check == "drc" else "match", item["text"], "",
                             "", "extracted layout"])
        values = read_values(folder)
        rows = own_rows(ROOT / "signoff" / f"{folder.name}.toml")
        body += electrical_rows(rows, values, [])
    return body


def tone_rows(folder, values, rows):
    """The tone record's figures beside the tone_agreement row, from the run of that row."""
    _, where, _ = worst(values, rows, "tone_agreement")
    figures = printed(bench_log(folder, "tone", where), [name for name, _, _ in TONE_FIGURES], LATE_FIGURES)
    body = []
    for name, label, unit in TONE_FIGURES:
        value = figures[name]
        if value is None:
            body.append([label, NOT_PRINTED, ""])
        else:
            body.append([label, f"{value:.1f}" if unit == "%" else f"{value:.2f}", unit])
    return where, body


def readme_text(folder, blocks, values, rows, drawn, body, run):
    """Section 2 of the README: every figure in it from the run and the block runs named."""
    by_name = {block.name: block for block in blocks}
    if "quantizer" not in by_name:
        sys.exit("datasheet: the README needs the quantizer's sign-off run (--blocks)")

    # verdicts
    groups = {}
    for label, result in [("the modulator", verdict(folder))] + [
            (BLOCK_NAMES.get(block.name, f"signoff/{block.name}.toml"), verdict(block)) for block in blocks]:
        groups.setdefault(result, []).append(label)
    ended = spoken([f"SIGNOFF {result} for {spoken(labels)}" for result, labels in groups.items()], ", and ")

    # figures of the modulator's run
    peak, peak_at, peak_limit = worst(values, rows, "sndr_peak")
    tone, tone_at, _ = worst(values, rows, "tone_sndr")
    headroom, _, _ = worst(values, rows, "tone_agreement")
    m40, m40_at, m40_limit = worst(values, rows, "sndr_level_m40")
    m60, m60_at, m60_limit = worst(values, rows, "sndr_level_m60")
    agreement, _, _ = worst(values, rows, "model_agreement")
    inward, inward_at, inward_limit = worst(values, rows, "sndr_thresholds_inward")
    corners = [corner["name"] for corner in tomllib.loads((ROOT / "signoff" / "prawakesigma.limits.toml").read_text())
               .get("corner", [])]
    if not corners:
        sys.exit("datasheet: the limits name no corner")
    skews = [printed(bench_log(folder, "model", corner), ["edge_skew_ps"])["edge_skew_ps"] for corner in corners]
    sigma = printed(bench_log(folder, "model", corners[0]), ["spacing_sigma_mv"])["spacing_sigma_mv"]

    # drawn quantizer path
    quantizer_values = read_values(by_name["quantizer"])
    quantizer_rows = own_rows(ROOT / "signoff" / "quantizer.toml")
    path_delay, path_at, _ = worst(quantizer_values, quantizer_rows, "quantizer_clk_to_dac")

    side = "below" if headroom >= 0 else "above"
    opening = (
        f"The figures below come from {run}, which ended {ended}. Transistor figures simulate "
        f"{' and '.join(drawn)} from their extracted layout and every other cell on its schematic with estimated "
        "wire loads, and each is the worst over the corners and mismatch samples that its row names. The dc and "
        "tone decks run the sequencer as its event-driven model, dc at reltol 1e-3 and the tone at 3e-4, and the "
        "wake and idle decks simulate it on kit cells (whole-modulator run time, sections 4 and 9). The model "
        "figures come from the loop model with parameters from block runs at the same corner, and the model "
        "bench's quantizer run also gives clock to DAC and the retiming margin.")
    closing = (
        f"The lowest peak SNDR over every corner and sample is {peak:.4g} dB ({peak_at}) against the limit of "
        f"{peak_limit:g} dB, and the tone at {tone_at} gives {tone:.4g} dB, with its in-band noise {abs(headroom):.4g} "
        f"dB {side} the 90th percentile of {VARIANTS} seeded model variants on the same record. The DAC2 switches "
        "take the gate drive of DAC1, and the retiming latch's q pull-up is sized so that the rise and fall edges "
        f"of both DACs lie within {max(abs(skew) for skew in skews):.3g} ps of each other at {spoken(corners)} on "
        "the schematic (design failures, 2.18); a symmetric drive was built and not kept (design failures, 2.23). "
        f"At low input the model gives {m40:.4g} dB at -40 dBFS ({m40_at}) and {m60:.4g} dB at -60 dBFS "
        f"({m60_at}) at worst, against {m40_limit:g} and {m60_limit:g} dB, "
        f"{low_level_state(m40 >= m40_limit and m60 >= m60_limit)} (design failures, 5.8 and 2.21). The agreement "
        "bench runs at every corner on a DC staircase of -0.45 and "
        f"+0.45 FS and differs from the model by {agreement:.4g} FS at most. The threshold spacing at p has a "
        f"sigma of {sigma:.3g} mV (20 samples of the model bench's quantizer deck at tt, data/threshold_sigma.csv), "
        f"and the row with the spacing 3 sigma narrow gives {inward:.4g} dB at {inward_at} against the limit of "
        f"{inward_limit:g} dB. The drawn quantizer path gives {path_delay:.4g} ns from clock to DAC at {path_at} in "
        "its own sign-off, signoff/quantizer.toml, and the modulator's sign-off still simulates it on its "
        "schematics, because the wake deck did not converge with the extracted cells (design failures, 2.17). "
        "Every open item is listed with its reason in signoff/pending, which CI prints. The whole datasheet is "
        "doc/datasheet.rst, generated from the same run. The plot below shows the codes and the spectrum, with the "
        "fitted tone taken out, of its tone run.")
    return "\n".join([opening, "", readme_table(body), "", closing, "", f"![tone run at {tone_at}](doc/tone_tt.png)"])


def low_level_state(met):
    if met:
        return "which both rows meet"
    return "and the rows that miss stand open in signoff/pending"


def readme_table(body):
    lines = ["| Row | Limit | Figure | Unit | Where | Source |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cell if cell else " " for cell in row) + " |" for row in body]
    return "\n".join(lines)


def write_readme(path, section):
    text = path.read_text()
    if README_START not in text or README_END not in text:
        sys.exit(f"datasheet: {path} has no results markers")
    before, rest = text.split(README_START, 1)
    after = rest.split(README_END, 1)[1]
    path.write_text(before + README_START + "\n\n" + section + "\n\n" + README_END + after)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path, help="signoff output folder, such as build/signoff/prawakesigma")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the figures, named in the datasheet")
    parser.add_argument("--blocks", type=Path, nargs="*", default=[], help="signoff output folders of drawn blocks")
    parser.add_argument("--readme", type=Path, help="README whose results section is rewritten")
    parser.add_argument("--plots", action="store_true", help="include the plots of scripts/datasheet_plots.py")
    args = parser.parse_args()

    config = ROOT / "signoff" / "prawakesigma.toml"
    rows = rows_of(ROOT / "signoff" / "prawakesigma.limits.toml")
    rows.update({name: row for name, row in own_rows(config).items() if name not in rows})
    values = read_values(args.run_folder)
    unknown = sorted(set(values) - set(rows))
    drawn = drawn_cells(config)

    lines = [
        ".. ==============================================================================",
        f".. {args.output.name}  prawakesigma datasheet",
        ".. ==============================================================================",
        ".. Generated by scripts/datasheet.py from a sign-off run. Do not edit.",
        "",
        "======================",
        "prawakesigma datasheet",
        "======================",
        "",
        DESCRIPTION,
        "2 Pins",
        "======",
        "",
        "The macro pins are listed below.",
        "",
    ]
    table(lines, ["Pin", "Direction", "Function"], [list(pin) for pin in PINS])
    lines += ["3 Operating conditions", "======================", "",
              "The conditions under which every figure of this datasheet holds are listed below.", ""]
    table(lines, ["Parameter", "Minimum", "Typical", "Maximum", "Unit"], [list(row) for row in CONDITIONS])
    lines += [POWER_UP, ""]
    lines += [
        "4 Electrical characteristics",
        "============================",
        "",
        f"The figures below come from {args.run}. Each is the worst over the corners and samples",
        "that its row names, and the source column says whether it was simulated on the",
        "schematic, on an extracted layout or on the loop model.",
        "",
    ]
    body = electrical_rows(rows, values, drawn) + block_rows(args.blocks)
    table(lines, ["Row", "Limit", "Worst", "Unit", "Where", "Source"], body)
    if unknown:
        lines += ["Figures without a row: " + ", ".join(unknown) + ".", ""]
    tone_at, tone_body = tone_rows(args.run_folder, values, rows)
    lines += ["4.1 Tone record and model variants", "----------------------------------", "",
              f"The tone_agreement row holds the in-band noise of the transistor tone record at {tone_at} against "
              f"that of {VARIANTS} seeded model variants run on the same record. The spread of the variants in the "
              "same run is listed below. It gates nothing.", ""]
    table(lines, ["Figure", "Value", "Unit"], tone_body)
    if args.plots:
        lines += ["5 Typical characteristics", "=========================", "",
                  f"Every curve of this section was drawn by scripts/datasheet_plots.py from {args.run}.", ""]
        for index, (name, sentence) in enumerate(PLOTS, 1):
            if not (args.output.parent / name).is_file():
                sys.exit(f"datasheet: {args.output.parent / name} is missing; run scripts/datasheet_plots.py first")
            lines += [sentence, "", f".. figure:: {name}", "", f"   Figure {index}", ""]
        layouts = sorted(path.name for path in args.output.parent.glob("*_layout.png"))
        if layouts:
            lines += ["6 Layout", "========", "", "The drawn blocks are shown below, plotted from their GDS.", ""]
            for name in layouts:
                lines += [f".. figure:: {name}", "", f"   {name.split('_layout')[0]}", ""]
    # every figure is read before either file is written
    section = readme_text(args.run_folder, args.blocks, values, rows, drawn, body, args.run) if args.readme else None
    args.output.write_text("\n".join(lines))
    print(f"datasheet written to {args.output}")
    if args.readme:
        write_readme(args.readme, section)
        print(f"results written to {args.readme}")


if __name__ == "__main__":
    main()
