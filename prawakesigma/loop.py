# ==============================================================================
# loop.py  Loop coefficients and component values
# ==============================================================================
"""Maps L(s) = k2/s^2 + k1/s + k0 onto the active-passive loop filter."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

# ------------------------------------------------------------------ fixed quantities
FS_HZ = 64e6
TS = 1 / FS_HZ
FULL_SCALE = 0.5          # V differential peak, the bench reference
SOURCE_OHM = 1e3          # bench source resistance, part of Rin
RPPD_SHEET = 260.0        # ohm/sq, typical
RPPD_HEAD = 35e-6         # ohm m, kit rzspec for each end
RPPD_WIDTH_GROWTH = 0.006e-6
CMIM_AREA = 1.5e-3        # F/m^2


@dataclass
class LoopInputs:
    tau: float = 0.13           # excess loop delay, in Ts
    wu1: float = 1.0            # first integrator unity gain, times Ts
    wp: float = 0.05            # passive pole, times Ts
    threshold: float = 0.011    # V at p, each side of zero
    rin: float = 20e3           # ohm per side, with the source
    r3: float = 40e3            # ohm per side
    skew: float = 1.05          # every time constant this much above ideal
    p_load: float = 0.0         # F per side at p, comparators and caps
    k1_scale: float = 1.0       # k1 against the (1 - z^-1)^2 value


def ntf_coefficients(tau):
    """k2, k1, k0 of the CT loop equal to NTF = (1 - z^-1)^2 for an NRZ pulse delayed by tau Ts."""
    return 1.0, 1.5 + tau, 1.5 * tau + tau ** 2 / 2


def design(inputs: LoopInputs):
    """Component values. Time constants in seconds, per-side values."""
    k2, k1, k0 = ntf_coefficients(inputs.tau)
    k1 *= inputs.k1_scale
    gain = 2 * inputs.threshold / FULL_SCALE
    a = gain * k2 / (inputs.wp * inputs.wu1)
    if not 0 < a < 1:
        raise ValueError(f"a = Rp/R3 = {a:.3f} has no resistor solution")

    # u = b/(a wu1) and v = R4 C3/Ts solve u + v = k1/k2, u v = k0/k2; the small root of u keeps DAC2 weak
    discriminant = (k1 / k2) ** 2 - 4 * k0 / k2
    if discriminant < 0:
        raise ValueError("no real split of k1 and k0")
    u = (k1 / k2 - math.sqrt(discriminant)) / 2
    v = k1 / k2 - u
    b = u * a * inputs.wu1

    rp = a * inputs.r3
    rc = rp / b
    c3_side = TS / inputs.wp / rp / (1 + v * inputs.wp)
    r4 = v * TS / c3_side
    c1 = TS / (inputs.wu1 * inputs.rin)

    skew = inputs.skew
    return {
        "k2": k2, "k1": k1, "k0": k0, "a": a, "b": b, "gain": gain,
        "rin_ohm": inputs.rin, "rin_chip_ohm": inputs.rin - SOURCE_OHM, "rdac1_unit_ohm": 2 * inputs.rin,
        "c1_f": c1 * skew,
        "r3_ohm": inputs.r3, "rc_ohm": rc, "rdac2_unit_ohm": 2 * rc,
        "r4_ohm": r4, "c3_side_f": c3_side * skew, "c3_floating_f": c3_side * skew / 2,
        "p_load_f": inputs.p_load,
        "wp_hz": 1 / (2 * math.pi * c3_side * (rp + r4)),
    }


# ------------------------------------------------------------------ layout of kit devices
def rppd_length(ohms, width):
    """Drawn length of an unbent rppd for a resistance, with the kit's end resistance."""
    weff = width + RPPD_WIDTH_GROWTH
    return (ohms - 2 * RPPD_HEAD / width) * weff / RPPD_SHEET


def cmim_side(farads):
    """Side of a square cap_cmim."""
    return math.sqrt(farads / CMIM_AREA)


# ------------------------------------------------------------------ values in the cells
class CellError(ValueError):
    pass


# Device that sets each per-side value, and its share of that value. C3 is two MIMs in parallel
# across p, and DAC1 has two units on each side.
CELL_DEVICES = {
    "rin": ("int1_rc", "XRinp", 1.0),
    "c1": ("int1_rc", "XC1p", 1.0),
    "r3": ("passive", "XR3p", 1.0),
    "r4": ("passive", "XR4p", 1.0),
    "c3": ("passive", "XC3a", 4.0),
    "rdac1": ("dac1", "XRHIP", 0.5),
}
DAC2_SEGMENT = re.compile(r"^XRHIP\d+$", re.IGNORECASE)
RESONATOR_SEGMENT = re.compile(r"^XRRP\d+$", re.IGNORECASE)


def rppd_ohms(length, width):
    """Inverse of rppd_length."""
    return RPPD_SHEET * length / (width + RPPD_WIDTH_GROWTH) + 2 * RPPD_HEAD / width


def device_value(line):
    words = line.split()
    sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
    try:
        width, length = (float(sizes[key].rstrip("u")) * 1e-6 for key in ("w", "l"))
    except (KeyError, ValueError):
        raise CellError(f"no w or l in '{line.strip()}'") from None
    if "rppd" in (word.lower() for word in words):
        return rppd_ohms(length, width)
    if "cap_cmim" in (word.lower() for word in words):
        return CMIM_AREA * width * length
    raise CellError(f"'{words[0]}' is neither rppd nor cap_cmim")


def cell_lines(source, cell):
    """Device lines of a cell, from a folder of cells or from one netlist that holds them all."""
    source = Path(source)
    if source.is_file():
        lines = source.read_text().split("\n")
        starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
        if len(starts) != 1:
            raise CellError(f"{source}: {len(starts)} definitions of {cell}")
        ends = [index for index, line in enumerate(lines) if index > starts[0] and line.lower().startswith(".ends")]
        if not ends:
            raise CellError(f"{source}: {cell} has no .ends")
        lines = lines[starts[0] + 1:ends[0]]
    else:
        path = source / f"{cell}.spice"
        if not path.is_file():
            raise CellError(f"{path}: no such cell")
        lines = path.read_text().split("\n")
    return [line for line in lines if line.strip() and not line.lstrip().startswith(("*", "+", "."))]


def has_cell(source, cell):
    source = Path(source)
    if source.is_file():
        return any(line.lower().split()[:2] == [".subckt", cell] for line in source.read_text().split("\n"))
    return (source / f"{cell}.spice").is_file()


def cell_values(folder, schematics=None):
    """Per-side loop values drawn in the cells (a folder, or a netlist that holds them all). Rin adds
    the bench source, Rc is half a DAC2 unit and Rr is one side of the resonator.

    A drawn cell appears in a run's netlist as its extraction, whose devices have lost their
    names. Its values are then read from the schematic in the schematics folder, which LVS holds
    equal to the layout."""
    values = {}
    for name, (cell, instance, share) in CELL_DEVICES.items():
        found = [line for line in cell_lines(folder, cell) if line.split()[0].lower() == instance.lower()]
        if not found and schematics is not None and Path(folder).is_file():
            found = [line for line in cell_lines(schematics, cell) if line.split()[0].lower() == instance.lower()]
        if len(found) != 1:
            raise CellError(f"{cell}: {len(found)} lines for {instance}")
        values[name] = device_value(found[0]) * share
    values["rin"] += SOURCE_OHM
    segments = [line for line in cell_lines(folder, "dac2") if DAC2_SEGMENT.match(line.split()[0])]
    if len(segments) < 8:
        raise CellError(f"dac2: {len(segments)} segments in a unit, at least 8 needed")
    values["rc"] = sum(device_value(line) for line in segments) / 2
    if has_cell(folder, "resonator"):
        segments = [line for line in cell_lines(folder, "resonator") if RESONATOR_SEGMENT.match(line.split()[0])]
        if len(segments) < 8:
            raise CellError(f"resonator: {len(segments)} segments on the p side, at least 8 needed")
        values["rr"] = sum(device_value(line) for line in segments)
    return values


# ------------------------------------------------------------------ corner block figures
BLOCK_FIGURES = ("rin", "c1", "cvg", "rdac1", "r3", "r4", "c3", "cp", "rc", "tau", "tau2", "th_hi", "th_lo",
                 "hysteresis_hi", "hysteresis_lo", "ota_a0", "ota_gbw", "noise_power",
                 "edge_hi_rise", "edge_hi_fall", "edge_lo_rise", "edge_lo_fall")
DAC_FIGURES = tuple(f"{dac}_{hi}{lo}" for dac in ("dac1", "dac2") for hi in (0, 1) for lo in (0, 1))
CELLS_ROW = "cells"


def write_corner_blocks(path, origin, cells, rows):
    """One row of block figures per corner, after a row of the values drawn in the cells."""
    columns = ("corner",) + BLOCK_FIGURES + DAC_FIGURES
    lines = [f"# {origin}", ",".join(columns)]
    lines.append(",".join([CELLS_ROW] + [f"{cells[name]:.6g}" if name in cells else "" for name in columns[1:]]))
    for corner, row in rows.items():
        lines.append(",".join([corner] + [f"{row[name]:.6g}" for name in columns[1:]]))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_corner_blocks(path):
    """Cell values and the block figures of each corner. Every figure must be there and be a number."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such file")
    lines = [line for line in path.read_text().split("\n") if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise CellError(f"{path}: no corner rows")
    columns = lines[0].split(",")
    missing = [name for name in BLOCK_FIGURES + DAC_FIGURES if name not in columns]
    if columns[0] != "corner" or missing:
        raise CellError(f"{path}: columns missing ({', '.join(missing) or 'corner'})")
    cells, corners = None, {}
    for number, line in enumerate(lines[1:], 2):
        words = line.split(",")
        if len(words) != len(columns):
            raise CellError(f"{path}:{number}: {len(words)} fields for {len(columns)} columns")
        if words[0] == CELLS_ROW:
            try:
                cells = {name: float(word) for name, word in zip(columns[1:], words[1:]) if word}
            except ValueError:
                raise CellError(f"{path}:{number}: not a number") from None
            continue
        try:
            row = {name: float(word) for name, word in zip(columns[1:], words[1:])}
        except ValueError:
            raise CellError(f"{path}:{number}: not a number in the {words[0]} row") from None
        if not all(math.isfinite(value) for value in row.values()):
            raise CellError(f"{path}:{number}: a figure is not finite")
        corners[words[0]] = row
    if cells is None or not all(name in cells for name in CELL_DEVICES) or "rc" not in cells:
        raise CellError(f"{path}: no complete {CELLS_ROW} row")
    if not corners:
        raise CellError(f"{path}: no corner rows")
    return cells, corners


def read_threshold_sigma(path):
    """Sigma of each threshold at p in V that sets the spacing: the spacing's sigma over root 2.

    A shift of both thresholds together is an offset at the quantizer input, which the loop
    suppresses, so only the spacing counts. Each threshold drawn on its own with this sigma gives
    a spacing with the measured sigma."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.startswith("#") or line.startswith("name,"):
            continue
        words = line.split(",")
        if len(words) != 2:
            raise CellError(f"{path}:{number}: not a name,value row")
        try:
            values[words[0].strip()] = float(words[1])
        except ValueError:
            raise CellError(f"{path}:{number}: {words[1].strip()} is not a number") from None
    try:
        sigma = values["sigma_spacing_mv"] / math.sqrt(2)
    except KeyError:
        raise CellError(f"{path}: no sigma_spacing_mv") from None
    if not (math.isfinite(sigma) and sigma > 0):
        raise CellError(f"{path}: sigma {sigma} mV is not a positive number")
    return sigma * 1e-3


def write_cell_values(folder, values):
    """Sizes of C1, R4, C3, the DAC2 segments and the resonator segments from per-side values. Only the sizes on those
    device lines change; every other line of the cells is left as it is."""
    sides = {"c1": cmim_side(values["c1"]), "c3": cmim_side(values["c3"] / 4)}
    targets = {
        "int1_rc": {"XC1p": ("cap", sides["c1"]), "XC1n": ("cap", sides["c1"])},
        "passive": {"XR4p": ("res", values["r4"]), "XR4n": ("res", values["r4"]),
                    "XC3a": ("cap", sides["c3"]), "XC3b": ("cap", sides["c3"])},
    }
    changed = []
    for cell, devices in targets.items():
        changed += rewrite(Path(folder) / f"{cell}.spice", lambda name: devices.get(name))
    segment = ("res", values["rc"] * 2 / 8)
    changed += rewrite(Path(folder) / "dac2.spice",
                       lambda name: segment if re.match(r"^XR(HI|LO)[PN][1-8]$", name, re.IGNORECASE) else None)
    if values.get("rr"):
        path = Path(folder) / "resonator.spice"
        if not path.is_file():
            raise CellError(f"{path}: no resonator cell for Rr = {values['rr'] / 1e3:.0f} kohm")
        segment = ("res", values["rr"] / 8)
        changed += rewrite(path, lambda name: segment if re.match(r"^XRR[PN][1-8]$", name, re.IGNORECASE) else None)
    return changed


def rewrite(path, target_of):
    lines = path.read_text().split("\n")
    changed = []
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        target = target_of(words[0])
        if target is None:
            continue
        kind, value = target
        if kind == "cap":
            line = re.sub(r"\bw=\S+", f"w={value * 1e6:.2f}u", line)
            line = re.sub(r"\bl=\S+", f"l={value * 1e6:.2f}u", line)
        else:
            width = float(re.search(r"\bw=(\S+?)u", line).group(1)) * 1e-6
            line = re.sub(r"\bl=\S+", f"l={rppd_length(value, width) * 1e6:.2f}u", line)
        if line != lines[index]:
            lines[index] = line
            changed.append(f"{path.name}: {words[0]}")
    path.write_text("\n".join(lines))
    return changed
