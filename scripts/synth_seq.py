#!/usr/bin/env python3
# ==============================================================================
# synth_seq.py  Synthesis of wake_seq to a kit-cell SPICE netlist
# ==============================================================================
"""Write build/wake_seq.spice, and beside it the gate-level wake_seq.v and the event-driven model."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"

RTL = ROOT / "rtl" / "wake_seq.sv"
TOP = "wake_seq"
PORTS = ["clk", "pd", "rst", "valid"]
SUPPLIES = {"VDD": "vddd", "VSS": "vss"}
MAX_CELLS = 30


# ---------------------------------------------------------------- yosys

def run_yosys(out: Path) -> Path:
    netlist_json = out.with_suffix(".json")
    netlist_v = out.with_suffix(".v")
    script = (
        f"read_liberty -lib {LIBERTY}; "
        f"read_slang {RTL}; "
        f"hierarchy -top {TOP}; "
        f"synth -top {TOP} -flatten; "
        f"dfflibmap -liberty {LIBERTY}; "
        f"abc -liberty {LIBERTY}; "
        "opt_merge -share_all; opt_clean -purge; "
        "hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; "
        "opt_clean -purge; "
        f"tee -q -o {out.with_suffix('.stat')} stat -liberty {LIBERTY}; "
        f"write_json {netlist_json}; "
        f"write_verilog -noattr -noexpr {netlist_v}"
    )
    result = subprocess.run(["yosys", "-q", "-p", script],
                            capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit("synth_seq: yosys failed")
    return netlist_json


# ---------------------------------------------------------------- kit port order

def cell_ports(names: set[str]) -> dict[str, list[str]]:
    ports = {}
    for line in CELL_SPICE.read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] in names:
            ports[fields[1]] = fields[2:]
    missing = names - ports.keys()
    if missing:
        raise SystemExit(f"synth_seq: no SPICE subcircuit for {sorted(missing)}")
    return ports


# ---------------------------------------------------------------- SPICE writer

def spice_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def read_module(netlist_json: Path) -> tuple[dict, callable]:
    """The synthesised module and a function that names the net of a bit."""
    module = json.loads(netlist_json.read_text())["modules"][TOP]

    if sorted(module["ports"]) != sorted(PORTS):
        raise SystemExit(f"synth_seq: ports {sorted(module['ports'])}, expected {PORTS}")

    # Net names, ports first, then readable names, then numbered ones
    net_of_bit = {}
    for name in PORTS:
        bits = module["ports"][name]["bits"]
        if len(bits) != 1:
            raise SystemExit(f"synth_seq: port {name} is not one bit wide")
        net_of_bit[bits[0]] = name
    for name, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in net_of_bit:
                net_of_bit[bit] = spice_name(name if len(bits) == 1 else f"{name}_{index}")

    def net(bit) -> str:
        if not isinstance(bit, int):
            raise SystemExit(f"synth_seq: constant {bit!r} left on a cell pin")
        return net_of_bit.setdefault(bit, f"n{bit}")

    if len(module["cells"]) > MAX_CELLS:
        raise SystemExit(f"synth_seq: {len(module['cells'])} cells, more than {MAX_CELLS}")
    return module, net


def instances(module: dict):
    for index, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        instance = spice_name(name) if not name.startswith("$") and not name.startswith("_") else f"u{index:02d}"
        yield instance, cell


def write_spice(netlist_json: Path, out: Path) -> int:
    module, net = read_module(netlist_json)
    cells = module["cells"]
    ports = cell_ports({cell["type"] for cell in cells.values()})

    lines = []
    for instance, cell in instances(module):
        nodes = []
        for pin in ports[cell["type"]]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                raise SystemExit(f"synth_seq: pin {pin} of {instance} is unconnected")
        lines.append(f"X{instance:<12s} {' '.join(nodes):<40s} {cell['type']}")

    text = [
        f".include {CELL_SPICE}",
        "* ==============================================================================",
        "* wake_seq.spice  Wake-up sequencer on kit standard cells",
        "* ==============================================================================",
        "* Generated by scripts/synth_seq.py from rtl/wake_seq.sv with yosys. Do not edit.",
        f"* {len(cells)} cells, mapped to {LIBERTY.name}",
        "",
        f".subckt {TOP} {' '.join(PORTS)} vddd vss",
        *lines,
        ".ends",
        "",
    ]
    out.write_text("\n".join(text))
    return len(cells)


# ---------------------------------------------------------------- event-driven model

# XSPICE primitives for each kit cell, with pins as the Liberty names them. A
# leading ~ inverts a digital port.
GATE_MODELS = {
    "sg13g2_inv_1":    ["d_inverter {A} {Y}"],
    "sg13g2_and2_1":   ["d_and [{A} {B}] {X}"],
    "sg13g2_and4_1":   ["d_and [{A} {B} {C} {D}] {X}"],
    "sg13g2_nand2_1":  ["d_nand [{A} {B}] {Y}"],
    "sg13g2_nand3_1":  ["d_nand [{A} {B} {C}] {Y}"],
    "sg13g2_xor2_1":   ["d_xor [{A} {B}] {X}"],
    "sg13g2_xnor2_1":  ["d_xnor [{A} {B}] {Y}"],
    "sg13g2_a21o_1":   ["d_and [{A1} {A2}] {_and}", "d_or [{_and} {B1}] {X}"],
    "sg13g2_o21ai_1":  ["d_or [{A1} {A2}] {_or}", "d_nand [{_or} {B1}] {Y}"],
    "sg13g2_dfrbpq_1": ["d_dff {D} {CLK} null ~{RESET_B} {Q} null"],
    "sg13g2_lgcp_1":   ["d_dlatch {GATE} ~{CLK} null null {_enable} null", "d_and [{CLK} {_enable}] {GCLK}"],
    "sg13g2_tiehi":    ["d_pullup {L_HI}"],
}

# Delays of the order of the kit cells' at the typical corner
PRIMITIVES = {
    "d_inverter": "rise_delay=30p fall_delay=30p",
    "d_and":      "rise_delay=50p fall_delay=50p",
    "d_nand":     "rise_delay=40p fall_delay=40p",
    "d_or":       "rise_delay=50p fall_delay=50p",
    "d_xor":      "rise_delay=60p fall_delay=60p",
    "d_xnor":     "rise_delay=60p fall_delay=60p",
    "d_dff":      "clk_delay=120p set_delay=120p reset_delay=120p",
    "d_dlatch":   "data_delay=80p enable_delay=80p set_delay=80p reset_delay=80p",
    "d_pullup":   "",
}

# Ports inside the model are digital nets of their own
DIGITAL = {name: f"{name}_d" for name in PORTS}


def write_model(netlist_json: Path, out: Path) -> int:
    module, net = read_module(netlist_json)
    unknown = {cell["type"] for cell in module["cells"].values()} - GATE_MODELS.keys()
    if unknown:
        raise SystemExit(f"synth_seq: no event-driven model for {sorted(unknown)}")

    lines = []
    used = {"d_inverter"}
    for instance, cell in instances(module):
        nets = {pin: net(bits[0]) for pin, bits in cell["connections"].items()}
        pins = {pin: DIGITAL.get(name, name) for pin, name in nets.items()}
        pins.update({"_and": f"{instance}_and", "_or": f"{instance}_or", "_enable": f"{instance}_enable"})
        for part, template in enumerate(GATE_MODELS[cell["type"]]):
            primitive, body = template.split(" ", 1)
            used.add(primitive)
            lines.append(f"A{instance}_{part:<6d} {body.format(**pins):<40s} seq_{primitive[2:]}")

    models = [f".model seq_{name[2:]:<9s} {name}({PRIMITIVES[name]})" for name in sorted(used)]
    text = [
        f".include {CELL_SPICE}",
        "* ==============================================================================",
        "* wake_seq_model.spice  Event-driven model of the wake-up sequencer",
        "* ==============================================================================",
        "* Generated by scripts/synth_seq.py from the same yosys netlist as wake_seq.spice.",
        "* Do not edit. Each kit cell is replaced by XSPICE gates. The ports pass through",
        "* kit cells, so clk and pd see a real input and rst and valid a real output stage.",
        f"* {len(module['cells'])} cells",
        "",
        f".subckt {TOP} {' '.join(PORTS)} vddd vss",
        "Xin_clk      clk_n   clk     vddd vss sg13g2_inv_1",
        "Xin_pd       pd_n    pd      vddd vss sg13g2_inv_1",
        "Ain          [clk_n pd_n] [clk_nd pd_nd] seq_adc",
        "Ain_clk      clk_nd  clk_d                      seq_inverter",
        "Ain_pd       pd_nd   pd_d                       seq_inverter",
        "Aout         [rst_d valid_d] [rst_a valid_a] seq_dac",
        "Xout_rst     rst     rst_a   vddd vss sg13g2_buf_1",
        "Xout_valid   valid   valid_a vddd vss sg13g2_buf_1",
        *lines,
        ".model seq_adc       adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=20p fall_delay=20p)",
        ".model seq_dac       dac_bridge(out_low=0 out_high={vddd} t_rise=30p t_fall=30p)",
        *models,
        ".ends",
        "",
    ]
    out.write_text("\n".join(text))
    return len(module["cells"])


# ---------------------------------------------------------------- main

def main() -> None:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "wake_seq.spice")
    args = parser.parse_args()

    if shutil.which("yosys") is None:
        raise SystemExit("synth_seq: yosys not on PATH")
    out = args.out.resolve()
    out.parent.mkdir(parents=True, exist_ok=True)

    netlist_json = run_yosys(out)
    count = write_spice(netlist_json, out)
    write_model(netlist_json, out.with_name(out.stem + "_model.spice"))
    print(f"{args.out}: {count} cells, and its event-driven model")


if __name__ == "__main__":
    main()
