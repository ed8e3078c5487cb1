# Drawing of engine solutions on the kit's layers

import json
import os

from .engine import TEMPLATE


def layer_map(template=None):
    """Return the kit's layer numbers by name from the row template."""
    with open(template or TEMPLATE) as stream:
        return {name: tuple(pair) for name, pair in json.load(stream)["layers"].items()}


def draw(layout, cell, solution, template=None):
    """Draw every shape and text of a solution into a cell, in the layout's units."""
    import klayout.db as db

    layers = layer_map(template)
    scale = 0.001 / layout.dbu
    indexes = {}

    def index(name):
        if name not in layers:
            raise KeyError("layer %s is not in the template's layer map" % name)
        if name not in indexes:
            number, datatype = layers[name]
            indexes[name] = layout.layer(db.LayerInfo(number, datatype))
        return indexes[name]

    # Draw boxes, then texts
    for shape in solution["shapes"]:
        x0, y0, x1, y1 = (round(value * scale) for value in shape["box"])
        cell.shapes(index(shape["layer"])).insert(db.Box(x0, y0, x1, y1))
    for text in solution["texts"]:
        at = db.Trans(round(text["x"] * scale), round(text["y"] * scale))
        cell.shapes(index(text["layer"])).insert(db.Text(text["text"], at))
