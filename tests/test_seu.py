# Strike benches

import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SEU = ROOT / "benches" / "seu"
EXTRACTED = ROOT / "build" / "extracted"
SCHEMATIC = ROOT / "cells" / "knitflop_dfrbp_1" / "knitflop_dfrbp_1.cdl"
FAULTS = ROOT / "tests" / "faults"
CELL = "knitflop_dfrbp_1"
KIT_CELL = "sg13g2_dfrbp_1"


def load(name, path):
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


strike = load("strike", SEU / "strike.py")
seu_pairs = load("seu_pairs", SEU / "seu_pairs.py")
seu_single = load("seu_single", SEU / "seu_single.py")
seu_edge = load("seu_edge", SEU / "seu_edge.py")
asserted_current = load("asserted_current", SEU / "asserted_current.py")


# Fixtures

def write_header(path, process="tt", supply=1.2, temperature=25):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    path.write_text(f".lib {models} mos_{process}\n.temp {temperature}\n.param vdd={supply}\n")
    return path


def write_netlist(path, *texts):
    path.write_text("\n".join(texts) + "\n")
    return path


def extracted(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make extract")
    return path.read_text()


@pytest.fixture
def tt(tmp_path, monkeypatch):
    """A tt corner with both extracted flops, as signoff would give it"""
    header = write_header(tmp_path / "header.spice")
    netlist = write_netlist(tmp_path / "cells.spice", extracted(CELL), extracted(KIT_CELL))
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
                   "KNITFLOP_BENCH_WORKERS": "2"}
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    return strike.corner_from_environment()


def run_script(script, *arguments, cwd=ROOT):
    command = [sys.executable, str(script), *arguments]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    print(result.stdout + result.stderr, flush=True)
    return result.returncode, result.stdout, result.stderr


def figures(output):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = (\S+)$", output, re.M)}


# Strike source

@pytest.mark.parametrize("direction, sign", [(strike.OUT, -1), (strike.IN, 1)])
def test_strike_charge_integrates_to_the_specification(tmp_path, direction, sign):
    """The simulated current of one strike carries 100 fC within 2 %, in the intended direction"""
    resistance = 1e3
    start = 50e-12
    deck = "\n".join([
        "* strike charge",
        ".subckt probe n",
        f"R1 n 0 {resistance:g}",
        strike.strike_source(0, "n"),
        ".ends",
        "XDUT n probe",
        ".control",
        strike.set_strike(0, strike.amplitude(direction, strike.CHARGE), start),
        "tran 1p 3n 0 2p",
        "meas tran area integ v(n) from=0 to=3n",
        ".endc",
        ".end",
    ]) + "\n"
    output = strike.run_ngspice(tmp_path, deck)
    charge = strike.parse_values(output, ["area"])["area"] / resistance
    print(f"{direction}: {charge * 1e15:.2f} fC into the net", flush=True)
    assert charge * sign > 0
    assert abs(abs(charge) - strike.CHARGE) <= 0.02 * strike.CHARGE


def test_unknown_direction_fails():
    with pytest.raises(strike.BenchError):
        strike.amplitude("sideways", strike.CHARGE)


@pytest.mark.parametrize("volts, expected", [(1.09, [strike.OUT]), (1.07, [strike.OUT, strike.IN]),
                                              (0.11, [strike.IN]), (0.13, [strike.OUT, strike.IN])])
def test_direction_opposes_the_level(volts, expected):
    assert strike.directions(volts, 1.2) == expected


# Judging

def test_judge_tells_upsets_from_glitches():
    expected = {"master_a": 0, "Q": 1, "Q_N": 0}
    held = strike.judge(expected, {"master_a": 0.0, "Q": 1.2, "Q_N": 0.0}, {"Q": (1.1, 1.2), "Q_N": (0, 0.1)},
                        ("Q", "Q_N"), 1.2)
    glitch = strike.judge(expected, {"master_a": 0.0, "Q": 1.2, "Q_N": 0.0}, {"Q": (0.2, 1.2), "Q_N": (0, 0.1)},
                          ("Q", "Q_N"), 1.2)
    upset = strike.judge(expected, {"master_a": 1.0, "Q": 1.2, "Q_N": 0.0}, {"Q": (1.1, 1.2), "Q_N": (0, 0.1)},
                         ("Q", "Q_N"), 1.2)
    assert (held.upset, held.glitch) == (False, False)
    assert (glitch.upset, glitch.glitch) == (False, True)
    assert (upset.upset, upset.wrong) == (True, ["master_a"])


# Critical charge and least values

def threshold_run(thresholds):
    def run(cases, charges):
        return [charge >= thresholds[case] for case, charge in zip(cases, charges)]
    return run


def test_search_finds_each_threshold():
    thresholds = {"weak": 30e-15, "strong": 70e-15}
    found = strike.bisect_charges(["weak", "strong"], [0.0, 0.0], [100e-15, 100e-15], 7, threshold_run(thresholds))
    for value, name in zip(found, ["weak", "strong"]):
        assert thresholds[name] <= value <= thresholds[name] + 100e-15 / 2 ** 7


@pytest.mark.parametrize("order", [["a", "b"], ["b", "a"]])
def test_least_of_unequal_values_in_both_orders(order):
    values = {"a": 900.0, "b": 2000.0}
    assert strike.least({key: values[key] for key in order}) == ("a", 900.0)
    currents = {"a": 0.2, "b": 0.05}
    assert asserted_current.largest({key: currents[key] for key in order}) == ("a", 0.2)


def test_least_of_nothing_fails():
    with pytest.raises(strike.BenchError):
        strike.least({})
    with pytest.raises(strike.BenchError):
        asserted_current.largest({})


def test_critical_charges_search_where_either_charge_upsets():
    """A case upset at 100 fC is searched below it even when 2 pC leaves it alone"""
    thresholds = {"low": 40e-15, "high": 700e-15, "never": 1.0, "odd": 60e-15}
    cases = list(thresholds)
    outcome = lambda upset: strike.Outcome(upset, False, [])
    at_spec = [outcome(thresholds[case] <= strike.CHARGE) for case in cases]
    at_largest = [outcome(case in ("low", "high")) for case in cases]

    def run(batch_cases, charges, name):
        return [outcome(charge >= thresholds[case]) for case, charge in zip(batch_cases, charges)]

    found, searched = seu_single.critical_charges(cases, at_spec, at_largest, run)
    print(dict(zip(cases, found)), flush=True)
    assert searched == 3
    assert 40 <= found[0] <= 42 and 700 <= found[1] <= 730 and found[2] == 2000 and 60 <= found[3] <= 62


def test_search_fails_on_a_lost_simulation():
    with pytest.raises(strike.BenchError):
        strike.bisect_charges(["a"], [0.0], [1.0], 3, lambda cases, charges: [None])
    with pytest.raises(strike.BenchError):
        strike.bisect_charges(["a", "b"], [0.0, 0.0], [1.0, 1.0], 3, lambda cases, charges: [True])


def test_search_fails_on_an_unfinished_simulation(tt, tmp_path):
    """A transient that ngspice stops halfway fails the search, never reads as no upset"""
    netlist = strike.read_netlist(tt.netlist)
    subckt = netlist[CELL]
    states = strike.held_states(tmp_path / "states", tt, subckt, strike.model_of(CELL))
    case = strike.Case(CELL, 1, "high", (strike.Strike("master_a", strike.IN), strike.Strike("master_c", strike.IN)))
    original = strike.MAX_STEP

    # A step limit far below ngspice's least step stops the transient with an error
    def run(cases, charges):
        strike.MAX_STEP = 1e-30
        try:
            return [outcome.upset for outcome in strike.run_cases(tmp_path / "runs", tt, states, cases, charges, "x")]
        finally:
            strike.MAX_STEP = original

    with pytest.raises(strike.BenchError):
        strike.bisect_charges([case], [0.0], [strike.CHARGE], 2, run)


# Netlist and corner inputs

def test_missing_or_garbled_netlist_fails(tmp_path):
    with pytest.raises(strike.BenchError):
        strike.read_netlist(tmp_path / "absent.spice")
    garbled = write_netlist(tmp_path / "garbled.spice", ".subckt a X Y", "this is no element", ".ends")
    with pytest.raises(strike.BenchError):
        strike.read_netlist(garbled)
    unended = write_netlist(tmp_path / "unended.spice", ".subckt a X Y", "C1 X Y 1f")
    with pytest.raises(strike.BenchError):
        strike.read_netlist(unended)
    empty = write_netlist(tmp_path / "empty.spice", "* nothing")
    with pytest.raises(strike.BenchError):
        strike.read_netlist(empty)


def test_cell_missing_from_the_netlist_fails(tt):
    assert [subckt.name for subckt in strike.cells_in(tt, [KIT_CELL, CELL])] == [KIT_CELL, CELL]
    with pytest.raises(strike.BenchError):
        strike.cells_in(tt, [CELL, "nokit_dff_1"])


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(strike.BenchError):
        strike.corner_from_environment()


def test_unknown_cell_has_no_model():
    with pytest.raises(strike.BenchError):
        strike.model_of("nokit_dff_1")


# Pair list

def test_pair_list_reads_and_refuses(tmp_path):
    good = write_netlist(tmp_path / "good.txt", "# pairs", "master_a master_c types=pp charge_fc=31.3 cases=tt:1:high")
    assert seu_pairs.read_pair_list(good) == {("master_a", "master_c")}
    for name, text in [("twice", "master_a master_c\nmaster_c master_a"), ("same", "master_a master_a"),
                       ("garbled", "master_a master_c charge fC")]:
        path = write_netlist(tmp_path / f"{name}.txt", text)
        with pytest.raises(seu_pairs.BenchError):
            seu_pairs.read_pair_list(path)
    with pytest.raises(seu_pairs.BenchError):
        seu_pairs.read_pair_list(tmp_path / "absent.txt")


def test_required_pairs_at_both_values():
    required = [("master_a", "master_c")]
    both = {("master_a", "master_c"): {"cases": ["1:high", "0:high"]}}
    one = {("master_a", "master_c"): {"cases": ["1:high"]}}
    assert seu_pairs.missing_required(required, both) == []
    assert seu_pairs.missing_required(required, one) == ["master_a with master_c at stored value 0"]
    assert len(seu_pairs.missing_required(required, {})) == 2


def test_diffusion_types_follow_the_strikes():
    case = strike.Case(CELL, 1, "high", (strike.Strike("master_c", strike.IN), strike.Strike("master_b", strike.OUT)))
    assert seu_pairs.diffusion_types(case, ("master_b", "master_c")) == "np"


# Edge sweep

def test_edge_sweep_spans_the_specification():
    assert seu_edge.OFFSETS_PS[0] == -300 and seu_edge.OFFSETS_PS[-1] == 100
    assert all(later - earlier == 20 for earlier, later in zip(seu_edge.OFFSETS_PS, seu_edge.OFFSETS_PS[1:]))
    assert seu_edge.EVENT_TIME + seu_edge.OFFSETS_PS[0] * 1e-12 > 0
    names = [event.name for event in seu_edge.events(strike.model_of(CELL))]
    assert names == ["capture 1", "capture 0", "RESET_B release at CLK high", "RESET_B release at CLK low"]


# Simulated checks

def kit_upsets(script_folder, tt):
    code, output, _ = run_script(script_folder / "seu_single.py", "--kit", KIT_CELL)
    assert code == 0
    return figures(output)["kit_upsets"]


def test_reversed_in_strike_fails_kit_upsets(tt, tmp_path):
    """The kit flop upsets in every class, and not once from a 0-to-1 strike whose sign is reversed"""
    assert kit_upsets(SEU, tt) >= 1

    # Plant the reversed sign in a copy
    copy = tmp_path / "copy"
    shutil.copytree(SEU, copy / "benches" / "seu", ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / "strike_in_sign_reversed.patch"
    subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    assert kit_upsets(copy / "benches" / "seu", tt) == 0


def schematic_netlist(path, edit=None):
    """The schematic as a netlist of X instances, optionally changed line by line"""
    lines = []
    for line in SCHEMATIC.read_text().splitlines():
        if edit:
            line = edit(line)
            if line is None:
                continue
        if line.startswith("M"):
            line = "X" + line[1:]
        if line.startswith("*") or not line.strip():
            continue
        lines.append(line)
    return write_netlist(path, *lines)


def shared_clock_buffer(line):
    """Both sides on clock buffer A: drop buffer C and rename its nets"""
    words = line.split()
    if line.startswith("M") and words[1] in ("clock_c_n", "clock_c_p"):
        return None
    line = re.sub(r"\bclock_c_n\b", "clock_a_n", line)
    return re.sub(r"\bclock_c_p\b", "clock_a_p", line)


def clock_strike_upsets(tt, tmp_path, netlist_file):
    subckt = strike.read_netlist(netlist_file)[CELL]
    states = strike.held_states(tmp_path / "states", tt, subckt, strike.model_of(CELL))
    cases = [strike.Case(CELL, state.value, state.clock, (strike.Strike(net, direction),))
             for state in states for net in ("clock_a_n", "clock_a_p")
             for direction in strike.directions(state.levels[net], tt.supply)]
    outcomes = strike.run_cases(tmp_path / "runs", tt, states, cases, [strike.CHARGE] * len(cases), "clock")
    return [case.label for case, outcome in zip(cases, outcomes) if outcome.upset]


def test_shared_clock_buffer_upsets_from_one_strike(tt, tmp_path):
    """One clock buffer for both sides opens both write paths at once, which the two buffers prevent"""
    own = clock_strike_upsets(tt, tmp_path / "own", schematic_netlist(tmp_path / "own.spice"))
    shared = clock_strike_upsets(tt, tmp_path / "shared",
                                 schematic_netlist(tmp_path / "shared.spice", shared_clock_buffer))
    print("own buffers:", own, "shared buffer:", shared, flush=True)
    assert own == []
    assert shared


def test_critical_charge_holds_at_a_finer_step(tt, tmp_path):
    """The bench's step limit gives the critical charge of a pair that a 10 ps limit gives, within 10 %"""
    subckt = strike.read_netlist(tt.netlist)[CELL]
    states = strike.held_states(tmp_path / "states", tt, subckt, strike.model_of(CELL))
    case = strike.Case(CELL, 0, "high", (strike.Strike("master_a", strike.OUT), strike.Strike("master_c", strike.OUT)))
    original = strike.MAX_STEP
    found = {}
    for step in (original, 10e-12):
        strike.MAX_STEP = step
        try:
            def run(cases, charges):
                outcomes = strike.run_cases(tmp_path / f"step_{step:g}", tt, states, cases, charges, "search")
                return [outcome.upset for outcome in outcomes]

            found[step] = strike.bisect_charges([case], [0.0], [strike.CHARGE], 7, run)[0]
        finally:
            strike.MAX_STEP = original
        print(f"step limit {step * 1e12:g} ps: critical charge {found[step] * 1e15:.1f} fC", flush=True)
    assert abs(found[original] - found[10e-12]) <= 0.10 * found[10e-12]


def test_asserted_current_matches_a_long_transient(tt, tmp_path):
    """The operating-point current under reset equals the average of a long held transient within 25 %"""
    subckt = strike.read_netlist(tt.netlist)[CELL]
    currents = asserted_current.cell_currents(tmp_path / "op", tt, subckt)
    at_op = currents[f"{CELL} RESET_B low, CLK 0, D 1"]

    # Enter the same state through edges, hold it, and average the last microsecond
    supply = tt.supply
    sources = {"CLK": strike.level_source("CLK", 0, supply),
               "D": strike.wave_source("D", 0, [(0.1e-9, 1)], supply),
               "RESET_B": strike.wave_source("RESET_B", 1, [(0.2e-9, 0)], supply)}
    control = ["tran 1n 4u 0 20n", "meas tran average avg i(vvdd) from=3u to=4u"]
    deck = strike.deck_text("held reset", tt, subckt, strike.Stimulus(sources), [], control)
    held = -strike.parse_values(strike.run_ngspice(tmp_path / "transient", deck), ["average"])["average"] * 1e6
    print(f"operating point {at_op * 1e3:.3f} nA, transient {held * 1e3:.3f} nA", flush=True)
    assert abs(held - at_op) <= 0.25 * at_op


# Report

report = load("seu_report", SEU / "report.py")


def test_report_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(report.ReportError):
        report.bench_folder(tmp_path, "seu_single", "tt")
    folder = tmp_path / "seu_single" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("upsets = 0\n")
    with pytest.raises(report.ReportError):
        report.read_log(folder, "seu_single", "tt")
    (folder / "command.log").write_text("upsets = 0\nstep seu_single tt: cpu 1.0 s wall 1.0 s (failed with status 2)\n")
    with pytest.raises(report.ReportError):
        report.read_log(folder, "seu_single", "tt")
    (folder / "command.log").write_text("upsets = 0\nstep seu_single tt: cpu 12.5 s wall 3.0 s\n")
    assert report.read_log(folder, "seu_single", "tt") == ({"upsets": 0.0}, 12.5)
    assert report.main([str(tmp_path), "--out", str(tmp_path / "out.md")]) == 1
