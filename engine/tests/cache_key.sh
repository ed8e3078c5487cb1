#!/bin/sh
# Engine unit test: the cache key follows the resolved rule values (design review finding 2)

engine=$1
cases=$2
root=$(cd "$cases/../../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
: "${PDK_ROOT:?PDK_ROOT is not set}"
problem=$cases/small_cell.json
table=ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json
models=ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib

# Key with the kit as it is, twice
first=$("$engine" key "$problem" --template "$root/tech/template.json") || { echo "cache_key: key failed" >&2; exit 1; }
again=$("$engine" key "$problem" --template "$root/tech/template.json") || exit 1
echo "cache_key: kit key $first"
[ "$first" = "$again" ] || { echo "cache_key: the key is not repeatable" >&2; exit 1; }

# Key with one rule value 5 nm lower in a copy of the kit's table
mkdir -p "$work/$(dirname $table)" "$work/$(dirname $models)"
cp "$PDK_ROOT/$models" "$work/$models"
sed 's/"Cnt_f": 0.11,/"Cnt_f": 0.105,/' "$PDK_ROOT/$table" >"$work/$table"
grep -q '"Cnt_f": 0.105,' "$work/$table" || { echo "cache_key: could not change Cnt_f" >&2; exit 1; }
changed=$(PDK_ROOT=$work "$engine" key "$problem" --template "$root/tech/template.json") || exit 1
echo "cache_key: key with Cnt_f 5 nm lower $changed"
[ "$changed" != "$first" ] || { echo "cache_key: a changed rule value kept the key" >&2; exit 1; }

# Key with an unchanged copy equals the kit's
cp "$PDK_ROOT/$table" "$work/$table"
same=$(PDK_ROOT=$work "$engine" key "$problem" --template "$root/tech/template.json") || exit 1
[ "$same" = "$first" ] || { echo "cache_key: an equal copy of the table changed the key" >&2; exit 1; }
echo "cache_key: passed"
