# Double-strike bench

import argparse
import itertools
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pair_list  # noqa: E402
import strike  # noqa: E402
from strike import CHARGE, OUT, BenchError, Case, Strike, progress  # noqa: E402

PAIRS = strike.ROOT / "benches" / "seu" / "pairs"

# Steps of the critical-charge search below the specification's charge
SEARCH_STEPS = 5


def pair_cases(states, nets, supply):
    """Every pair of internal nets struck at once in each held state, each against its own level"""
    cases = []
    for state in states:
        for first, second in itertools.combinations(nets, 2):
            for one in strike.directions(state.levels[first], supply):
                for other in strike.directions(state.levels[second], supply):
                    cases.append(Case(state.subckt.name, state.value, state.clock,
                                      (Strike(first, one), Strike(second, other))))
    return cases


def pair_key(first, second):
    return tuple(sorted((first, second)))


def diffusion_types(case, key):
    """The diffusion that collects each strike, in the pair's order: n for 1-to-0, p for 0-to-1"""
    letter = {strike.net: "n" if strike.direction == OUT else "p" for strike in case.strikes}
    return letter[key[0]] + letter[key[1]]


def read_pair_list(path):
    """The committed pairs of a cell, as a set of sorted net pairs"""
    try:
        return {pair_key(first, second) for first, second, _ in pair_list.read_pairs(path)}
    except pair_list.PairListError as error:
        raise BenchError(str(error)) from None


def cell_pairs(folder, corner, subckt):
    """The sensitive pairs of one cell, with the critical charge of each, by held state"""
    model = strike.model_of(subckt.name)
    nets = strike.internal_nets(subckt)
    states = strike.held_states(folder, corner, subckt, model)
    cases = pair_cases(states, nets, corner.supply)
    progress(f"seu_pairs {corner.name}: {subckt.name}, {len(nets)} internal nets, {len(cases)} double strikes "
             f"at {CHARGE * 1e15:g} fC each")

    # Strike each pair once at the specification's charge
    outcomes = strike.run_cases(folder, corner, states, cases, [CHARGE] * len(cases), "spec")
    sensitive = [index for index, outcome in enumerate(outcomes) if outcome.upset]
    progress(f"seu_pairs {corner.name}: {subckt.name}, {len(sensitive)} double strikes upset")

    # Search the critical charge of each upsetting case
    charges = {}
    if sensitive:
        step = iter(range(SEARCH_STEPS))

        def search_run(batch_cases, batch_charges):
            results = strike.run_cases(folder, corner, states, batch_cases, batch_charges, f"search{next(step)}")
            return [outcome.upset for outcome in results]

        found = strike.bisect_charges([cases[index] for index in sensitive], [0.0] * len(sensitive),
                                      [CHARGE] * len(sensitive), SEARCH_STEPS, search_run)
        charges = dict(zip(sensitive, found))

    # Gather each pair's cases and the diffusion types that collect them
    pairs = {}
    for index in sensitive:
        case = cases[index]
        key = pair_key(case.strikes[0].net, case.strikes[1].net)
        entry = pairs.setdefault(key, {"charge_fc": round(charges[index] * 1e15, 6), "cases": [], "types": []})
        entry["charge_fc"] = min(entry["charge_fc"], round(charges[index] * 1e15, 6))
        entry["cases"].append(f"{case.value}:{case.clock}")
        kind = diffusion_types(case, key)
        if kind not in entry["types"]:
            entry["types"].append(kind)
        progress(f"  sensitive: {case.label}, critical {round(charges[index] * 1e15, 6):.1f} fC each")

    return pairs, missing_required(model.required_pairs, pairs)


def missing_required(required, pairs):
    """The required pairs not found sensitive at each stored value"""
    missing = []
    for first, second in required:
        found_cases = pairs.get(pair_key(first, second), {}).get("cases", [])
        for value in (1, 0):
            if not any(text.startswith(f"{value}:") for text in found_cases):
                missing.append(f"{first} with {second} at stored value {value}")
    return missing


def write_list(path, cell, runs):
    """Merge the pairs of several runs of a cell into its committed list"""
    merged = {}
    for run in runs:
        report = json.loads(Path(run).read_text())
        if cell not in report.get("cells", {}):
            raise BenchError(f"{run} holds no pairs of {cell}")
        for text, entry in report["cells"][cell].items():
            key = tuple(text.split())
            target = merged.setdefault(key, {"charge_fc": entry["charge_fc"], "cases": [], "types": []})
            target["charge_fc"] = min(target["charge_fc"], entry["charge_fc"])
            target["cases"] += [f"{report['corner']}:{case}" for case in entry["cases"]]
            target["types"] += [kind for kind in entry["types"] if kind not in target["types"]]
    if not merged:
        raise BenchError(f"no sensitive pair of {cell} in {', '.join(map(str, runs))}")
    lines = [f"# Sensitive pairs of {cell}",
             "# Generated by benches/seu/seu_pairs.py --write-list from the seu_pairs runs of signoff; do not edit.",
             "# Each line holds the two nets, the diffusions that collect the upsetting strikes (n for a",
             "# 1-to-0 strike on an nmos drain, p for a 0-to-1 strike on a pmos drain, one letter per net),",
             "# the least critical charge of each strike and the cases (corner:stored value:CLK level)",
             "# in which the pair upsets the cell at 100 fC."]
    for key in sorted(merged):
        entry = merged[key]
        lines.append(f"{key[0]} {key[1]} types={','.join(sorted(entry['types']))} charge_fc={entry['charge_fc']:.1f} "
                     f"cases={','.join(sorted(set(entry['cases'])))}")
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"seu_pairs: wrote {len(merged)} pairs of {cell} to {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strike every pair of internal nets of each library cell at once")
    parser.add_argument("cells", nargs="+", help="library cells")
    parser.add_argument("--pairs", default=str(PAIRS / "{cell}.txt"), help="committed pair list of each cell")
    parser.add_argument("--write-list", nargs="+", metavar="RUN",
                        help="write the pair list of the one cell named from the seu_pairs.json of these runs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.write_list:
            if len(arguments.cells) != 1:
                raise BenchError("--write-list takes one cell")
            cell = arguments.cells[0]
            write_list(arguments.pairs.format(cell=cell), cell, arguments.write_list)
            return 0

        corner = strike.corner_from_environment()
        folder = strike.run_folder("seu_pairs")
        report = {"corner": corner.name, "cells": {}}
        found, missing = {}, []
        for subckt in strike.cells_in(corner, arguments.cells):
            name = subckt.name
            found[name], cell_missing = cell_pairs(folder, corner, subckt)
            report["cells"][name] = {f"{key[0]} {key[1]}": entry for key, entry in found[name].items()}
            missing += [f"{name}: {text}" for text in cell_missing]

        # Write the run's pairs before the committed lists are read, so that a run can make them
        (folder / "seu_pairs.json").write_text(json.dumps(report, indent=2) + "\n")
        unlisted = []
        for name, pairs in found.items():
            listed = read_pair_list(arguments.pairs.format(cell=name))
            unlisted += [f"{name}: {key[0]} {key[1]}" for key in sorted(set(pairs) - listed)]
        sensitive = sum(len(pairs) for pairs in found.values())
    except BenchError as error:
        print(f"seu_pairs: bench error: {error}", file=sys.stderr)
        return 2
    for text in unlisted:
        progress(f"seu_pairs {corner.name}: sensitive pair not in the committed list: {text}")
    progress(f"seu_pairs {corner.name}: {sensitive} sensitive pairs")
    if missing:
        # A bench that misses these pairs strikes wrongly, so it fails instead of reporting
        for text in missing:
            print(f"seu_pairs: required pair not found sensitive: {text}", file=sys.stderr)
        return 1
    print(f"sensitive_pairs = {sensitive}")
    print(f"unlisted_pairs = {len(unlisted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
