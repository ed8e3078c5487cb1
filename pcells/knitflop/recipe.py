# Cell recipes

import importlib.util
import os
import re

from . import engine

# Constants every recipe defines
REQUIRED = ("CELL", "PORTS", "NETS", "PRIMITIVES", "KEEP_APART", "LABELS")


class RecipeError(RuntimeError):
    pass


def resolve(path):
    """Return a recipe path as an absolute path, taking relative paths from the repository root."""
    if not path:
        raise RecipeError("no recipe given (expected cells/CELL/CELL.py)")
    return path if os.path.isabs(path) else os.path.join(engine.ROOT, path)


def load(path):
    """Load a recipe file cells/CELL/CELL.py and return it as a module."""
    full = resolve(path)
    if not os.path.isfile(full):
        raise RecipeError("recipe %s does not exist" % path)

    # Import the file under a name of its own
    # The recipe imports knitflop.primitives, so the package must be importable here.
    stem = os.path.splitext(os.path.basename(full))[0]
    spec = importlib.util.spec_from_file_location("knitflop_recipe_" + re.sub(r"\W", "_", stem), full)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise RecipeError("recipe %s does not load: %s: %s" % (path, type(error).__name__, error)) from error

    # Check the constants
    missing = [name for name in REQUIRED if not hasattr(module, name)]
    if missing:
        raise RecipeError("recipe %s lacks %s" % (path, ", ".join(missing)))
    if module.CELL != stem:
        raise RecipeError("recipe %s names cell %s, expected %s from its file name" % (path, module.CELL, stem))
    return module


def problem(recipe):
    """Return the engine problem of a loaded recipe."""
    return engine.problem(recipe.CELL, recipe.PORTS, recipe.NETS, recipe.PRIMITIVES,
                          keep_apart=recipe.KEEP_APART, labels=recipe.LABELS,
                          solver=getattr(recipe, "SOLVER", None))
