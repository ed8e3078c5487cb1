# Edge-strike bench

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import strike  # noqa: E402
from strike import CHARGE, UPSET_AFTER, BenchError, Case, Strike, progress  # noqa: E402

# The swept edge, late enough that the earliest strike starts after the operating point
EVENT_TIME = 400e-12
OFFSETS_PS = list(range(-300, 101, 20))

# Each upset runs again and is judged this long after its strike, to tell a late capture from a wrong one
LATE_AFTER = 2 * UPSET_AFTER


@dataclass(frozen=True)
class Event:
    """An active edge or a release that the write path works through"""
    name: str
    value: int
    clock: str


def events(model):
    """Both captured values at the rising CLK edge, and each release at both CLK levels"""
    found = [Event(f"capture {value}", value, "rise") for value in (1, 0)]
    for pin in model.asserted:
        found += [Event(f"{pin} release at CLK {clock}", None, clock) for clock in strike.CLOCK_LEVELS]
    return found


def event_stimulus(model, event, supply):
    """Sources around the event, and the state the operating point starts from"""
    if event.value is not None:
        # CLK rises on D = value while the slave holds the other value
        sources = {model.clock: strike.wave_source(model.clock, 0, [(EVENT_TIME, 1)], supply),
                   model.data: strike.level_source(model.data, event.value, supply)}
        sources.update({pin: strike.level_source(pin, level, supply) for pin, level in model.inactive.items()})
        nodeset = {net: level * supply for net, level in model.storage(1 - event.value, "low").items()}
        return strike.Stimulus(sources, nodeset)

    # The asserted pin releases with D opposite to the value it forced
    pin = next(iter(model.asserted))
    forced = 0 if pin.startswith("RESET") else 1
    sources = {model.clock: strike.level_source(model.clock, 1 if event.clock == "high" else 0, supply),
               model.data: strike.level_source(model.data, 1 - forced, supply),
               pin: strike.wave_source(pin, model.asserted[pin], [(EVENT_TIME, model.inactive[pin])], supply)}
    return strike.Stimulus(sources)


def reference(folder, corner, subckt, model, event, stimulus, nets, checked):
    """The unstruck run: each write-path net at each strike start, each checked net at each judging time"""
    control = [f"tran {strike.MAX_STEP / 4:.4e} {EVENT_TIME + OFFSETS_PS[-1] * 1e-12 + UPSET_AFTER + 5e-12:.6e} 0 "
               f"{strike.MAX_STEP:.4e}"]
    names = {}
    for offset in OFFSETS_PS:
        start = EVENT_TIME + offset * 1e-12
        for net in nets:
            names[("start", offset, net)] = f"s{len(names)}"
            control.append(f"meas tran {names[('start', offset, net)]} find {strike.probe(net, subckt)} "
                           f"at={start:.6e}")
        for net in checked:
            names[("end", offset, net)] = f"s{len(names)}"
            control.append(f"meas tran {names[('end', offset, net)]} find {strike.probe(net, subckt)} "
                           f"at={start + UPSET_AFTER:.6e}")
    # Time the capture itself, CLK to Q at half supply
    if event.value is not None:
        half = corner.supply / 2
        names[("delay",)] = "clock_to_q"
        control.append(f"meas tran clock_to_q trig {strike.probe(model.clock, subckt)} val={half:.4f} rise=1 "
                       f"targ {strike.probe(model.outputs[0], subckt)} val={half:.4f} cross=1")
    title = f"{subckt.name} {event.name}, no strike"
    output = strike.run_ngspice(folder, strike.deck_text(title, corner, subckt, stimulus, [], control))
    values = strike.parse_values(output, names.values())
    return {key: values[name] for key, name in names.items()}


def event_cases(folder, corner, subckt, model, event, delays):
    """Every write-path strike across one event, with its start and the state it must leave

    The unstruck capture's CLK to Q delay goes into delays.
    """
    supply = corner.supply
    stimulus = event_stimulus(model, event, supply)
    nets = [net for net in model.write_path if net in subckt.nets]
    checked = sorted(model.storage(1, "high")) + list(model.outputs)
    levels = reference(folder / f"reference_{event.name.replace(' ', '_')}", corner, subckt, model, event,
                       stimulus, nets, checked)
    if ("delay",) in levels:
        delays[f"{subckt.name} {event.name}"] = round(levels[("delay",)] * 1e12, 1)
        progress(f"seu_edge {corner.name}: {subckt.name} {event.name} without a strike, CLK to Q "
                 f"{levels[('delay',)] * 1e12:.0f} ps")
    cases, starts, expected = [], [], []
    for offset in OFFSETS_PS:
        settled = {}
        for net in checked:
            volts = levels[("end", offset, net)]
            if strike.RAIL_MARGIN * supply < volts < (1 - strike.RAIL_MARGIN) * supply:
                raise BenchError(f"{subckt.name} {event.name}: {net} unsettled at {volts:.3f} V without a strike")
            settled[net] = 1 if volts > supply / 2 else 0
        for net in nets:
            for direction in strike.directions(levels[("start", offset, net)], supply):
                cases.append(Case(subckt.name, event.value, event.clock, (Strike(net, direction),)))
                starts.append(EVENT_TIME + offset * 1e-12)
                expected.append(settled)
    return stimulus, cases, starts, expected


def cell_edges(folder, corner, subckt, delays):
    """Upsets of one cell over all its events"""
    model = strike.model_of(subckt.name)
    upsets = []
    for event in events(model):
        stimulus, cases, starts, expected = event_cases(folder, corner, subckt, model, event, delays)
        progress(f"seu_edge {corner.name}: {subckt.name} {event.name}, {len(cases)} strikes")
        tag = event.name.replace(" ", "_")
        jobs = strike.batch_jobs(folder, tag, corner, subckt, stimulus, expected, cases, [CHARGE] * len(cases), starts)
        outcomes = [outcome for results in strike.run_parallel(jobs) for outcome in results]
        found = [index for index, outcome in enumerate(outcomes) if outcome.upset]

        # Judge each upset again later, in batches of its own
        jobs = strike.batch_jobs(folder, f"{tag}_late", corner, subckt, stimulus, [expected[index] for index in found],
                                 [cases[index] for index in found], [CHARGE] * len(found),
                                 [starts[index] for index in found], LATE_AFTER)
        late = [outcome for results in strike.run_parallel(jobs) for outcome in results]
        for index, again in zip(found, late):
            case, start, outcome = cases[index], starts[index], outcomes[index]
            text = (f"{subckt.name} {event.name}: {case.strikes[0].net} "
                    f"{'1-to-0' if case.strikes[0].direction == strike.OUT else '0-to-1'} at "
                    f"{(start - EVENT_TIME) * 1e12:+.0f} ps, wrong {', '.join(outcome.wrong)}, "
                    + (f"still wrong {LATE_AFTER * 1e9:g} ns after the strike" if again.upset
                       else f"right {LATE_AFTER * 1e9:g} ns after the strike"))
            upsets.append(text)
            progress(f"  upset: {text}")
    return upsets


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep strikes on the write path across every active edge")
    parser.add_argument("cells", nargs="+", help="library cells")
    arguments = parser.parse_args(argv)
    try:
        corner = strike.corner_from_environment()
        folder = strike.run_folder("seu_edge")
        report = {"corner": corner.name, "upsets": [], "clock_to_q_ps": {}, "late_after_ns": LATE_AFTER * 1e9}
        for subckt in strike.cells_in(corner, arguments.cells):
            report["upsets"] += cell_edges(folder, corner, subckt, report["clock_to_q_ps"])
        (folder / "seu_edge.json").write_text(json.dumps(report, indent=2) + "\n")
    except BenchError as error:
        print(f"seu_edge: bench error: {error}", file=sys.stderr)
        return 2
    progress(f"seu_edge {corner.name}: {len(report['upsets'])} upsets")
    print(f"upsets = {len(report['upsets'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
