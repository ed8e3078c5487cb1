"""Schematic bench of knitflop_dfrbp_1"""

import importlib.util
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "schematic"
RUN = BENCH / "run.py"
ESTIMATE = BENCH / "estimate.py"
NETLIST = ROOT / "cells" / "knitflop_dfrbp_1" / "knitflop_dfrbp_1.cdl"
RESULTS = ROOT / "build" / "bench" / "schematic"
STRIKE_CHARGE = "150"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.parent))
    spec.loader.exec_module(module)
    return module


bench = load("schematic_run", RUN)
estimate = load("schematic_estimate", ESTIMATE)


def run_bench(*arguments, script=RUN):
    """Run one bench process and return (exit code, output)"""
    command = [sys.executable, str(script), *arguments]
    print("running", " ".join(command[1:]), flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output, flush=True)
    return result.returncode, output


def results(name):
    return json.loads((RESULTS / name / "results.json").read_text())


def write_variant(path, edit):
    """A test-only copy of the netlist, changed line by line"""
    lines = []
    for line in NETLIST.read_text().splitlines():
        line = edit(line)
        if line is not None:
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def shared_clock_buffer(line):
    """Both sides on clock buffer A: drop buffer C and rename its nets"""
    words = line.split()
    if line.startswith("M") and words[1] in ("clock_c_n", "clock_c_p"):
        return None
    line = re.sub(r"\bclock_c_n\b", "clock_a_n", line)
    return re.sub(r"\bclock_c_p\b", "clock_a_p", line)


def without_hold_devices(line):
    """The latches without their clocked hold devices, as a 56-device DICE written against its feedback"""
    if line.startswith("M") and line.split()[0].endswith("_hold"):
        return None
    line = re.sub(r"\b(master|slave)_([ac])_pull_up\b", "VDD", line)
    return re.sub(r"\b(master|slave)_([ac])_pull_down\b", r"\1_\2_reset", line)


def ungated_data(line):
    """The input gate's RESET_B input tied high, so reset fights the data"""
    if line.startswith(("MN_data_reset", "MP_data_reset")):
        return line.replace(" RESET_B ", " VDD ", 1)
    return line


# Function and reset

@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_both_polarities_stored_and_held(corner):
    code, output = run_bench("function", "--corner", corner, "--name", f"test_function_{corner}")
    assert code == bench.PASS, output


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_clk_to_q_delays(corner):
    code, output = run_bench("delay", "--corner", corner, "--name", f"test_delay_{corner}")
    assert code == bench.PASS, output
    values = results(f"test_delay_{corner}")["values"]
    for key in ("clk_q_rise", "clk_q_fall"):
        print(f"{corner} {key} {values[key] * 1e12:.1f} ps")


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_reset_at_both_clock_levels(corner):
    code, output = run_bench("reset", "--corner", corner, "--name", f"test_reset_{corner}")
    assert code == bench.PASS, output


def test_latches_without_hold_devices_lose_a_polarity(tmp_path):
    netlist = write_variant(tmp_path / "no_hold.cdl", without_hold_devices)
    assert "_hold" not in netlist.read_text()
    code, output = run_bench("function", "--netlist", str(netlist), "--name", "test_function_no_hold")
    assert code == bench.CHECK_FAILED, output
    failed = [check["name"] for check in results("test_function_no_hold")["checks"] if not check["passed"]]
    assert any("master written 1" in name or "master written 0" in name for name in failed)


# Case 1, strike on the local clock buffer

def test_strike_on_clock_buffer_a_keeps_the_value():
    code, output = run_bench("strike", "--node", "clock_a_n", "--charge", STRIKE_CHARGE, "--direction", "in",
                             "--name", "test_strike_clock_a_n")
    assert code == bench.PASS, output


def test_strike_on_a_shared_clock_buffer_loses_the_value(tmp_path):
    netlist = write_variant(tmp_path / "shared_clock.cdl", shared_clock_buffer)
    assert "clock_c_" not in netlist.read_text()
    code, output = run_bench("strike", "--node", "clock_a_n", "--charge", STRIKE_CHARGE, "--direction", "in",
                             "--netlist", str(netlist), "--name", "test_strike_shared_clock")
    assert code == bench.CHECK_FAILED, output
    checks = {check["name"]: check["passed"] for check in results("test_strike_shared_clock")["checks"]}
    assert checks["clock_a_n driven to the rail by 150 fC"]
    assert not checks["after the strike: Q"]
    assert not checks["Q and Q_N stay at their rails through the strike"]


# Case 5, reset against data

def test_reset_current_stays_at_leakage():
    code, output = run_bench("reset_current", "--name", "test_reset_current")
    assert code == bench.PASS, output
    values = results("test_reset_current")["values"]
    for key, value in values.items():
        print(f"{key} {-value * 1e9:.3f} nA")


def test_reset_current_catches_ungated_data(tmp_path):
    netlist = write_variant(tmp_path / "ungated.cdl", ungated_data)
    code, output = run_bench("reset_current", "--netlist", str(netlist), "--name", "test_reset_current_ungated")
    assert code == bench.CHECK_FAILED, output


def test_reset_current_limit_just_past():
    free = {"low": 1.0e-9, "high": 2.0e-9}
    assert all(check.passed for check in bench.reset_current_checks({"reset": 20.0e-9}, free, 10))
    assert not any(check.passed for check in bench.reset_current_checks({"reset": 20.1e-9}, free, 10))


def test_reset_current_limit_takes_the_largest_in_either_order():
    for free in ({"a": 1.0e-9, "b": 3.0e-9}, {"b": 3.0e-9, "a": 1.0e-9}):
        checks = bench.reset_current_checks({"reset": 25.0e-9}, free, 10)
        assert checks[0].passed and "30.000 nA" in checks[0].detail


def test_reset_current_without_leakage_reference_fails():
    with pytest.raises(bench.BenchError):
        bench.reset_current_checks({"reset": 1e-9}, {}, 10)
    with pytest.raises(bench.BenchError):
        bench.reset_current_checks({"reset": 1e-9}, {"free": -1e-12}, 10)


# CLK->Q hand estimate

def test_clk_to_q_hand_estimate():
    code, output = run_bench(script=ESTIMATE)
    assert code == bench.PASS, output


def estimate_values(rise, fall, q_n_rise, q_n_fall):
    values = {"clk_q_rise": rise, "clk_q_fall": fall, "clk_q_n_rise": q_n_rise, "clk_q_n_fall": q_n_fall}
    for edge, stages in estimate.STAGES.items():
        values[f"t_{edge}_clk"] = 0.0
        for index in range(len(stages)):
            values[f"t_{edge}_{index}"] = (index + 1) * 1e-12
    return values


def rows_with_total(fall, rise):
    rows = {}
    for edge, total in (("fall", fall), ("rise", rise)):
        count = len(estimate.STAGES[edge])
        rows[edge] = [{"estimate": total / count} for _ in range(count)]
    return rows


def test_clk_to_q_ratio_just_past_each_limit():
    low, high = estimate.RATIO_LIMITS
    values = estimate_values(400e-12, 400e-12, 420e-12, 380e-12)
    inside = estimate.compare(rows_with_total(400e-12 * low * 1.001, 400e-12 * high * 0.999), values)
    assert all(check.passed for check in inside)
    outside = estimate.compare(rows_with_total(400e-12 * low * 0.999, 400e-12 * high * 1.001), values)
    assert [check.passed for check in outside[:2]] == [False, False]


def test_clk_to_q_swapped_edges_fail():
    values = estimate_values(400e-12, 390e-12, 420e-12, 360e-12)
    assert all(check.passed for check in estimate.compare(rows_with_total(390e-12, 400e-12), values))
    swapped = estimate_values(390e-12, 400e-12, 360e-12, 420e-12)
    checks = estimate.compare(rows_with_total(390e-12, 400e-12), swapped)
    assert not all(check.passed for check in checks[2:])


# Runner failures

def test_missing_netlist_fails(tmp_path):
    code, output = run_bench("function", "--netlist", str(tmp_path / "absent.cdl"), "--name", "test_missing_netlist")
    assert code == bench.BENCH_ERROR, output
    assert "netlist not found" in output


def test_garbled_deck_line_fails(tmp_path):
    template = tmp_path / "garbled.sp"
    text = bench.TEMPLATE.read_text()
    template.write_text(text.replace("${circuit}", "${circuit}\nthis line is garbled\n"))
    code, output = run_bench("function", "--template", str(template), "--name", "test_garbled_deck")
    assert code == bench.BENCH_ERROR, output
    assert "ngspice failed" in output


def test_missing_measurement_fails(tmp_path):
    template = tmp_path / "short.sp"
    text = bench.TEMPLATE.read_text()
    assert "${analysis}" in text
    template.write_text(text.replace("${analysis}", "tran 1p 3n 0 10p"))
    code, output = run_bench("delay", "--template", str(template), "--name", "test_missing_measurement")
    assert code == bench.BENCH_ERROR, output
    assert "missing measurements" in output


def test_garbled_netlist_line_fails(tmp_path):
    netlist = write_variant(tmp_path / "garbled.cdl",
                            lambda line: "R1 Q Q_N" if line.startswith("MN_q_keep") else line)
    code, output = run_bench("function", "--netlist", str(netlist), "--name", "test_garbled_netlist")
    assert code == bench.BENCH_ERROR, output


def test_run_name_outside_the_build_folder_fails():
    code, output = run_bench("function", "--name", "../outside")
    assert code == bench.BENCH_ERROR, output


def test_unparsed_and_duplicate_values_fail():
    with pytest.raises(bench.BenchError, match="unparsed"):
        bench.parse_measures("delay = 1.2e-10x\n", ["delay"])
    with pytest.raises(bench.BenchError):
        bench.parse_measures("delay = nan\n", ["delay"])
    with pytest.raises(bench.BenchError, match="twice"):
        bench.parse_measures("delay = 1e-10\ndelay = 2e-10\n", ["delay"])
    with pytest.raises(bench.BenchError, match="missing"):
        bench.parse_measures("other = 1e-10\n", ["delay"])
    assert bench.parse_measures("delay              =  1.5e-10 targ= 2e-9 trig= 1.85e-9\n", ["delay"]) == \
        {"delay": 1.5e-10}


def test_rail_check_just_past_the_margin():
    supply = 1.2
    expectations = [("low", "sample", "Q", 0), ("high", "sample", "Q_N", 1)]
    inside = bench.rail_checks({"low": 0.119, "high": 1.081}, expectations, supply)
    outside = bench.rail_checks({"low": 0.121, "high": 1.079}, expectations, supply)
    assert [check.passed for check in inside] == [True, True]
    assert [check.passed for check in outside] == [False, False]
