# Pin access check of one cell on the stock platform

"""Place a cell at every site phase and row orientation and count OpenROAD's access points.

usage: pin_access.py CELL CELL.lef REPORT.txt [--runs FOLDER] [--single-run]

The cell is placed at the seven site phases (origin at k x 0.48 um, k = 0..6, modulo the 3.36 um
period of sites and Metal2 tracks) in each of the orientations N, FN, FS and S. OpenROAD's detailed
router computes the access points (pin_access) on the stock ihp-sg13g2 platform, and every signal
pin needs at least two in every placement. The report lists the count of each pin in each placement
and the points themselves.

Each signal pin of each placement gets a renamed copy of the macro in which it alone is connected,
so that the router computes its access points and searches no access pattern among the pins.

The router stops with DRT-0073 when a pin has no access point, naming every such pin. The check
then runs again with each named pin turned into an obstruction of the same shapes in the copies of
its placement, so that the other pins are counted too. With --single-run the check stops after
the first run, which gives the same verdict sooner and counts none of the other pins.

Each check works in a folder of its own under FOLDER (default build/runs), which is removed after a
pass and kept after a failure.

Environment: FLOW_HOME (OpenROAD flow scripts, holds platforms/ihp-sg13g2), PDK_ROOT (holds
ihp-sg13g2), OPENROAD (default openroad). The OpenROAD run gets GLIBC_TUNABLES with a larger malloc
cache added.

Exit codes: 0 every pin reached, 1 a pin with too few access points or a run that failed, 2 usage.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from openroad_run import ERROR, CheckError, platform_paths, run_check, run_openroad

REPOSITORY = Path(__file__).resolve().parents[1]
SCRIPT = REPOSITORY / "scripts" / "pin_access.tcl"
ORIENTATIONS = ["N", "FN", "FS", "S"]
PHASES = list(range(7))
PLACEMENTS = [(orientation, phase) for orientation in ORIENTATIONS for phase in PHASES]
LEAST = 2

# Lines of scripts/pin_access.tcl and of the detailed router
PREFIX = "pin_access.tcl: "
PINS = re.compile(r"pins (N|FN|FS|S) ([0-6])((?: \S+)*)")
PLACEMENT = re.compile(r"placement (N|FN|FS|S) ([0-6]) (\S+) (-?[0-9.]+) (-?[0-9.]+)")
ACCESS = re.compile(r"access (N|FN|FS|S) ([0-6]) (\S+) ([0-9]+)((?: -?[0-9.]+,-?[0-9.]+,\w+)*)")
DONE = re.compile(r"done ([0-9]+) placements")
UNREACHED = re.compile(r"\[ERROR DRT-0073\] No access point for (N|FN|FS|S)_([0-6])__\S+/(\S+) ")

# Statements of a pin port that can become an obstruction
PORT_LINE = re.compile(r"\s*(LAYER \S+ ;|RECT(?: -?[0-9.]+){4} ;)\s*")

# Per-thread cache of glibc's malloc for the OpenROAD run
# glibc keeps seven freed blocks of each size per thread by default. The
# router's design rule checks allocate and free polygon pieces by the
# thousand, and a larger cache saves CPU time without changing the result.
MALLOC_CACHE = "glibc.malloc.tcache_count=65535"

# Names that the LEF copies and the netlist can carry as they are
NAME = re.compile(r"[A-Za-z0-9_]+")

# Pin statements of a macro
PIN_LINE = re.compile(r"^[ \t]*PIN[ \t]+(\S+)[ \t]*$", re.M)
SUPPLY = re.compile(r"^[ \t]*USE[ \t]+(?:POWER|GROUND)[ \t]*;", re.M)


def block(text, keyword, name):
    """Return the match of the one block 'keyword name' ... 'END name' in text."""
    pattern = re.compile(r"^[ \t]*%s[ \t]+%s[ \t]*\n.*?^[ \t]*END[ \t]+%s[ \t]*$\n?" % (
        keyword, re.escape(name), re.escape(name)), re.M | re.S)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise CheckError("the LEF has %d %s blocks named %s, expected one" % (len(found), keyword, name))
    return found[0]


def obstruct(macro, pins):
    """Return the macro text with each of pins turned into an obstruction of its port shapes."""
    if not pins:
        return macro
    shapes = []
    for pin in sorted(pins):
        found = block(macro, "PIN", pin)
        for port in re.findall(r"^\s*PORT\s*\n(.*?)^\s*END\s*$", found.group(0), re.M | re.S):
            for line in port.splitlines():
                if not line.strip():
                    continue
                if not PORT_LINE.fullmatch(line):
                    raise CheckError("cannot turn pin %s into an obstruction, its port holds: %s" % (
                        pin, line.strip()))
                shapes.append("    " + line.strip())
        macro = macro[:found.start()] + macro[found.end():]
    obstruction = re.search(r"^[ \t]*OBS[ \t]*\n", macro, re.M)
    if obstruction:
        return macro[:obstruction.end()] + "\n".join(shapes) + "\n" + macro[obstruction.end():]
    end = list(re.finditer(r"^[ \t]*END[ \t]+\S+[ \t]*$", macro, re.M))[-1]
    return macro[:end.start()] + "  OBS\n%s\n  END\n" % "\n".join(shapes) + macro[end.start():]


def signal_pins(macro):
    """Return the names of the pins of macro that are neither power nor ground, in LEF order.

    scripts/pin_access.tcl checks these against the signal pins that OpenROAD reads.
    """
    pins = []
    for name in PIN_LINE.findall(macro):
        if not NAME.fullmatch(name):
            raise CheckError("pin name %r has characters other than letters, digits and _" % name)
        if not SUPPLY.search(block(macro, "PIN", name).group(0)):
            pins.append(name)
    return pins


def placement_lef(cell, text, obstructed):
    """Return the LEF text with the macro of cell replaced by one renamed copy per placement and signal pin.

    obstructed maps a placement to the pins that its copies hold as obstructions. Those pins get
    no copy of their own.
    """
    found = block(text, "MACRO", cell)
    signal = signal_pins(found.group(0))
    if not signal:
        raise CheckError("the macro %s has no signal pin" % cell)
    name = re.compile(r"^([ \t]*(?:MACRO|END|FOREIGN)[ \t]+)%s\b" % re.escape(cell), re.M)
    copies = []
    for orientation, phase in PLACEMENTS:
        pins = obstructed.get((orientation, phase), set())
        macro = obstruct(found.group(0), pins)
        for pin in signal:
            if pin not in pins:
                master = "%s__%s_%d__%s" % (cell, orientation, phase, pin)
                copies.append(name.sub(lambda line: line.group(1) + master, macro))
    return text[:found.start()] + "\n".join(copies) + text[found.end():]


def parse(output, status):
    """Return the pins and points of each placement, the errors and the unreached pins."""
    errors = []
    unreached = []
    pins = {}
    counts = {}
    placements = set()
    done = None
    for line in output.splitlines():
        if ERROR.search(line):
            errors.append(line.strip())
            found = UNREACHED.search(line)
            if found:
                unreached.append((found.group(1), int(found.group(2)), found.group(3)))
        if not line.startswith(PREFIX):
            continue
        record = line[len(PREFIX):].rstrip()
        if record.startswith("error: "):
            errors.append(record[len("error: "):])
        elif PINS.fullmatch(record):
            found = PINS.fullmatch(record)
            key = (found.group(1), int(found.group(2)))
            if key in pins:
                raise CheckError("OpenROAD listed the pins of %s %d twice" % key)
            pins[key] = found.group(3).split()
        elif PLACEMENT.fullmatch(record):
            found = PLACEMENT.fullmatch(record)
            placements.add((found.group(1), int(found.group(2)), found.group(3)))
        elif ACCESS.fullmatch(record):
            found = ACCESS.fullmatch(record)
            key = (found.group(1), int(found.group(2)), found.group(3))
            points = found.group(5).split()
            if key in counts:
                raise CheckError("OpenROAD reported %s %d %s twice" % key)
            if int(found.group(4)) != len(points):
                raise CheckError("unparsed line, count and points differ: %s" % line)
            counts[key] = points
        elif DONE.fullmatch(record) and done is None:
            done = int(DONE.fullmatch(record).group(1))
        else:
            raise CheckError("unparsed line: %s" % line)
    if errors:
        return pins, counts, list(dict.fromkeys(errors)), unreached

    # Require every record
    if status != 0:
        raise CheckError("OpenROAD ended with status %d" % status)
    if done is None:
        raise CheckError("OpenROAD's output lacks the done line")
    expected = {key + (pin,) for key in pins for pin in pins[key]}
    if set(pins) != set(PLACEMENTS) or placements != expected or done != len(PLACEMENTS):
        raise CheckError("OpenROAD placed %d of %d pin copies and listed pins of %d of %d placements" % (
            len(placements & expected), len(expected), len(pins), len(PLACEMENTS)))
    if set(counts) != expected:
        raise CheckError("OpenROAD's output lacks or adds pins: %s" % " ".join(
            "%s %d %s" % key for key in sorted(expected ^ set(counts))))
    return pins, counts, [], []


def unreached_lines(unreached):
    """Return the report lines, the verdict and the pass of a single run stopped by DRT-0073."""
    lines = ["The router found no access point (DRT-0073) for these pins, and the other pins were",
             "not counted (--single-run)."]
    for pin in sorted({pin for orientation, phase, pin in unreached}):
        lines.append("%s: %s" % (pin, " ".join("%s%d" % key for key in PLACEMENTS if key + (pin,) in unreached)))
    first = min(unreached, key=lambda key: (PLACEMENTS.index(key[:2]), key[2]))
    verdict = "FAIL: no access point (DRT-0073) in %d pin placements, first %s at %s phase %d" % (
        len(unreached), first[2], first[0], first[1])
    return lines, verdict, False


def judge(pins, counts):
    """Return the least count, where it stands, and the pin placements with too few points."""
    least = None
    short = []
    for orientation, phase in PLACEMENTS:
        for pin in pins:
            count = len(counts[(orientation, phase, pin)])
            if least is None or count < least[0]:
                least = (count, pin, orientation, phase)
            if count < LEAST:
                short.append((orientation, phase, pin, count))
    return least, short


def table(pins, counts):
    """Return the count table, one line per pin and one column per placement."""
    width = max(len(pin) for pin in pins + ["pin"])
    lines = ["%-*s %s" % (width, "pin", " ".join("%4s" % ("%s%d" % key) for key in PLACEMENTS))]
    for pin in pins:
        values = [len(counts[key + (pin,)]) for key in PLACEMENTS]
        lines.append("%-*s %s" % (width, pin, " ".join("%4d" % value for value in values)))
    return lines


def run_once(cell, text, obstructed, folder, number, paths):
    """Run OpenROAD once on the placement masters and return its parsed output."""
    placements = folder / ("%s.placements.%d.lef" % (cell, number))
    placements.write_text(placement_lef(cell, text, obstructed))
    variables = {
        "PIN_ACCESS_CELL": cell,
        "PIN_ACCESS_LEF": str(placements),
        "PIN_ACCESS_TECH_LEF": str(paths["technology LEF"]),
        "PIN_ACCESS_KIT_LEF": str(paths["kit LEF"]),
        "PIN_ACCESS_TRACKS": str(paths["track script"]),
        "PIN_ACCESS_FOLDER": str(folder),
        "GLIBC_TUNABLES": ":".join(value for value in (os.environ.get("GLIBC_TUNABLES"), MALLOC_CACHE) if value),
    }
    output, status = run_openroad(SCRIPT, variables, folder, folder / ("openroad.%d.log" % number),
                                  "pin_access.py: run %d" % number)
    return parse(output, status)


def check(cell, lef, folder, single_run=False):
    """Run the check in folder and return the report lines, the verdict and whether it passed."""
    paths = platform_paths()
    lef = Path(lef)
    if not lef.is_file():
        raise CheckError("LEF %s does not exist" % lef)
    text = lef.read_text(errors="replace")

    # Run until no pin lacks an access point
    # Each further run obstructs the pins that the router named in the last.
    # The router names every pin without access point, so a second run is
    # the last unless the obstructions take the points of another pin.
    obstructed = {}
    all_pins = None
    number = 0
    while True:
        number += 1
        pins, counts, errors, unreached = run_once(cell, text, obstructed, folder, number, paths)
        if all_pins is None:
            all_pins = sorted({pin for names in pins.values() for pin in names})
        others = [error for error in errors if not UNREACHED.search(error) and error != "DRT-0073"]
        if others or not errors:
            break
        if not unreached:
            raise CheckError("OpenROAD stopped with DRT-0073 and named no pin")
        if single_run:
            return unreached_lines(unreached)
        for orientation, phase, pin in unreached:
            if pin in obstructed.get((orientation, phase), set()):
                raise CheckError("OpenROAD named %s at %s %d again" % (pin, orientation, phase))
            obstructed.setdefault((orientation, phase), set()).add(pin)
        if number > len(all_pins):
            raise CheckError("OpenROAD named pins without access in %d runs, more than the %d signal pins" % (
                number, len(all_pins)))

        # Stop when no pin is left to count
        if all(obstructed.get(key, set()) >= set(all_pins) for key in PLACEMENTS):
            pins, counts, others = {key: [] for key in PLACEMENTS}, {}, []
            break
    if others:
        return ["OpenROAD stopped with these errors"] + others, "FAIL: OpenROAD stopped: %s" % others[0], False
    for key in PLACEMENTS:
        if set(pins[key]) | obstructed.get(key, set()) != set(all_pins):
            raise CheckError("the signal pins of %s %d differ between runs" % key)

    # Count an obstructed pin as one without access points
    for (orientation, phase), names in obstructed.items():
        for pin in names:
            counts[(orientation, phase, pin)] = []
    least, short = judge(all_pins, counts)

    # Write the report lines
    lines = ["Access points per signal pin (columns: orientation and site phase)", ""]
    lines += table(all_pins, counts)
    if obstructed:
        lines += ["", "The router found no access point (DRT-0073) for these pins, counted as 0 above. Each",
                  "of %d runs turned the pins named in the last into obstructions." % number]
        for pin in all_pins:
            where = ["%s%d" % key for key in PLACEMENTS if pin in obstructed.get(key, set())]
            if where:
                lines.append("%s: %s" % (pin, " ".join(where)))
    lines += ["", "Access points (x,y in um from the placed cell's lower left corner, layer)"]
    for orientation, phase in PLACEMENTS:
        for pin in all_pins:
            points = counts[(orientation, phase, pin)]
            lines.append("%s %d %s: %s" % (orientation, phase, pin, " ".join(points) or "none"))
    where = "%s at %s phase %d" % least[1:]
    if short:
        verdict = "FAIL: %d pin placements have fewer than %d access points, least %d (%s)" % (
            len(short), LEAST, least[0], where)
    else:
        verdict = "PASS: least %d access points (%s), %d signal pins in %d placements" % (
            least[0], where, len(all_pins), len(PLACEMENTS))
    return lines, verdict, not short


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("lef")
    parser.add_argument("report")
    parser.add_argument("--runs", default=str(REPOSITORY / "build" / "runs"))
    parser.add_argument("--single-run", action="store_true")
    arguments = parser.parse_args(argv)
    if not NAME.fullmatch(arguments.cell):
        parser.error("cell name %r has characters other than letters, digits and _" % arguments.cell)
    print("pin_access.py: checking %s from %s" % (arguments.cell, arguments.lef), flush=True)

    # Run the check and write the report
    header = [
        "# Pin access of %s, written by scripts/pin_access.py" % arguments.cell,
        "LEF: %s" % arguments.lef,
        "Platform: ihp-sg13g2 of %s, tracks from its make_tracks.tcl" % os.environ.get("FLOW_HOME", "(unset)"),
        "Router: OpenROAD pin_access on one thread, signal layers Metal2 to Metal5",
        "Placements: N FN FS S at site phases 0 to 6 (origin at k x 0.48 um modulo 3.36 um)",
        "Required: %d access points for every signal pin in every placement" % LEAST,
    ]
    return run_check("pin_access.py", "pin-access %s" % arguments.cell, arguments.report, arguments.runs,
                     "pin_access.%s." % arguments.cell, header,
                     lambda folder: check(arguments.cell, arguments.lef, folder, arguments.single_run))


if __name__ == "__main__":
    sys.exit(main())
