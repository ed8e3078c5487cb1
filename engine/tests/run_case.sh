#!/bin/sh
# Engine unit test: one problem, its expected exit code, and nothing written on failure

engine=$1
cases=$2
name=$3
root=$(cd "$cases/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Expected exit code of each case
case $name in
    garbled_json|unknown_net|no_model_size) expected=1 ;;
    unsat) expected=2 ;;
    small_cell) expected=0 ;;
    *) echo "run_case: unknown case $name" >&2; exit 1 ;;
esac

# Run the engine
echo "run_case: $name, expecting exit $expected"
"$engine" solve "$cases/$name.json" --template "$root/tech/template.json" --out "$work/solution.json" \
    >"$work/stdout" 2>"$work/stderr"
status=$?
cat "$work/stdout" "$work/stderr"

# Check the exit code, the message and the output
if [ "$status" -ne "$expected" ]; then
    echo "run_case: $name exited $status, expected $expected" >&2
    exit 1
fi
if [ "$expected" -ne 0 ]; then
    if ! grep -q "knitflop_engine: error: ." "$work/stderr"; then
        echo "run_case: $name gave no error message" >&2
        exit 1
    fi
    if [ -e "$work/solution.json" ] || [ -e "$work/solution.json.partial" ]; then
        echo "run_case: $name wrote a solution after failing" >&2
        exit 1
    fi
else
    grep -q '"format": "knitflop-solution-1"' "$work/solution.json" || { echo "run_case: no solution" >&2; exit 1; }
fi
echo "run_case: $name passed"
