# Asserted reset and set current

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike  # noqa: E402
from strike import BenchError, progress  # noqa: E402


def cell_currents(folder, corner, subckt):
    """Supply current at the operating point with each asserted pin held, at every CLK and D level

    The operating point is the state held for ever, so it holds no decaying tail of an edge, only
    leakage and any current that the asserted path fights.
    """
    model = strike.model_of(subckt.name)
    supply = corner.supply
    states = [(pin, clock, data) for pin in model.asserted for clock in (0, 1) for data in (0, 1)]
    if not states:
        raise BenchError(f"{subckt.name} has no reset or set")

    # Hold every pin at a level, the asserted one among them
    pin, clock, data = states[0]
    sources = {model.clock: strike.level_source(model.clock, clock, supply),
               model.data: strike.level_source(model.data, data, supply)}
    sources.update({name: strike.level_source(name, level, supply) for name, level in model.inactive.items()})
    sources[pin] = strike.level_source(pin, model.asserted[pin], supply)

    # Step through the states with alter, one operating point each
    control, names = [], []
    for index, (pin, clock, data) in enumerate(states):
        levels = dict(model.inactive)
        levels[pin] = model.asserted[pin]
        levels.update({model.clock: clock, model.data: data})
        control += [f"alter v{name} dc = {level * supply:.4f}" for name, level in levels.items()]
        control += ["op", f"let current_{index} = -i(vvdd) * 1e6", f"print current_{index}"]
        names.append(f"current_{index}")
    deck = strike.deck_text(f"{subckt.name} asserted current", corner, subckt, strike.Stimulus(sources), [], control)
    values = strike.parse_values(strike.run_ngspice(folder / subckt.name, deck), names)
    currents = {}
    for index, (pin, clock, data) in enumerate(states):
        key = f"{subckt.name} {pin} low, CLK {clock}, D {data}"
        currents[key] = values[f"current_{index}"]
        progress(f"asserted_current {corner.name}: {key}: {currents[key] * 1e3:.3f} nA")
    return currents


def largest(currents):
    """The largest current and its state; fails on an empty set"""
    if not currents:
        raise BenchError("no current to take the largest of")
    key = max(currents, key=lambda name: (currents[name], name))
    return key, currents[key]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current with reset or set held asserted")
    parser.add_argument("cells", nargs="+", help="library cells with a reset or set")
    arguments = parser.parse_args(argv)
    try:
        corner = strike.corner_from_environment()
        folder = strike.run_folder("asserted_current")
        currents = {}
        for subckt in strike.cells_in(corner, arguments.cells):
            currents.update(cell_currents(folder, corner, subckt))
        key, value = largest(currents)
    except BenchError as error:
        print(f"asserted_current: bench error: {error}", file=sys.stderr)
        return 2
    (folder / "asserted_current.json").write_text(json.dumps({"corner": corner.name, "ua": currents}, indent=2) + "\n")
    progress(f"asserted_current {corner.name}: largest {value * 1e3:.3f} nA with {key}")
    print(f"largest_ua = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
