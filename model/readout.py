# Deck results
#
# The model's decks write one "name value" or "name = value" pair a line into a results file of their own. A value that
# ngspice could not compute (a failed meas keeps an old value, a missing vector prints an error line
# instead) must never reach the model, so every line is checked and every expected name must appear.
import math
import re

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)(?:\s*=\s*|\s+)(\S+)$")


def parse(text, expected=(), source="results"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{source}:{number}: expected 'name value', got {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{source}:{number}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{source}:{number}: {name} is {word}")
        if name in values:
            raise ValueError(f"{source}:{number}: {name} appears twice")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    return values


def read(path, expected=()):
    with open(path) as handle:
        return parse(handle.read(), expected, source=str(path))


def series(values, prefix, count):
    """values[prefix0] .. values[prefix{count-1}] as a list."""
    names = [f"{prefix}{index}" for index in range(count)]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return [values[name] for name in names]
