"""Functional Verilog model of knitflop_dfrbp_1"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "cells" / "knitflop_dfrbp_1" / "knitflop_dfrbp_1.v"
TESTBENCH = Path(__file__).resolve().parent / "verilog" / "knitflop_dfrbp_1_tb.v"


def simulate(model, folder):
    """Compile the testbench with a model and return the simulation output"""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    program = folder / "knitflop_dfrbp_1_tb.vvp"
    command = ["iverilog", "-Wall", "-o", str(program), str(TESTBENCH), str(model)]
    print("running", " ".join(command), flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    print(result.stdout, result.stderr, flush=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def summary(output):
    passed = re.search(r"^all (\d+) checks passed$", output, re.M)
    failed = re.findall(r"^FAIL ", output, re.M)
    return passed, failed


def test_reset_and_capture_of_both_values(tmp_path):
    output = simulate(MODEL, tmp_path)
    passed, failed = summary(output)
    assert not failed
    assert passed and int(passed.group(1)) == 10
    for label in ("reset at CLK low", "D 1 captured", "D 0 captured", "reset at CLK high"):
        assert re.search(rf"^pass  {label}:", output, re.M), label


def test_wrong_model_fails(tmp_path):
    wrong = tmp_path / "wrong.v"
    text = MODEL.read_text()
    assert "not (Q_N, int_fwire_IQ);" in text
    wrong.write_text(text.replace("not (Q_N, int_fwire_IQ);", "buf (Q_N, int_fwire_IQ);"))
    passed, failed = summary(simulate(wrong, tmp_path))
    assert failed and not passed


def test_missing_model_fails(tmp_path):
    command = ["iverilog", "-o", str(tmp_path / "tb.vvp"), str(TESTBENCH), str(tmp_path / "absent.v")]
    assert subprocess.run(command, capture_output=True, text=True).returncode != 0
