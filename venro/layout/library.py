"""Sizes of the library's cells, shared by the layout generators and the schematic templates. Lengths are in um, currents in mA."""

from .magic import GeneratorError

# width of a guard ring's tap, li and metal1 track
RING_TRACK = 0.29

CELLS = {
    "ring_ptap": {"width": 5.0, "height": 5.0},
    "ring_ntap": {"width": 5.0, "height": 5.0},
    "ring_dnw": {"width": 5.0, "height": 5.0},
    # current is the DC current of each device, which the wiring is sized for
    "pair_nr": {"width": 5.0, "length": 0.15, "fingers": 16, "islands": 4, "dummies": 1, "current": 2.35},
}


def sizes(cell, overrides=None):
    """The cell's sizes, with overrides applied. An unknown name is refused."""
    found = dict(CELLS[cell])
    for key, value in (overrides or {}).items():
        if key not in found:
            raise GeneratorError(f"{key}: {cell} has no such size (it has {', '.join(found)})")
        found[key] = value
    return found


def length_nm(name, value, minimum=0):
    """A length in um as whole nanometres on the manufacturing grid."""
    number = _number(name, value)
    nm = round(number * 1000)
    if abs(nm - number * 1000) > 1e-6 or nm % 5:
        raise GeneratorError(f"{name}: {value} um is off the 5 nm grid")
    if nm < minimum:
        raise GeneratorError(f"{name}: {value} um is below the minimum of {minimum / 1000:g} um")
    return nm


def count(name, value, minimum=0):
    number = _number(name, value)
    if number != int(number):
        raise GeneratorError(f"{name}: {value} is not a whole number")
    if number < minimum:
        raise GeneratorError(f"{name}: {value} is below the minimum of {minimum}")
    return int(number)


def current_ma(name, value):
    return float(_number(name, value))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise GeneratorError(f"{name}: {value!r} is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise GeneratorError(f"{name}: {value!r} is not a finite number")
    if value < 0:
        raise GeneratorError(f"{name}: {value} is negative")
    return value
