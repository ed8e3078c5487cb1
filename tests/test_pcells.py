"""PCell library tests"""

import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPOSITORY / "pcells"))

from knitflop import engine, library, primitives, recipe  # noqa: E402

# Every primitive PCell, each with its default parameters
PRIMITIVES = [
    ("Stack", {}),
    ("Stack", {"function": "buffer"}),
    ("Stack", {"function": "nand2"}),
    ("TransmissionGate", {}),
    ("ClockedInverter", {}),
    ("DiceCore", {}),
    ("CElement", {}),
]

DRAWN = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"]


@pytest.fixture(scope="module")
def template():
    with open(engine.TEMPLATE) as stream:
        return json.load(stream)


def fresh_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def shapes_on(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return []
    return list(cell.shapes(index).each())


@pytest.mark.parametrize("pcell, parameters", PRIMITIVES, ids=lambda value: str(value))
def test_primitive_draws_on_template_layers(pcell, parameters, template):
    print("building %s %s with template %s" % (pcell, parameters, engine.TEMPLATE))
    layout = fresh_layout()
    cell = library.create(layout, pcell, parameters)

    # Check the drawn layers
    layers = template["layers"]
    for name in DRAWN:
        found = shapes_on(layout, cell, layers[name])
        print("  %-16s %s: %d shapes" % (name, layers[name], len(found)))
        assert found, "%s drew nothing on %s %s" % (pcell, name, layers[name])

    # Check the boundary height
    boundaries = shapes_on(layout, cell, layers["prBoundary.boundary"])
    assert len(boundaries) == 1, "expected one prBoundary, found %d" % len(boundaries)
    height = boundaries[0].bbox().height() * layout.dbu
    print("  prBoundary height %.3f um, row height %.3f um" % (height, template["row"]["height"]))
    assert height == pytest.approx(template["row"]["height"], abs=layout.dbu / 2)


def test_flipflop_with_missing_recipe_fails():
    with pytest.raises(library.PCellError, match="recipe cells/missing/missing.py does not exist"):
        library.create(fresh_layout(), "FlipFlop", {"recipe": "cells/missing/missing.py"})


def test_flipflop_without_recipe_fails():
    with pytest.raises(library.PCellError, match="no recipe given"):
        library.create(fresh_layout(), "FlipFlop", {})


def test_engine_failure_reaches_the_caller():
    # A width under the model's least width is bad input to the engine
    with pytest.raises(library.PCellError, match="bad input"):
        library.create(fresh_layout(), "Stack", {"nmos": 0.05})


def test_unknown_pcell_fails():
    with pytest.raises(library.PCellError):
        library.create(fresh_layout(), "NoSuchCell", {})


def test_series_nets_are_not_ports():
    nand = primitives.nand2("nand2", "A", "B", "Y", "stack")
    assert library.series_nets(nand) == {"stack"}
    inverter = primitives.inverter("inverter", "A", "Y")
    assert library.series_nets(inverter) == set()

    # A net on an nmos and a pmos diffusion needs a wire, so it stays a port
    gate = primitives.transmission_gate("gate", "A", "Z", "EN", "EN_N")
    assert library.series_nets(gate) == set()
    document = library.standalone_problem("trial", gate)
    assert document["ports"] == ["A", "EN", "EN_N", "Z", "VDD", "VSS"]
    assert document["nets"] == []

    core = primitives.dice_core("latch", "ab", "R")
    assert library.series_nets(core) == {"latch_a_reset"}


def write_recipe(tmp_path, name, text):
    folder = tmp_path / name
    folder.mkdir()
    path = folder / (name + ".py")
    path.write_text(text)
    return str(path)


GOOD_RECIPE = """
from knitflop.primitives import inverter, nets_of
CELL = "trial"
PORTS = ["A", "Y", "VDD", "VSS"]
PRIMITIVES = [inverter("first", "A", "Y")]
NETS = sorted(nets_of(PRIMITIVES) - set(PORTS))
KEEP_APART = []
LABELS = []
"""


def test_recipe_problem(tmp_path):
    loaded = recipe.load(write_recipe(tmp_path, "trial", GOOD_RECIPE))
    document = recipe.problem(loaded)
    assert document["cell"] == "trial"
    assert document["ports"] == ["A", "Y", "VDD", "VSS"]
    assert document["solver"] == engine.SOLVER


def test_recipe_of_the_first_cell_loads():
    loaded = recipe.load("cells/knitflop_dfrbp_1/knitflop_dfrbp_1.py")
    document = recipe.problem(loaded)
    print("knitflop_dfrbp_1: %d primitives, %d keep-apart pairs"
          % (len(document["primitives"]), len(document["keep_apart"])))
    assert document["cell"] == "knitflop_dfrbp_1"


def test_sensitive_pairs_stand_in_different_primitives():
    # Second review of the plan, case 2: the cell level can keep a pair apart only when its nodes'
    # drains lie in different primitives
    loaded = recipe.load("cells/knitflop_dfrbp_1/knitflop_dfrbp_1.py")
    document = recipe.problem(loaded)
    drains = {}
    for primitive in document["primitives"]:
        for device in primitive["devices"]:
            for net in (device["d"], device["s"]):
                drains.setdefault(net, set()).add(primitive["name"])
    kept = {tuple(sorted(pair["nets"])) for pair in document["keep_apart"]}
    for latch in ("master", "slave"):
        for first, second in (("a", "c"), ("b", "d")):
            pair = ("%s_%s" % (latch, first), "%s_%s" % (latch, second))
            print("%s and %s: primitives %s and %s" % (pair + (sorted(drains[pair[0]]), sorted(drains[pair[1]]))))
            assert tuple(sorted(pair)) in kept
            assert not ({name for name in drains[pair[0]] if "core" in name}
                        & {name for name in drains[pair[1]] if "core" in name})


def test_recipe_lacking_a_constant_fails(tmp_path):
    path = write_recipe(tmp_path, "trial", GOOD_RECIPE.replace("LABELS = []", ""))
    with pytest.raises(recipe.RecipeError, match="lacks LABELS"):
        recipe.load(path)


def test_garbled_recipe_fails(tmp_path):
    path = write_recipe(tmp_path, "trial", GOOD_RECIPE + "\nPORTS = [\n")
    with pytest.raises(recipe.RecipeError, match="does not load: SyntaxError"):
        recipe.load(path)


def test_recipe_for_another_cell_fails(tmp_path):
    path = write_recipe(tmp_path, "other", GOOD_RECIPE)
    with pytest.raises(recipe.RecipeError, match="names cell trial, expected other"):
        recipe.load(path)


def test_empty_recipe_path_fails():
    with pytest.raises(recipe.RecipeError, match="no recipe given"):
        recipe.load("")


def test_width_step_is_drc_clean(tmp_path):
    # A NAND of two widths in each row and a narrower inverter that shares its supply column: the
    # Activ steps inside the NAND and at the junction, and the kit's FEOL rules hold at every step
    import os
    import subprocess
    import xml.etree.ElementTree as ElementTree

    from knitflop import draw

    with open(REPOSITORY / "tests" / "cases" / "engine" / "width_step.json") as stream:
        document = json.load(stream)
    solution = engine.solve(document)
    breaks = {entry["name"]: entry["breaks"] for entry in solution["statistics"]["primitive"]}
    print("breaks per primitive %s, cell %d" % (breaks, solution["statistics"]["cell"]["breaks"]))
    assert solution["statistics"]["cell"]["breaks"] == 0

    # Draw the solution and run the kit's deck on its FEOL layers
    layout = fresh_layout()
    cell = layout.create_cell(document["cell"])
    draw.draw(layout, cell, solution)
    gds = tmp_path / (document["cell"] + ".gds")
    layout.write(str(gds))
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    run = subprocess.run([sys.executable, str(deck), "--path=%s" % gds, "--run_dir=%s" % (tmp_path / "drc"),
                          "--topcell=%s" % document["cell"], "--no_density", "--no_beol"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = []
    for report in (tmp_path / "drc").glob("*.lyrdb"):
        for item in ElementTree.parse(report).getroot().iter("item"):
            found.append(item.find("category").text.strip("'"))
    print("DRC markers: %s" % found)
    assert not found
