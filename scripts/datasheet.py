#!/usr/bin/env python3
# ==============================================================================
# datasheet.py  Datasheet tables from a sign-off run
# ==============================================================================

import argparse
import csv
import json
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
README_START = "<!-- results table: written by scripts/datasheet.py -->"
README_END = "<!-- end of results table -->"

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
    ("pd", "in", "power-down, active high, asynchronous"),
    ("d_hi, d_lo", "out", "thermometer code, settled 3 ns after the rising clock edge"),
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
]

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


def readme_table(body):
    lines = [README_START, "", "| Row | Limit | Figure | Unit | Where | Source |", "|---|---|---|---|---|---|"]
    lines += ["| " + " | ".join(cell if cell else " " for cell in row) + " |" for row in body]
    return "\n".join(lines + ["", README_END])


def write_readme(path, table_text):
    text = path.read_text()
    if README_START not in text or README_END not in text:
        sys.exit(f"datasheet: {path} has no results table markers")
    before, rest = text.split(README_START, 1)
    after = rest.split(README_END, 1)[1]
    path.write_text(before + table_text + after)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path, help="signoff output folder, such as build/signoff/prawakesigma")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run", required=True, help="the run that made the figures, named in the datasheet")
    parser.add_argument("--blocks", type=Path, nargs="*", default=[], help="signoff output folders of drawn blocks")
    parser.add_argument("--readme", type=Path, help="README whose results table is rewritten")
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
    args.output.write_text("\n".join(lines))
    print(f"datasheet written to {args.output}")
    if args.readme:
        write_readme(args.readme, readme_table(body))
        print(f"results table written to {args.readme}")


if __name__ == "__main__":
    main()
