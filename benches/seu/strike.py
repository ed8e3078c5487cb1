# Strike bench core

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"

# The double-exponential strike of the low power high reliability flip-flop paper, section 4.A,
# I(t) = I0 (exp(-t/164 ps) - exp(-t/50 ps)), so that Q = I0 (164 ps - 50 ps)
STRIKE_RISE = 50e-12
STRIKE_FALL = 164e-12

# The specification's strike charge and the top of the critical-charge search
CHARGE = 100e-15
LARGEST_CHARGE = 2000e-15

# Strike start on a held state, and the time after it at which an upset is judged
STRIKE_START = 50e-12
UPSET_AFTER = 2e-9

# Transient step limit, output loads and the fraction of the supply that counts as a rail
# The step control holds the strike's edges; the limit only paces the quiet stretches.
MAX_STEP = 100e-12
OUTPUT_LOAD = 5e-15
RAIL_MARGIN = 0.10

# Cases per ngspice process
BATCH = 24

OUT, IN = "out", "in"
CLOCK_LEVELS = ("high", "low")

ERROR_LINE = re.compile(r"error|fatal|abort|singular|too small|no such|not found|unknown|failed|cannot"
                        r"|could not|unable", re.I)
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BenchError(Exception):
    """The bench could not produce a trustworthy result"""


# Netlist

@dataclass
class Subckt:
    name: str
    ports: list
    lines: list
    nets: set


def read_netlist(path):
    """Every subcircuit of a SPICE file, by name, with its device and capacitor nets"""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist not found: {path}")
    cells, current = {}, None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 3:
                raise BenchError(f"{path}:{number}: unexpected .subckt")
            current = Subckt(words[1], words[2:], [], set(words[2:]))
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{path}:{number}: .ends without .subckt")
            if current.name in cells:
                raise BenchError(f"{path}:{number}: {current.name} defined twice")
            cells[current.name] = current
            current = None
        elif current is None:
            if keyword.startswith("."):
                continue
            raise BenchError(f"{path}:{number}: element outside a subcircuit: {line}")
        elif keyword[0] == "x" and len(words) >= 6:
            current.nets.update(words[1:5])
            current.lines.append(line)
        elif keyword[0] in "cr" and len(words) >= 4:
            current.nets.update(words[1:3])
            current.lines.append(line)
        else:
            raise BenchError(f"{path}:{number}: unparsed line: {line}")
    if current is not None:
        raise BenchError(f"{path}: {current.name} has no .ends")
    if not cells:
        raise BenchError(f"{path}: no subcircuit")
    return cells


def cells_in(corner, names):
    """The subcircuits of the named cells in the corner's netlist, in order"""
    netlist = read_netlist(corner.netlist)
    missing = [name for name in names if name not in netlist]
    if missing:
        raise BenchError(f"{', '.join(missing)} not in {corner.netlist}")
    return [netlist[name] for name in names]


def internal_nets(subckt):
    """Every net of a cell that is not a port, in a fixed order"""
    return sorted(net for net in subckt.nets if net not in subckt.ports and net != "0")


# Cells

@dataclass(frozen=True)
class CellModel:
    """What the benches need to know of a flip-flop: its pins and where it stores a value"""
    name: str
    clock: str
    data: str
    inactive: dict
    asserted: dict
    storage: object
    write_path: tuple = ()
    required_pairs: tuple = ()
    outputs: tuple = ("Q", "Q_N")


def dice_storage(value, clock):
    """Levels of the DICE nodes with Q = value, D opposite and the master open at CLK low"""
    master = value if clock == "high" else 1 - value
    levels = {}
    for latch, stored in (("master", master), ("slave", value)):
        for node, level in (("a", 1 - stored), ("b", stored), ("c", 1 - stored), ("d", stored)):
            levels[f"{latch}_{node}"] = level
    return levels


def kit_dfrbp_storage(value, clock):
    """Levels of sg13g2_dfrbp_1's latch nodes: net4 and net6 in the master, net5 and net2 in the slave"""
    master = value if clock == "high" else 1 - value
    return {"net4": master, "net6": 1 - master, "net5": value, "net2": 1 - value}


MODELS = {
    "knitflop_dfrbp_1": CellModel(
        "knitflop_dfrbp_1", "CLK", "D", {"RESET_B": 1}, {"RESET_B": 0}, dice_storage,
        write_path=("clock_a_n", "clock_a_p", "clock_c_n", "clock_c_p", "data_a_n", "data_a_stack",
                    "data_c_n", "data_c_stack", "master_a", "master_c", "slave_a_drive", "slave_c_drive",
                    "slave_a", "slave_c"),
        required_pairs=(("master_a", "master_c"), ("master_b", "master_d"), ("slave_a", "slave_c"),
                        ("slave_b", "slave_d"))),
    "sg13g2_dfrbp_1": CellModel("sg13g2_dfrbp_1", "CLK", "D", {"RESET_B": 1}, {"RESET_B": 0}, kit_dfrbp_storage),
}


def model_of(name):
    if name not in MODELS:
        raise BenchError(f"no bench model for cell {name}")
    return MODELS[name]


# Corner

@dataclass(frozen=True)
class Corner:
    name: str
    supply: float
    header: Path
    netlist: Path


def corner_from_environment():
    """The corner that signoff gives a bench command"""
    values = {key: os.environ.get(f"SIGNOFF_{key}") for key in ("CORNER", "VDD", "HEADER", "NETLIST")}
    missing = [f"SIGNOFF_{key}" for key, value in values.items() if not value]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        supply = float(values["VDD"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {values['VDD']!r} is not a number") from None
    for key in ("HEADER", "NETLIST"):
        if not Path(values[key]).is_file():
            raise BenchError(f"SIGNOFF_{key} names no file: {values[key]}")
    return Corner(values["CORNER"], supply, Path(values["HEADER"]), Path(values["NETLIST"]))


# Strike

@dataclass(frozen=True)
class Strike:
    net: str
    direction: str


def amplitude(direction, charge):
    """Peak of the source from a net to ground: positive draws current out of the net"""
    peak = charge / (STRIKE_FALL - STRIKE_RISE)
    if direction == OUT:
        return peak
    if direction == IN:
        return -peak
    raise BenchError(f"unknown strike direction {direction!r}")


def strike_source(number, net):
    """A strike source inside the cell, idle until the control block sets it

    Sources are numbered, because an extracted net without a label has a name that ngspice's
    vector syntax cannot hold.
    """
    return f"ISTRIKE{number} {net} 0 EXP(0 0 0 {STRIKE_RISE:.4e} 0 {STRIKE_FALL:.4e})"


def set_strike(number, peak, start):
    # Equal delays make the EXP source the difference of the two exponentials
    return (f"alter @i.xdut.istrike{number}[exp] = [ 0 {peak:.6e} {start:.6e} {STRIKE_RISE:.4e} "
            f"{start:.6e} {STRIKE_FALL:.4e} ]")


def directions(level, supply):
    """The strikes that oppose a net's level, both for a level between the rails"""
    if level >= (1 - RAIL_MARGIN) * supply:
        return [OUT]
    if level <= RAIL_MARGIN * supply:
        return [IN]
    return [OUT, IN]


# Stimulus

@dataclass
class Stimulus:
    """Input waveforms and the state the operating point starts from"""
    sources: dict
    nodeset: dict = field(default_factory=dict)


def level_source(name, level, supply):
    return f"V{name} {name} 0 {level * supply:.4f}"


def wave_source(name, initial, changes, supply, ramp=40e-12):
    """Piecewise-linear logic source, changes given as (50 % time, level)"""
    points = [(0.0, initial * supply)]
    level = initial
    for time, new in sorted(changes):
        points += [(time - ramp / 2, level * supply), (time + ramp / 2, new * supply)]
        level = new
    text = " ".join(f"{time:.4e} {volts:.4f}" for time, volts in points)
    return f"V{name} {name} 0 PWL({text})"


def held_stimulus(model, value, clock, supply):
    """CLK held, D opposite to the stored value, reset and set released"""
    sources = {model.clock: level_source(model.clock, 1 if clock == "high" else 0, supply),
               model.data: level_source(model.data, 1 - value, supply)}
    for pin, level in model.inactive.items():
        sources[pin] = level_source(pin, level, supply)
    nodeset = {net: level * supply for net, level in model.storage(value, clock).items()}
    return Stimulus(sources, nodeset)


def probe(net, subckt):
    return f"v({net})" if net in subckt.ports else f"v(xdut.{net})"


def deck_text(title, corner, subckt, stimulus, struck_nets, control):
    """A deck with the cell, its strike sources, the stimulus and a control block"""
    extra = [strike_source(number, net) for number, net in enumerate(struck_nets)]
    cell = [f".subckt {subckt.name} {' '.join(subckt.ports)}", *subckt.lines, *extra, ".ends"]
    missing = [port for port in subckt.ports if port not in stimulus.sources and port not in ("VDD", "VSS")
               and port not in MODELS[subckt.name].outputs]
    if missing:
        raise BenchError(f"{subckt.name}: no source for {', '.join(missing)}")
    lines = [f"* {title}", f".include {corner.header}", *cell,
             f"XDUT {' '.join(subckt.ports)} {subckt.name}",
             f"VVDD VDD 0 {corner.supply:.4f}", "VVSS VSS 0 0",
             *stimulus.sources.values(),
             *(f"C{output} {output} 0 {OUTPUT_LOAD:.3e}" for output in MODELS[subckt.name].outputs)]
    if stimulus.nodeset:
        lines.append(".nodeset " + " ".join(f"{probe(net, subckt)}={volts:.4f}"
                                            for net, volts in stimulus.nodeset.items()))
    lines += [".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Running

def run_ngspice(folder, deck):
    """Run one deck in batch mode with one thread, and return its output"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"kit file missing: {spiceinit}")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("ngspice not found") from None
    output = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        shown = "\n  ".join(errors[:10]) or "(no message)"
        raise BenchError(f"ngspice failed in {folder} (exit {result.returncode}):\n  {shown}")
    return output


def parse_values(output, names):
    """The named values, each printed exactly once and finite"""
    wanted = {name.lower() for name in names}
    found = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key = match.group(1).lower()
        if key in found:
            raise BenchError(f"value {key} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"value {key}: unparsed {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"value {key}: {value}")
        found[key] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise BenchError(f"{len(missing)} values missing, first {missing[0]}")
    return found


def workers():
    """Parallel ngspice processes, one thread each"""
    text = os.environ.get("KNITFLOP_BENCH_WORKERS")
    if text:
        if not text.isdigit() or int(text) < 1:
            raise BenchError(f"KNITFLOP_BENCH_WORKERS {text!r} is not a positive count")
        return int(text)
    return max(1, len(os.sched_getaffinity(0)))


def run_parallel(jobs):
    """Run (function, arguments) jobs on the workers, in order, stopping on the first error"""
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]


# Operating point

def operating_point(folder, corner, subckt, stimulus):
    """Every net's level with the stimulus at time zero"""
    nets = sorted(subckt.nets - {"0"})
    names = [f"level_{index}" for index in range(len(nets))]
    control = ["op"] + [f"let {name} = {probe(net, subckt)}" for name, net in zip(names, nets)]
    control += [f"print {name}" for name in names]
    output = run_ngspice(folder, deck_text(f"{subckt.name} operating point", corner, subckt, stimulus, [], control))
    values = parse_values(output, names)
    return {net: values[name] for name, net in zip(names, nets)}


def check_state(subckt, model, value, clock, levels, supply):
    """The operating point must hold the intended value, or every strike on it tests nothing"""
    wrong = []
    expected = model.storage(value, clock)
    expected.update({model.outputs[0]: value, model.outputs[1]: 1 - value})
    for net, level in expected.items():
        if net not in levels:
            raise BenchError(f"{subckt.name}: storage net {net} is not in the netlist")
        if abs(levels[net] - level * supply) > RAIL_MARGIN * supply:
            wrong.append(f"{net} {levels[net]:.3f} V")
    if wrong:
        raise BenchError(f"{subckt.name} did not take stored value {value} at CLK {clock}: {', '.join(wrong)}")
    return expected


# Strike cases on a held state

@dataclass(frozen=True)
class Case:
    """One or more strikes at once on a held state"""
    cell: str
    value: int
    clock: str
    strikes: tuple

    @property
    def label(self):
        struck = " + ".join(f"{strike.net} {'1-to-0' if strike.direction == OUT else '0-to-1'}"
                            for strike in self.strikes)
        return f"{self.cell} Q={self.value} CLK {self.clock}: {struck}"


@dataclass
class Outcome:
    upset: bool
    glitch: bool
    wrong: list


def judge(expected, ends, extremes, outputs, supply):
    """An upset is a stored value or Q wrong at the end; a glitch is Q past half supply in between"""
    wrong = [net for net, level in expected.items() if abs(ends[net] - level * supply) > supply / 2]
    glitch = False
    for output in outputs:
        low, high = extremes[output]
        if expected[output] == 1 and low < supply / 2 or expected[output] == 0 and high > supply / 2:
            glitch = True
    return Outcome(bool(wrong), glitch and not wrong, wrong)


def strike_batch(folder, corner, subckt, stimulus, expected, cases, charges, starts=None, after=UPSET_AFTER):
    """Run cases in one ngspice process, each at its own charge per strike and start

    expected is one dict of levels for every case, or a list of one per case. Each case is judged
    the given time after its strike.
    """
    starts = starts or [STRIKE_START] * len(cases)
    expected_list = expected if isinstance(expected, list) else [expected] * len(cases)
    if not len(cases) == len(charges) == len(starts) == len(expected_list):
        raise BenchError("a strike batch needs one charge, start and expectation per case")
    outputs = MODELS[subckt.name].outputs
    struck = sorted({strike.net for case in cases for strike in case.strikes})
    source_of = {net: index for index, net in enumerate(struck)}
    control, names = [], []
    for index, (case, charge, start, levels) in enumerate(zip(cases, charges, starts, expected_list)):
        stop = start + after
        for strike in case.strikes:
            control.append(set_strike(source_of[strike.net], amplitude(strike.direction, charge), start))
        # Run a little past the judging time, where a find at the last point can fail
        control.append(f"tran {MAX_STEP / 4:.4e} {stop + 5e-12:.6e} 0 {MAX_STEP:.4e}")
        for number, net in enumerate(sorted(levels)):
            names.append(f"c{index}_end{number}")
            control.append(f"meas tran {names[-1]} find {probe(net, subckt)} at={stop:.6e}")
        for number, output in enumerate(outputs):
            for kind in ("min", "max"):
                names.append(f"c{index}_{kind}{number}")
                control.append(f"meas tran {names[-1]} {kind} {probe(output, subckt)} from={start:.6e} to={stop:.6e}")
        for strike in case.strikes:
            control.append(set_strike(source_of[strike.net], 0.0, start))
    title = f"{subckt.name} strikes, {len(cases)} cases"
    values = parse_values(run_ngspice(folder, deck_text(title, corner, subckt, stimulus, struck, control)), names)
    results = []
    for index, levels in enumerate(expected_list):
        ends = {net: values[f"c{index}_end{number}"] for number, net in enumerate(sorted(levels))}
        extremes = {output: (values[f"c{index}_min{number}"], values[f"c{index}_max{number}"])
                    for number, output in enumerate(outputs)}
        results.append(judge(levels, ends, extremes, outputs, corner.supply))
    return results


@dataclass
class HeldState:
    """A cell holding one value at one CLK level, with its operating point"""
    subckt: Subckt
    value: int
    clock: str
    stimulus: Stimulus
    levels: dict
    expected: dict


def held_states(folder, corner, subckt, model):
    """The four held states of a cell: both stored values, CLK high and low"""
    held = [(value, clock, held_stimulus(model, value, clock, corner.supply))
            for value in (1, 0) for clock in CLOCK_LEVELS]
    levels = run_parallel([(operating_point, (folder / f"op_{subckt.name}_{value}_{clock}", corner, subckt, stimulus))
                           for value, clock, stimulus in held])
    states = []
    for (value, clock, stimulus), state_levels in zip(held, levels):
        expected = check_state(subckt, model, value, clock, state_levels, corner.supply)
        states.append(HeldState(subckt, value, clock, stimulus, state_levels, expected))
    return states


def batch_jobs(folder, tag, corner, subckt, stimulus, expected, cases, charges, starts=None, after=UPSET_AFTER):
    """Jobs of strike_batch over the cases of one stimulus, BATCH cases each, in order"""
    starts = starts or [STRIKE_START] * len(cases)
    expected_list = expected if isinstance(expected, list) else [expected] * len(cases)
    jobs = []
    for first in range(0, len(cases), BATCH):
        part = slice(first, first + BATCH)
        jobs.append((strike_batch, (folder / f"{tag}_{first // BATCH}", corner, subckt, stimulus, expected_list[part],
                                    cases[part], charges[part], starts[part], after)))
    return jobs


def run_cases(folder, corner, states, cases, charges, tag):
    """Run cases on their held states in batches over the workers, returning outcomes in order"""
    by_state = {(state.subckt.name, state.value, state.clock): state for state in states}
    groups = {}
    for index, case in enumerate(cases):
        groups.setdefault((case.cell, case.value, case.clock), []).append(index)
    jobs, order = [], []
    for key, indices in groups.items():
        state = by_state[key]
        jobs += batch_jobs(folder, f"{tag}_{key[0]}_{key[1]}_{key[2]}", corner, state.subckt, state.stimulus,
                           state.expected, [cases[index] for index in indices], [charges[index] for index in indices])
        order += indices
    outcomes = [None] * len(cases)
    for index, outcome in zip(order, [outcome for results in run_parallel(jobs) for outcome in results]):
        outcomes[index] = outcome
    return outcomes


# Critical charge

def bisect_charges(cases, low, high, steps, run):
    """Least upsetting charge of each case between low (no upset) and high (upset)

    run(cases, charges) returns one upset flag per case. Each step halves every bracket at once, so
    one step is one batch. A case's result is the upper end of its final bracket.
    """
    if steps < 1:
        raise BenchError("the critical-charge search needs at least one step")
    brackets = [[low[index], high[index]] for index in range(len(cases))]
    for _ in range(steps):
        middles = [(bracket[0] + bracket[1]) / 2 for bracket in brackets]
        upsets = run(cases, middles)
        if len(upsets) != len(cases) or any(upset is None for upset in upsets):
            raise BenchError("the critical-charge search lost a simulation")
        for bracket, middle, upset in zip(brackets, middles, upsets):
            bracket[1 if upset else 0] = middle
    return [bracket[1] for bracket in brackets]


def least(values):
    """The least value and its key; fails on an empty set"""
    if not values:
        raise BenchError("nothing to take the least of")
    key = min(values, key=lambda name: (values[name], name))
    return key, values[key]


def progress(text):
    print(text, file=sys.stderr, flush=True)


def run_folder(name):
    """A fresh folder for this bench's runs, under signoff's or the project's build tree"""
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "seu"
    folder = base / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder
