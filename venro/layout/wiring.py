"""Metal widths and cut counts for an average DC current, and the pieces of wiring that carry it."""

import dataclasses
import math

from . import rules
from .magic import Box


@dataclasses.dataclass(frozen=True)
class Cut:
    size: int
    spacing: int
    border: int


# cuts as Magic draws them in a contact region: squares of size, spacing between them, border to the region's edge
CUTS = {
    "mcon": Cut(rules.CONTACT, rules.MCON_SPACING, 0),
    "via1": Cut(rules.VIA1, rules.VIA1_SPACING, rules.METAL_ENCLOSURE_OF_VIA1),
    "via2": Cut(rules.VIA2, rules.VIA2_SPACING, rules.METAL_ENCLOSURE_OF_VIA2),
}


def snap(value, step=rules.GRID):
    return -(-value // step) * step


def width_for(layer, current):
    """The narrowest width on the grid whose metal carries current (mA)."""
    # a width that carries exactly the current is enough, so a rounding error of the division is dropped
    return snap(math.ceil(current / rules.CURRENT_PER_UM[layer] * 1000 - 1e-6))


def cuts_for(via, current):
    return max(1, math.ceil(current / rules.CURRENT_PER_CUT[via] - 1e-9))


def cuts_along(via, length):
    """The cuts that Magic puts in a line along a contact region's side of this length."""
    cut = CUTS[via]
    return max(0, (length - 2 * cut.border + cut.spacing) // (cut.size + cut.spacing))


def span(via, cuts):
    """The side of a contact region that holds this many cuts in a line."""
    cut = CUTS[via]
    return cuts * cut.size + (cuts - 1) * cut.spacing + 2 * cut.border


def cuts_in(via, box):
    return cuts_along(via, box.width) * cuts_along(via, box.height)


def carried(layer, size):
    """The current (mA) that a metal width (nm) or a number of cuts carries."""
    if layer in rules.CURRENT_PER_CUT:
        return size * rules.CURRENT_PER_CUT[layer]
    return size / 1000 * rules.CURRENT_PER_UM[layer]


def beside(loads, low, high):
    """The greater of the currents that reach the span from low to high along a bar, from its left and from its right.

    loads holds (position, current) pairs; a load inside the span reaches it directly."""
    left = sum(current for position, current in loads if position < low)
    right = sum(current for position, current in loads if position > high)
    return max(left, right)


@dataclasses.dataclass(frozen=True)
class Leg:
    """A wire or a group of cuts on the way from the devices to a port, with the current that it carries.

    A wire's width across the current is the width of its box when the current runs along y, else the height."""

    path: str
    part: str
    layer: str
    current: float
    box: Box
    along_y: bool = True
    owner: str = ""

    @property
    def size(self):
        if self.layer in CUTS:
            return cuts_in(self.layer, self.box)
        return self.box.width if self.along_y else self.box.height

    @property
    def limit(self):
        return carried(self.layer, self.size)

    @property
    def unit(self):
        return "cuts" if self.layer in CUTS else "nm"

    def placed(self, placement, owner):
        return dataclasses.replace(self, box=placement.box(self.box), owner=owner)
