# Engine calls and result cache

import json
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
ENGINE = os.environ.get("KNITFLOP_ENGINE", os.path.join(ROOT, "build", "cmake", "knitflop_engine"))
CACHE = os.environ.get("KNITFLOP_CACHE", os.path.join(ROOT, "build", "engine"))
TEMPLATE = os.environ.get("KNITFLOP_TEMPLATE", os.path.join(ROOT, "tech", "template.json"))

# Solver limits of every problem
SOLVER = {"rlimit": 400000000, "seed": 1, "max_sites": 120, "improvement_steps": 6}

EXIT_MEANINGS = {1: "bad input", 2: "unsat", 3: "undecided", 4: "resource limit reached"}


class EngineFailure(RuntimeError):
    pass


def problem(cell, ports, nets, primitives, keep_apart=(), labels=(), solver=None):
    """Return a problem document for the engine."""
    return {
        "format": "knitflop-problem-1",
        "cell": cell,
        "kit": "ihp-sg13g2",
        "ports": list(ports),
        "power": "VDD",
        "ground": "VSS",
        "nets": sorted(nets),
        "primitives": list(primitives),
        "keep_apart": [{"nets": list(pair), "distance": distance} for pair, distance in keep_apart],
        "labels": list(labels),
        "solver": dict(solver or SOLVER),
    }


def run(command, path, template):
    return subprocess.run([ENGINE, command, path, "--template", template],
                          capture_output=True, text=True)


def solve(document, template=None, log=sys.stdout):
    """Solve a problem through the cache; return the solution document."""
    template = template or TEMPLATE
    if not os.path.exists(ENGINE):
        raise EngineFailure("engine binary %s is missing; run make engine" % ENGINE)
    os.makedirs(CACHE, exist_ok=True)

    # Write the problem and ask the engine for its key
    name = document["cell"]
    problem_path = os.path.join(CACHE, name + ".problem.json")
    with open(problem_path, "w") as stream:
        json.dump(document, stream, indent=1, sort_keys=True)
    keyed = run("key", problem_path, template)
    if keyed.returncode != 0:
        raise EngineFailure("engine key for %s failed (%s): %s"
                            % (name, EXIT_MEANINGS.get(keyed.returncode, keyed.returncode), keyed.stderr.strip()))
    key = keyed.stdout.strip()

    # Reuse a solution only under the same key
    solution_path = os.path.join(CACHE, key + ".json")
    if os.path.exists(solution_path):
        log.write("knitflop: %s: cached solution %s\n" % (name, key[:16]))
        with open(solution_path) as stream:
            return json.load(stream)

    # Solve and keep the printed statistics
    solved = subprocess.run([ENGINE, "solve", problem_path, "--template", template, "--out", solution_path],
                            capture_output=True, text=True)
    log.write(solved.stdout)
    if solved.returncode != 0:
        raise EngineFailure("engine failed on %s (%s): %s"
                            % (name, EXIT_MEANINGS.get(solved.returncode, solved.returncode), solved.stderr.strip()))
    with open(solution_path) as stream:
        solution = json.load(stream)
    if solution.get("key") != key:
        raise EngineFailure("engine solution for %s carries key %s, expected %s" % (name, solution.get("key"), key))
    return solution
