"""Pin access check tests"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
DRIVER = REPOSITORY / "scripts" / "pin_access.py"
CASES = REPOSITORY / "tests" / "cases" / "pin_access"
TRIAL = CASES / "trial_buffer.lef"
CELL = "trial_buffer"
PIN_A = "RECT 0.30 1.20 1.30 1.50 ;"
PIN_X = "RECT 1.58 2.20 2.58 2.50 ;"
# Pins one via long, under Metal2 the router's search for their access points is short
SHORT_A = "RECT 0.60 1.245 0.89 1.455 ;"
SHORT_X = "RECT 1.60 2.245 1.89 2.455 ;"
PLACEMENTS = [(orientation, phase) for orientation in ("N", "FN", "FS", "S") for phase in range(7)]


def trial_text(pin_a=None, pin_x=None, obstructions=()):
    """Return the trial buffer LEF with pins moved and obstructions added."""
    text = TRIAL.read_text()
    if pin_a:
        text = text.replace(PIN_A, pin_a)
    if pin_x:
        text = text.replace(PIN_X, pin_x)
    if obstructions:
        lines = ["  OBS"]
        for layer, rectangles in obstructions:
            lines.append("    LAYER %s ;" % layer)
            lines += ["      RECT %s ;" % rectangle for rectangle in rectangles]
        lines.append("  END")
        text = text.replace("END %s\n" % CELL, "\n".join(lines) + "\nEND %s\n" % CELL)
    return text


def boxed_pin(x, y, length):
    """Return a Metal1 pin one via high and length long, walled in on Metal1 at minimum spacing.

    The walls stand 0.18 um, the Metal1 spacing, from every side, so a via fits only where its
    Metal1 enclosure, 0.29 by 0.21 um, lies inside the pin.
    """
    right = x + length
    top = y + 0.21
    pin = "RECT %.3f %.3f %.3f %.3f ;" % (x, y, right, top)
    walls = [
        "%.3f %.3f %.3f %.3f" % (x - 0.40, y - 0.45, right + 0.40, y - 0.18),
        "%.3f %.3f %.3f %.3f" % (x - 0.40, top + 0.18, right + 0.40, top + 0.45),
        "%.3f %.3f %.3f %.3f" % (x - 0.40, y - 0.18, x - 0.18, top + 0.18),
        "%.3f %.3f %.3f %.3f" % (right + 0.18, y - 0.18, right + 0.40, top + 0.18),
    ]
    return pin, walls


def run(tmp_path, lef, cell=CELL, environment=None, options=()):
    """Run the check and return the result with the report text."""
    env = dict(os.environ)
    env.update(environment or {})
    report = tmp_path / "report.txt"
    command = [sys.executable, str(DRIVER), cell, str(lef), str(report), "--runs", str(tmp_path / "runs")] + list(options)
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=REPOSITORY, env=env, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    result.report = report.read_text() if report.exists() else ""
    print("status %d\nstdout: %s\nstderr: %s\nreport:\n%s" % (
        result.returncode, result.stdout, result.stderr, result.report))
    return result


def written(tmp_path, text, name="trial.lef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def counts(report):
    """Return {pin: [count per placement]} from the report's table."""
    lines = report.splitlines()
    header = next(index for index, line in enumerate(lines) if line.startswith("pin "))
    assert lines[header].split()[1:] == ["%s%d" % placement for placement in PLACEMENTS]
    table = {}
    for line in lines[header + 1:]:
        if not line.strip():
            break
        words = line.split()
        table[words[0]] = [int(word) for word in words[1:]]
    return table


def assert_failed(result, *words):
    assert result.returncode == 1
    assert result.stdout.strip().splitlines()[-1].startswith("pin-access %s: FAIL: " % CELL)
    for word in words:
        assert word in result.report, "%r not in the report" % word
    assert "Verdict: FAIL" in result.report


# Normal operation

def test_trial_buffer_passes(tmp_path):
    result = run(tmp_path, TRIAL)
    assert result.returncode == 0
    assert result.stdout.strip().splitlines()[-1].startswith("pin-access trial_buffer: PASS: least ")
    table = counts(result.report)
    print("counts", table)
    assert sorted(table) == ["A", "X"]
    assert all(len(values) == 28 and min(values) >= 2 for values in table.values())

    # Every placement lists its points
    for orientation, phase in PLACEMENTS:
        for pin in ("A", "X"):
            line = re.search(r"^%s %d %s: (.*)$" % (orientation, phase, pin), result.report, re.M)
            assert line, "no points of %s at %s %d" % (pin, orientation, phase)
            assert len(line.group(1).split()) == table[pin][PLACEMENTS.index((orientation, phase))]

    # A pass leaves no run folder
    assert list((tmp_path / "runs").iterdir()) == []


def test_two_access_points_pass(tmp_path):
    # One grid step longer than a via, the pin takes two points
    pin, walls = boxed_pin(0.60, 1.245, 0.295)
    result = run(tmp_path, written(tmp_path, trial_text(pin_a=pin, obstructions=[("Metal1", walls)])))
    assert result.returncode == 0
    table = counts(result.report)
    assert min(table["A"]) == 2
    assert "PASS: least 2 access points (A at" in result.stdout


# Failures

def test_pin_under_metal2_obstruction_fails(tmp_path):
    text = trial_text(pin_a=SHORT_A, obstructions=[("Metal2", ["0.00 0.80 1.70 1.90"])])
    result = run(tmp_path, written(tmp_path, text))
    assert_failed(result, "28 pin placements have fewer than 2 access points, least 0 (A at N phase 0)",
                  "The router found no access point (DRT-0073)", "\nA: N0 N1 N2 N3 N4 N5 N6 FN0")
    assert "\nX: " not in result.report

    # The second run counts the other pin
    table = counts(result.report)
    assert table["A"] == [0] * 28
    assert min(table["X"]) >= 3

    # A failure keeps its run folder with the log of each run
    kept = list((tmp_path / "runs").iterdir())
    assert len(kept) == 1
    assert sorted(path.name for path in kept[0].glob("openroad.*.log")) == ["openroad.1.log", "openroad.2.log"]


def test_two_unreached_pins_fail_in_one_run(tmp_path):
    # The router names both pins of every placement at once, and no pin is left to count
    text = trial_text(pin_a=SHORT_A, pin_x=SHORT_X, obstructions=[("Metal2", ["0.00 0.80 2.88 2.90"])])
    result = run(tmp_path, written(tmp_path, text))
    assert_failed(result, "56 pin placements have fewer than 2 access points, least 0 (A at N phase 0)",
                  "\nA: N0 N1 N2 N3 N4 N5 N6 FN0", "\nX: N0 N1 N2 N3 N4 N5 N6 FN0")
    assert counts(result.report) == {"A": [0] * 28, "X": [0] * 28}
    kept = list((tmp_path / "runs").iterdir())
    assert sorted(path.name for path in kept[0].glob("openroad.*.log")) == ["openroad.1.log"]


def test_single_run_names_the_unreached_pins(tmp_path):
    text = trial_text(pin_a=SHORT_A, obstructions=[("Metal2", ["0.00 0.80 1.70 1.90"])])
    result = run(tmp_path, written(tmp_path, text), options=["--single-run"])
    assert_failed(result, "no access point (DRT-0073) in 28 pin placements, first A at N phase 0",
                  "\nA: N0 N1 N2 N3 N4 N5 N6 FN0")
    assert "Access points per signal pin" not in result.report
    kept = list((tmp_path / "runs").iterdir())
    assert sorted(path.name for path in kept[0].glob("openroad.*.log")) == ["openroad.1.log"]


@pytest.mark.parametrize("short, other", [("A", "X"), ("X", "A")])
def test_one_access_point_fails(tmp_path, short, other):
    # A pin exactly one via long takes a single point
    pin, walls = boxed_pin(0.60 if short == "A" else 1.60, 1.245 if short == "A" else 2.245, 0.29)
    text = trial_text(**{"pin_%s" % short.lower(): pin}, obstructions=[("Metal1", walls)])
    result = run(tmp_path, written(tmp_path, text))
    assert_failed(result, "28 pin placements have fewer than 2 access points, least 1 (%s at N phase 0)" % short)
    table = counts(result.report)
    assert table[short] == [1] * 28
    assert min(table[other]) >= 3


def test_missing_lef(tmp_path):
    result = run(tmp_path, tmp_path / "none.lef")
    assert_failed(result, "none.lef does not exist")


def test_lef_without_the_macro(tmp_path):
    text = TRIAL.read_text().replace(CELL, "other_buffer")
    result = run(tmp_path, written(tmp_path, text))
    assert_failed(result, "the LEF has 0 MACRO blocks named trial_buffer, expected one")


def test_truncated_lef(tmp_path):
    text = TRIAL.read_text()
    result = run(tmp_path, written(tmp_path, text[:text.index("END X")]))
    assert_failed(result, "the LEF has 0 MACRO blocks named trial_buffer, expected one")


def test_cell_without_signal_pin(tmp_path):
    text = re.sub(r"  PIN [AX]\n.*?  END [AX]\n", "", TRIAL.read_text(), flags=re.S)
    result = run(tmp_path, written(tmp_path, text))
    assert_failed(result, "the macro trial_buffer has no signal pin")


def test_garbled_rectangle(tmp_path):
    text = TRIAL.read_text().replace(PIN_A, "RECT 0.30 1.20 one 1.50 ;")
    result = run(tmp_path, written(tmp_path, text))
    assert_failed(result, "OpenROAD stopped: [ERROR ODB-0292] LEF data from", "is discarded due to errors")


def test_missing_openroad(tmp_path):
    result = run(tmp_path, TRIAL, environment={"OPENROAD": str(tmp_path / "noopenroad")})
    assert_failed(result, "is not on PATH")


def test_missing_platform(tmp_path):
    result = run(tmp_path, TRIAL, environment={"FLOW_HOME": str(tmp_path)})
    assert_failed(result, "technology LEF", "does not exist")


def fake_openroad(tmp_path, body):
    """Return an OPENROAD that prints the records body and exits."""
    fake = tmp_path / "fakeopenroad"
    fake.write_text("#!/bin/sh\n%s\n" % body)
    fake.chmod(0o755)
    return {"OPENROAD": str(fake)}


def records(skip=None, skip_placement=None, extra=""):
    lines = []
    for orientation, phase in PLACEMENTS:
        lines.append("pins %s %d A X" % (orientation, phase))
        for pin in ("A", "X"):
            if (orientation, phase, pin) != skip_placement:
                lines.append("placement %s %d %s 6.720 3.780" % (orientation, phase, pin))
    for orientation, phase in PLACEMENTS:
        for pin in ("A", "X"):
            if (orientation, phase, pin) != skip:
                lines.append("access %s %d %s 2 0.420,1.500,Metal1 0.840,1.500,Metal1" % (orientation, phase, pin))
    lines.append("done 28 placements")
    text = "\n".join("pin_access.tcl: " + line for line in lines) + "\n" + extra
    return "cat <<'EOF'\n%sEOF" % text


def test_fake_records_pass(tmp_path):
    # The fake below differs from the failing fakes in one line each
    result = run(tmp_path, TRIAL, environment=fake_openroad(tmp_path, records()))
    assert result.returncode == 0
    assert "PASS: least 2 access points (A at N phase 0)" in result.stdout


def test_malloc_cache_reaches_openroad(tmp_path):
    # The user's tunables stay, the cache follows them
    seen = tmp_path / "tunables.txt"
    environment = fake_openroad(tmp_path, 'echo "$GLIBC_TUNABLES" > %s\n%s' % (seen, records()))
    environment["GLIBC_TUNABLES"] = "glibc.malloc.arena_max=1"
    result = run(tmp_path, TRIAL, environment=environment)
    assert result.returncode == 0
    assert seen.read_text() == "glibc.malloc.arena_max=1:glibc.malloc.tcache_count=65535\n"


@pytest.mark.parametrize("body, words", [
    (records(skip=("S", 6, "X")), "lacks or adds pins"),
    (records(skip_placement=("FS", 3, "A")), "OpenROAD placed 55 of 56 pin copies"),
    (records(extra="pin_access.tcl: access N 0 A three\n"), "unparsed line"),
    (records(extra="pin_access.tcl: access N 0 A 2 0.420,1.500,Metal1 0.840,1.500,Metal1\n"), "twice"),
    (records(extra="[ERROR ODB-0001] trial error\n"), "OpenROAD stopped: [ERROR ODB-0001] trial error"),
    (records(extra="[CRITICAL ODB-0002] trial error\n"), "OpenROAD stopped: [CRITICAL ODB-0002] trial error"),
    (records() + "\nexit 3", "OpenROAD ended with status 3"),
    ("echo 'Signal 11 received'; exit 139", "OpenROAD ended with status 139"),
    ("exit 0", "lacks the done line"),
])
def test_fake_output_fails(tmp_path, body, words):
    result = run(tmp_path, TRIAL, environment=fake_openroad(tmp_path, body))
    assert_failed(result, words)


def test_unreached_pin_named_again_fails(tmp_path):
    # A pin that the router names again after it became an obstruction stops the reruns
    lines = ["pin_access.tcl: pins %s %d A X" % placement for placement in PLACEMENTS]
    lines += ["[ERROR DRT-0073] No access point for N_0__A/A (trial_buffer__N_0__A).", "pin_access.tcl: error: DRT-0073"]
    body = "cat <<'EOF'\n%s\nEOF\nexit 1" % "\n".join(lines)
    result = run(tmp_path, TRIAL, environment=fake_openroad(tmp_path, body))
    assert_failed(result, "OpenROAD named A at N 0 again")


def scripts_module():
    sys.path.insert(0, str(REPOSITORY / "scripts"))
    try:
        import pin_access
    finally:
        sys.path.pop(0)
    return pin_access


def test_obstruct_adds_an_obstruction_section():
    module = scripts_module()
    macro = module.block(TRIAL.read_text(), "MACRO", CELL).group(0)
    result = module.obstruct(macro, {"A"})
    print(result)
    assert "PIN A" not in result and "PIN X" in result
    assert "  OBS\n    LAYER Metal1 ;\n    RECT 0.30 1.20 1.30 1.50 ;\n  END\nEND trial_buffer" in result


def test_placement_lef_copies_each_signal_pin():
    # Two signal pins in 28 placements, no copy for a supply pin or an obstructed pin
    module = scripts_module()
    text = module.placement_lef(CELL, TRIAL.read_text(), {("FS", 2): {"X"}})
    names = re.findall(r"^MACRO (\S+)$", text, re.M)
    print(len(names), "copies, first", names[:2])
    assert len(names) == 55
    assert names[:2] == ["trial_buffer__N_0__A", "trial_buffer__N_0__X"]
    assert "trial_buffer__FS_2__X" not in names
    copy = module.block(text, "MACRO", "trial_buffer__FS_2__A").group(0)
    assert "PIN X" not in copy and "  OBS\n    LAYER Metal1 ;\n    RECT 1.58 2.20 2.58 2.50 ;" in copy


def test_signal_pins_refuse_a_bus_bit():
    module = scripts_module()
    macro = module.block(TRIAL.read_text(), "MACRO", CELL).group(0).replace("A\n", "A[0]\n")
    with pytest.raises(module.CheckError, match=r"pin name 'A\[0\]' has characters other than"):
        module.signal_pins(macro)


def test_missing_pin_copy_stops_openroad(tmp_path):
    # A placement whose copies lack one signal pin's copy fails inside OpenROAD
    module = scripts_module()
    text = module.placement_lef(CELL, TRIAL.read_text(), {})
    copy = module.block(text, "MACRO", "trial_buffer__N_0__X")
    lef = written(tmp_path, text[:copy.start()] + text[copy.end():], "placements.lef")
    paths = module.platform_paths()
    env = dict(os.environ, PIN_ACCESS_CELL=CELL, PIN_ACCESS_LEF=str(lef),
               PIN_ACCESS_TECH_LEF=str(paths["technology LEF"]), PIN_ACCESS_KIT_LEF=str(paths["kit LEF"]),
               PIN_ACCESS_TRACKS=str(paths["track script"]), PIN_ACCESS_FOLDER=str(tmp_path))
    command = [os.environ.get("OPENROAD", "openroad"), "-no_init", "-no_splash", "-exit", "-threads", "1",
               str(REPOSITORY / "scripts" / "pin_access.tcl")]
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=tmp_path, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    print("status %d\nstdout: %s" % (result.returncode, result.stdout[-2000:]))
    assert result.returncode == 1
    assert ("pin_access.tcl: error: macro trial_buffer__N_0__A has the signal pins {A X}, expected one macro "
            "for each and no other: {A}") in result.stdout


def test_obstruct_refuses_a_polygon():
    module = scripts_module()
    macro = module.block(TRIAL.read_text(), "MACRO", CELL).group(0)
    macro = macro.replace(PIN_A, "POLYGON 0.30 1.20 1.30 1.20 1.30 1.50 0.30 1.50 ;")
    with pytest.raises(module.CheckError, match="cannot turn pin A into an obstruction, its port holds: POLYGON"):
        module.obstruct(macro, {"A"})


def test_tools_present():
    # A missing OpenROAD would make every case above fail, this names the cause
    assert shutil.which(os.environ.get("OPENROAD", "openroad")), "OpenROAD is not on PATH"
