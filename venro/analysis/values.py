import math
import numbers
from collections.abc import Mapping

KINDS = {"g": "transconductance", "C": "capacitance", "L": "inductance"}
NAMED = {"gds": "output conductance"}


def kind(name):
    return NAMED.get(name) or KINDS.get(name[0], "value")


def number(name, value, label=None):
    """One positive, finite real number, or a ValueError that names it."""
    label = label or f"{kind(name)} {name}"
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{label} must be a number, got {value!r}")
    if not math.isfinite(float(value)):
        raise ValueError(f"{label} must be finite, got {value!r}")
    if value <= 0:
        raise ValueError(f"{label} must be positive, got {value!r}")
    return value


def read(names, values=None, keywords=None):
    """The element values named in names, taken from a dict, from keyword arguments or from both."""
    if values is None:
        values = {}
    if not isinstance(values, Mapping):
        raise ValueError(f"element values must be a dict of {', '.join(names)}, got {values!r}")
    keywords = keywords or {}
    twice = sorted(set(values) & set(keywords))
    if twice:
        raise ValueError(f"{', '.join(map(str, twice))} given both in the dict and as a keyword")
    given = {**values, **keywords}

    unknown = sorted(map(str, set(given) - set(names)))
    if unknown:
        raise ValueError(f"unknown element {', '.join(unknown)}, expected {', '.join(names)}")
    missing = [name for name in names if name not in given]
    if missing:
        verb = "is" if len(missing) == 1 else "are"
        raise ValueError(f"{', '.join(f'{kind(name)} {name}' for name in missing)} {verb} missing")
    return {name: number(name, given[name]) for name in names}
