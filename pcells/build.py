# knitflop cell GDS writer
#
# klayout -zz -r pcells/build.py -rd cell=CELL -rd out=build/gds/CELL.gds -rd template=build/tech/template.json
# Optional: -rd recipe=PATH (default cells/CELL/CELL.py).

# Take the -rd variables before any import can hide them
SETTINGS = {name: globals().get(name) for name in ("cell", "out", "template", "recipe")}

import io
import os
import sys
import traceback

PCELLS = os.path.dirname(os.path.abspath(__file__))
if PCELLS not in sys.path:
    sys.path.insert(0, PCELLS)

import pya

from knitflop import engine, library, recipe

USAGE = ("usage: klayout -zz -r pcells/build.py -rd cell=CELL -rd out=OUT.gds"
         " [-rd template=TEMPLATE.json] [-rd recipe=PATH]")


class BuildError(RuntimeError):
    pass


def setting(name, default=None):
    """Return a -rd variable, or the default."""
    value = SETTINGS.get(name)
    if value in (None, ""):
        if default is None:
            raise BuildError("-rd %s=... is missing\n%s" % (name, USAGE))
        return default
    return str(value)


def statistics_lines(statistics):
    """Lines of a stored solution's statistics, in the form the engine prints."""
    entries = []
    for key in ["primitive", "cell"] + sorted(set(statistics) - {"primitive", "cell"}):
        value = statistics.get(key)
        for stats in value if isinstance(value, list) else [value]:
            if isinstance(stats, dict) and "level" in stats:
                entries.append(stats)
    lines = []
    for stats in entries:
        lines.append("  %-9s %-22s rlimit %-10d variables %-5d assertions %-6d checks %-3d seconds %.2f"
                     % (stats["level"], stats.get("name", ""), stats.get("rlimit_used", 0),
                        stats.get("variables", 0), stats.get("assertions", 0), len(stats.get("checks", [])),
                        stats.get("seconds", 0.0)))
    lines.append("  rlimit used %d of %d" % (statistics["rlimit_used"], statistics["rlimit"]))
    return lines


def build(cell_name, out, template, recipe_path):
    # Remove a stale result
    if os.path.exists(out):
        os.remove(out)

    # Point the engine at the template
    if not os.path.isfile(template):
        raise BuildError("template %s does not exist" % template)
    engine.TEMPLATE = os.path.abspath(template)
    print("build.py: %s from %s with template %s" % (cell_name, recipe_path, template))

    # Solve the cell and print the engine's statistics
    # The PCell solves through the same cache, so solving here first gives
    # the engine's messages and exit code to this script.
    loaded = recipe.load(recipe_path)
    if loaded.CELL != cell_name:
        raise BuildError("recipe %s is for cell %s, not %s" % (recipe_path, loaded.CELL, cell_name))
    log = io.StringIO()
    try:
        solution = engine.solve(recipe.problem(loaded), template=engine.TEMPLATE, log=log)
    finally:
        sys.stdout.write(log.getvalue())
    if "cached solution" in log.getvalue():
        print("\n".join(statistics_lines(solution["statistics"])))

    # Draw the FlipFlop PCell
    layout = pya.Layout()
    layout.dbu = 0.001
    variant = library.create(layout, "FlipFlop", {"recipe": recipe_path})

    # Copy it flat into a static cell and drop the variant
    top = layout.create_cell(cell_name)
    top.copy_tree(variant)
    top.flatten(True)
    layout.delete_cell(variant.cell_index())
    layout.cleanup()
    names = [cell.name for cell in layout.each_cell()]
    if names != [cell_name]:
        raise BuildError("layout holds cells %s, expected only %s" % (names, cell_name))
    if top.bbox().empty():
        raise BuildError("cell %s is empty" % cell_name)

    # Write only the static cell
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(top.cell_index())
    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    partial = out + ".partial"
    layout.write(partial, options)
    os.replace(partial, out)
    print("build.py: wrote %s (cell %s, %.3f x %.3f um)"
          % (out, cell_name, solution["width"] / 1000.0, solution["height"] / 1000.0))


def main():
    try:
        cell_name = setting("cell")
        out = setting("out")
        template = setting("template", engine.TEMPLATE)
        recipe_path = setting("recipe", os.path.join("cells", cell_name, cell_name + ".py"))
        build(cell_name, out, template, recipe_path)
    except (BuildError, engine.EngineFailure, library.PCellError, recipe.RecipeError) as error:
        print("build.py: error: %s" % error, file=sys.stderr)
        sys.exit(1)
    except Exception:
        traceback.print_exc()
        print("build.py: error: unexpected failure", file=sys.stderr)
        sys.exit(1)


main()
