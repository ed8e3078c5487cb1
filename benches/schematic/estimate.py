#!/usr/bin/env python3
"""CLK->Q hand estimate of knitflop_dfrbp_1 against the schematic bench"""

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run as bench  # noqa: E402

# Gate capacitance per width: pin A of sg13g2_inv_1 in the kit's typical 1.20 V Liberty
# (2.87 fF) over its 1.86 um of gate (0.74 um nmos, 1.12 um pmos)
GATE_PER_WIDTH = 2.87e-15 / 1.86e-6

# Zero-bias junction and gate overlap of the kit's PSP lv parameters: bottom (F/m2),
# STI edge (F/m), gate edge (F/m), and the overlap Cox times lov (F/m)
JUNCTION = {"n": (0.97636e-3, 2.5279e-11, 3.0e-11), "p": (0.86306e-3, 3.1915e-11, 2.7474e-11)}
OVERLAP = {"n": 3.9 * 8.854e-12 / 2.2404e-9 * 29.423e-9, "p": 3.9 * 8.854e-12 / 1.9704e-9 * 25.254e-9}
DIFFUSION_LENGTH = 0.34e-6

RATIO_LIMITS = (0.65, 1.5)
CORNER = bench.CORNERS["tt"]
RUN_NAME = "clk_to_q_estimate"


@dataclass(frozen=True)
class Stage:
    label: str
    node: str
    direction: str
    drivers: tuple
    opposers: tuple = ()
    opposer_gate: str = "full"
    drive: str = "ramp"


# Each driver or opposer is a tuple of device names in series; parallel ones add.
# Fingers count as one device of their summed width, under the name without the suffix.
# A slave gate's clock has switched by the time its output moves, so its stage drives as a switch.
STAGES = {
    "fall": [
        Stage("clock buffer A, first inverter", "clock_a_n", "fall", (("MN_clock_a_n",),)),
        Stage("drive and gate pmos against node a", "slave_a", "rise",
              (("MP_slave_a_pass", "MP_slave_a_drive"),), (("MN_slave_a", "MN_slave_a_reset"),), drive="switch"),
        Stage("C-element Q against the keeper", "Q", "fall", (("MN_q_slave_a", "MN_q_slave_c"),), (("MP_q_keep",),)),
    ],
    "rise": [
        Stage("clock buffer A, first inverter", "clock_a_n", "fall", (("MN_clock_a_n",),)),
        Stage("clock buffer A, second inverter", "clock_a_p", "rise", (("MP_clock_a_p",),)),
        Stage("drive and gate nmos against node a", "slave_a", "fall",
              (("MN_slave_a_pass", "MN_slave_a_drive"),), (("MP_slave_a",),), drive="switch"),
        Stage("slave DICE node b", "slave_b", "rise", (("MP_slave_b",),)),
        Stage("C-element Q_N against the keeper", "Q_N", "fall", (("MN_q_n_slave_b", "MN_q_n_slave_d"),),
              (("MP_q_n_keep",),)),
        Stage("keeper and C-element Q", "Q", "rise", (("MP_q_keep",), ("MP_q_slave_a", "MP_q_slave_c")),
              (("MN_q_keep",),), "half"),
    ],
}

# The drive inverters' inputs stay still while CLK opens the slave gates
STATIC_GATES = {"MP_slave_a_drive", "MN_slave_a_drive"}

# CLK rising edges of the delay scenario where Q falls and rises
EDGES = {"fall": 2.5 * bench.PERIOD, "rise": 3.5 * bench.PERIOD}


# Capacitance

def device_kind(device):
    return "n" if device["model"].endswith("nmos") else "p"


def width(device):
    text = device["params"]["w"]
    if not text.endswith("u"):
        raise bench.BenchError(f"{device['name']}: width {text} not in um")
    try:
        return float(text[:-1]) * 1e-6
    except ValueError:
        raise bench.BenchError(f"{device['name']}: unparsed width {text}") from None


# Fingers

FINGER = re.compile(r"^(.+)_([1-9][0-9]*)$")


def merge_fingers(devices):
    """Parallel fingers (name_1, name_2, ...) as one device of their summed width"""
    # Group the fingers by base name
    groups, order = {}, []
    for device in devices:
        match = FINGER.match(device["name"])
        base, number = (match.group(1), int(match.group(2))) if match else (device["name"], 0)
        if base not in groups:
            groups[base] = {}
            order.append(base)
        if number in groups[base]:
            raise bench.BenchError(f"device {device['name']} appears twice")
        groups[base][number] = device

    # Check and merge each group
    merged = []
    for base in order:
        group = groups[base]
        if 0 in group:
            if len(group) > 1:
                raise bench.BenchError(f"{base} is both a device and a finger name")
            merged.append(group[0])
            continue
        if sorted(group) != list(range(1, len(group) + 1)) or len(group) < 2:
            raise bench.BenchError(f"fingers of {base} are not numbered 1 to n with n of 2 or more: "
                                   f"{sorted(group)}")
        first = group[1]
        for device in group.values():
            same = all(device[key] == first[key] for key in ("drain", "gate", "source", "bulk", "model"))
            others = {key: value for key, value in device["params"].items() if key != "w"}
            if not same or others != {key: value for key, value in first["params"].items() if key != "w"}:
                raise bench.BenchError(f"finger {device['name']} differs from {first['name']} "
                                       "in terminals, model or parameters")
        total = sum(width(device) for device in group.values())
        params = dict(first["params"], w=f"{total * 1e6:.2f}u")
        merged.append(dict(first, name=base, params=params))
    return merged


def diffusion_capacitance(device):
    bottom, sti, gate_edge = JUNCTION[device_kind(device)]
    w = width(device)
    junction = bottom * w * DIFFUSION_LENGTH + sti * (w + 2 * DIFFUSION_LENGTH) + gate_edge * w
    return junction + OVERLAP[device_kind(device)] * w


def node_capacitance(devices, node):
    total = bench.LOAD if node in ("Q", "Q_N") else 0.0
    for device in devices:
        if device["gate"] == node:
            total += GATE_PER_WIDTH * width(device)
        total += diffusion_capacitance(device) * [device["drain"], device["source"]].count(node)
    if total == 0:
        raise bench.BenchError(f"node {node} is not in the netlist")
    return total


# Device currents

def chain_key(chain):
    return "_".join(name.lower() for name in chain)


def current_scenario(devices, chains):
    """Single devices and series chains at Vgs = Vds = VDD (on), Vds = VDD/2 (high) and Vgs = VDD/2 (low)

    A device in STATIC_GATES keeps Vgs = VDD in the low bias too.
    """
    supply = CORNER.supply
    by_name = {device["name"]: device for device in devices}
    circuit = [f"VHALF HALF 0 {supply / 2:.4f}"]
    printed = {}
    for chain in chains:
        for bias, gate_level, drain_level in (("on", 1, 1), ("high", 1, 0.5), ("low", 0.5, 1)):
            key = f"i_{chain_key(chain)}_{bias}"
            kind = device_kind(by_name[chain[0]])
            if kind == "n":
                on, rail, bulk, drain_volts = "VDD", "0", "0", drain_level * supply
                printed[key] = f"-i(V{key})"
            else:
                on, rail, bulk, drain_volts = "0", "VDD", "VDD", (1 - drain_level) * supply
                printed[key] = f"i(V{key})"
            circuit.append(f"V{key} D{key} 0 {drain_volts:.4f}")
            nodes = [f"D{key}"] + [f"M{key}_{index}" for index in range(len(chain) - 1)] + [rail]
            for index, name in enumerate(chain):
                device = by_name[name]
                if device_kind(device) != kind:
                    raise bench.BenchError(f"chain {chain} mixes nmos and pmos")
                gate = on if gate_level == 1 or name in STATIC_GATES else "HALF"
                circuit.append(f"X{key}_{index} {nodes[index]} {gate} {nodes[index + 1]} {bulk} {device['model']} "
                               f"w={device['params']['w']} l={device['params']['l']}")
    return bench.Scenario("device currents", circuit, "op", {}, lambda values: [], printed=printed)


def effective_current(currents, chain, drive="ramp"):
    """Effective drive, (I high + I low) / 2 for a ramped gate and (I on + I high) / 2 for a switch"""
    key = chain_key(chain)
    if drive == "ramp":
        return (currents[f"i_{key}_high"] + currents[f"i_{key}_low"]) / 2
    if drive == "switch":
        return (currents[f"i_{key}_on"] + currents[f"i_{key}_high"]) / 2
    raise bench.BenchError(f"unknown drive model {drive}")


def opposing_current(currents, chain, gate):
    """An opposing device's current grows from zero over the first half swing, so half its end value counts"""
    key = chain_key(chain)
    return currents[f"i_{key}_high" if gate == "full" else f"i_{key}_low"] / 2


# Estimate

def estimate(devices, currents):
    supply = CORNER.supply
    rows = {}
    for edge, stages in STAGES.items():
        rows[edge] = []
        for stage in stages:
            capacitance = node_capacitance(devices, stage.node)
            drive = sum(effective_current(currents, chain, stage.drive) for chain in stage.drivers)
            against = sum(opposing_current(currents, chain, stage.opposer_gate) for chain in stage.opposers)
            if drive <= against:
                raise bench.BenchError(f"{stage.label}: drive {drive:.3e} A not above opposing {against:.3e} A")
            delay = capacitance * supply / 2 / (drive - against)
            rows[edge].append({"stage": stage.label, "node": stage.node, "direction": stage.direction,
                               "capacitance": capacitance, "drive": drive, "against": against, "estimate": delay})
    return rows


def timing_scenario(cell):
    """The delay scenario with the 50 % crossing of each stage node added"""
    scenario = bench.delay_scenario(cell, CORNER)
    half = f"{CORNER.supply / 2:.4f}"
    for edge, stages in STAGES.items():
        start = bench.seconds(EDGES[edge] - 0.1 * bench.PERIOD)
        scenario.measures[f"t_{edge}_clk"] = f"when v(CLK)={half} rise=1 td={start}"
        for index, stage in enumerate(stages):
            scenario.measures[f"t_{edge}_{index}"] = (f"when {bench.probe(stage.node)}={half} "
                                                      f"{stage.direction}=1 td={start}")
    return scenario


def compare(rows, values, limits=RATIO_LIMITS):
    """Checks of the hand estimate against the simulated delays"""
    # Compare the totals per edge
    checks = []
    for edge in STAGES:
        previous = values[f"t_{edge}_clk"]
        for index, row in enumerate(rows[edge]):
            crossing = values[f"t_{edge}_{index}"]
            row["simulated"] = crossing - previous
            previous = crossing
        total = sum(row["estimate"] for row in rows[edge])
        simulated = values[f"clk_q_{edge}"]
        ratio = total / simulated
        checks.append(bench.Check(f"CLK->Q {edge} hand over simulated in {limits[0]} to {limits[1]}",
                                  limits[0] <= ratio <= limits[1],
                                  f"hand {total * 1e12:.1f} ps, simulated {simulated * 1e12:.1f} ps, "
                                  f"ratio {ratio:.2f}"))

    # The estimate's paths switch Q_N first when Q rises and Q first when Q falls
    rise_order = values["clk_q_n_fall"] < values["clk_q_rise"]
    fall_order = values["clk_q_fall"] < values["clk_q_n_rise"]
    checks.append(bench.Check("Q_N falls before Q rises", rise_order,
                              f"Q_N {values['clk_q_n_fall'] * 1e12:.1f} ps, Q {values['clk_q_rise'] * 1e12:.1f} ps"))
    checks.append(bench.Check("Q falls before Q_N rises", fall_order,
                              f"Q {values['clk_q_fall'] * 1e12:.1f} ps, Q_N {values['clk_q_n_rise'] * 1e12:.1f} ps"))
    return checks


def print_rows(rows):
    for edge in STAGES:
        print(f"  Q {edge}")
        for row in rows[edge]:
            simulated = row.get("simulated")
            shown = f"{simulated * 1e12:7.1f}" if simulated is not None else "      -"
            print(f"    {row['stage']:36s} {row['node']:10s} {row['capacitance'] * 1e15:5.2f} fF "
                  f"{(row['drive'] - row['against']) * 1e6:6.1f} uA  hand {row['estimate'] * 1e12:6.1f} ps  "
                  f"simulated {shown} ps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(bench.NETLIST), help="CDL of the cell")
    arguments = parser.parse_args(argv)
    try:
        # Collect the devices of every stage, fingers merged
        cell, _, devices = bench.read_cdl(arguments.netlist)
        devices = merge_fingers(devices)
        chains = sorted({chain for stages in STAGES.values() for stage in stages
                         for chain in stage.drivers + stage.opposers})
        known = {device["name"] for device in devices}
        for chain in chains:
            for name in chain:
                if name not in known:
                    raise bench.BenchError(f"device {name} of the estimate is not in the netlist")

        # Measure currents, then estimate and simulate
        currents, _ = bench.run_scenario(current_scenario(devices, chains), CORNER, Path(arguments.netlist),
                                         f"{RUN_NAME}_currents")
        rows = estimate(devices, currents)
        values, _ = bench.run_scenario(timing_scenario(cell), CORNER, Path(arguments.netlist), f"{RUN_NAME}_timing")
        checks = compare(rows, values)
    except bench.BenchError as error:
        print(f"[{RUN_NAME}] bench error: {error}", file=sys.stderr)
        return bench.BENCH_ERROR
    # Report and keep the figures
    print_rows(rows)
    for check in checks:
        print(f"  {'pass' if check.passed else 'FAIL'}  {check.name}: {check.detail}")
    folder = bench.BUILD / RUN_NAME
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "results.json").write_text(json.dumps(
        {"currents": currents, "rows": rows, "checks": [vars(check) for check in checks]}, indent=2) + "\n")
    failed = [check for check in checks if not check.passed]
    print(f"[{RUN_NAME}] {len(checks) - len(failed)} of {len(checks)} checks passed")
    return bench.CHECK_FAILED if failed else bench.PASS


if __name__ == "__main__":
    sys.exit(main())
