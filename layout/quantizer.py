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


def share(d, name):
    """One of two parallel halves of a schematic MOS, split by width."""
    nets, w, l, ng = part(d, name)
    return (nets, w / 2, l, ng)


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
    puts its source and drain bars next to the channel above.

    Mirror partners (mirror) whose pins in a channel lie on opposite sides of
    the centre line share one track there, so each is the other's image. A
    pair that changes sides crosses once, in the channel where it has fewer
    pins, and takes two tracks in that channel alone."""

    def __init__(self, name, ports, lead, pairs=(), apart=(), mirror=(), centre=None, centred=()):
        self.name = name
        self.ports = ports
        self.lead = list(lead)
        self.pairs = pairs
        self.apart = apart
        self.first = [a for a, _ in mirror]
        self.partner = {a: b for a, b in mirror} | {b: a for a, b in mirror}
        self.centre = centre
        self.centred = centred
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

        # mirror partners: crossing channels, then shared tracks
        def side(net, c):
            xs = [x for n, x, *_ in pins[c] if n == net]
            return "left" if max(xs) < self.centre else "right" if min(xs) > self.centre else "both"

        def count_pins(net, c):
            return sum(1 for p in pins[c] if p[0] == net)

        crossings = {}
        for net in self.partner:
            held = sorted(channels.get(net, []))
            for a, b in zip(held, held[1:]):
                if {side(net, a), side(net, b)} == {"left", "right"}:
                    crossings.setdefault(net, set()).add(a if count_pins(net, a) < count_pins(net, b) else b)

        def selfimage(net, held):
            if self.centre is None:
                return False
            places = {(c, round(x, 3)) for c in held for n, x, *_ in pins[c] if n == net}
            return places == {(c, round(2 * self.centre - x, 3)) for c, x in places}

        shared = {}
        for a in self.first:
            b = self.partner[a]
            for c in set(channels.get(a, [])) & set(channels.get(b, [])):
                if c in crossings.get(a, set()) | crossings.get(b, set()):
                    continue
                if {side(a, c), side(b, c)} == {"left", "right"}:
                    shared[(c, b)] = a

        # Track order: lead nets nearest their row in lead order, then the nets
        # that stay, then those that leave, supplies farthest. The partners of a
        # pair take turns at the nearer track, channel by channel.
        orders = []
        turns = {pair: 0 for pair in self.pairs}
        for c in range(count):
            nets = sorted({p[0] for p in pins.get(c, [])} - {b for k, b in shared if k == c})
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
            for (c, b), a in shared.items():
                if c // 2 == index:
                    tracks[(c, b)] = tracks[(c, a)]
            bases.append(base)
            self.cell.add(gdstk.Reference(block.cell, (x0, base), x_reflection=flipped))
            last_track = base + reach_above + (len(above) - 1) * TRACK
            last_edge = base + top

        # Where a pair crosses, every column of either net runs on to the farther
        # of the two tracks, so both nets carry the same length of M3.
        def reach(net, c, start, yt):
            if c not in crossings.get(net, ()):
                return yt
            other = tracks[(c, self.partner[net])]
            return other if abs(other - start) > abs(yt - start) else yt

        # pin columns
        ends = {}
        for c in range(count):
            for net, x, index, yp in pins.get(c, []):
                block, flipped, x0 = self.rows[index]
                ypin = bases[index] + (-yp if flipped else yp)
                yt = tracks[(c, net)]
                self.column(net, x, ypin, reach(net, c, ypin, yt))
                self.via(VIA2, x, ypin, M2, M3)
                self.via(VIA3, x, yt, M3, M4)
                ends.setdefault((c, net), []).append(x)

        # stubs for the centred ports, before any riser can take their place
        for net in self.centred:
            c = max(channels[net])
            x = snap((min(ends[(c, net)]) + max(ends[(c, net)])) / 2)
            self.column(net, x, tracks[(c, net)], tracks[(c, net)])
            self.via(VIA3, x, tracks[(c, net)], M3, M4)

        # Risers between the channels of one net. A partner's riser is the image
        # of the first net's. A crossing riser stands on the column nearest the
        # centre in the channel that does not cross, and a riser into a shared
        # track stays on that track's side.
        risers = {}
        for net in sorted(channels, key=lambda n: (n in self.partner and n not in self.first, self.rank(n))):
            held = sorted(channels[net])
            for a, b in zip(held, held[1:]):
                ya, yb = tracks[(a, net)], tracks[(b, net)]
                xs = ends[(a, net)] + ends[(b, net)]
                ordered = False
                for c, other in ((a, b), (b, a)):
                    if c in crossings.get(net, ()):
                        xs = sorted(ends[(other, net)], key=lambda x: abs(x - self.centre))
                        ordered = True
                    elif (c, net) in shared or (c, self.partner.get(net)) in shared:
                        left = side(net, c) == "left"
                        xs = [x for x in xs if (x < self.centre) == left]
                image = risers.get((self.partner.get(net), a, b))
                if image is not None:
                    xs = [snap(2 * self.centre - image)] + xs
                    ordered = True
                y0, y1 = reach(net, a, yb, ya), reach(net, b, ya, yb)
                twin = selfimage(net, (a, b))
                if twin:
                    xs = [self.centre] + sorted(xs, key=lambda x: abs(x - self.centre))
                    ordered = True
                x = self.free(net, xs, y0, y1, ordered, twin)
                risers[(net, a, b)] = x
                self.column(net, x, y0, y1)

                # A net that is its own image rises on the centre line, or else
                # on a twin pair of risers, so both halves see the same column.
                if twin and abs(2 * self.centre - 2 * x) > 0.01:
                    image = snap(2 * self.centre - x)
                    self.column(net, image, y0, y1)
                    for c, yt in ((a, ya), (b, yb)):
                        self.via(VIA3, image, yt, M3, M4)
                        ends[(c, net)].append(image)
                for c, yt in ((a, ya), (b, yb)):
                    self.via(VIA3, x, yt, M3, M4)
                    ends[(c, net)].append(x)

        # tracks
        for (c, net), xs in ends.items():
            yt = tracks[(c, net)]
            # a one-via track is stretched to the M4 minimum area
            stretch = max(0.0, 0.3 - (max(xs) - min(xs)) / 2)
            self.rect(M4, min(xs) - 0.2 - stretch, yt - WIRE / 2, max(xs) + 0.2 + stretch, yt + WIRE / 2)

        # partners on one track must keep apart
        for (c, b), a in shared.items():
            spans = sorted((min(ends[(c, n)]), max(ends[(c, n)])) for n in (a, b))
            if spans[1][0] - spans[0][1] < 0.4 + 0.6 + SPACE:
                raise ValueError(f"{self.name}: {a} and {b} meet on their shared track")

        # Port labels on the highest column end of each port, the outer end for a
        # net wholly left of the centre. A centred port gets its own stub at the
        # middle of its track, so both ends see the same wire.
        for net in self.ports:
            c = max(channels[net])
            x, yt = max(ends[(c, net)]), tracks[(c, net)]
            if self.centre is not None and x < self.centre:
                x = min(ends[(c, net)])
            if net in self.centred:
                x = snap((min(ends[(c, net)]) + max(ends[(c, net)])) / 2)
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

    def free(self, net, xs, y0, y1, ordered=False, twin=False):
        """Riser place: on one of the net's own columns if the way is clear,
        else the clear place nearest them. Ordered places are tried as given.
        A twin riser needs its image clear as well."""
        def clear(x):
            image = snap(2 * self.centre - x) if twin else x
            return not self.clash(net, x, y0, y1) and not self.clash(net, image, y0, y1) \
                and (abs(image - x) < 0.01 or abs(image - x) > 2 * HALF + SPACE)

        for x in (xs if ordered else sorted(xs, key=lambda x: abs(x - sum(xs) / len(xs)))):
            if clear(x):
                return x
        for step in range(1, 400):
            for x in (min(xs) - 0.05 * step, max(xs) + 0.05 * step):
                x = snap(x)
                if clear(x):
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
    ports = ["inp", "inn", "refp", "refn", "clk", "clkd", "pd", "q", "qb", "vddd", "vss"]
    lead = ["da", "db", "x", "y", "sq", "sqb", "xi", "yi", "ld", "ldb", "lq", "lqb", "clkdb",
            "taili", "tailr", "pdb"]
    halves = [("xi", "yi"), ("s3", "s1"), ("sqb", "sq"), ("ldb", "ld"), ("lqb", "lq"), ("qb", "q"),
              ("l1b", "l1"), ("l2b", "l2"), ("f1b", "f1"), ("f2b", "f2"), ("f3b", "f3")]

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
    layout = Stack("comparator", ports, lead,
                   [("da", "db"), ("x", "y"), ("xi", "yi"), ("sqb", "sq")],
                   [("ld", "lq"), ("ldb", "lqb"), ("clkd", "clkdb")], halves, centre)
    layout.add_row(pairs_a, flipped=True)
    layout.add_row(pairs_b)

    # cross-coupled pair, reset switches and output inverters, mirrored likewise
    latch = mirrored("comparator_latch",
                     [("pmos", [part(d, n) for n in ("Mr1", "Mr3", "M7", "Mxi1")]),
                      ("nmos", [part(d, n) for n in ("Mxi2", "M5")])],
                     [("pmos", [part(d, n) for n in ("Mr2", "Mr4", "M8", "Myi1")]),
                      ("nmos", [part(d, n) for n in ("Myi2", "M6")])])
    layout.add_row(latch, x=centre - latch.width / 2)

    # SR latch, the sqb NOR on the x side and the sq NOR as its image
    sr = mirrored("comparator_sr",
                  [("pmos", [part(d, n) for n in ("Ms7", "Ms8")]),
                   ("nmos", [part(d, n) for n in ("Ms9", "Ms10")])],
                  [("pmos", [part(d, n) for n in ("Ms1", "Ms2")]),
                   ("nmos", [part(d, n) for n in ("Ms4", "Ms5")])])
    layout.add_row(sr, flipped=True, x=snap(centre - sr.width / 2))

    # Retiming halves in an NMOS row and a PMOS row whose bars face each other,
    # the drivers at the outer ends and the clocked devices at the inner ends,
    # so that clkd and clkdb stay near the centre line. The clkdb inverter is
    # split in two equal parts, one in each half. The PMOS halves stand 2 um
    # apart, since their ntaps need 1.5 um of NBL space.
    def retime(kind, suffix):
        def name(base):
            return base[:2] + suffix + base[2:]
        if kind == "nmos":
            return [("nmos", [part(d, name(n)) for n in ("Mq2", "Mf2", "Mf7", "Mf6", "Ml4", "Mf5", "Ml3")]
                     + [share(d, "Mc2")])]
        return [("pmos", [part(d, name(n)) for n in ("Mq1", "Mf1", "Mf3", "Mf8", "Ml1", "Mf4", "Ml2")]
                 + [share(d, "Mc1")])]
    for kind, flipped, gap in (("nmos", True, 1.0), ("pmos", False, 2.0)):
        latches = mirrored(f"comparator_retime_{kind}", retime(kind, "b"), retime(kind, ""), gap)
        layout.add_row(latches, flipped=flipped, x=snap(centre - latches.width / 2))

    # The pd inverter is too narrow to split, so it has a row of its own above
    # the halves, with the drain of Mni on the centre line.
    inverter = mixed_block("comparator_pd", [("nmos", [part(d, "Mni")]), ("pmos", [part(d, "Mpi")])])
    drain = next(x for net, x, y in inverter.pins if net == "pdb")
    layout.add_row(inverter, x=snap(centre - drain))
    return layout.finish()


# ==============================================================================
# DAC1
# ==============================================================================
def dac1():
    d = sizes("cells/dac1.spice")
    units = ("HIP", "HIN", "LOP", "LON")
    gates = [f"g{side}_{u.lower()}" for u in units for side in "pn"]
    # the gate pairs are ports too: they drive the switches of dac2
    layout = Stack("dac1", ["hi", "hib", "lo", "lob", "pd", "vrefp", "vrefn", "outp", "outn", "vddd", "vss"]
                   + gates, ["hi", "hib", "lo", "lob"] + gates, centred=["hi", "hib", "lo", "lob"])

    # Each unit is mirrored about its switches: the p-side driver on the left,
    # the n-side driver as its image, so the input gates of both sides stand at
    # the same distance from the input port at the middle of its track.
    def unit(u):
        return mirrored(f"dac1_{u.lower()}",
                        [("nmos", [part(d, f"MNG{u}P{k}") for k in "BA"]),
                         ("pmos", [part(d, f"MPG{u}P{k}") for k in "AB"] + [part(d, f"MS{u}P")])],
                        [("pmos", [part(d, f"MPG{u}N{k}") for k in "AB"]),
                         ("nmos", [part(d, f"MNG{u}N{k}") for k in "AB"] + [part(d, f"MS{u}N")])],
                        gap=2.0)

    blocks = {u: unit(u) for u in units}
    layout.centre = blocks["HIP"].width / 2
    inverter = mixed_block("dac1_pd", [("nmos", [part(d, "MPDN")]), ("pmos", [part(d, "MPDP")])])

    # pd inverter between the units that hib and lob drive
    layout.add_row(blocks["HIP"], flipped=True)
    layout.add_row(blocks["HIN"])
    layout.add_row(inverter, flipped=True, x=snap(layout.centre - inverter.width / 2))
    layout.add_row(blocks["LON"])
    layout.add_row(blocks["LOP"], flipped=True)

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
