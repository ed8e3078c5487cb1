# Sensitive-pair list reader

import re
from pathlib import Path

# Pair file words
NET_WORD = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.$/<>\[\]]*")
KEY_VALUE_WORD = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=([^=\s]+)")
STRIKE_TYPES = re.compile(r"[np]{2}")


class PairListError(Exception):
    """A pair list that is missing or holds a line of another shape"""


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PairListError("pair list not found: %s" % path)
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PairListError("cannot read pair list %s: %s" % (path, error))


def read_pairs(path):
    """Return [(first, second, [T, ...])] from a pair file, refusing any line of another shape."""
    text = read_text(path)
    pairs = []
    seen = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        where = "%s:%d" % (path, line_number)
        if line.startswith("#"):
            continue

        # Split the nets from the options
        words = line.split()
        if len(words) < 2:
            raise PairListError("%s: expected FIRST SECOND types=T[,T...] [key=value ...], got %r"
                               % (where, line))
        first, second = words[0], words[1]
        for net in (first, second):
            if not NET_WORD.fullmatch(net):
                raise PairListError("%s: %r is not a net name" % (where, net))
        options = {}
        for word in words[2:]:
            found = KEY_VALUE_WORD.fullmatch(word)
            if not found:
                raise PairListError("%s: %r is not a key=value word" % (where, word))
            if found.group(1) in options:
                raise PairListError("%s: key %s given twice" % (where, found.group(1)))
            options[found.group(1)] = found.group(2)

        # Read the strike types
        if "types" not in options:
            raise PairListError("%s: no types= word" % where)
        types = options["types"].split(",")
        for strike in types:
            if not STRIKE_TYPES.fullmatch(strike):
                raise PairListError("%s: strike type %r is not two letters n or p" % (where, strike))
            if types.count(strike) > 1:
                raise PairListError("%s: strike type %s given twice" % (where, strike))

        # Refuse a net paired with itself and a repeated pair
        if first == second:
            raise PairListError("%s: net %s is paired with itself" % (where, first))
        key = frozenset((first, second))
        if key in seen:
            raise PairListError("%s: pair %s %s repeats line %d" % (where, first, second, seen[key]))
        seen[key] = line_number
        pairs.append((first, second, types))
    if not pairs:
        raise PairListError("pair list %s has no pairs" % path)
    return pairs
