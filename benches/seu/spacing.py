# Sensitive-pair spacing of DICE cells

import argparse
import math
import os
import sys
from fractions import Fraction
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pair_list  # noqa: E402

SCRIPT = "benches/seu/spacing.py"

DESCRIPTION = """Measure the least distance between the diffusions of the two nets of each sensitive pair.

usage: spacing.py CELL [CELL ...] [--gds PATTERN] [--pairs PATTERN] [--schematic PATTERN]
                  [--netlist PATH] [--report PATH]

A pair file holds one pair a line, FIRST SECOND types=T[,T...] followed by any other key=value
words, which are not read. Lines starting with # are comments. Each T has one letter for each net
in line order, n where that net was struck 1 to 0 and p where it was struck 0 to 1. A 1-to-0
strike is collected by the net's nmos diffusion and a 0-to-1 strike by its pmos diffusion.

For each T of a pair the script measures the distance between the first net's diffusions of
type T[0] and the second net's diffusions of type T[1]. Types nn and pp feed
least_pair_distance_um, types np and pn feed least_opposite_pair_distance_um, each the least
over all pairs of all cells given. Distances are edge to edge in um, rounded down to the
database unit so that a figure never overstates a spacing.

The schematic is the cell's CDL subckt, which must hold only sg13_lv_nmos and sg13_lv_pmos
transistors. A net has a diffusion of a transistor's type where it is the drain or source of one.
A net with no diffusion of the needed type cannot collect that strike. Such a T is reported
as unreachable and left out of the figures, and a net that is unreachable in every T needs no
label. A net that is measured must be a net of the cell's subckt in the extracted netlist and
carry a Metal1 text label (8/25) in the GDS, and its traced diffusion types must match the
schematic.
Exit codes: 0 measured, 2 missing or garbled input.
"""

# Kit layers, (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
NWELL = (31, 0)

DEVICE_TYPES = ("nmos", "pmos")

# Strike letters of a pair's types, and schematic models
TYPE_OF_LETTER = {"n": "nmos", "p": "pmos"}
TYPE_OF_MODEL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# First record of a GDS stream, HEADER of length 6
GDS_HEADER = bytes([0x00, 0x06, 0x00, 0x02])



class SpacingError(Exception):
    pass


class ArgumentParser(argparse.ArgumentParser):
    """Parser that reports usage errors as bad input"""

    def error(self, message):
        sys.stderr.write("%s: error: %s\n" % (SCRIPT, message))
        sys.exit(2)


# Input readers

def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpacingError("%s not found: %s" % (what, path))
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpacingError("cannot read %s %s: %s" % (what, path, error))


def read_pairs(path):
    """Return [(first, second, [T, ...])] from a pair file, refusing any line of another shape."""
    try:
        return pair_list.read_pairs(path)
    except pair_list.PairListError as error:
        raise SpacingError(str(error))


def spice_lines(text):
    """Return the lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_schematic(path, cell_name):
    """Return {net: set of diffusion types} of one subckt of a CDL schematic, every net present."""
    text = read_text(path, "schematic")

    # Find the cell's subckt
    types = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if types is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == cell_name:
                types = {word: set() for word in words[2:] if "=" not in word}
            continue
        if keyword == ".ends":
            return types

        # Give the drain and source of each transistor its type
        nodes = [word for word in words[1:] if "=" not in word]
        if keyword[0] != "m":
            raise SpacingError("schematic %s: .subckt %s line %r is not a transistor"
                               % (path, cell_name, line))
        if len(nodes) != 5 or nodes[4] not in TYPE_OF_MODEL:
            raise SpacingError("schematic %s: expected NAME DRAIN GATE SOURCE BULK %s, got %r"
                               % (path, " or ".join(sorted(TYPE_OF_MODEL)), line))
        drain, gate, source, bulk, model = nodes
        for net in (gate, bulk):
            types.setdefault(net, set())
        for net in (drain, source):
            types.setdefault(net, set()).add(TYPE_OF_MODEL[model])
    if types is None:
        raise SpacingError("schematic %s has no .subckt %s" % (path, cell_name))
    raise SpacingError("schematic %s: .subckt %s has no .ends" % (path, cell_name))


def read_netlist_nets(path, cell_name):
    """Return the ports and device nodes of one subckt of a SPICE netlist."""
    text = read_text(path, "netlist")

    # Find the cell's subckt
    nets = None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if nets is None:
            if keyword == ".subckt" and len(words) >= 2 and words[1] == cell_name:
                nets = set(word for word in words[2:] if "=" not in word)
            continue
        if keyword == ".ends":
            return nets

        # Take the nodes of a device line
        nodes = [word for word in words[1:] if "=" not in word]
        kind = keyword[0]
        if kind == "m":
            nets.update(nodes[:4])
        elif kind in "crdl":
            nets.update(nodes[:2])
        elif kind == "q":
            nets.update(nodes[:3])
        elif kind == "x":
            nets.update(nodes[:-1])
    if nets is None:
        raise SpacingError("netlist %s has no .subckt %s" % (path, cell_name))
    raise SpacingError("netlist %s: .subckt %s has no .ends" % (path, cell_name))


def read_layout(path, cell_name):
    """Return (layout, top cell) of a GDS, the top cell flattened."""
    path = Path(path)
    if not path.is_file():
        raise SpacingError("GDS not found: %s" % path)

    # Read only GDS, which KLayout would otherwise guess among its formats
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise SpacingError("%s does not start with a GDS header record" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SpacingError("cannot read GDS %s: %s" % (path, error))
    cell = layout.cell(cell_name)
    if cell is None:
        raise SpacingError("GDS %s has no cell %s" % (path, cell_name))

    # Flatten so that every net and label sits in the top circuit
    cell.flatten(True)
    return layout, cell


# Net tracing

def trace_nets(layout, cell, names):
    """Return ({net name: {device type: [polygons]}}, {net name: net id}) for the labelled nets named."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def polygons(pair):
        return l2n.make_polygon_layer(layout.layer(*pair))

    # Derive the diffusions
    activ = polygons(ACTIV)
    gate_poly = polygons(GATPOLY)
    nwell = polygons(NWELL)
    select = polygons(PSD)
    # Gates split the source and drain pieces apart
    source_drain = activ - gate_poly
    diffusions = {
        "pmos": source_drain & nwell & select,
        "nmos": source_drain - nwell - select,
    }

    # Well taps, where pSD and NWell disagree, are traced but not measured
    taps = (source_drain & nwell) - select
    taps += (source_drain - nwell) & select
    for name, layer in list(diffusions.items()) + [("tap", taps)]:
        l2n.register(layer, name)
    contact = polygons(CONT)
    metal1 = polygons(METAL1)
    via1 = polygons(VIA1)
    metal2 = polygons(METAL2)
    labels = l2n.make_text_layer(layout.layer(*METAL1_TEXT), "metal1_text")

    # Connect the conductors
    for layer in (diffusions["nmos"], diffusions["pmos"], taps, gate_poly, contact, metal1, via1, metal2):
        l2n.connect(layer)
    for layer in (diffusions["nmos"], diffusions["pmos"], taps, gate_poly):
        l2n.connect(layer, contact)
    l2n.connect(contact, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    l2n.connect(metal1, labels)
    l2n.extract_netlist()

    # Probe each label
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise SpacingError("extraction of %s gave no circuit" % cell.name)
    nets_of_label = {}
    for iterator in cell.begin_shapes_rec(layout.layer(*METAL1_TEXT)).each():
        shape = iterator.shape()
        if not shape.is_text():
            continue
        text = shape.text.transformed(iterator.trans())
        point = db.Point(text.x, text.y)
        nets_of_label.setdefault(text.string, []).append((point, l2n.probe_net(metal1, point)))

    # Gather the diffusions of each net named
    traced = {}
    net_ids = {}
    for name in names:
        probes = nets_of_label.get(name)
        if not probes:
            raise SpacingError("cell %s has no Metal1 label %s on %d/%d" % ((cell.name, name) + METAL1_TEXT))
        nets = set()
        for point, net in probes:
            if net is None:
                raise SpacingError("label %s of cell %s at (%d, %d) is on no Metal1 shape"
                                   % (name, cell.name, point.x, point.y))
            nets.add(net.cluster_id)
        if len(nets) > 1:
            raise SpacingError("label %s of cell %s names %d nets that are not connected"
                               % (name, cell.name, len(nets)))
        net = probes[0][1]
        net_ids[name] = net.cluster_id
        shapes = {}
        for device_type in DEVICE_TYPES:
            region = l2n.shapes_of_net(net, diffusions[device_type], True).merged()
            shapes[device_type] = list(region.each())
        # Refuse a signal net on a tap, a device whose pSD and NWell disagree
        if not l2n.shapes_of_net(net, taps, True).is_empty():
            raise SpacingError("net %s of cell %s reaches a diffusion whose pSD and NWell disagree"
                               % (name, cell.name))
        traced[name] = shapes
    return traced, net_ids


# Distance

def segment_point_squared(a, b, p):
    """Return the squared distance from point p to segment ab as a fraction."""
    dx, dy = b.x - a.x, b.y - a.y
    px, py = p.x - a.x, p.y - a.y
    length = dx * dx + dy * dy
    dot = px * dx + py * dy
    if length == 0 or dot <= 0:
        return Fraction(px * px + py * py)
    if dot >= length:
        qx, qy = p.x - b.x, p.y - b.y
        return Fraction(qx * qx + qy * qy)
    cross = px * dy - py * dx
    return Fraction(cross * cross, length)


def orientation(a, b, c):
    value = (b.x - a.x) * (c.y - a.y) - (b.y - a.y) * (c.x - a.x)
    return (value > 0) - (value < 0)


def segments_cross(a, b, c, d):
    """Tell whether two closed segments share a point."""
    o1, o2 = orientation(a, b, c), orientation(a, b, d)
    o3, o4 = orientation(c, d, a), orientation(c, d, b)
    if o1 != o2 and o3 != o4:
        return True

    def on(p, q, r):
        return min(p.x, q.x) <= r.x <= max(p.x, q.x) and min(p.y, q.y) <= r.y <= max(p.y, q.y)

    return ((o1 == 0 and on(a, b, c)) or (o2 == 0 and on(a, b, d))
            or (o3 == 0 and on(c, d, a)) or (o4 == 0 and on(c, d, b)))


def polygon_squared(first, second):
    """Return the exact squared distance between two polygons in database units."""
    # Overlap or containment is distance zero
    if first.inside(next(second.each_point_hull())) or second.inside(next(first.each_point_hull())):
        return Fraction(0)
    first_edges = [(edge.p1, edge.p2) for edge in first.each_edge()]
    second_edges = [(edge.p1, edge.p2) for edge in second.each_edge()]
    best = None
    for a, b in first_edges:
        for c, d in second_edges:
            if segments_cross(a, b, c, d):
                return Fraction(0)
            for value in (segment_point_squared(a, b, c), segment_point_squared(a, b, d),
                          segment_point_squared(c, d, a), segment_point_squared(c, d, b)):
                if best is None or value < best:
                    best = value
    return best


def least_distance(first_polygons, second_polygons):
    """Return the least distance in whole database units, rounded down, or None without shapes."""
    best = None
    for first in first_polygons:
        for second in second_polygons:
            value = polygon_squared(first, second)
            if best is None or value < best:
                best = value
    if best is None:
        return None

    # The floor of the root of a fraction is the integer root of its floor
    return math.isqrt(best.numerator // best.denominator)


def type_text(types):
    """Name a set of diffusion types in words."""
    return " and ".join(sorted(types)) or "no"


def unreachable_text(schematic, first, second, strike):
    """Return why a strike type of a pair cannot be collected, or None when it can."""
    reasons = []
    for net, letter in zip((first, second), strike):
        if TYPE_OF_LETTER[letter] not in schematic[net]:
            reasons.append("%s has no %s diffusion" % (net, TYPE_OF_LETTER[letter]))
    return "unreachable: " + ", ".join(reasons) if reasons else None


# Report

def um_text(um):
    """Print an exact length in um with at least three decimals and no rounding."""
    digits = 3
    while (um * 10 ** digits).denominator != 1 and digits < 9:
        digits += 1
    return "%.*f" % (digits, um)


def fill(pattern, cell_name):
    """Put a cell's name into a path pattern."""
    try:
        return pattern.format(cell=cell_name)
    except (KeyError, IndexError, ValueError) as error:
        raise SpacingError("path pattern %r takes only {cell}: %s" % (pattern, error))


def main(arguments):
    parser = ArgumentParser(prog=SCRIPT, description=DESCRIPTION.strip().splitlines()[0],
                            epilog=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cells", nargs="+", metavar="CELL", help="cell names")
    parser.add_argument("--gds", default="build/gds/{cell}.gds", help="GDS path pattern")
    parser.add_argument("--pairs", default="benches/seu/pairs/{cell}.txt", help="pair list path pattern")
    parser.add_argument("--schematic", default="cells/{cell}/{cell}.cdl", help="CDL schematic path pattern")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="extracted SPICE netlist")
    parser.add_argument("--report", help="report file to write")
    options = parser.parse_args(arguments)
    report = options.report
    if report is None:
        folder = os.environ.get("SIGNOFF_DIR")
        report = os.path.join(folder, "spacing.txt") if folder else "build/seu/spacing.txt"

    rows = []
    least = {"same": None, "opposite": None}
    try:
        if not options.netlist:
            raise SpacingError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        for cell_name in options.cells:
            gds = fill(options.gds, cell_name)
            pair_path = fill(options.pairs, cell_name)
            schematic_path = fill(options.schematic, cell_name)
            print("%s: cell %s, GDS %s, pairs %s, schematic %s"
                  % (SCRIPT, cell_name, gds, pair_path, schematic_path))

            # Read the pairs and check them against the schematic
            pairs = read_pairs(pair_path)
            schematic = read_schematic(schematic_path, cell_name)
            for first, second, _ in pairs:
                for net in (first, second):
                    if net not in schematic:
                        raise SpacingError("net %s of pair %s %s is not a net of .subckt %s in %s"
                                           % (net, first, second, cell_name, schematic_path))
            print("%s: %d pairs, all nets found in %s" % (SCRIPT, len(pairs), schematic_path))

            # Sort the strike types into measured and unreachable
            cases = []
            measured = set()
            for first, second, types in pairs:
                for strike in types:
                    reason = unreachable_text(schematic, first, second, strike)
                    cases.append((first, second, strike, reason))
                    if reason is None:
                        measured.update((first, second))
                    else:
                        print("%s: pair %s %s type %s %s" % (SCRIPT, first, second, strike, reason))

            # Check the measured nets against the extracted netlist
            names = sorted(measured)
            netlist_nets = read_netlist_nets(options.netlist, cell_name)
            for name in names:
                if name not in netlist_nets:
                    raise SpacingError("net %s is not a net of .subckt %s in %s"
                                       % (name, cell_name, options.netlist))
            print("%s: %d measured nets, all found in %s" % (SCRIPT, len(names), options.netlist))

            # Trace the measured nets and check their types against the schematic
            layout, cell = read_layout(gds, cell_name)
            dbu = Fraction(str(layout.dbu))
            shapes, net_ids = trace_nets(layout, cell, names) if names else ({}, {})
            for name in names:
                print("%s: net %s has %d nmos and %d pmos diffusions"
                      % (SCRIPT, name, len(shapes[name]["nmos"]), len(shapes[name]["pmos"])))
                traced_types = set(kind for kind in DEVICE_TYPES if shapes[name][kind])
                if traced_types != schematic[name]:
                    raise SpacingError("net %s of cell %s has %s diffusion in %s but %s diffusion in %s"
                                       % (name, cell_name, type_text(schematic[name]), schematic_path,
                                          type_text(traced_types), gds))

            # Measure each reachable strike type
            for first, second, strike, reason in cases:
                kind = "same" if strike[0] == strike[1] else "opposite"
                if reason is not None:
                    rows.append((cell_name, first, second, strike, kind, reason))
                    continue
                if net_ids[first] == net_ids[second]:
                    raise SpacingError("labels %s and %s of cell %s are on one net" % (first, second, cell_name))
                units = least_distance(shapes[first][TYPE_OF_LETTER[strike[0]]],
                                       shapes[second][TYPE_OF_LETTER[strike[1]]])
                distance = units * dbu
                if least[kind] is None or distance < least[kind]:
                    least[kind] = distance
                rows.append((cell_name, first, second, strike, kind, um_text(distance)))
                print("%s: pair %s %s type %s %s-type %s um"
                      % (SCRIPT, first, second, strike, kind, um_text(distance)))

        # Refuse a figure with nothing under it
        for kind, words in (("same", "same-type"), ("opposite", "opposite-type")):
            if least[kind] is None:
                raise SpacingError("no reachable pair has %s diffusions to measure" % words)
    except SpacingError as error:
        print("%s: error: %s" % (SCRIPT, error), file=sys.stderr)
        return 2

    # Write the table
    row_format = "%-20s %-16s %-16s %-5s %-8s %s"
    lines = ["Sensitive-pair spacing", "Generated by %s." % SCRIPT, "",
             row_format % ("cell", "first", "second", "types", "kind", "distance_um")]
    for row in rows:
        lines.append(row_format % row)
    figures = ["least_pair_distance_um = %s" % um_text(least["same"]),
               "least_opposite_pair_distance_um = %s" % um_text(least["opposite"])]
    lines += ["", "Distances are edge to edge in um, rounded down to the database unit.",
              "Types name the diffusion struck on the first and the second net, n for nmos and p for pmos.",
              "GDS %s, pairs %s, schematic %s, netlist %s"
              % (options.gds, options.pairs, options.schematic, options.netlist), ""] + figures
    try:
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text("\n".join(lines) + "\n")
    except OSError as error:
        print("%s: error: cannot write %s: %s" % (SCRIPT, report, error), file=sys.stderr)
        return 2
    print("%s: wrote %s" % (SCRIPT, report))
    print("\n".join(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
