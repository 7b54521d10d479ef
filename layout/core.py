# ==============================================================================
# core.py  Layout of the OTA and the first integrator
# ==============================================================================

import os
import sys
import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------ layers
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
TEXT3, PIN3 = (30, 25), (30, 2)

WIRE = 0.3       # M2 bars, M4 tracks
COLUMN = 0.26    # M3 columns
PITCH = 1.0      # tracks and spine, wide against coupling on long parallel runs
VIA = 0.19
PAD = 0.4        # isolated landing pads meet the M2 to M5 minimum area


def snap(value):
    return round(value / 0.005) * 0.005


# ------------------------------------------------------------------ schematic sizes
def read_subckt(path):
    """Instance lines of the subcircuit: name -> (nets, model, parameters)."""
    devices = {}
    for line in open(os.path.join(ROOT, path)):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = {k: v for k, v in (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        devices[words[0][1:]] = (plain[:-1], plain[-1], params)
    return devices


def microns(text):
    return float(text.rstrip("u"))


# ------------------------------------------------------------------ kit PCells
pcells = pya.Layout()
made = {}


def pcell(name, **params):
    """Kit PCell copied into a gdstk cell, one per distinct set of parameters."""
    key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
    key = key.replace(".", "p")
    if key in made:
        return made[key]
    source = pcells.create_cell(name, "SG13_dev", params)
    cell = gdstk.Cell(key)
    for index in pcells.layer_indexes():
        info = pcells.get_info(index)
        for item in source.begin_shapes_rec(index):
            shape = item.shape()
            if shape.is_text():
                continue
            polygon = shape.polygon.transformed(item.trans())
            points = [(p.x * 1e-3, p.y * 1e-3) for p in polygon.each_point_hull()]
            cell.add(gdstk.Polygon(points, info.layer, info.datatype))
    made[key] = cell
    return cell


def shapes(cell, layer):
    found = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]
    return sorted(found, key=lambda b: (b[0][0], b[0][1]))


# ------------------------------------------------------------------ drawing helpers
class Block:
    """A cell under construction with its pins and their M3 columns."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.pins = []           # (net, x, y[, False if it lands on M3])
        self.top = 0.0

    def box(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)),
                                      (max(x0, x1), max(y0, y1)),
                                      layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cut, x, y, below, above, pad=0.29):
        self.square(cut, x, y, VIA)
        self.square(below, x, y, pad)
        self.square(above, x, y, pad)

    def place(self, cell, x, y):
        self.cell.add(gdstk.Reference(cell, (x, y)))


# ------------------------------------------------------------------ MOS
def mos(block, kind, x, nets, w, l, ng):
    """Multi-finger MOS at x with its diffusion from y=0, nets (d, g, s).
    Sources land on an M2 bar at y=-0.6, drains at y=-1.15 and the gate on a
    bar above the fingers. Returns the right edge."""
    drain, gate, source = nets
    cell = pcell(kind, w=f"{snap(w):.3f}u", l=f"{l:.3f}u", ng=ng)
    block.place(cell, x, 0)
    polys = shapes(cell, GATPOLY)
    finger = snap(w / ng)
    centres = sorted({round(x + (b[0][0] + b[1][0]) / 2, 4) for b in shapes(cell, M1)})
    sources, drains = centres[0::2], centres[1::2]

    # source and drain strips down to their bars
    for xs in sources:
        block.box(M1, xs - 0.08, 0.0, xs + 0.08, -0.75)
        block.via(VIA1, xs, -0.6, M1, M2)
    for xd in drains:
        block.box(M1, xd - 0.08, 0.0, xd + 0.08, -1.3)
        block.via(VIA1, xd, -1.15, M1, M2)

    # gate bar with a contact on every finger
    gate_x = centres[-1] + 0.6
    poly_left = x + polys[0][0][0] - 0.1
    poly_right = x + polys[-1][1][0] + 0.1
    block.box(GATPOLY, poly_left, finger + 0.1, poly_right, finger + 0.6)
    for p in polys:
        xc = x + (p[0][0] + p[1][0]) / 2
        block.square(CONT, xc, finger + 0.38, 0.16)
    block.box(M1, poly_left, finger + 0.25, gate_x + 0.2, finger + 0.51)
    block.via(VIA1, gate_x, finger + 0.38, M1, M2)

    # M2 bars
    left = centres[0] - 0.2
    # a single-strip bar is stretched to the M2 minimum area
    block.box(M2, left, -0.45, max(max(sources) + 0.2, left + 0.6), -0.75)
    block.box(M2, min(drains) - 0.2, -1.0, max(max(drains), min(drains) + 0.4) + 0.2, -1.3)
    block.box(M2, left, finger + 0.23, gate_x + 0.2, finger + 0.53)
    block.pins += [(source, sources[0], -0.6), (drain, drains[0], -1.15),
                   (gate, gate_x, finger + 0.38)]
    block.top = max(block.top, finger + 0.6)
    return gate_x + 0.2


TAP_Y = -2.8     # a row's tap, below its source and drain bars
TAP_H = 1.0      # the kit's NBL.a asks this of an ntap1


def tap(block, kind, x0, x1, net, y=TAP_Y):
    """Substrate or well tap of height TAP_H along a row, from y up."""
    cell = pcell(kind, w=f"{snap(x1 - x0):.3f}u", l=f"{TAP_H:.3f}u")
    block.place(cell, x0, y)
    block.via(VIA1, x0 + 0.6, y + TAP_H / 2, M1, M2, PAD)
    block.pins.append((net, x0 + 0.6, y + TAP_H / 2))


LU_B = 20.0      # kit rule LU.b: every part of N+ diffusion in p-well within 20 um of a tie
LU_MARGIN = 2.0  # a row reaching within this of the limit gets the second tap


def mos_row(block, kind, devices, well_net):
    """devices: list of (nets, w, l, ng). Returns the row width. An NMOS row
    whose diffusion reaches beyond LU.b, less a margin, from the tap below it
    gets a second tap above its gate bars. In the OTA's row of 36 um cascode
    fingers no part of the diffusion is then more than 19.5 um from a tie."""
    x = 1.5
    for nets, w, l, ng in devices:
        x = mos(block, kind, x, nets, w, l, ng) + 1.0
    tap(block, "ptap1" if kind == "nmos" else "ntap1", 0.0, x, well_net)
    reach = block.top - 0.6 - (TAP_Y + TAP_H)   # tallest finger's top above the tap
    if kind == "nmos" and reach > LU_B - LU_MARGIN:
        y = block.top + 0.4
        tap(block, "ptap1", 0.0, x, well_net, y)
        block.top = y + TAP_H
    if kind == "pmos":
        block.box(NWELL, -0.6, -3.4, x + 0.6, block.top + 0.6)
    return x


# ------------------------------------------------------------------ rppd
def resistors(block, x, chains, w, pitch):
    """Interleaved series chains of straight rppd segments.  chains is a list
    of (first net, last net, segment lengths), and segment k of chain c sits at
    slot k * len(chains) + c.  Jumpers of even chains run in M2 on the heads,
    those of odd chains in M2 one level further out, reached by M1 stubs."""
    count = len(chains)
    heights = []
    for c, (first, last, lengths) in enumerate(chains):
        ends = []
        for k, length in enumerate(lengths):
            cell = pcell("rppd", w=f"{w:.3f}u", l=f"{length:.3f}u", b=0)
            xs = x + (k * count + c) * pitch
            block.place(cell, xs, 0)
            heights.append(length)
            xc = xs + w / 2
            low, high = -0.28, length + 0.28
            if c % 2:
                block.box(M1, xc - 0.15, low, xc + 0.15, low - 0.9)
                block.box(M1, xc - 0.15, high, xc + 0.15, high + 0.9)
                low, high = low - 0.75, high + 0.75
            ends.append(((xc, low), (xc, high)))
        # series joints alternate between the top and the bottom heads
        path = []
        for k, (bottom, top) in enumerate(ends):
            path += [bottom, top] if k % 2 == 0 else [top, bottom]
        for a, b in zip(path[1:-1:2], path[2:-1:2]):
            block.via(VIA1, a[0], a[1], M1, M2)
            block.via(VIA1, b[0], b[1], M1, M2)
            block.box(M2, a[0] - 0.15, a[1] - 0.15, b[0] + 0.15, b[1] + 0.15)
        # a bottom terminal lands 0.6 um to the left, clear of the column
        # rising from the top terminal of a single segment
        for net, (xe, ye) in ((first, path[0]), (last, path[-1])):
            block.via(VIA1, xe, ye, M1, M2, PAD)
            if ye < 0:
                block.box(M2, xe - 0.75, ye - 0.15, xe, ye + 0.15)
                xe -= 0.6
            block.pins.append((net, xe, ye))
    block.top = max(block.top, max(heights) + 1.2)
    return x + count * len(chains[0][2]) * pitch


def split_length(length, segments):
    return [snap(length / segments)] * segments


# ------------------------------------------------------------------ cap_cmim
def capacitor(block, x, nets, w, l):
    """MIM with both plates brought out on the top side.  nets = (top, bottom)."""
    top_net, bottom_net = nets
    block.place(pcell("cmim", w=f"{w:.3f}u", l=f"{l:.3f}u"), x, 0)
    edge = l + 0.6

    # bottom plate: M5 tab, Via4 and Via3 down to an M3 landing
    xb = x + 0.3
    block.box(M5, x - 0.6, edge - 0.1, xb + 0.3, edge + 1.0)
    block.via(VIA4, xb, edge + 0.7, M4, M5, PAD)
    block.via(VIA3, xb, edge + 0.7, M3, M4, PAD)
    block.pins.append((bottom_net, xb, edge + 0.7, False))

    # top plate: TopMetal1 tab, TopVia1 onto an M5 island, then down
    xt = x + w - 1.2
    yt = edge + 1.9
    block.box(TM1, xt - 0.82, l - 2.0, xt + 0.82, yt + 0.82)
    block.square(TVIA1, xt, yt, 0.42)
    block.square(M5, xt, yt, 0.8)
    block.via(VIA4, xt, yt, M4, M5, PAD)
    block.via(VIA3, xt, yt, M3, M4, PAD)
    block.pins.append((top_net, xt, yt, False))
    block.top = max(block.top, yt + 0.82)
    return x + w + 0.6 + 2.5


# ------------------------------------------------------------------ wiring
class Layout:
    """Rows of devices, each with a channel of M4 tracks above it, joined by
    M3 spine columns on the left."""

    def __init__(self, name, ports, pairs):
        self.name = name
        self.ports = ports
        self.pairs = pairs
        self.cell = gdstk.Cell(name)
        self.rows = []

    def add_row(self, block):
        block.pins = [pin if len(pin) == 4 else pin + (True,) for pin in block.pins]
        self.rows.append(block)

    def finish(self):
        spine_nets = set(self.ports)
        seen = {}
        for index, block in enumerate(self.rows):
            for net, *_ in block.pins:
                seen.setdefault(net, set()).add(index)
        spine_nets |= {n for n, rows in seen.items() if len(rows) > 1}
        spine = {net: -2.0 - PITCH * k for k, net in enumerate(self.order(spine_nets))}
        top_cell = self.cell
        extents = {}

        base = 3.4
        for block in self.rows:
            top_cell.add(gdstk.Reference(block.cell, (0, base)))
            nets = self.order({pin[0] for pin in block.pins})
            channel = base + block.top + 0.8
            tracks = {net: channel + PITCH * k for k, net in enumerate(nets)}
            for net, x, y, on_m2 in block.pins:
                yt = tracks[net]
                self.rect(M3, x - COLUMN / 2, base + y - 0.15, x + COLUMN / 2, yt + 0.15)
                if on_m2:
                    self.via(VIA2, x, base + y, M2, M3)
                self.via(VIA3, x, yt, M3, M4)
            for net in nets:
                xs = [pin[1] for pin in block.pins if pin[0] == net]
                if net in spine:
                    xs.append(spine[net])
                    self.via(VIA3, spine[net], tracks[net], M3, M4)
                    low, high = extents.get(net, (tracks[net], tracks[net]))
                    extents[net] = (min(low, tracks[net]), max(high, tracks[net]))
                self.rect(M4, min(xs) - 0.2, tracks[net] - WIRE / 2,
                          max(xs) + 0.2, tracks[net] + WIRE / 2)
            base = channel + PITCH * len(nets) + 4.2

        for net, (low, high) in extents.items():
            x = spine[net]
            self.rect(M3, x - COLUMN / 2, low - 0.15, x + COLUMN / 2, max(high, low + 0.3) + 0.15)
        for net in self.ports:
            x = spine[net]
            y = extents[net][1]
            self.rect(PIN3, x - COLUMN / 2, y - 0.15, x + COLUMN / 2, y + 0.15)
            top_cell.add(gdstk.Label(net, (x, y), layer=TEXT3[0], texttype=TEXT3[1]))
            top_cell.add(gdstk.Label(net, (x, y), layer=PIN3[0], texttype=PIN3[1]))
        return top_cell

    def order(self, nets):
        """Differential partners go to opposite ends of a channel or of the
        spine. Side by side their coupling loads each node twice over."""
        first = {a for a, _ in self.pairs}
        second = {b for _, b in self.pairs}
        return sorted(nets, key=lambda net: (2 if net in second else 0 if net in first else 1, net))

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def via(self, cut, x, y, below, above):
        for layer, size in ((cut, VIA), (below, 0.29), (above, 0.29)):
            self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def write(top, path):
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library.write_gds(path)


# ==============================================================================
# OTA
# ==============================================================================
# Sizes come from the schematic by instance name, the wiring is drawn here.

def device(sizes, name, nets, parts=1):
    """One of `parts` equal parallel devices of a schematic MOS."""
    p = sizes[name][2]
    w, l, ng = microns(p["w"]), microns(p["l"]), int(p.get("ng", 1))
    if ng % parts:
        raise ValueError(f"{name}: {ng} fingers do not divide into {parts} parts")
    return (nets.split(), w / parts, l, ng // parts)


def dummy(sizes, name, net):
    """Shorted dummy one finger of `name` wide, at the end of a matched row."""
    p = sizes[name][2]
    w, l, ng = microns(p["w"]), microns(p["l"]), int(p.get("ng", 1))
    return ([net] * 3, w / ng, l, 1)


def chain(sizes, name, nets, segments):
    first, last = nets.split()
    return (first, last, split_length(microns(sizes[name][2]["l"]), segments))


def width(sizes, name):
    return microns(sizes[name][2]["w"])


def ota():
    d = read_subckt("cells/ota.spice")
    layout = Layout("ota", ["inp", "inn", "outp", "outn", "vcm", "nbias", "pd", "vdda", "vss"],
                    [("inp", "inn"), ("stage1n", "stage1p"), ("outp", "outn"),
                     ("nullp", "nulln"), ("sinkp", "sinkn")])

    # second-stage sinks
    row = Block("ota_sinks")
    mos_row(row, "nmos", [device(d, "M8", "sinkp nbias vss"),
                          device(d, "M9", "sinkn nbias vss")], "vss")
    layout.add_row(row)

    # cascodes, tail, cascode bias and power-down inverter
    row = Block("ota_tail")
    mos_row(row, "nmos", [device(d, "M10", "outp vcasc sinkp"),
                          device(d, "M11", "outn vcasc sinkn"),
                          device(d, "M5", "tail nbias tail_f"),
                          device(d, "Mf1", "tail_f pd_n vss"),
                          device(d, "M16", "pcasc nbias casc_f"),
                          device(d, "Mf2", "casc_f pd_n vss"),
                          device(d, "M19", "vcasc vcasc vss"),
                          device(d, "Mpdn", "pd_n pd vss")], "vss")
    layout.add_row(row)

    # input pair, four units a side, common centroid over two rows
    a = device(d, "M1", "stage1n inp tail", 4)
    b = device(d, "M2", "stage1p inn tail", 4)
    end = dummy(d, "M1", "vss")
    for name, order in (("ota_pair_a", (a, b, b, a)), ("ota_pair_b", (b, a, a, b))):
        row = Block(name)
        mos_row(row, "nmos", [end, *order, end], "vss")
        layout.add_row(row)

    # CMFB pair and its current sources
    row = Block("ota_cmfb")
    mos_row(row, "nmos", [device(d, "M20", "sense_src nbias sense_f"),
                          device(d, "Mf3", "sense_f pd_n vss"),
                          device(d, "M22", "cmfb sense sense_src"),
                          device(d, "M23", "cmref vcm ref_src"),
                          device(d, "M21", "ref_src nbias ref_f"),
                          device(d, "Mf4", "ref_f pd_n vss")], "vss")
    layout.add_row(row)

    # load mirror, M3 and M4 interleaved finger by finger around the CMFB diode
    a = device(d, "M3", "stage1n cmfb vdda", 4)
    b = device(d, "M4", "stage1p cmfb vdda", 4)
    end = dummy(d, "M3", "vdda")
    row = Block("ota_loads")
    mos_row(row, "pmos", [end, a, b, a, b, device(d, "M24", "cmfb cmfb vdda"),
                          b, a, b, a, end], "vdda")
    layout.add_row(row)

    # second stage, reference diode, cascode bias mirror, power-down clamps
    row = Block("ota_stage2")
    mos_row(row, "pmos", [device(d, "M6", "outp stage1n vdda"),
                          device(d, "M7", "outn stage1p vdda"),
                          device(d, "M25", "cmref cmref vdda"),
                          device(d, "M17", "pcasc pcasc vdda"),
                          device(d, "M18", "vcasc pcasc vdda"),
                          device(d, "Mpdp", "pd_n pd vdda"),
                          device(d, "Mpd1", "cmfb pd_n vdda"),
                          device(d, "Mpd2", "cmref pd_n vdda"),
                          device(d, "Mpd3", "stage1n pd_n vdda"),
                          device(d, "Mpd4", "stage1p pd_n vdda"),
                          device(d, "Mpd5", "pcasc pd_n vdda")], "vdda")
    layout.add_row(row)

    # CMFB sense resistors interleaved, Rdeg, zero resistors
    row = Block("ota_res")
    x = resistors(row, 1.0, [chain(d, "Rsp", "outp sense", 6),
                             chain(d, "Rsn", "outn sense", 6)], width(d, "Rsp"), 2.0)
    x = resistors(row, x + 1.0, [chain(d, "Rdeg", "sense_src ref_src", 4)],
                  width(d, "Rdeg"), 2.0)
    resistors(row, x + 1.0, [chain(d, "Rzp", "stage1n nullp", 1),
                             chain(d, "Rzn", "stage1p nulln", 1)], width(d, "Rzp"), 3.0)
    layout.add_row(row)

    # Miller caps, then the sense bypass and degeneration caps, top plate first
    for name, caps in (("ota_miller", (("Ccp", "nullp outp"), ("Ccn", "nulln outn"))),
                       ("ota_bypass", (("Csp", "sense outp"), ("Csn", "sense outn"),
                                       ("Cdeg", "sense_src ref_src")))):
        row = Block(name)
        x = 1.0
        for cap, nets in caps:
            p = d[cap][2]
            x = capacitor(row, x, nets.split(), microns(p["w"]), microns(p["l"]))
        layout.add_row(row)
    return layout.finish()


# ==============================================================================
# First integrator
# ==============================================================================
def int1_rc():
    d = read_subckt("cells/int1_rc.spice")
    layout = Layout("int1_rc", ["inp", "inn", "vgp", "vgn", "outp", "outn", "rst", "vdda", "vss"],
                    [("inp", "inn"), ("vgp", "vgn"), ("outp", "outn")])

    # reset switches
    row = Block("int1_nsw")
    mos_row(row, "nmos", [device(d, "Mrsta", "rstb rst vss"),
                          device(d, "Mspn", "vgp rst outn"),
                          device(d, "Msnn", "vgn rst outp")], "vss")
    layout.add_row(row)
    row = Block("int1_psw")
    mos_row(row, "pmos", [device(d, "Mrstb", "rstb rst vdda"),
                          device(d, "Mspp", "vgp rstb outn"),
                          device(d, "Msnp", "vgn rstb outp")], "vdda")
    layout.add_row(row)

    # Rin interleaved, four segments a side
    row = Block("int1_rin")
    w = width(d, "Rinp")
    resistors(row, 1.0, [chain(d, "Rinp", "inp vgp", 4), chain(d, "Rinn", "inn vgn", 4)],
              w, w + 1.6)
    layout.add_row(row)

    # C1 pair side by side in the same orientation
    row = Block("int1_c1")
    x = 1.0
    for name, nets in (("C1p", "vgp outn"), ("C1n", "vgn outp")):
        p = d[name][2]
        x = capacitor(row, x, nets.split(), microns(p["w"]), microns(p["l"]))
    layout.add_row(row)
    return layout.finish()


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/gds")
    for build in (ota, int1_rc):
        made.clear()
        top = build()
        write(top, os.path.join(out, top.name + ".gds"))
