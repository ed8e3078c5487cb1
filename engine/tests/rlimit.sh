#!/bin/sh
# Engine unit test: a problem solves with the rlimit it uses and stops just below it

engine=$1
cases=$2
root=$(cd "$cases/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
problem=$cases/small_cell.json

# Measure the rlimit the problem uses
"$engine" solve "$problem" --template "$root/tech/template.json" --out "$work/first.json" >"$work/first.out" 2>&1 || {
    cat "$work/first.out"; echo "rlimit: the problem does not solve" >&2; exit 1; }
used=$(sed -n 's/.*rlimit used \([0-9]*\) of.*/\1/p' "$work/first.out")
if [ -z "$used" ]; then
    cat "$work/first.out"; echo "rlimit: no rlimit figure printed" >&2; exit 1
fi
echo "rlimit: the problem uses $used"

# Write the same problem with a given limit
limited() {
    sed "s/\"rlimit\": [0-9]*/\"rlimit\": $1/" "$problem" >"$work/limited.json"
    "$engine" solve "$work/limited.json" --template "$root/tech/template.json" --out "$work/limited.solution.json" \
        >"$work/limited.out" 2>&1
}

# Just inside the limit it solves
limited "$used"
status=$?
echo "rlimit: limit $used gives exit $status"
[ "$status" -eq 0 ] || { cat "$work/limited.out"; echo "rlimit: just inside the limit it did not solve" >&2; exit 1; }

# Just past it, it stops with exit 4 and writes nothing
rm -f "$work/limited.solution.json"
past=$((used - 1))
limited "$past"
status=$?
echo "rlimit: limit $past gives exit $status"
[ "$status" -eq 4 ] || { cat "$work/limited.out"; echo "rlimit: just past the limit it did not exit 4" >&2; exit 1; }
[ ! -e "$work/limited.solution.json" ] || { echo "rlimit: a solution was written past the limit" >&2; exit 1; }
echo "rlimit: passed"
