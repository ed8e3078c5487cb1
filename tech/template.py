"""Row template generator for knitflop cells"""

import argparse
import glob
import json
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from decimal import Decimal, InvalidOperation

try:
    import klayout.db as db
except ImportError:
    db = None

SCRIPT = "tech/template.py"

# Reach of the bands cut out of a cell, in database units
FAR = 10 ** 9

KITS = {
    "ihp-sg13g2": {
        "gds": "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        "lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
        "tech_lef": "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef",
        "lyp_dir": "libs.tech/klayout/tech",
        "template_cell": "sg13g2_dfrbp_1",
        "cells": ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_dfrbp_1", "sg13g2_sdfbbp_1"],
        "layers": {
            "active": "Activ",
            "poly": "GatPoly",
            "psd": "pSD",
            "nwell": "NWell",
            "contact": "Cont",
            "metal1": "Metal1",
            "via1": "Via1",
            "metal2": "Metal2",
            "boundary": "prBoundary",
        },
    },
}

DESCRIPTION = """\
Write the knitflop row template from a kit's standard cells.

The template is taken from the kit's flip-flop cell. Values that differ
between the cells read are listed per cell under "spread". Lengths are in um
on the kit's manufacturing grid. Layers are [layer, datatype] pairs.

key                      meaning
-----------------------  ------------------------------------------------
row.height               site height (LEF SITE SIZE)
row.site                 site name used by the template cell
row.site_width           site width
row.symmetry             site symmetry
grid                     manufacturing grid
rails.NET.y0 / y1 / y    rail pin box bottom, top and centre line
rails.NET.width          rail width (y1 - y0)
rails.NET.overhang       rail past the left and right cell sides
nwell.y0 / y1            NWell bottom and top
nwell.side_y0            NWell bottom where cells abut
nwell.overhang           NWell past the left and right cell sides
psd.regions[]            name (tie, pmos), y0, y1, side_y0
psd.overhang             pSD past the left and right cell sides
ties[].net               rail net of the substrate or well tie
ties[].activ.y0 / y1     Activ strip under the rail, full cell width
ties[].activ.overhang    Activ strip past the left and right sides
ties[].contact.size      contact edge length
ties[].contact.y         contact centre line
ties[].contact.x0        centre of the first contact from the left side
ties[].contact.pitch     contact pitch along the strip
pins.drawing/pin/label   rail metal drawing, pin and label layers
boundary                 placement boundary layer
layers                   kit layer name to [layer, datatype]
spread                   key to {cell: value} where cells disagree
sources                  kit files read, relative to $PDK_ROOT
"""


class TemplateError(Exception):
    """A kit file or value the template cannot be made from"""


class ArgumentParser(argparse.ArgumentParser):
    """Parser that reports usage errors on one line with status 1"""

    def error(self, message):
        sys.stderr.write("%s: error: %s\n" % (SCRIPT, message))
        sys.exit(1)


# Kit file helpers

def kit_name(path, pdk_root):
    """Name a kit file relative to $PDK_ROOT, other files by base name."""
    real = os.path.realpath(path)
    root = os.path.realpath(pdk_root)
    if real.startswith(root + os.sep):
        return "$PDK_ROOT/" + os.path.relpath(real, root).replace(os.sep, "/")
    return os.path.basename(path)


def require_file(path, what):
    if not os.path.isfile(path):
        raise TemplateError("%s not found: %s" % (what, path))


def find_layer_properties(kit_dir, lyp_dir):
    """Find the single KLayout layer properties file of the kit."""
    directory = os.path.join(kit_dir, lyp_dir)
    found = sorted(glob.glob(os.path.join(directory, "*.lyp")))
    if len(found) != 1:
        raise TemplateError("expected one .lyp file in %s, found %d" % (directory, len(found)))
    return found[0]


def read_layer_properties(path):
    """Map each layer name of a .lyp file to (layer, datatype)."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise TemplateError("cannot parse layer properties %s: %s" % (path, error))

    names = {}
    for properties in root.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").strip()
        match = re.match(r"^(\d+)/(\d+)\b", source)
        if not name or not match:
            continue
        pair = (int(match.group(1)), int(match.group(2)))
        if names.get(name, pair) != pair:
            raise TemplateError("layer %s has two sources in %s" % (name, path))
        names[name] = pair
    if not names:
        raise TemplateError("no named layers in %s" % path)
    return names


def lyp_pair(names, name, path):
    if name not in names:
        raise TemplateError("layer %s not in %s" % (name, path))
    return names[name]


def lyp_name(names, pair, path):
    """Find the one kit layer name for a (layer, datatype) pair."""
    found = sorted(name for name, value in names.items() if value == pair)
    if len(found) != 1:
        raise TemplateError("layer %d/%d has %d names in %s" % (pair + (len(found), path)))
    return found[0]


# LEF reading

def lef_lines(path):
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise TemplateError("cannot read LEF %s: %s" % (path, error))
    for line in text.splitlines():
        line = line.split("#", 1)[0]
        tokens = re.findall(r'"[^"]*"|[^\s;]+|;', line)
        if tokens:
            yield tokens


def lef_number(token, path):
    try:
        return Decimal(token)
    except InvalidOperation:
        raise TemplateError("bad number %s in LEF %s" % (token, path))


def read_manufacturing_grid(path):
    for tokens in lef_lines(path):
        if tokens[0] == "MANUFACTURINGGRID" and len(tokens) >= 2:
            return lef_number(tokens[1], path)
    raise TemplateError("no MANUFACTURINGGRID in %s" % path)


def read_tracks(path, layer):
    """Return the DIRECTION, PITCH and OFFSET of a routing layer of the technology LEF."""
    found = {}
    inside = False
    for tokens in lef_lines(path):
        if tokens[0] == "LAYER" and len(tokens) >= 2 and tokens[-1] != ";":
            inside = tokens[1] == layer
        elif inside and tokens[0] == "END":
            inside = False
        elif inside and tokens[0] in ("DIRECTION", "PITCH", "OFFSET") and len(tokens) >= 2:
            found[tokens[0].lower()] = tokens[1]
    for key in ("direction", "pitch", "offset"):
        if key not in found:
            raise TemplateError("layer %s has no %s in %s" % (layer, key.upper(), path))
    return found


def read_lef(path):
    """Read SITE sizes and MACRO sizes, sites and power pins from a LEF file."""
    sites = {}
    macros = {}
    site = None
    macro = None
    pin = None
    block = None

    for tokens in lef_lines(path):
        keyword = tokens[0]

        # Skip blocks that hold no sites or macros
        if block is not None:
            if keyword == "END" and tokens[1:2] == [block]:
                block = None
            continue
        if site is None and macro is None and keyword in ("PROPERTYDEFINITIONS", "UNITS"):
            block = keyword
            continue

        if site is not None:
            if keyword == "SIZE" and len(tokens) >= 4 and tokens[2] == "BY":
                site["size"] = (lef_number(tokens[1], path), lef_number(tokens[3], path))
            elif keyword in ("CLASS", "SYMMETRY"):
                site[keyword.lower()] = " ".join(t for t in tokens[1:] if t != ";")
            elif keyword == "END":
                site = None
        elif macro is not None:
            if pin is not None:
                if keyword == "USE" and len(tokens) >= 2:
                    pin["use"] = tokens[1]
                elif keyword == "LAYER" and len(tokens) >= 2 and "layer" not in pin:
                    pin["layer"] = tokens[1]
                elif keyword == "END" and len(tokens) >= 2 and tokens[1] == pin["name"]:
                    pin = None
            elif keyword == "SIZE" and len(tokens) >= 4 and tokens[2] == "BY":
                macro["size"] = (lef_number(tokens[1], path), lef_number(tokens[3], path))
            elif keyword == "SITE" and len(tokens) >= 2:
                macro["site"] = tokens[1]
            elif keyword == "PIN" and len(tokens) >= 2:
                pin = {"name": tokens[1]}
                macro["pins"].append(pin)
            elif keyword == "END" and len(tokens) >= 2 and tokens[1] == macro["name"]:
                macro = None
        elif keyword == "SITE" and len(tokens) >= 2 and tokens[-1] != ";":
            site = sites.setdefault(tokens[1], {"name": tokens[1]})
        elif keyword == "MACRO" and len(tokens) >= 2 and tokens[-1] != ";":
            macro = macros.setdefault(tokens[1], {"name": tokens[1], "pins": []})

    if not sites:
        raise TemplateError("no SITE in LEF %s" % path)
    return sites, macros


def supply_nets(macro, lef_path):
    """Return (ground, power) pin names and the rail layer of a LEF macro."""
    nets = {}
    for use in ("GROUND", "POWER"):
        pins = [pin for pin in macro["pins"] if pin.get("use") == use]
        if len(pins) != 1:
            raise TemplateError("cell %s has %d %s pins in LEF %s"
                                % (macro["name"], len(pins), use, lef_path))
        nets[use] = pins[0]
    layers = {nets[use].get("layer") for use in nets}
    if len(layers) != 1 or None in layers:
        raise TemplateError("cell %s supply pins have no common layer in LEF %s"
                            % (macro["name"], lef_path))
    return nets["GROUND"]["name"], nets["POWER"]["name"], layers.pop()


# GDS reading

def read_gds(path, cells):
    require_file(path, "GDS file")

    # Check the stream header
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise TemplateError("not a GDS file: %s" % path)

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise TemplateError("cannot read GDS %s: %s" % (path, str(error).splitlines()[0]))

    missing = [name for name in cells if not layout.has_cell(name)]
    if missing:
        raise TemplateError("GDS %s lacks cells %s" % (path, ", ".join(missing)))
    return layout


class Cell:
    """Flattened shapes of one kit cell, in database units"""

    def __init__(self, layout, name, width, height):
        self.layout = layout
        self.name = name
        self.cell = layout.cell(name)
        self.width = width
        self.height = height

    def layer_index(self, pair):
        return self.layout.find_layer(pair[0], pair[1])

    def region(self, pair):
        index = self.layer_index(pair)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def texts(self, layer_number):
        """List (datatype, string, x, y) of texts on any datatype of a layer."""
        found = []
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer != layer_number:
                continue
            for text in db.Texts(self.cell.begin_shapes_rec(index)).each():
                found.append((info.datatype, text.string, text.x, text.y))
        return sorted(found)

    def datatypes_with_shapes(self, layer_number):
        found = set()
        for index in self.layout.layer_indexes():
            info = self.layout.get_info(index)
            if info.layer == layer_number and not self.region((info.layer, info.datatype)).is_empty():
                found.add(info.datatype)
        return sorted(found)


# Geometry helpers

def full_width_band(region, x0, x1, y, what):
    """Find the y range around y over which region covers x0..x1 entirely."""
    edges = sorted({edge.p1.y for edge in region.edges().each()}
                   | {edge.p2.y for edge in region.edges().each()})

    def full(bottom, top):
        return (db.Region(db.Box(x0, bottom, x1, top)) - region).is_empty()

    # Find the slabs that hold y
    slabs = list(zip(edges, edges[1:]))
    start = [k for k, (bottom, top) in enumerate(slabs) if bottom <= y <= top and full(bottom, top)]
    if not start:
        raise TemplateError("%s does not cover the full cell width at y = %d nm" % (what, y))

    # Grow the range down and up
    low = high = start[0]
    while low > 0 and full(*slabs[low - 1]):
        low -= 1
    while high + 1 < len(slabs) and full(*slabs[high + 1]):
        high += 1
    return slabs[low][0], slabs[high][1]


def side_overhang(box, width):
    """Measure how far a shape reaches past the left and right cell sides."""
    return {"left": -box.left, "right": box.right - width}


def side_bottom(region, width, overhang, what):
    """Find the lowest edge of region where two cells abut."""
    bottoms = []
    for centre, reach in ((0, overhang["left"]), (width, overhang["right"])):
        band = region & db.Region(db.Box(centre - reach, -FAR, centre + reach, FAR))
        if reach <= 0 or band.is_empty():
            raise TemplateError("%s does not reach past the cell side at x = %d nm" % (what, centre))
        bottoms.append(band.bbox().bottom)
    if bottoms[0] != bottoms[1]:
        raise TemplateError("%s bottom is at %d nm on the left side but %d nm on the right"
                            % (what, bottoms[0], bottoms[1]))
    return bottoms[0]


# Cell measurement

def measure_cell(cell, layers, ground, power, metal):
    """Measure rails, wells, implants and ties of one cell in database units."""
    name = cell.name

    # Find the rail labels
    label_datatypes = set()
    labels = {}
    for datatype, string, x, y in cell.texts(layers[metal + ".drawing"][0]):
        if string in (ground, power):
            label_datatypes.add(datatype)
            labels.setdefault(string, (x, y))
    for net in (ground, power):
        if net not in labels:
            raise TemplateError("no %s label on %s in cell %s" % (net, metal, name))
    if len(label_datatypes) != 1:
        raise TemplateError("rail labels of cell %s are on %d datatypes" % (name, len(label_datatypes)))
    label_pair = (layers[metal + ".drawing"][0], label_datatypes.pop())

    # Measure the rails from the labelled pin shapes
    pins = cell.region(layers[metal + ".pin"])
    rails = {}
    for net in (ground, power):
        x, y = labels[net]
        shape = [polygon for polygon in pins.each() if polygon.inside(db.Point(x, y))]
        if not shape:
            raise TemplateError("%s label of cell %s is not on a %s.pin shape" % (net, name, metal))
        pin_region = db.Region(shape[0])
        y0, y1 = full_width_band(pin_region, 0, cell.width, y, "%s rail of cell %s" % (net, name))
        reach = (pin_region & db.Region(db.Box(-FAR, y0, FAR, y1))).bbox()
        rails[net] = {
            "y0": y0,
            "y1": y1,
            "y": (y0 + y1) / 2,
            "width": y1 - y0,
            "overhang": side_overhang(reach, cell.width),
        }
    if not rails[ground]["y"] < rails[power]["y"]:
        raise TemplateError("%s rail of cell %s is not below the %s rail" % (ground, name, power))

    # Measure the NWell
    nwell_region = cell.region(layers["nwell"])
    if nwell_region.is_empty():
        raise TemplateError("no NWell in cell %s" % name)
    box = nwell_region.bbox()
    overhang = side_overhang(box, cell.width)
    nwell = {
        "y0": box.bottom,
        "y1": box.top,
        "side_y0": side_bottom(nwell_region, cell.width, overhang, "NWell of cell %s" % name),
        "overhang": overhang,
    }

    # Sort the pSD regions into tie strip and pmos region
    psd_region = cell.region(layers["psd"])
    polygons = list(psd_region.each())
    if len(polygons) != 2:
        raise TemplateError("cell %s has %d pSD regions, expected a tie strip and a pmos region"
                            % (name, len(polygons)))
    regions = {}
    for polygon in polygons:
        box = polygon.bbox()
        if box.bottom <= rails[ground]["y"] <= box.top:
            regions.setdefault("tie", polygon)
        elif not (db.Region(polygon) & nwell_region).is_empty():
            regions.setdefault("pmos", polygon)
    if sorted(regions) != ["pmos", "tie"]:
        raise TemplateError("cell %s lacks a pSD tie strip or pmos region" % name)

    # Measure the pSD regions
    psd = {"regions": [], "overhang": None}
    for kind in ("tie", "pmos"):
        region = db.Region(regions[kind])
        box = region.bbox()
        what = "pSD %s region of cell %s" % (kind, name)
        overhang = side_overhang(box, cell.width)
        if psd["overhang"] not in (None, overhang):
            raise TemplateError("pSD regions of cell %s have unequal overhangs" % name)
        psd["overhang"] = overhang
        psd["regions"].append({
            "name": kind,
            "y0": box.bottom,
            "y1": box.top,
            "side_y0": side_bottom(region, cell.width, overhang, what),
        })

    # Measure the ties under both rails
    active = cell.region(layers["active"])
    contacts = cell.region(layers["contact"])
    ties = []
    for net in (ground, power):
        what = "Activ tie under the %s rail of cell %s" % (net, name)
        y0, y1 = full_width_band(active, 0, cell.width, rails[net]["y"], what)
        reach = (active & db.Region(db.Box(-FAR, y0, FAR, y1))).bbox()
        ties.append({
            "net": net,
            "activ": {"y0": y0, "y1": y1, "overhang": side_overhang(reach, cell.width)},
            "contact": measure_contacts(contacts, y0, y1, "tie contacts under the %s rail of cell %s"
                                        % (net, name)),
        })

    return {
        "rails": rails,
        "nwell": nwell,
        "psd": psd,
        "ties": ties,
    }, label_pair


def measure_contacts(contacts, y0, y1, what):
    """Find contact size, centre line, first centre and pitch inside a strip."""
    boxes = [polygon.bbox() for polygon in contacts.each()
             if polygon.is_box() and polygon.bbox().bottom >= y0 and polygon.bbox().top <= y1]
    if len(boxes) < 2:
        raise TemplateError("%s: found %d, need two or more for a pitch" % (what, len(boxes)))

    sizes = {(box.width(), box.height()) for box in boxes}
    if len(sizes) != 1 or len({size for pair in sizes for size in pair}) != 1:
        raise TemplateError("%s are not squares of one size" % what)
    centres_y = {box.bottom + box.top for box in boxes}
    if len(centres_y) != 1:
        raise TemplateError("%s are not on one centre line" % what)

    # Check the centres sit on one pitch
    # Take the most common spacing as the pitch, the smaller one on a tie
    centres = sorted({(box.left + box.right) / 2 for box in boxes})
    spacings = Counter(b - a for a, b in zip(centres, centres[1:]))
    pitch = min(spacings, key=lambda spacing: (-spacings[spacing], spacing))

    # Check the centres sit on that pitch
    off_pitch = [c for c in centres if (c - centres[0]) % pitch != 0]
    if off_pitch:
        raise TemplateError("%s: centre at x = %s nm is off the %s nm pitch"
                            % (what, nanometres(off_pitch[0]), nanometres(pitch)))

    return {
        "size": sizes.pop()[0],
        "y": centres_y.pop() / 2,
        "x0": centres[0],
        "pitch": pitch,
    }


def nanometres(value):
    return "%d" % value if value == int(value) else "%.1f" % value


# Output

def to_grid(value, dbu, grid):
    """Convert database units to um rounded to the manufacturing grid."""
    um = Decimal(repr(float(value))) * dbu
    steps = (um / grid).quantize(Decimal(1), rounding="ROUND_HALF_UP")
    return float((steps * grid).quantize(grid))


def scale(tree, dbu, grid):
    """Convert every length of a measured tree to um."""
    if isinstance(tree, dict):
        return {key: scale(value, dbu, grid) if key not in ("net", "name") else value
                for key, value in tree.items()}
    if isinstance(tree, list):
        return [scale(value, dbu, grid) for value in tree]
    if isinstance(tree, (int, float)):
        return to_grid(tree, dbu, grid)
    return tree


def flatten(tree, prefix=""):
    """Map dotted key paths to leaf values, naming list items by net or name."""
    leaves = {}
    if isinstance(tree, dict):
        for key, value in tree.items():
            leaves.update(flatten(value, prefix + "." + key if prefix else key))
    elif isinstance(tree, list) and tree and all(isinstance(item, dict) for item in tree):
        for item in tree:
            tag = item.get("net", item.get("name"))
            leaves.update(flatten({k: v for k, v in item.items() if k not in ("net", "name")},
                                  "%s[%s]" % (prefix, tag)))
    else:
        leaves[prefix] = tree
    return leaves


def sort_keys(tree):
    if isinstance(tree, dict):
        return {key: sort_keys(tree[key]) for key in sorted(tree)}
    if isinstance(tree, list):
        return [sort_keys(value) for value in tree]
    return tree


def build_template(kit_name_arg, pdk_root, gds_path, lef_path):
    kit = KITS[kit_name_arg]
    kit_dir = os.path.join(pdk_root, kit_name_arg)
    tech_lef_path = os.path.join(kit_dir, kit["tech_lef"])

    # Check the kit files
    require_file(gds_path, "GDS file")
    require_file(lef_path, "LEF file")
    require_file(tech_lef_path, "technology LEF file")
    lyp_path = find_layer_properties(kit_dir, kit["lyp_dir"])

    # Read the grid, sites and macros
    grid = read_manufacturing_grid(tech_lef_path)
    metal_tracks = read_tracks(tech_lef_path, kit["layers"]["metal1"])
    sites, macros = read_lef(lef_path)
    template_name = kit["template_cell"]
    for name in kit["cells"]:
        if name not in macros or "size" not in macros[name]:
            raise TemplateError("cell %s has no MACRO SIZE in LEF %s" % (name, lef_path))
    site_name = macros[template_name].get("site")
    if site_name not in sites or "size" not in sites[site_name]:
        raise TemplateError("site %s of cell %s has no SITE SIZE in LEF %s"
                            % (site_name, template_name, lef_path))
    site = sites[site_name]

    # Read the layer names
    names = read_layer_properties(lyp_path)
    ground, power, metal = supply_nets(macros[template_name], lef_path)
    layers = {role: lyp_pair(names, kit["layers"][role] + ".drawing", lyp_path)
              for role in ("active", "psd", "nwell", "contact")}
    for purpose in ("drawing", "pin"):
        layers[metal + "." + purpose] = lyp_pair(names, metal + "." + purpose, lyp_path)

    # Measure every cell
    layout = read_gds(gds_path, kit["cells"])
    dbu = Decimal(repr(layout.dbu))
    measured = {}
    label_pairs = {}
    boundary_pairs = {}
    boundary_layer = lyp_pair(names, kit["layers"]["boundary"] + ".drawing", lyp_path)[0]
    for name in kit["cells"]:
        width, height = (int(value / dbu) for value in macros[name]["size"])
        if macros[name]["size"][1] != site["size"][1]:
            raise TemplateError("cell %s is %s um high, site %s is %s um"
                                % (name, macros[name]["size"][1], site_name, site["size"][1]))
        cell = Cell(layout, name, width, height)
        nets = supply_nets(macros[name], lef_path)
        if nets != (ground, power, metal):
            raise TemplateError("cell %s supply pins %s differ from %s" % (name, nets, (ground, power, metal)))
        measured[name], label_pairs[name] = measure_cell(cell, layers, ground, power, metal)

        # Check the placement boundary
        datatypes = cell.datatypes_with_shapes(boundary_layer)
        if len(datatypes) != 1:
            raise TemplateError("cell %s has %d boundary datatypes on layer %d"
                                % (name, len(datatypes), boundary_layer))
        boundary_pairs[name] = (boundary_layer, datatypes[0])
        box = cell.region(boundary_pairs[name]).bbox()
        if (box.left, box.bottom, box.right, box.top) != (0, 0, width, height):
            raise TemplateError("boundary of cell %s is %s, LEF SIZE is %d by %d nm"
                                % (name, box, width, height))

    # Name the label and boundary layers as the kit does
    label_name = lyp_name(names, label_pairs[template_name], lyp_path)
    boundary_name = lyp_name(names, boundary_pairs[template_name], lyp_path)
    label_purpose = label_name.split(".", 1)[1]

    # Map the kit layer names
    layer_names = [kit["layers"][role] + ".drawing"
                   for role in ("active", "poly", "psd", "nwell", "contact")]
    layer_names += [metal + ".drawing", metal + ".pin", label_name,
                    kit["layers"]["via1"] + ".drawing"]
    second = kit["layers"]["metal2"]
    layer_names += [second + ".drawing", second + ".pin", second + "." + label_purpose, boundary_name]
    layer_map = {name: list(lyp_pair(names, name, lyp_path)) for name in layer_names}

    # Scale to um and collect the spread
    scaled = {name: scale(measured[name], dbu, grid) for name in kit["cells"]}
    for name in kit["cells"]:
        scaled[name]["pins"] = {
            "drawing": list(layers[metal + ".drawing"]),
            "pin": list(layers[metal + ".pin"]),
            "label": list(label_pairs[name]),
        }
        scaled[name]["boundary"] = list(boundary_pairs[name])
    flat = {name: flatten(scaled[name]) for name in kit["cells"]}
    spread = {}
    for key in sorted(flat[template_name]):
        values = {name: flat[name].get(key) for name in kit["cells"]}
        if len({json.dumps(value) for value in values.values()}) > 1:
            spread[key] = values

    body = dict(scaled[template_name])
    body.update({
        "kit": kit_name_arg,
        "template_cell": template_name,
        "cells": list(kit["cells"]),
        "units": "um",
        "grid": float(grid),
        "row": {
            "height": to_grid(int(site["size"][1] / dbu), dbu, grid),
            "site": site_name,
            "site_width": to_grid(int(site["size"][0] / dbu), dbu, grid),
            "symmetry": site.get("symmetry", ""),
        },
        "layers": layer_map,
        "tracks": {
            "layer": kit["layers"]["metal1"],
            "direction": metal_tracks["direction"],
            "pitch": float(lef_number(metal_tracks["pitch"], tech_lef_path)),
            "offset": float(lef_number(metal_tracks["offset"], tech_lef_path)),
        },
        "spread": spread,
        "sources": {
            "gds": kit_name(gds_path, pdk_root),
            "lef": kit_name(lef_path, pdk_root),
            "tech_lef": kit_name(tech_lef_path, pdk_root),
            "layer_properties": kit_name(lyp_path, pdk_root),
        },
    })

    template = {
        "generated_by": SCRIPT,
        "note": "Generated file. Do not edit; run %s." % SCRIPT,
    }
    template.update(sort_keys(body))
    return template


def main(argv=None):
    parser = ArgumentParser(prog=SCRIPT, description=DESCRIPTION,
                            formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit name (default ihp-sg13g2)")
    parser.add_argument("--pdk-root", default=None, help="kit root directory (default $PDK_ROOT)")
    parser.add_argument("--gds", default=None, help="standard cell GDS (default from the kit)")
    parser.add_argument("--lef", default=None, help="standard cell LEF (default from the kit)")
    parser.add_argument("--out", required=True, help="template JSON to write")
    args = parser.parse_args(argv)

    try:
        # Check the kit and root
        if args.kit not in KITS:
            raise TemplateError("unknown kit %s (known: %s)" % (args.kit, ", ".join(sorted(KITS))))
        pdk_root = args.pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise TemplateError("no kit root: set PDK_ROOT or pass --pdk-root")
        kit_dir = os.path.join(pdk_root, args.kit)
        if not os.path.isdir(kit_dir):
            raise TemplateError("kit %s not found under %s" % (args.kit, pdk_root))
        gds_path = args.gds or os.path.join(kit_dir, KITS[args.kit]["gds"])
        lef_path = args.lef or os.path.join(kit_dir, KITS[args.kit]["lef"])

        # Check for KLayout
        if db is None:
            raise TemplateError("klayout.db is not importable by %s" % sys.executable)

        print("%s: reading kit %s cells" % (SCRIPT, args.kit))
        template = build_template(args.kit, pdk_root, gds_path, lef_path)
    except TemplateError as error:
        sys.stderr.write("%s: error: %s\n" % (SCRIPT, error))
        return 1

    # Write layer pairs on one line through a temporary file
    text = json.dumps(template, indent=2) + "\n"
    text = re.sub(r"\[\s+(-?\d+),\s+(-?\d+)\s+\]", r"[\1, \2]", text)
    directory = os.path.dirname(args.out)
    if directory:
        os.makedirs(directory, exist_ok=True)
    temporary = args.out + ".tmp"
    with open(temporary, "w", encoding="utf-8", newline="\n") as stream:
        stream.write(text)
    os.replace(temporary, args.out)
    print("%s: wrote %s" % (SCRIPT, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
