"""Sensitive-pair spacing tests"""

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "benches" / "seu" / "spacing.py"
CELL = "trial_cell"

# Kit layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

# Diffusions are 1 um squares; a net's diffusions stand in one column
SIDE = 1000
PMOS_ROW = 20000

FIGURE = re.compile(r"^(least_pair_distance_um|least_opposite_pair_distance_um) = (\d+\.\d+)$")


def write_cell(path, nets, labels=None, extra=(), name=CELL):
    """Write a GDS of one cell; nets are {name: [(device type, x, y) of a diffusion's corner in nm]}.

    A device type of "pmos" without a select is drawn in NWell without pSD. Extra items are
    (layer, box or text) drawn as given.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(pair, left, bottom, right, top):
        cell.shapes(layout.layer(*pair)).insert(db.Box(left, bottom, right, top))

    for net, diffusions in nets.items():
        # Draw each diffusion with a contact and a pad
        for device_type, x, y in diffusions:
            box(ACTIV, x, y, x + SIDE, y + SIDE)
            box(CONT, x + 420, y + 420, x + 580, y + 580)
            box(METAL1, x + 300, y + 300, x + 700, y + 700)
            if device_type.startswith("pmos"):
                box(NWELL, x - 300, y - 300, x + SIDE + 300, y + SIDE + 300)
            if device_type == "pmos":
                box(PSD, x - 150, y - 150, x + SIDE + 150, y + SIDE + 150)

        # Join the pads by a Metal1 strip
        x, low, high = diffusions[0][1], min(item[2] for item in diffusions), max(item[2] for item in diffusions)
        box(METAL1, x + 400, low + 400, x + 600, high + 600)

        # Label the first pad
        if labels is None or net in labels:
            x, y = diffusions[0][1], diffusions[0][2]
            cell.shapes(layout.layer(*METAL1_TEXT)).insert(db.Text(net, db.Trans(x + 500, y + 500)))
    for pair, item in extra:
        cell.shapes(layout.layer(*pair)).insert(item)
    layout.write(str(path))
    return path


def column(x, y=0):
    """Return an nmos and a pmos diffusion in one column at x nm."""
    return [("nmos", x, y), ("pmos", x, y + PMOS_ROW)]


def write_netlist(path, nets, name=CELL):
    ports = " ".join(nets)
    devices = "".join("M%d %s g VSS VSS sg13_lv_nmos w=1u l=0.13u\n" % (index, net) for index, net in enumerate(nets))
    path.write_text(".subckt %s %s VDD VSS\n%s.ends\n" % (name, ports, devices))
    return path


def write_schematic(path, types):
    """Write a CDL schematic; types are {net: letters}, n for an nmos and p for a pmos drain."""
    lines = [".SUBCKT %s %s VDD VSS" % (CELL, " ".join(types)), "*.PININFO VDD:B VSS:B"]
    for net, letters in types.items():
        for letter in letters:
            supply = "VSS" if letter == "n" else "VDD"
            lines.append("M%s_%s %s g %s %s sg13_lv_%smos m=1 w=0.50u l=0.13u ng=1"
                         % (letter.upper(), net, net, supply, supply, letter))
    path.write_text("\n".join(lines + [".ENDS"]) + "\n")
    return path


def run(tmp_path, gds, pairs, nets=("a", "b", "c", "d"), netlist=CELL, schematic=None):
    """Run the script on trial inputs.

    netlist names the netlist's subckt, None leaves it out. schematic is {net: letters}, a CDL
    text, or "missing"; by default nets a to d have both types.
    """
    pair_path = tmp_path / "pairs.txt"
    pair_path.write_text(pairs)
    netlist_path = tmp_path / "cell.spice"
    if netlist:
        write_netlist(netlist_path, nets, netlist)
    schematic_path = tmp_path / "cell.cdl"
    if schematic is None:
        write_schematic(schematic_path, {net: "np" for net in "abcd"})
    elif isinstance(schematic, dict):
        write_schematic(schematic_path, schematic)
    elif schematic != "missing":
        schematic_path.write_text(schematic)
    report = tmp_path / "spacing.txt"
    command = [sys.executable, str(SCRIPT), CELL, "--gds", str(gds), "--pairs", str(pair_path),
               "--schematic", str(schematic_path), "--netlist", str(netlist_path), "--report", str(report)]
    print("running %s" % " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True, cwd=tmp_path)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def report_rows(tmp_path):
    return [line.split(None, 5) for line in (tmp_path / "spacing.txt").read_text().splitlines()
            if line.startswith(CELL)]


# Measurement

@pytest.mark.parametrize("gap", [4990, 5010])
def test_same_type_distance_near_five(tmp_path, gap):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + gap)})
    result = run(tmp_path, gds, "# trial pair\na b types=nn,pn charge_fc=45.0 cases=tt:1:high,ss:0:low\n")
    assert result.returncode == 0
    assert figures(result)["least_pair_distance_um"] == pytest.approx(gap / 1000, abs=0.005)
    diagonal = ((gap / 1000) ** 2 + ((PMOS_ROW - SIDE) / 1000) ** 2) ** 0.5
    assert figures(result)["least_opposite_pair_distance_um"] == pytest.approx(diagonal, abs=0.005)


def test_diagonal_distance(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 3000, SIDE + 3000)})
    result = run(tmp_path, gds, "a b types=nn,pn\n")
    assert result.returncode == 0
    assert figures(result)["least_pair_distance_um"] == math.isqrt(2 * 3000 ** 2) / 1000
    opposite = math.isqrt(3000 ** 2 + (PMOS_ROW - SIDE - 3000 - SIDE) ** 2) / 1000
    assert figures(result)["least_opposite_pair_distance_um"] == opposite


@pytest.mark.parametrize("types, rise", [("nn,pn", PMOS_ROW - 5000 - SIDE),
                                         ("pp,np", PMOS_ROW + 5000 - SIDE)])
def test_strike_types_pick_diffusions(tmp_path, types, rise):
    # b stands 5 um higher, so pn and np differ
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 3000, 5000)})
    result = run(tmp_path, gds, "a b types=%s\n" % types)
    assert result.returncode == 0
    assert figures(result)["least_pair_distance_um"] == 5.0
    opposite = math.isqrt(3000 ** 2 + rise ** 2) / 1000
    assert figures(result)["least_opposite_pair_distance_um"] == opposite
    same, cross = types.split(",")
    assert report_rows(tmp_path) == [[CELL, "a", "b", same, "same", "5.000"],
                                     [CELL, "a", "b", cross, "opposite", "%.3f" % opposite]]


@pytest.mark.parametrize("order", ["a b types=nn,pn\nc d types=pn,nn\n",
                                   "c d types=nn,pn\na b types=pn,nn\n"])
def test_least_over_two_pairs(tmp_path, order):
    nets = {"a": column(0), "b": column(SIDE + 6000), "c": column(40000), "d": column(40000 + SIDE + 5500)}
    gds = write_cell(tmp_path / "cell.gds", nets)
    result = run(tmp_path, gds, order)
    assert result.returncode == 0
    assert figures(result)["least_pair_distance_um"] == 5.5
    opposite = math.isqrt(5500 ** 2 + (PMOS_ROW - SIDE) ** 2) / 1000
    assert figures(result)["least_opposite_pair_distance_um"] == opposite


@pytest.mark.parametrize("order", ["a c types=pp\na b types=nn,pn\n", "a b types=nn,pn\na c types=pp\n"])
def test_unreachable_type_is_skipped(tmp_path, order):
    # c is an unlabelled stack node with only an nmos diffusion
    nets = {"a": column(0), "b": column(SIDE + 6000), "c": [("nmos", -SIDE - 2000, 0)]}
    gds = write_cell(tmp_path / "cell.gds", nets, labels=("a", "b"))
    result = run(tmp_path, gds, order, schematic={"a": "np", "b": "np", "c": "n"})
    assert result.returncode == 0
    assert figures(result)["least_pair_distance_um"] == 6.0
    assert figures(result)["least_opposite_pair_distance_um"] == math.isqrt(6000 ** 2 + 19000 ** 2) / 1000
    assert [CELL, "a", "c", "pp", "same", "unreachable: c has no pmos diffusion"] in report_rows(tmp_path)


def test_gates_split_diffusion(tmp_path):
    # A 5 um Activ strip joins b's nmos to within 1 um of a, cut by two gates
    extra = [(ACTIV, db.Box(2000, 0, 7000, SIDE)), (GATPOLY, db.Box(3000, -200, 3130, SIDE + 200)),
             (GATPOLY, db.Box(6000, -200, 6130, SIDE + 200))]
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(7000)}, extra=extra)
    result = run(tmp_path, gds, "a b types=nn,np\n")
    assert result.returncode == 0
    assert figures(result)["least_pair_distance_um"] == pytest.approx(5.13, abs=0.0005)


# Bad input

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path, tmp_path / "missing.gds", "a b types=nn,np\n")
    assert result.returncode != 0
    assert "GDS not found" in result.stderr


@pytest.mark.parametrize("header", [b"", bytes([0x00, 0x06, 0x00, 0x02])])
def test_garbled_gds_fails(tmp_path, header):
    gds = tmp_path / "cell.gds"
    gds.write_bytes(header + random.Random(7).randbytes(4096))
    result = run(tmp_path, gds, "a b types=nn,np\n")
    assert result.returncode != 0
    assert not figures(result)


@pytest.mark.parametrize("pairs, message", [
    ("# no pairs\n", "has no pairs"),
    ("a b types=nn\nc\n", "pairs.txt:2"),
    ("a b types=nn charge_fc\n", "pairs.txt:1"),
    ("a a types=nn\n", "paired with itself"),
    ("a b types=nn\nb a types=pp\n", "repeats line 1"),
    ("a b charge_fc=31.3 cases=tt:0:high\n", "pairs.txt:1: no types="),
    ("a b types=nn,nx\n", "pairs.txt:1: strike type 'nx'"),
    ("a b types=nnp\n", "pairs.txt:1: strike type 'nnp'"),
    ("a b types=pn,pn\n", "pairs.txt:1: strike type pn given twice"),
])
def test_bad_pair_list_fails(tmp_path, pairs, message):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)})
    result = run(tmp_path, gds, pairs)
    assert result.returncode != 0
    assert message in result.stderr


def test_unlabelled_net_fails(tmp_path):
    nets = {"a": column(0), "b": column(SIDE + 6000), "c": column(20000)}
    gds = write_cell(tmp_path / "cell.gds", nets, labels=("a", "b"))
    result = run(tmp_path, gds, "a b types=nn,np\na c types=nn\n")
    assert result.returncode != 0
    assert "label c" in result.stderr


def test_net_missing_from_netlist_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)})
    result = run(tmp_path, gds, "a b types=nn,np\n", nets=("a",))
    assert result.returncode != 0
    assert "net b" in result.stderr


def test_missing_schematic_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)})
    result = run(tmp_path, gds, "a b types=nn,np\n", schematic="missing")
    assert result.returncode != 0
    assert "schematic not found" in result.stderr


@pytest.mark.parametrize("schematic, message", [
    (".SUBCKT trial_cell a b\nMN_a a g VSS VSS sg13_lv_nmos w=1u\n", "has no .ends"),
    (".SUBCKT other_cell a b\n.ENDS\n", "has no .subckt trial_cell"),
    (".SUBCKT trial_cell a b\nMN_a a g VSS sg13_lv_nmos w=1u\n.ENDS\n", "expected NAME DRAIN GATE"),
    (".SUBCKT trial_cell a b\nMN_a a g VSS VSS nokit_nmos w=1u\n.ENDS\n", "expected NAME DRAIN GATE"),
    (".SUBCKT trial_cell a b\nX0 a b inverter\n.ENDS\n", "is not a transistor"),
    (random.Random(7).randbytes(4096).decode("latin-1"), "has no .subckt trial_cell"),
])
def test_garbled_schematic_fails(tmp_path, schematic, message):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)})
    result = run(tmp_path, gds, "a b types=nn,np\n", schematic=schematic)
    assert result.returncode != 0
    assert message in result.stderr


def test_net_missing_from_schematic_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)})
    result = run(tmp_path, gds, "a b types=nn,np\n", schematic={"a": "np"})
    assert result.returncode != 0
    assert "net b of pair a b is not a net of .subckt trial_cell in" in result.stderr


@pytest.mark.parametrize("drawn, letters, message", [
    (column(SIDE + 6000), "n", "net b of cell trial_cell has nmos diffusion in"),
    ([("nmos", SIDE + 6000, 0)], "np", "net b of cell trial_cell has nmos and pmos diffusion in"),
])
def test_schematic_disagreement_fails(tmp_path, drawn, letters, message):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": drawn})
    result = run(tmp_path, gds, "a b types=nn,pn\n", schematic={"a": "np", "b": letters})
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)})
    result = run(tmp_path, gds, "a b types=nn,np\n", netlist=None)
    assert result.returncode != 0
    assert "netlist not found" in result.stderr


def test_net_without_diffusion_fails(tmp_path):
    extra = [(METAL1, db.Box(20000, 0, 20400, 400)), (METAL1_TEXT, db.Text("c", db.Trans(20200, 200)))]
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)}, extra=extra)
    result = run(tmp_path, gds, "a b types=nn,np\na c types=nn\n")
    assert result.returncode != 0
    assert "net c of cell trial_cell has nmos and pmos diffusion in" in result.stderr
    assert "but no diffusion in" in result.stderr


def test_pmos_without_select_fails(tmp_path):
    nets = {"a": column(0), "b": [("nmos", SIDE + 6000, 0), ("pmos without select", SIDE + 6000, PMOS_ROW)]}
    gds = write_cell(tmp_path / "cell.gds", nets)
    result = run(tmp_path, gds, "a b types=nn,np\n")
    assert result.returncode != 0
    assert "net b of cell trial_cell reaches a diffusion whose pSD and NWell disagree" in result.stderr


def test_netlist_without_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)})
    result = run(tmp_path, gds, "a b types=nn,np\n", netlist="other_cell")
    assert result.returncode != 0
    assert "has no .subckt trial_cell" in result.stderr


def test_gds_without_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "cell.gds", {"a": column(0), "b": column(SIDE + 6000)}, name="other_cell")
    result = run(tmp_path, gds, "a b types=nn,np\n")
    assert result.returncode != 0
    assert "has no cell trial_cell" in result.stderr
