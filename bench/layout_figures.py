#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_figures.py    source offsets and centroids of the drawn array
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys

# Keep BLAS to one thread. The solve is small, and threads competing with the
# simulations for shared cores stretched a 500-node record from 0.4 s to 10 s.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy  # noqa: E402

DEFAULT_GEOM = "build/layout/valsink_array.geom"
DEFAULT_CELL = "valsink_array"

UNIT_CURRENT    = 0.5e-3
GROUPS          = ("a", "b", "sense", "rep", "dummy")
CHANNELS        = ("a", "b")
SHARE_TOLERANCE = 1e-6

# ============================================================================
# Kit resistances
# ============================================================================
# From the kit's Magic extraction rules, in milliohms per square (metal) and
# ohms per cut (contacts and vias), at 27 C.

CORNERS = ("low", "typical", "high")

SHEET_MOHM = {
    #             low   typical  high
    "Metal1":    (85,   110,     135),
    "Metal2":    (73,    88,     103),
    "Metal3":    (73,    88,     103),
    "Metal4":    (73,    88,     103),
    "Metal5":    (73,    88,     103),
    "TopMetal1": (15,    18,      21),
    "TopMetal2": ( 7,    11,      15),
}

CUT_OHM = {
    #             low   typical  high
    "Cont":      (8.0,  17.0,    22.0),
    "Via1":      (5.0,   9.0,    20.0),
    "Via2":      (5.0,   9.0,    20.0),
    "Via3":      (5.0,   9.0,    20.0),
    "Via4":      (5.0,   9.0,    20.0),
    "TopVia1":   (1.0,   2.2,     4.0),
    "TopVia2":   (0.5,   1.1,     2.2),
}

# Metal and vias rise 22% from 27 to 90 C.
REFERENCE_TEMP = 27.0
TEMPS          = (27.0, 90.0)
TEMP_COEFF     = 0.22 / (90.0 - 27.0)

CASES = [(corner, temp) for corner in CORNERS for temp in TEMPS]

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


class LayoutError(Exception):
    pass


# ============================================================================
# Geometry record
# ============================================================================

FIELDS = {"finger": 5, "wire": 6, "via": 5, "source": 5, "exit": 2}


class Geometry:

    def __init__(self):
        self.fingers = []      # (group, unit, x, y)
        self.wires   = []      # (node1, node2, layer, length, width)
        self.vias    = []      # (node1, node2, layer, count)
        self.sources = []      # (group, unit, node, share)
        self.exits   = []


def number(text, where, what):
    try:
        value = float(text)
    except ValueError:
        raise LayoutError(f"{where}: {what} '{text}' is not a number")
    if not math.isfinite(value):
        raise LayoutError(f"{where}: {what} '{text}' is not finite")
    return value


def positive(text, where, what):
    value = number(text, where, what)
    if value <= 0:
        raise LayoutError(f"{where}: {what} must be positive, not {text}")
    return value


def group_of(text, where):
    if text not in GROUPS:
        raise LayoutError(f"{where}: unknown group '{text}'")
    return text


def parse_geometry(text, name="geometry"):
    geometry = Geometry()
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0]
        fields = line.split()
        if not fields:
            continue
        where = f"{name}:{line_number}"
        kind = fields[0]
        if kind not in FIELDS:
            raise LayoutError(f"{where}: unknown record '{kind}'")
        if len(fields) != FIELDS[kind]:
            raise LayoutError(f"{where}: {kind} takes {FIELDS[kind] - 1} fields, not {len(fields) - 1}")

        if kind == "finger":
            group = group_of(fields[1], where)
            x = number(fields[3], where, "x")
            y = number(fields[4], where, "y")
            geometry.fingers.append((group, fields[2], x, y))

        elif kind == "wire":
            node1, node2, layer = fields[1:4]
            if layer not in SHEET_MOHM:
                raise LayoutError(f"{where}: unknown metal layer '{layer}'")
            if node1 == node2:
                raise LayoutError(f"{where}: wire from {node1} to itself")
            length = positive(fields[4], where, "length")
            width = positive(fields[5], where, "width")
            geometry.wires.append((node1, node2, layer, length, width))

        elif kind == "via":
            node1, node2, layer = fields[1:4]
            if layer not in CUT_OHM:
                raise LayoutError(f"{where}: unknown via layer '{layer}'")
            if node1 == node2:
                raise LayoutError(f"{where}: via from {node1} to itself")
            count = positive(fields[4], where, "count")
            if count != int(count):
                raise LayoutError(f"{where}: via count {fields[4]} is not whole")
            geometry.vias.append((node1, node2, layer, int(count)))

        elif kind == "source":
            group = group_of(fields[1], where)
            share = positive(fields[4], where, "share")
            if share > 1 + SHARE_TOLERANCE:
                raise LayoutError(f"{where}: share {fields[4]} above 1")
            geometry.sources.append((group, fields[2], fields[3], share))

        else:
            geometry.exits.append(fields[1])

    check_geometry(geometry)
    return geometry


def read_geometry(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}")
    return parse_geometry(text, path)


def check_geometry(geometry):
    if not geometry.exits:
        raise LayoutError("no exit record")
    if len(geometry.exits) > 1:
        raise LayoutError(f"{len(geometry.exits)} exit records, one expected")

    # one group per unit
    groups = {}
    for group, unit, *_ in geometry.fingers + geometry.sources:
        if groups.setdefault(unit, group) != group:
            raise LayoutError(f"unit {unit} is in groups {groups[unit]} and {group}")

    fingered = {unit for _, unit, _, _ in geometry.fingers}
    shares = {}
    for group, unit, _, share in geometry.sources:
        shares[unit] = shares.get(unit, 0.0) + share
    for unit in sorted(shares):
        if unit not in fingered:
            raise LayoutError(f"unit {unit} has a source but no finger")
        if abs(shares[unit] - 1.0) > SHARE_TOLERANCE:
            raise LayoutError(f"shares of unit {unit} add to {shares[unit]:.6g}, not 1")
    for unit in sorted(fingered):
        if groups[unit] != "dummy" and unit not in shares:
            raise LayoutError(f"unit {unit} has fingers but no source")

    # groups present
    for group in ("a", "b", "sense", "rep"):
        if not any(groups[unit] == group for unit in groups):
            raise LayoutError(f"no unit in group {group}")
    for group in ("sense", "rep"):
        units = sorted(unit for unit in groups if groups[unit] == group)
        if len(units) != 1:
            raise LayoutError(f"group {group} holds {len(units)} units, one expected")
    count_a = len([unit for unit in groups if groups[unit] == "a"])
    count_b = len([unit for unit in groups if groups[unit] == "b"])
    if count_a != count_b:
        raise LayoutError(f"channel 1 has {count_a} units, channel 2 {count_b}")

    # every node reaches the exit
    neighbours = {}
    for node1, node2, *_ in geometry.wires + geometry.vias:
        neighbours.setdefault(node1, set()).add(node2)
        neighbours.setdefault(node2, set()).add(node1)
    exit_node = geometry.exits[0]
    reached = {exit_node}
    frontier = [exit_node]
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    nodes = set(neighbours) | {node for _, _, node, _ in geometry.sources}
    stranded = sorted(nodes - reached)
    if stranded:
        more = f" and {len(stranded) - 5} more" if len(stranded) > 5 else ""
        raise LayoutError(f"not reachable from exit {exit_node}: {' '.join(stranded[:5])}{more}")


def unit_groups(geometry):
    return {unit: group for group, unit, *_ in geometry.fingers}


# ============================================================================
# Network
# ============================================================================

def temp_factor(temp):
    return 1.0 + TEMP_COEFF * (temp - REFERENCE_TEMP)


def branches(geometry, corner, temp):
    """(node1, node2, ohms) of every wire and via at one case."""
    index = CORNERS.index(corner)
    factor = temp_factor(temp)
    result = []
    for node1, node2, layer, length, width in geometry.wires:
        ohms = SHEET_MOHM[layer][index] * 1e-3 * length / width
        result.append((node1, node2, ohms * factor))
    for node1, node2, layer, count in geometry.vias:
        ohms = CUT_OHM[layer][index] / count
        result.append((node1, node2, ohms * factor))
    return result


def solve(geometry, corner, temp):
    """Node potentials in volts with UNIT_CURRENT in every unit but dummies."""
    exit_node = geometry.exits[0]
    nodes = sorted({node for branch in branches(geometry, corner, temp) for node in branch[:2]}
                   - {exit_node})
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    conductance = numpy.zeros((size, size))
    current = numpy.zeros(size)

    for node1, node2, ohms in branches(geometry, corner, temp):
        siemens = 1.0 / ohms
        for node, other in ((node1, node2), (node2, node1)):
            if node in index:
                conductance[index[node], index[node]] += siemens
                if other in index:
                    conductance[index[node], index[other]] -= siemens

    for group, _, node, share in geometry.sources:
        if group != "dummy" and node in index:
            current[index[node]] += UNIT_CURRENT * share

    try:
        potentials = numpy.linalg.solve(conductance, current) if size else current
    except numpy.linalg.LinAlgError as error:
        raise LayoutError(f"source network at {corner} {temp:.0f} C cannot be solved: {error}")
    result = {node: float(potentials[index[node]]) for node in nodes}
    result[exit_node] = 0.0
    return result


def unit_potentials(geometry, potentials):
    result = {}
    for group, unit, node, share in geometry.sources:
        if group != "dummy":
            result[unit] = result.get(unit, 0.0) + share * potentials[node]
    return result


# ============================================================================
# Figures
# ============================================================================

def case_figures(geometry, corner, temp):
    """Offsets in mV and the common return in mOhm at one case.

    Offsets are taken against the mean source potential of both channels.
    The common return is that mean over the whole current leaving at the exit.
    """
    groups = unit_groups(geometry)
    potentials = unit_potentials(geometry, solve(geometry, corner, temp))

    def mean(wanted):
        values = [potentials[unit] for unit in potentials if groups[unit] in wanted]
        return sum(values) / len(values)

    channels = mean(CHANNELS)
    total = UNIT_CURRENT * len(potentials)
    return {
        "sense_offset_mv":   (mean(("sense",)) - channels) * 1e3,
        "rep_offset_mv":     (mean(("rep",)) - channels) * 1e3,
        "channel_offset_mv": (mean(("a",)) - mean(("b",))) * 1e3,
        "return_mohm":       channels / total * 1e3,
    }


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first on a tie."""
    if not values:
        raise LayoutError("no value to pick a worst from")
    return max(values, key=abs)


def centroids(geometry):
    sums = {}
    for group, _, x, y in geometry.fingers:
        if group != "dummy":
            total = sums.setdefault(group, [0.0, 0.0, 0])
            total[0] += x
            total[1] += y
            total[2] += 1
    return {group: (sx / count, sy / count) for group, (sx, sy, count) in sums.items()}


def centroid_offsets(geometry):
    """(dx, dy) of each group's centroid from the sense centroid, in um."""
    points = centroids(geometry)
    sense_x, sense_y = points["sense"]
    return {group: (points[group][0] - sense_x, points[group][1] - sense_y)
            for group in ("a", "b", "rep")}


def centroid_figure(geometry):
    """Largest offset in x or y of an a, b or rep centroid from the sense centroid."""
    return max(max(abs(dx), abs(dy)) for dx, dy in centroid_offsets(geometry).values())


def layout_figures(geometry):
    table = [(corner, temp, case_figures(geometry, corner, temp)) for corner, temp in CASES]
    figures = {}
    for name in ("sense_offset_mv", "rep_offset_mv", "channel_offset_mv"):
        figures[name] = worst_signed([row[name] for _, _, row in table])
    figures["return_mohm"] = max(row["return_mohm"] for _, _, row in table)
    figures["centroid_um"] = centroid_figure(geometry)
    return figures, table


# ============================================================================
# Device count
# ============================================================================

def spice_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw, maxsplit=1)[0]
        stripped = re.sub(r"\s*=\s*", "=", line.strip())
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LayoutError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance_model(fields):
    """Model or subcircuit name of an X or M line, the last field before parameters."""
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1].lower() if names else ""


def count_mos(text, cell):
    """MOS devices of the kit in cell, counted through the netlist's hierarchy."""
    bodies = {}
    top = []
    current = None
    for line in spice_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise LayoutError(".subckt line without a name")
            current = fields[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword[0] in "xm":
            (bodies[current] if current else top).append(instance_model(fields))

    counts = {}

    def devices(name, trail):
        if name in trail:
            raise LayoutError(f"subcircuit {name} instantiates itself")
        if name not in counts:
            counts[name] = sum(model_devices(model, trail + (name,)) for model in bodies[name])
        return counts[name]

    def model_devices(model, trail):
        if model in MOS_MODELS:
            return 1
        if model in bodies:
            return devices(model, trail)
        return 0

    cell = cell.lower()
    if cell in bodies:
        return devices(cell, ())
    return sum(model_devices(model, ()) for model in top)


def read_device_count(path, cell):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LayoutError(f"cannot read netlist {path}: {error.strerror}")
    count = count_mos(text, cell)
    if count == 0:
        raise LayoutError(f"netlist {path} holds no MOS device in {cell}")
    return count


# ============================================================================
# Report
# ============================================================================

def print_table(geometry, table):
    print(f"{'corner':<8} {'temp_c':>6} {'sense_mv':>10} {'rep_mv':>10} "
          f"{'channel_mv':>11} {'return_mohm':>12}")
    for corner, temp, row in table:
        print(f"{corner:<8} {temp:>6.0f} {row['sense_offset_mv']:>10.4f} "
              f"{row['rep_offset_mv']:>10.4f} {row['channel_offset_mv']:>11.4f} "
              f"{row['return_mohm']:>12.4f}")
    print()
    print(f"{'group':<8} {'dx_um':>10} {'dy_um':>10}")
    for group, (dx, dy) in centroid_offsets(geometry).items():
        print(f"{group:<8} {dx:>10.4f} {dy:>10.4f}")
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the drawn mirror array")
    parser.add_argument("--geom", default=DEFAULT_GEOM, help="geometry record of the array")
    parser.add_argument("--cell", default=DEFAULT_CELL, help="cell whose MOS devices are counted")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--geometry-only", action="store_true",
                      help="the figures of the geometry record, no device count")
    mode.add_argument("--count-only", action="store_true",
                      help="the device count of $SIGNOFF_NETLIST alone, which must be set")
    options = parser.parse_args(argv)

    netlist = None if options.geometry_only else os.environ.get("SIGNOFF_NETLIST")
    try:
        if options.count_only:
            if not netlist:
                raise LayoutError("SIGNOFF_NETLIST is not set, so there is nothing to count")
            geometry = None
        else:
            geometry = read_geometry(options.geom)
            figures, table = layout_figures(geometry)
        devices = read_device_count(netlist, options.cell) if netlist else None
    except LayoutError as error:
        print(f"layout_figures: error: {error}", file=sys.stderr)
        return 1

    if geometry is not None:
        print_table(geometry, table)
        for name in ("sense_offset_mv", "rep_offset_mv", "channel_offset_mv",
                     "centroid_um", "return_mohm"):
            print(f"{name} = {figures[name]:.6g}")
    if devices is not None:
        print(f"mos_devices = {devices}")
    elif not options.geometry_only:
        print("note: SIGNOFF_NETLIST is not set, so mos_devices is not counted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
