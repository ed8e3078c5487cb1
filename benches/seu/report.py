# Hardening report writer

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss")
BENCHES = ("seu_single", "seu_pairs", "seu_edge", "asserted_current", "spacing")
STEP_LINE = re.compile(r"^step (\S+) (\S+): cpu ([0-9.]+) s wall ([0-9.]+) s$", re.M)
FIGURE_LINE = re.compile(r"^([A-Za-z_]+) = (\S+)$", re.M)

# The specification's least distance between the diffusions of a sensitive pair, in um
SPACING_LIMIT = 5.0


class ReportError(Exception):
    """A run folder that the report cannot be written from"""


def bench_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not (folder / "command.log").is_file():
        raise ReportError(f"no log of {bench} at {corner} in {run}")
    return folder


def read_log(folder, bench, corner):
    """The figures and the CPU time that one bench printed at one corner"""
    text = (folder / "command.log").read_text()
    steps = [match for match in STEP_LINE.finditer(text) if match.group(1) == bench and match.group(2) == corner]
    if len(steps) != 1:
        raise ReportError(f"{folder}/command.log holds {len(steps)} step lines of {bench} {corner}, not one")
    if "failed with status" in text[steps[0].end():steps[0].end() + 40]:
        raise ReportError(f"{bench} failed at {corner}")
    figures = {match.group(1): float(match.group(2)) for match in FIGURE_LINE.finditer(text)}
    return figures, float(steps[0].group(3))


def read_json(folder, bench):
    path = folder / bench / f"{bench}.json"
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return json.loads(path.read_text())


def read_spacing(folder):
    """Rows of the spacing table: cell, first, second, types, kind, distance or reason"""
    path = folder / "spacing.txt"
    if not path.is_file():
        raise ReportError(f"missing {path}")
    rows = []
    for line in path.read_text().splitlines():
        words = line.split(None, 5)
        if len(words) == 6 and words[4] in ("same", "opposite"):
            rows.append(words)
    if not rows:
        raise ReportError(f"{path} holds no pair")
    return rows


def made_by(run):
    """The commit of the checkout that holds the run, marked when its tree held changes"""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=run, capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = bool(git("status", "--porcelain", "--untracked-files=no").strip())
    return commit + (" with uncommitted changes" if changed else "")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def charge_text(value):
    return "no upset to 2000" if value >= 2000 else f"{value:.1f}"


def write(run, cell, kit, command):
    logs, data = {}, {}
    for bench in BENCHES:
        for corner in CORNERS:
            folder = bench_folder(run, bench, corner)
            logs[(bench, corner)] = read_log(folder, bench, corner)
            if bench == "spacing":
                data[(bench, corner)] = read_spacing(folder)
            else:
                data[(bench, corner)] = read_json(folder, bench)

    def figure(bench, name, corner):
        figures = logs[(bench, corner)][0]
        if name not in figures:
            raise ReportError(f"{bench} printed no {name} at {corner}")
        return figures[name]

    # Figures against the specification
    rows = []
    for row, bench, name, limit in [
            ("single_strike_upsets", "seu_single", "upsets", "at most 0"),
            ("single_strike_kit_upsets", "seu_single", "kit_upsets", "at least 1"),
            ("single_strike_least_charge (stretch)", "seu_single", "least_critical_charge_fc", "at least 1000 fC"),
            ("edge_strike_upsets (stretch)", "seu_edge", "upsets", "at most 0"),
            ("sensitive_pair_spacing", "spacing", "least_pair_distance_um", "at least 5.0 um"),
            ("sensitive_opposite_pair_spacing (stretch)", "spacing", "least_opposite_pair_distance_um",
             "at least 5.0 um"),
            ("asserted_reset_current", "asserted_current", "largest_ua", "at most 0.1 uA"),
            ("sensitive_pairs_listed", "seu_pairs", "unlisted_pairs", "at most 0")]:
        values = [figure(bench, name, corner) for corner in CORNERS]
        rows.append([row, limit] + [f"{value:.4g}" for value in values])
    figures_table = table(["Row", "Limit", "tt", "ss"], rows)

    # Critical charge of each net
    single = {corner: data[("seu_single", corner)] for corner in CORNERS}
    nets = sorted(single["tt"]["cells"][cell]["critical_charge_fc"])
    net_rows = [[net] + [charge_text(single[corner]["cells"][cell]["critical_charge_fc"][net]) for corner in CORNERS]
                for net in nets]
    kit_nets = sorted(single["tt"]["kit"][kit]["critical_charge_fc"])
    kit_rows = [[net] + [charge_text(single[corner]["kit"][kit]["critical_charge_fc"][net]) for corner in CORNERS]
                for net in kit_nets]
    classes = list(single["tt"]["kit"][kit]["upsets"])
    class_rows = [[name] + [single[corner]["kit"][kit]["upsets"][name] for corner in CORNERS] for name in classes]
    glitch_rows = [[corner, text] for corner in CORNERS for text in single[corner]["cells"][cell]["glitches"]]

    # Sensitive pairs with their charge and spacing
    pairs = {}
    for corner in CORNERS:
        for key, entry in data[("seu_pairs", corner)]["cells"][cell].items():
            pairs.setdefault(key, {})[corner] = entry
    spacing = {}
    for row in data[("spacing", "tt")]:
        spacing.setdefault(f"{row[1]} {row[2]}", []).append(f"{row[3]} {row[5]}")
    pair_rows = []
    for key in sorted(pairs):
        entry = pairs[key]
        charges = [f"{entry[corner]['charge_fc']:.1f}" if corner in entry else "not sensitive" for corner in CORNERS]
        pair_rows.append([key.replace(" ", " with ")] + charges + ["; ".join(spacing.get(key, ["not measured"]))])

    # Pairs under the spacing limit
    short_rows = []
    for row in data[("spacing", "tt")]:
        try:
            distance = float(row[5])
        except ValueError:
            continue
        if distance < SPACING_LIMIT:
            short_rows.append([f"{row[1]} with {row[2]}", row[3], row[4], f"{distance:.3f}"])

    # Edge strikes and the unstruck capture
    edge_rows = [[corner, text] for corner in CORNERS for text in data[("seu_edge", corner)]["upsets"]]
    late_after = data[("seu_edge", "tt")]["late_after_ns"]
    delay_rows = [[event] + [f"{data[('seu_edge', corner)]['clock_to_q_ps'][event]:.0f}" for corner in CORNERS]
                  for event in sorted(data[("seu_edge", "tt")]["clock_to_q_ps"])]

    # CPU time of each bench
    cpu_rows = [[bench] + [f"{logs[(bench, corner)][1]:.1f}" for corner in CORNERS] for bench in BENCHES]
    total = sum(logs[key][1] for key in logs)

    text = f"""# Hardening of {cell}

This report is generated by benches/seu/report.py from the bench logs of one sign-off run, and is not edited by
hand. The run was `{command}` at commit {made_by(run)}, on the netlists that `signoff extract` wrote from the layout.

## Benches

You run the benches through signoff, which gives each one the extracted netlists and a corner. `signoff sim
signoff/knitflop.toml NAME` runs one bench at both corners while you work. Every strike is the double-exponential
current of the low power high reliability flip-flop paper (section 4.A), with time constants of 164 ps and 50 ps,
and opposes the level of the net it strikes. An upset is a stored value or Q that is still wrong 2 ns after the
strike.

| Bench | What it strikes or measures |
|---|---|
| seu_single | each internal net of {cell} once, at 100 fC and at 2 pC, both stored values and both CLK levels, and the four latch nodes of the kit's {kit} |
| seu_pairs | every pair of internal nets at once, 100 fC each, in the same four held states |
| seu_edge | each write-path net at 100 fC, its start swept from 300 ps before to 100 ps after the rising CLK edge and the release of RESET_B |
| spacing | the diffusions that collect the strikes of each sensitive pair, in the GDS |
| asserted_current | the supply current at the operating point with RESET_B low |

## Figures

{figures_table}

## Critical charge of each net

A net whose strike did not upset the cell at 2 pC reports no upset. Values are in fC, the least over the four held
states.

{table(["Net", "tt", "ss"], net_rows)}

Q glitches that died away within 2 ns at 100 fC:

{table(["Corner", "Strike"], glitch_rows) if glitch_rows else "None."}

## The kit flop

The same strikes on the latch nodes of {kit} upset it in every class.

{table(["Class", "tt upsets", "ss upsets"], class_rows)}

{table(["Net", "tt critical charge (fC)", "ss critical charge (fC)"], kit_rows)}

## Sensitive pairs

A pair is sensitive when 100 fC on each of its nets at once upsets the cell. The charge is the least per strike
that upsets it. The letters give the diffusion that collects each strike, n for a 1-to-0 strike on an nmos drain
and p for a 0-to-1 strike on a pmos drain, then the distance in um between those diffusions in the layout.

{table(["Pair", "tt charge (fC)", "ss charge (fC)", "Spacing by diffusion types"], pair_rows)}

These pairs lie closer than {SPACING_LIMIT} um. Only same-type pairs are held to it, the others as a goal.

{table(["Pair", "Types", "Kind", "Distance (um)"], short_rows) if short_rows else "None."}

## Strikes across the edges

Without a strike, the flop captures with these CLK to Q delays (ps), 50 % to 50 % with 5 fF on each output.

{table(["Capture", "tt", "ss"], delay_rows)}

Each strike that leaves Q or a stored value wrong 2 ns after it is judged once more {late_after:g} ns after the
strike. One that is right by then is a late capture, and one that is still wrong is a wrong capture.

{table(["Corner", "Upset"], edge_rows) if edge_rows else "No strike upset the cell."}

## CPU time

CPU seconds of each bench, ngspice included, as scripts/timed.sh printed them. The run spent {total / 60:.1f}
CPU-minutes on these benches for one cell.

{table(["Bench", "tt", "ss"], cpu_rows)}
"""
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write reports/hardening.md from a sign-off run")
    parser.add_argument("run", help="the run's spec folder, such as build/signoff/knitflop/spec")
    parser.add_argument("--cell", default="knitflop_dfrbp_1")
    parser.add_argument("--kit", default="sg13g2_dfrbp_1")
    parser.add_argument("--command", default="signoff run signoff/knitflop.toml")
    parser.add_argument("--out", default=str(ROOT / "reports" / "hardening.md"))
    arguments = parser.parse_args(argv)
    try:
        text = write(arguments.run, arguments.cell, arguments.kit, arguments.command)
    except (ReportError, KeyError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"report: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
