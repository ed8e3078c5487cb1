# Single-strike bench

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike  # noqa: E402
from strike import CHARGE, LARGEST_CHARGE, BenchError, Case, Strike, progress  # noqa: E402

# Steps of the critical-charge search, each halving the bracket
SEARCH_STEPS = 6


def single_cases(states, nets, supply):
    """One strike on each net in each held state, in the direction that opposes its level"""
    cases = []
    for state in states:
        for net in nets:
            for direction in strike.directions(state.levels[net], supply):
                cases.append(Case(state.subckt.name, state.value, state.clock, (Strike(net, direction),)))
    return cases


def critical_charges(cases, at_spec, at_largest, run):
    """Critical charge of each case in fC, searched only where the specification's or the largest charge upsets

    A case that upsets at the specification's charge is searched below it, even if the largest charge
    leaves it alone, and a case that neither upsets reports the largest charge.
    """
    critical = [round(LARGEST_CHARGE * 1e15, 6)] * len(cases)
    searched, low, high = [], [], []
    for index, (spec, largest) in enumerate(zip(at_spec, at_largest)):
        if spec.upset:
            searched.append(index)
            low.append(0.0)
            high.append(CHARGE)
        elif largest.upset:
            searched.append(index)
            low.append(CHARGE)
            high.append(LARGEST_CHARGE)
    if searched:
        step = iter(range(SEARCH_STEPS))

        def search_run(batch_cases, charges):
            return [outcome.upset for outcome in run(batch_cases, charges, f"search{next(step)}")]

        found = strike.bisect_charges([cases[index] for index in searched], low, high, SEARCH_STEPS, search_run)
        for index, charge in zip(searched, found):
            critical[index] = round(charge * 1e15, 6)
    return critical, len(searched)


def strike_cell(folder, corner, subckt, nets, tag):
    """Strike each net once at the specification's and the largest charge, and search the cases that upset"""
    model = strike.model_of(subckt.name)
    states = strike.held_states(folder, corner, subckt, model)
    cases = single_cases(states, nets, corner.supply)
    progress(f"seu_single {corner.name}: {subckt.name}, {len(nets)} nets, {len(cases)} strikes")

    def run(batch_cases, charges, name):
        return strike.run_cases(folder, corner, states, batch_cases, charges, f"{tag}_{name}")

    at_spec = run(cases, [CHARGE] * len(cases), "spec")
    at_largest = run(cases, [LARGEST_CHARGE] * len(cases), "largest")
    critical, searched = critical_charges(cases, at_spec, at_largest, run)
    progress(f"seu_single {corner.name}: {subckt.name}, {searched} cases searched")

    # Take each net's least over its cases
    per_net = {}
    for case, charge in zip(cases, critical):
        net = case.strikes[0].net
        per_net[net] = min(per_net.get(net, charge), charge)
    return cases, at_spec, per_net


def library_cell(folder, corner, subckt, report):
    """Every internal net of one library cell"""
    cases, at_spec, per_net = strike_cell(folder, corner, subckt, strike.internal_nets(subckt), "cell")
    upsets = [case for case, outcome in zip(cases, at_spec) if outcome.upset]
    glitches = [case for case, outcome in zip(cases, at_spec) if outcome.glitch]
    for case, outcome in zip(cases, at_spec):
        if outcome.upset:
            progress(f"  upset: {case.label}, wrong {', '.join(outcome.wrong)}")
        if outcome.glitch:
            progress(f"  Q glitch: {case.label}")
    progress(f"seu_single {corner.name}: {subckt.name}, {len(upsets)} upsets and {len(glitches)} Q glitches "
             f"at {CHARGE * 1e15:g} fC")
    report["cells"][subckt.name] = {
        "strikes": len(cases),
        "upsets": [case.label for case in upsets],
        "glitches": [case.label for case in glitches],
        "critical_charge_fc": per_net,
    }
    return len(upsets), per_net


def kit_cell(folder, corner, subckt, report):
    """The storage-node strikes on the unhardened kit flop, counted per class"""
    model = strike.model_of(subckt.name)
    cases, at_spec, per_net = strike_cell(folder, corner, subckt, sorted(model.storage(1, "high")), "kit")
    classes = {(direction, clock): 0 for direction in (strike.OUT, strike.IN) for clock in strike.CLOCK_LEVELS}
    for case, outcome in zip(cases, at_spec):
        if outcome.upset:
            classes[(case.strikes[0].direction, case.clock)] += 1
    names = {key: f"{'1-to-0' if key[0] == strike.OUT else '0-to-1'} CLK {key[1]}" for key in classes}
    for key, count in classes.items():
        progress(f"seu_single {corner.name}: {subckt.name} {names[key]}: {count} upsets")
    report["kit"][subckt.name] = {"upsets": {names[key]: count for key, count in classes.items()},
                                  "critical_charge_fc": per_net}
    return min(classes.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Strike every internal net of each library cell once")
    parser.add_argument("cells", nargs="*", help="library cells")
    parser.add_argument("--kit", action="append", default=[], help="kit flop struck on its storage nodes")
    arguments = parser.parse_args(argv)
    try:
        corner = strike.corner_from_environment()
        folder = strike.run_folder("seu_single")
        report = {"corner": corner.name, "cells": {}, "kit": {}}
        upsets, charges = 0, {}
        for subckt in strike.cells_in(corner, arguments.cells):
            count, per_net = library_cell(folder, corner, subckt, report)
            upsets += count
            charges.update({f"{subckt.name}/{net}": charge for net, charge in per_net.items()})
        kit_upsets = None
        for subckt in strike.cells_in(corner, arguments.kit):
            count = kit_cell(folder, corner, subckt, report)
            kit_upsets = count if kit_upsets is None else min(kit_upsets, count)
        if not arguments.cells and not arguments.kit:
            raise BenchError("no cell to strike")
        weakest, least_charge = strike.least(charges) if arguments.cells else (None, None)
    except BenchError as error:
        print(f"seu_single: bench error: {error}", file=sys.stderr)
        return 2
    (folder / "seu_single.json").write_text(json.dumps(report, indent=2) + "\n")
    if arguments.cells:
        progress(f"seu_single {corner.name}: least critical charge {least_charge:.0f} fC on {weakest}")
        print(f"upsets = {upsets}")
        print(f"least_critical_charge_fc = {least_charge:.1f}")
    if kit_upsets is not None:
        print(f"kit_upsets = {kit_upsets}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
