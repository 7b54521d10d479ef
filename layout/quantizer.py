# ==============================================================================
# quantizer.py  Layout of the clock-to-DAC path
# ==============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import (NWELL, ROOT, Block, Layout, device, dummy, made, microns,  # noqa: E402
                  mos, mos_row, read_subckt, resistors, tap, width, write)


# ------------------------------------------------------------------ schematic sizes
def sizes(path):
    """Instance lines with the subcircuit's default parameters filled in."""
    defaults = {}
    for line in open(os.path.join(ROOT, path)):
        if line.lower().startswith(".subckt"):
            defaults = dict(w.split("=") for w in line.split() if "=" in w)
    devices = read_subckt(path)
    for nets, model, params in devices.values():
        for key, value in params.items():
            params[key] = re.sub(r"\{(\w+)\}", lambda m: defaults[m.group(1)], value)
    return devices


def part(d, name, parts=1):
    """A schematic MOS, or one of its equal parts, on its own nets."""
    return device(d, name, " ".join(d[name][0][:3]), parts)


class Ordered(Layout):
    """Layout whose lead nets take the tracks and spine columns nearest the
    devices, and whose other supplies take the farthest."""

    supplies = ("vdda", "vddd", "vss")

    def __init__(self, name, ports, lead):
        super().__init__(name, ports, [])
        self.lead = list(lead)

    def order(self, nets):
        first = [net for net in self.lead if net in nets]
        last = [net for net in self.supplies if net in nets and net not in first]
        return first + sorted(set(nets) - set(first) - set(last)) + last


def row(layout, name, kind, devices, well):
    block = Block(name)
    mos_row(block, kind, devices, well)
    layout.add_row(block)


def mixed_row(layout, name, groups, wells=("vss", "vddd")):
    """NMOS and PMOS groups side by side in one row, each on its own tap, so
    the nets of a gate stay in the row's own channel. groups: (kind, devices)."""
    block = Block(name)
    x = 0.0
    islands = []
    for kind, devices in groups:
        start = x
        x += 1.5
        for nets, w, l, ng in devices:
            x = mos(block, kind, x, nets, w, l, ng) + 1.0
        if kind == "nmos":
            tap(block, "ptap1", start, x, wells[0])
        else:
            tap(block, "ntap1", start, x, wells[1])
            islands.append((start, x))
        x += 2.0
    for start, end in islands:
        block.box(NWELL, start - 0.6, -3.4, end + 0.6, block.top + 0.6)
    layout.add_row(block)


# ==============================================================================
# Delayed clock
# ==============================================================================
def clkdly():
    d = sizes("cells/clkdly.spice")
    layout = Ordered("clkdly", ["clk", "clkd", "vddd", "vss"],
                     ["d1", "d2", "d3", "d4", "o1", "clkd", "clk"])

    # each stage straddles the edge between an NMOS and a PMOS group
    mixed_row(layout, "clkdly_stages",
              [("nmos", [part(d, "Mn1")]),
               ("pmos", [part(d, "Mp1"), part(d, "Mp2")]),
               ("nmos", [part(d, "Mn2"), part(d, "Mn3")]),
               ("pmos", [part(d, "Mp3"), part(d, "Mp4")]),
               ("nmos", [part(d, "Mn4"), part(d, "Mo1")]),
               ("pmos", [part(d, "Mo2"), part(d, "Mo4")]),
               ("nmos", [part(d, "Mo3")])])
    return layout.finish()


# ==============================================================================
# Preamplifier
# ==============================================================================
def preamp():
    d = sizes("cells/preamp.spice")
    layout = Layout("preamp", ["inp", "inn", "outp", "outn", "nbias", "pd", "vdda", "vss"],
                    [("inp", "inn"), ("outp", "outn")])

    # tail, footer and power-down inverter
    row(layout, "preamp_tail", "nmos",
        [part(d, "Mt"), part(d, "Mf"), part(d, "Mpdn")], "vss")

    # input pair split in two a side, cross-coupled over two rows with end dummies
    a = part(d, "M1", 2)
    b = part(d, "M2", 2)
    end = dummy(d, "M1", "vss")
    row(layout, "preamp_pair_a", "nmos", [end, a, b, end], "vss")
    row(layout, "preamp_pair_b", "nmos", [end, b, a, end], "vss")

    row(layout, "preamp_pdp", "pmos", [part(d, "Mpdp")], "vdda")

    # loads interleaved unit by unit, 16 units a side in each of two rows
    length = microns(d["RLp1"][2]["l"])
    for index, (first_p, last_p, first_n, last_n) in enumerate(
            (("vdda", "lp16", "vdda", "ln16"), ("lp16", "outp", "ln16", "outn"))):
        block = Block(f"preamp_loads_{index}")
        resistors(block, 1.0, [(first_p, last_p, [length] * 16),
                               (first_n, last_n, [length] * 16)],
                  width(d, "RLp1"), width(d, "RLp1") + 1.0)
        layout.add_row(block)
    return layout.finish()


# ==============================================================================
# Comparator
# ==============================================================================
def comparator():
    d = sizes("cells/comparator.spice")
    # Tracks and spine columns of the StrongARM nets are ordered as a mirror
    # about clk, so both sides have the same kind of neighbour, and x and y stay
    # clear of the SR latch, whose held state would load them unevenly. The
    # partner nearer the top still gets the longer columns, which leaves a few
    # fF of imbalance on da, db, x and y. ld and lq, whose coupling counts twice
    # on every edge, are kept a track apart.
    layout = Ordered("comparator",
                     ["inp", "inn", "refp", "refn", "clk", "clkd", "pd", "q", "qb", "vddd", "vss"],
                     ["inp", "refn", "xi", "x", "da", "taili", "clk", "tailr", "db", "y", "yi",
                      "refp", "inn", "sq", "sqb", "ld", "clkdb", "lq", "clkd", "q", "pdb", "qb"])

    # input pair M1 and M2 and reference pair M3 and M4, each device split in two
    # two-finger units, AB over BA, so each pair is a common-centroid quad of its
    # own, with end dummies
    m1, m2, m3, m4 = (part(d, n, 2) for n in ("M1", "M2", "M3", "M4"))
    end = dummy(d, "M1", "vss")
    row(layout, "comparator_pairs_a", "nmos", [end, m1, m2, m4, m3, end], "vss")
    row(layout, "comparator_pairs_b", "nmos", [end, m2, m1, m3, m4, end], "vss")

    # tails, cross-coupled pair and reset switches of the StrongARM
    mixed_row(layout, "comparator_latch",
              [("nmos", [part(d, n) for n in ("Mti", "Mtr", "M5", "M6")]),
               ("pmos", [part(d, n) for n in ("M7", "M8", "Mr4", "Mr3", "Mr2", "Mr1")])])

    # output inverters and SR latch
    mixed_row(layout, "comparator_sr",
              [("nmos", [part(d, n) for n in ("Myi2", "Mxi2")]),
               ("pmos", [part(d, n) for n in ("Mxi1", "Myi1", "Ms1", "Ms2", "Ms3")]),
               ("nmos", [part(d, n) for n in ("Ms4", "Ms5", "Ms6", "Ms9", "Ms10")]),
               ("pmos", [part(d, n) for n in ("Ms7", "Ms8", "Mpi")]),
               ("nmos", [part(d, "Mni")])])

    # retiming latch and DAC drivers
    mixed_row(layout, "comparator_retime",
              [("nmos", [part(d, "Mc2")]),
               ("pmos", [part(d, n) for n in ("Mc1", "Ml1", "Ml2")]),
               ("nmos", [part(d, n) for n in ("Ml3", "Ml4", "Mf5", "Mf6", "Mf7")]),
               ("pmos", [part(d, n) for n in ("Mf8", "Mf4", "Mf3", "Mf1")]),
               ("nmos", [part(d, n) for n in ("Mf2", "Mq2", "Mq4")]),
               ("pmos", [part(d, n) for n in ("Mq3", "Mq1")])])
    return layout.finish()


# ==============================================================================
# DAC1
# ==============================================================================
def dac1():
    d = sizes("cells/dac1.spice")
    layout = Ordered("dac1", ["hi", "lo", "pd", "vrefp", "vrefn", "outp", "outn", "vddd", "vss"],
                     ["hi", "hib", "lo", "lob"])
    units = ("HIP", "HIN", "LOP", "LON")

    # input and pd inverters
    mixed_row(layout, "dac1_inverters",
              [("nmos", [part(d, n) for n in ("MIHIN", "MILON", "MPDN")]),
               ("pmos", [part(d, n) for n in ("MPDP", "MILOP", "MIHIP")])])

    # each unit's gate drivers beside its two switches
    for u in units:
        mixed_row(layout, f"dac1_{u.lower()}",
                  [("nmos", [part(d, f"MNG{u}P{k}") for k in "AB"]),
                   ("pmos", [part(d, f"MPG{u}P{k}") for k in "AB"] + [part(d, f"MS{u}P")]
                    + [part(d, f"MPG{u}N{k}") for k in "AB"]),
                   ("nmos", [part(d, f"MS{u}N")] + [part(d, f"MNG{u}N{k}") for k in "AB"])])

    # unit resistors side by side, each one straight segment as in the schematic
    block = Block("dac1_units")
    chains = [(*d[f"R{u}"][0][:2], [microns(d[f"R{u}"][2]["l"])]) for u in units]
    resistors(block, 1.0, chains, width(d, "RHIP"), 3.0)
    layout.add_row(block)
    return layout.finish()


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds")
    for build in (clkdly, preamp, comparator, dac1):
        made.clear()
        top = build()
        write(top, os.path.join(out, top.name + ".gds"))
