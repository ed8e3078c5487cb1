#!/bin/sh
# Engine unit test: diffusion sharing of one problem. Solves it and checks the breaks and width of
# each named primitive and the breaks of the cell against the expected figures.
#   sharing_case.sh ENGINE CASES NAME CELL_BREAKS PRIMITIVE:BREAKS:WIDTH_NM ...

engine=$1
cases=$2
name=$3
cell_breaks=$4
shift 4
root=$(cd "$cases/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Solve the case
echo "sharing: $name"
"$engine" solve "$cases/$name.json" --template "$root/tech/template.json" --out "$work/solution.json" \
    >"$work/stdout" 2>"$work/stderr"
status=$?
cat "$work/stdout" "$work/stderr"
[ "$status" -eq 0 ] || { echo "sharing: $name exited $status, expected 0" >&2; exit 1; }

# Compare the breaks and widths the solution records
python3 - "$work/solution.json" "$cell_breaks" "$@" <<'PYTHON'
import json
import sys

solution = json.load(open(sys.argv[1]))
statistics = solution["statistics"]
found = {entry["name"]: entry for entry in statistics["primitive"]}
failed = []
cell = statistics["cell"]["breaks"]
print("sharing: cell breaks %d, expected %s" % (cell, sys.argv[2]))
if cell != int(sys.argv[2]):
    failed.append("cell breaks %d, expected %s" % (cell, sys.argv[2]))
for expected in sys.argv[3:]:
    name, breaks, width = expected.split(":")
    entry = found[name]
    print("sharing: primitive %s breaks %d width %d nm, expected %s and %s nm"
          % (name, entry["breaks"], entry["width_nm"], breaks, width))
    if entry["breaks"] != int(breaks) or entry["width_nm"] != int(width):
        failed.append("primitive %s: breaks %d width %d nm, expected %s and %s nm"
                      % (name, entry["breaks"], entry["width_nm"], breaks, width))
if failed:
    sys.exit("sharing: " + "; ".join(failed))
PYTHON
[ $? -eq 0 ] || exit 1
echo "sharing: $name passed"
