"""Row template generator tests"""

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "tech" / "template.py"
COMMITTED = REPOSITORY / "tech" / "template.json"
FLIPFLOP = "sg13g2_dfrbp_1"


def kit_gds():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def run(*arguments):
    command = [sys.executable, str(SCRIPT), *arguments]
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    print("status %d\nstdout: %s\nstderr: %s" % (result.returncode, result.stdout, result.stderr))
    return result


def assert_fails(result, out, *words):
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, lines
    for word in words:
        assert word in lines[0]
    assert not out.exists()


def edited_kit(tmp_path, edit):
    """Write the kit GDS with one edit to the flip-flop into tmp_path."""
    layout = db.Layout()
    layout.read(str(kit_gds()))
    edit(layout, layout.cell(FLIPFLOP))
    path = tmp_path / "edited.gds"
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out = tmp_path_factory.mktemp("template") / "template.json"
    result = run("--kit", "ihp-sg13g2", "--out", str(out))
    assert result.returncode == 0
    return out


# Normal operation

def test_matches_committed(generated):
    print("comparing", generated, "with", COMMITTED)
    assert generated.read_bytes() == COMMITTED.read_bytes()


def test_values(generated):
    template = json.loads(generated.read_text())
    print("checking row, rails and NWell of", generated)
    assert list(template)[:2] == ["generated_by", "note"]
    assert template["generated_by"] == "tech/template.py"
    assert template["row"]["height"] == 3.78
    assert template["row"]["site_width"] == 0.48
    assert template["row"]["site"] == "CoreSite"
    for net, centre in (("VSS", 0.0), ("VDD", 3.78)):
        rail = template["rails"][net]
        assert rail["width"] == 0.44
        assert rail["y"] == centre
    assert template["nwell"]["y0"] == 1.74
    assert template["nwell"]["overhang"] == {"left": 0.24, "right": 0.24}
    assert template["spread"]["nwell.y0"]["sg13g2_inv_1"] == 1.75
    assert template["spread"]["nwell.y0"][FLIPFLOP] == 1.74


def test_template_is_flipflop_value_not_least(tmp_path):
    def raise_nwell(layout, cell):
        # Replace the notched NWell by a box 10 nm above inv_1's edge
        shapes = cell.shapes(layout.layer(31, 0))
        shapes.clear()
        shapes.insert(db.Box(-240, 1760, 14160, 4170))

    gds = edited_kit(tmp_path, raise_nwell)
    out = tmp_path / "template.json"
    assert run("--gds", str(gds), "--out", str(out)).returncode == 0
    template = json.loads(out.read_text())
    assert template["nwell"]["y0"] == 1.76
    assert template["spread"]["nwell.y0"]["sg13g2_inv_1"] == 1.75
    assert template["spread"]["nwell.y0"][FLIPFLOP] == 1.76


# Errors

def test_unknown_kit(tmp_path):
    out = tmp_path / "template.json"
    assert_fails(run("--kit", "nokit", "--out", str(out)), out, "nokit")


def test_missing_gds(tmp_path):
    out = tmp_path / "template.json"
    assert_fails(run("--gds", str(tmp_path / "absent.gds"), "--out", str(out)), out, "absent.gds")


def test_missing_lef(tmp_path):
    out = tmp_path / "template.json"
    assert_fails(run("--lef", str(tmp_path / "absent.lef"), "--out", str(out)), out, "absent.lef")


def test_garbled_lef(tmp_path):
    lef = tmp_path / "garbled.lef"
    lef.write_text("SITE CoreSite\n  SIZE 0.48 BY x ;\n")
    out = tmp_path / "template.json"
    assert_fails(run("--lef", str(lef), "--out", str(out)), out, "garbled.lef")


def test_garbled_gds(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a GDS file\n")
    out = tmp_path / "template.json"
    assert_fails(run("--gds", str(gds), "--out", str(out)), out, "garbled.gds")


def test_gds_without_flipflop(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    gds = tmp_path / "empty.gds"
    layout.write(str(gds))
    out = tmp_path / "template.json"
    assert_fails(run("--gds", str(gds), "--out", str(out)), out, FLIPFLOP)


def test_missing_rail_label(tmp_path):
    def drop_vss_label(layout, cell):
        shapes = cell.shapes(layout.layer(8, 25))
        for shape in [s for s in shapes.each() if s.is_text() and s.text.string == "VSS"]:
            shapes.erase(shape)

    out = tmp_path / "template.json"
    gds = edited_kit(tmp_path, drop_vss_label)
    assert_fails(run("--gds", str(gds), "--out", str(out)), out, "VSS", FLIPFLOP)


def test_no_nwell(tmp_path):
    def drop_nwell(layout, cell):
        cell.shapes(layout.layer(31, 0)).clear()

    out = tmp_path / "template.json"
    gds = edited_kit(tmp_path, drop_nwell)
    assert_fails(run("--gds", str(gds), "--out", str(out)), out, "NWell", FLIPFLOP)


def test_contact_one_grid_step_off_pitch(tmp_path):
    def shift_contact(layout, cell):
        shapes = cell.shapes(layout.layer(6, 0))
        for shape in [s for s in shapes.each() if s.is_box() and s.box == db.Box(640, -80, 800, 80)]:
            shapes.erase(shape)
        shapes.insert(db.Box(645, -80, 805, 80))

    out = tmp_path / "template.json"
    gds = edited_kit(tmp_path, shift_contact)
    assert_fails(run("--gds", str(gds), "--out", str(out)), out, "pitch", FLIPFLOP)
