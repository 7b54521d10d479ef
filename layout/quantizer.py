# ==============================================================================
# quantizer.py  Layout of the clock-to-DAC path
# ==============================================================================

import math
import os
import re
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from core import (COLUMN, M2, M3, M4, NWELL, PIN3, ROOT, TEXT3, VIA, VIA2, VIA3,  # noqa: E402
                  WIRE, Block, Layout, device, dummy, made, microns, mos, mos_row,
                  read_subckt, resistors, snap, tap, width, write)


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


def mixed_block(name, groups, wells=("vss", "vddd")):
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
    block.width = x - 2.0
    return block


def mixed_row(layout, name, groups, wells=("vss", "vddd")):
    layout.add_row(mixed_block(name, groups, wells))


def mirrored(name, left, right, gap=1.0):
    """Row of two groups of the same shape, the right one drawn as the mirror
    image of the left about a centre line. left, right: mixed_block groups,
    listed from the outer end inward."""
    halves = [mixed_block(f"{name}_{side}", groups) for side, groups in (("left", left), ("right", right))]
    block = Block(name)
    centre = halves[0].width + gap / 2
    block.place(halves[0].cell, 0, 0)
    block.cell.add(gdstk.Reference(halves[1].cell, (2 * centre, 0), rotation=math.pi, x_reflection=True))
    block.pins = list(halves[0].pins) + [(net, 2 * centre - x, y) for net, x, y in halves[1].pins]
    block.top = max(half.top for half in halves)
    block.width = 2 * centre
    return block


# ==============================================================================
# Local wiring
# ==============================================================================
SPACE = 0.21      # M3 spacing
HALF  = 0.145     # half a column, as wide as the via pads so that no notch forms
TRACK = 1.0       # M4 track pitch inside a channel


class Stack:
    """Rows stacked, each with a channel of M4 tracks below and above it. A pin
    rises or drops on M3 to the nearer channel of its row, and a net in two
    channels is joined by an M3 riser across whatever lies between, so no net
    runs further than its own pins. A row may be flipped upside down, which
    puts its source and drain bars next to the channel above."""

    def __init__(self, name, ports, lead, pairs=(), apart=()):
        self.name = name
        self.ports = ports
        self.lead = list(lead)
        self.pairs = pairs
        self.apart = apart
        self.cell = gdstk.Cell(name)
        self.rows = []
        self.m3 = []

    def add_row(self, block, flipped=False, x=0.0):
        self.rows.append((block, flipped, x))

    def rank(self, net, swapped=()):
        for a, b in swapped:
            net = b if net == a else a if net == b else net
        return self.lead.index(net) if net in self.lead else len(self.lead)

    def finish(self):
        # bar pins to the channel on their side of the row, gates to the other:
        # 2 i below row i, 2 i + 1 above it
        pins = {}
        for index, (block, flipped, x0) in enumerate(self.rows):
            for net, x, y in block.pins:
                bar = y < 0
                channel = 2 * index + (0 if bar != flipped else 1)
                pins.setdefault(channel, []).append((net, x0 + x, index, y))
        count = 2 * len(self.rows)
        channels = {}
        for c in sorted(pins):
            for net, *_ in pins[c]:
                channels.setdefault(net, [])
                if c not in channels[net]:
                    channels[net].append(c)

        # Track order: lead nets nearest their row in lead order, then the nets
        # that stay, then those that leave, supplies farthest. The partners of a
        # pair take turns at the nearer track, channel by channel.
        orders = []
        turns = {pair: 0 for pair in self.pairs}
        for c in range(count):
            nets = sorted({p[0] for p in pins.get(c, [])})
            swapped = []
            for pair in self.pairs:
                if set(pair) <= set(nets):
                    if turns[pair] % 2:
                        swapped.append(pair)
                    turns[pair] += 1
            def key(net):
                outward = sum(1 for k in channels[net] if (k > c) == (c % 2 == 1) and k != c)
                inward = sum(1 for p in pins[c] if p[0] == net)
                order = (net in Ordered.supplies, self.rank(net, swapped), outward / (outward + inward), net)
                return order if c % 2 else tuple(-v if isinstance(v, (int, float)) else v for v in order)
            order = sorted(nets, key=key)

            # nets that switch against each other a track apart
            for a, b in self.apart:
                if a in order and b in order and abs(order.index(a) - order.index(b)) == 1:
                    far = max(order.index(a), order.index(b))
                    if far + 1 < len(order):
                        order[far], order[far + 1] = order[far + 1], order[far]
            orders.append(order)

        # Rows bottom up. The rows hold no M3 or M4, so a channel's tracks may
        # run over the row's own tap and well edge, which keeps columns short.
        tracks = {}
        bases = []
        last_track = last_edge = 0.0
        for index, (block, flipped, x0) in enumerate(self.rows):
            bottom, top = (-(block.top + 0.6), 3.4) if flipped else (-3.4, block.top + 0.6)
            reach_below, reach_above = (-(block.top + 0.3), 1.6) if flipped else (-1.6, block.top + 0.3)
            below, above = orders[2 * index], orders[2 * index + 1]
            base = max(last_edge + 1.0 - bottom, last_track + len(below) * TRACK - reach_below)
            for k, net in enumerate(below):
                tracks[(2 * index, net)] = base + reach_below - (len(below) - 1 - k) * TRACK
            for k, net in enumerate(above):
                tracks[(2 * index + 1, net)] = base + reach_above + k * TRACK
            bases.append(base)
            self.cell.add(gdstk.Reference(block.cell, (x0, base), x_reflection=flipped))
            last_track = base + reach_above + (len(above) - 1) * TRACK
            last_edge = base + top

        # pin columns
        ends = {}
        for c in range(count):
            for net, x, index, yp in pins.get(c, []):
                block, flipped, x0 = self.rows[index]
                ypin = bases[index] + (-yp if flipped else yp)
                yt = tracks[(c, net)]
                self.column(net, x, ypin, yt)
                self.via(VIA2, x, ypin, M2, M3)
                self.via(VIA3, x, yt, M3, M4)
                ends.setdefault((c, net), []).append(x)

        # risers between the channels of one net
        for net, held in channels.items():
            held = sorted(held)
            for a, b in zip(held, held[1:]):
                ya, yb = tracks[(a, net)], tracks[(b, net)]
                x = self.free(net, ends[(a, net)] + ends[(b, net)], ya, yb)
                self.column(net, x, ya, yb)
                for c, yt in ((a, ya), (b, yb)):
                    self.via(VIA3, x, yt, M3, M4)
                    ends[(c, net)].append(x)

        # tracks
        for (c, net), xs in ends.items():
            yt = tracks[(c, net)]
            # a one-via track is stretched to the M4 minimum area
            stretch = max(0.0, 0.3 - (max(xs) - min(xs)) / 2)
            self.rect(M4, min(xs) - 0.2 - stretch, yt - WIRE / 2, max(xs) + 0.2 + stretch, yt + WIRE / 2)

        # port labels on the highest column end of each port
        for net in self.ports:
            c = max(channels[net])
            x, yt = max(ends[(c, net)]), tracks[(c, net)]
            self.rect(PIN3, x - COLUMN / 2, yt - 0.15, x + COLUMN / 2, yt + 0.15)
            self.cell.add(gdstk.Label(net, (x, yt), layer=TEXT3[0], texttype=TEXT3[1]))
            self.cell.add(gdstk.Label(net, (x, yt), layer=PIN3[0], texttype=PIN3[1]))
        return self.cell

    # ------------------------------------------------------------------ M3
    def clash(self, net, x, y0, y1):
        """M3 within spacing of another net, or of the same net unless in line
        and overlapping. Same-net neighbours notch, and their Via3s crowd."""
        low, high = min(y0, y1) - 0.15, max(y0, y1) + 0.15
        for other, ox, olow, ohigh in self.m3:
            gap = max(olow - high, low - ohigh)
            if other == net and abs(ox - x) < 1e-6 and gap <= 0:
                continue
            if abs(ox - x) - 2 * HALF < SPACE and gap < SPACE:
                return True
        return False

    def column(self, net, x, y0, y1):
        # short columns are stretched past the track to the M3 minimum area
        if abs(y1 - y0) < 0.35:
            y1 = y0 + (0.35 if y1 >= y0 else -0.35)
        if self.clash(net, x, y0, y1):
            raise ValueError(f"{self.name}: M3 of {net} at x={x:.3f} meets another net")
        low, high = min(y0, y1), max(y0, y1)
        self.m3.append((net, x, low - 0.15, high + 0.15))
        self.rect(M3, x - HALF, low - 0.15, x + HALF, high + 0.15)

    def free(self, net, xs, y0, y1):
        """Riser place: on one of the net's own columns if the way is clear,
        else the clear place nearest them."""
        for x in sorted(xs, key=lambda x: abs(x - sum(xs) / len(xs))):
            if not self.clash(net, x, y0, y1):
                return x
        for step in range(1, 400):
            for x in (min(xs) - 0.05 * step, max(xs) + 0.05 * step):
                x = snap(x)
                if not self.clash(net, x, y0, y1):
                    return x
        raise ValueError(f"{self.name}: no riser place for {net}")

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, cut, x, y, below, above):
        for layer, size in ((cut, VIA), (below, 0.29), (above, 0.29)):
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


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

    # loads interleaved segment by segment in one row
    segments = len([name for name in d if name.startswith("RLp")])
    length = microns(d["RLp1"][2]["l"])
    block = Block("preamp_loads")
    resistors(block, 1.0, [("vdda", "outp", [length] * segments),
                           ("vdda", "outn", [length] * segments)],
              width(d, "RLp1"), width(d, "RLp1") + 1.0)
    layout.add_row(block)
    return layout.finish()


# ==============================================================================
# Comparator
# ==============================================================================
def comparator():
    d = sizes("cells/comparator.spice")
    layout = Stack("comparator",
                   ["inp", "inn", "refp", "refn", "clk", "clkd", "pd", "q", "qb", "vddd", "vss"],
                   ["da", "db", "x", "y", "sq", "sqb", "xi", "yi", "ld", "lq", "clkdb",
                    "taili", "tailr", "pdb"],
                   [("da", "db"), ("x", "y"), ("xi", "yi")], [("ld", "lq")])

    # Input pair M1, M2 and reference pair M3, M4 in two-finger halves over two
    # rows that face each other across the da and db channel: Mti d M1 M3 | M4
    # M2 d Mti below, Mtr d M2 M4 | M3 M1 d Mtr above. Each pair is a common-
    # centroid quad, end dummies shield the pairs from the tails, and each row
    # is its mirror image about the centre line with da and db exchanged.
    end = dummy(d, "M1", "vss")
    pairs_a = mirrored("comparator_pairs_a",
                       [("nmos", [part(d, "Mti", 2), end, part(d, "M1", 2), part(d, "M3", 2)])],
                       [("nmos", [part(d, "Mti", 2), end, part(d, "M2", 2), part(d, "M4", 2)])])
    pairs_b = mirrored("comparator_pairs_b",
                       [("nmos", [part(d, "Mtr", 2), end, part(d, "M2", 2), part(d, "M4", 2)])],
                       [("nmos", [part(d, "Mtr", 2), end, part(d, "M1", 2), part(d, "M3", 2)])])
    centre = pairs_a.width / 2
    layout.add_row(pairs_a, flipped=True)
    layout.add_row(pairs_b)

    # cross-coupled pair, reset switches and output inverters, mirrored likewise
    latch = mirrored("comparator_latch",
                     [("pmos", [part(d, n) for n in ("Mr1", "Mr3", "M7", "Mxi1")]),
                      ("nmos", [part(d, n) for n in ("Mxi2", "M5")])],
                     [("pmos", [part(d, n) for n in ("Mr2", "Mr4", "M8", "Myi1")]),
                      ("nmos", [part(d, n) for n in ("Myi2", "M6")])])
    layout.add_row(latch, x=centre - latch.width / 2)

    # SR latch, its two NOR gates on either side of the centre line
    sr = mixed_block("comparator_sr",
                     [("pmos", [part(d, n) for n in ("Ms7", "Ms8")]),
                      ("nmos", [part(d, n) for n in ("Ms9", "Ms10", "Ms6", "Ms5", "Ms4")]),
                      ("pmos", [part(d, n) for n in ("Ms3", "Ms2", "Ms1")])])
    layout.add_row(sr, flipped=True, x=snap(centre - sr.width / 2))

    # retiming latch, pd inverter and DAC drivers, sq gates over the SR outputs
    retime = mixed_block("comparator_retime",
                         [("nmos", [part(d, "Mc2")]),
                          ("pmos", [part(d, n) for n in ("Mc1", "Ml2", "Ml1")]),
                          ("nmos", [part(d, n) for n in ("Ml4", "Ml3", "Mf5", "Mf6", "Mf7", "Mni")]),
                          ("pmos", [part(d, n) for n in ("Mpi", "Mf8", "Mf4", "Mf3", "Mf1")]),
                          ("nmos", [part(d, n) for n in ("Mf2", "Mq2", "Mq4")]),
                          ("pmos", [part(d, n) for n in ("Mq3", "Mq1")])])
    sq_sr = [x for net, x, y in sr.pins if net == "sq" and y < 0]
    sq_retime = [x for net, x, y in retime.pins if net == "sq"]
    shift = snap(centre - sr.width / 2 + sum(sq_sr) / len(sq_sr) - sum(sq_retime) / len(sq_retime))
    layout.add_row(retime, flipped=True, x=shift)
    return layout.finish()


# ==============================================================================
# DAC1
# ==============================================================================
def dac1():
    d = sizes("cells/dac1.spice")
    units = ("HIP", "HIN", "LOP", "LON")
    gates = [f"g{side}_{u.lower()}" for u in units for side in "pn"]
    # the gate pairs are ports too: they drive the switches of dac2
    layout = Stack("dac1", ["hi", "lo", "pd", "vrefp", "vrefn", "outp", "outn", "vddd", "vss"] + gates,
                   ["hi", "hib", "lo", "lob"] + gates)

    def unit(u):
        return mixed_block(f"dac1_{u.lower()}",
                           [("nmos", [part(d, f"MNG{u}P{k}") for k in "AB"]),
                            ("pmos", [part(d, f"MPG{u}P{k}") for k in "AB"] + [part(d, f"MS{u}P")]
                             + [part(d, f"MPG{u}N{k}") for k in "AB"]),
                            ("nmos", [part(d, f"MS{u}N")] + [part(d, f"MNG{u}N{k}") for k in "AB"])])

    # each unit's gate drivers beside its two switches, the input and pd
    # inverters between the units that hib and lob drive
    layout.add_row(unit("HIP"), flipped=True)
    layout.add_row(unit("HIN"))
    layout.add_row(mixed_block("dac1_inverters",
                               [("nmos", [part(d, n) for n in ("MIHIN", "MILON", "MPDN")]),
                                ("pmos", [part(d, n) for n in ("MPDP", "MILOP", "MIHIP")])]), flipped=True)
    layout.add_row(unit("LON"))
    layout.add_row(unit("LOP"), flipped=True)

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
