"""High-value poly resistors, one sky130_fd_pr__res_xhigh_po body in a p-tap ring of its own.

A cell that places resistors of its own takes them from part():

    sizes = resistor.sizes_for(20e3, 0.69)
    drawn = resistor.part(sizes)
    layout.place(drawn.layout, Placement(x, y))

and connects to Placement(x, y).box(drawn.a), .box(drawn.b) and .box(drawn.sub), all metal1. The ring's
metal1 track is closed, so wiring from a head leaves over the ring in metal2 or above.
"""

import dataclasses
import math

from . import library, rings, rules
from .magic import Box, GeneratorError, Layout, Placement

GENERATOR = "venro.layout.resistor"
PORTS = ["a", "b", "sub"]

# the kit's discrete body widths, each extracted as sky130_fd_pr__res_xhigh_po_WpWW
WIDTHS = (350, 690, 1410, 2850, 5730)

# the kit's model sky130_fd_pr__res_xhigh_po, which its width-specific devices call in the combined models that
# are simulated (continuous/models_resistors.spice): the body is rs * (l - 0.0592) / weff and each of the two
# heads 188.2 / (weff + 1.41), weff = w - 0.056 less 0.0672 for each um of width below 0.69, all in um
SHEET_OHMS = 2000.0
LENGTH_LOSS = 59.2
WIDTH_LOSS = 56
CROWDING = 0.0672
CROWDING_WIDTH = 690
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1410

# Magic extracts l as the drawn body plus 0.16 um (l=l+0.16 in the device lines of sky130A.tech), and the
# kit's own generator draws a body 0.16 um shorter than the l it is given
EXTRACTED_GROWTH = 160
# least l of the kit's device generator
MODEL_LENGTH_MIN = 500
# the body is drawn straight; a longer one would need folding
LENGTH_MAX = 100000

# heads: xpolycontact 2.16 um long (licon.1c with li.5), mcon strip and metal1 over it
HEAD = 2160
VIA_INSET_ACROSS = 80
VIA_INSET_ALONG = 90
METAL_ACROSS = 30
METAL_ALONG = 60
# poly.9: resistor and heads to any diffusion, the ring's tap included
CLEARANCE = 480


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Body width and drawn body length in nm. The kit's l is the drawn length plus EXTRACTED_GROWTH."""

    width_nm: int
    length_nm: int

    def __post_init__(self):
        if self.width_nm not in WIDTHS:
            raise GeneratorError(f"width: {_um(self.width_nm)} um is not one of the kit's widths "
                                 f"{', '.join(_um(width) for width in WIDTHS)} um")
        if isinstance(self.length_nm, bool) or not isinstance(self.length_nm, int) or self.length_nm % rules.GRID:
            raise GeneratorError(f"length: {self.length_nm!r} nm is not a whole number on the {rules.GRID} nm grid")
        if self.length_nm + EXTRACTED_GROWTH < MODEL_LENGTH_MIN:
            raise GeneratorError(f"length: a body of {_um(self.length_nm)} um is below the kit's least l of "
                                 f"{_um(MODEL_LENGTH_MIN)} um")
        if self.length_nm > LENGTH_MAX:
            raise GeneratorError(f"length: a body of {_um(self.length_nm)} um is longer than the straight body "
                                 f"of {_um(LENGTH_MAX)} um that this generator draws")

    @property
    def model(self):
        return "sky130_fd_pr__res_xhigh_po_" + f"{self.width_nm / 1000:.2f}".replace(".", "p")

    @property
    def model_length_um(self):
        """The kit's l, as Magic extracts it."""
        return (self.length_nm + EXTRACTED_GROWTH) / 1000

    @property
    def ohms(self):
        """The kit's typical value at its nominal 25 C, with no voltage across the body or to the substrate."""
        return 2 * head_ohms(self.width_nm) + body_ohms(self.width_nm, self.length_nm + EXTRACTED_GROWTH)


def _um(nm):
    return f"{nm / 1000:g}"


def effective_width_nm(width_nm):
    return width_nm - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - width_nm, 0)


def head_ohms(width_nm):
    """One head."""
    return HEAD_OHM_UM / ((effective_width_nm(width_nm) + HEAD_WIDTH) / 1000)


def body_ohms(width_nm, model_length_nm):
    return SHEET_OHMS * (model_length_nm - LENGTH_LOSS) / effective_width_nm(width_nm)


def sizes_for(ohms, width_um):
    """The Sizes whose typical value is ohms at the given kit width, the body rounded to the 5 nm grid."""
    if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms <= 0:
        raise GeneratorError(f"ohms: {ohms!r} is not a positive number")
    width_nm = library.length_nm("width", width_um)
    if width_nm not in WIDTHS:
        raise GeneratorError(f"width: {width_um} um is not one of the kit's widths "
                             f"{', '.join(_um(width) for width in WIDTHS)} um")
    model_length = (ohms - 2 * head_ohms(width_nm)) * effective_width_nm(width_nm) / SHEET_OHMS + LENGTH_LOSS
    length_nm = round((model_length - EXTRACTED_GROWTH) / rules.GRID) * rules.GRID
    if model_length < MODEL_LENGTH_MIN:
        raise GeneratorError(f"ohms: {ohms:g} ohm at a width of {width_um} um needs an l of {model_length / 1000:.3g} um, "
                             f"below the kit's least l of {_um(MODEL_LENGTH_MIN)} um")
    if length_nm > LENGTH_MAX:
        raise GeneratorError(f"ohms: {ohms:g} ohm at a width of {width_um} um needs a body of {_um(length_nm)} um, "
                             f"longer than the straight body of {_um(LENGTH_MAX)} um that this generator draws")
    return Sizes(width_nm, length_nm)


def checked_sizes(cell_or_dict, overrides=None):
    """Sizes from a library cell's ohms and width, with overrides, or from a dict that holds those two."""
    if isinstance(cell_or_dict, str):
        given = library.sizes(cell_or_dict, overrides)
    else:
        given = dict(cell_or_dict)
        given.update(overrides or {})
    missing = [name for name in ("ohms", "width") if name not in given]
    if missing:
        raise GeneratorError(f"{missing[0]}: no such size given (a resistor needs ohms and width)")
    return sizes_for(given["ohms"], given["width"])


def schematic_sizes(cell, overrides=None):
    """The sizes that the schematic template adds to the library's: the kit's l in um."""
    return {"length": checked_sizes(cell, overrides).model_length_um}


@dataclasses.dataclass
class Part:
    """A resistor in its own frame, the ring's outer corner at the origin.

    a and b are the metal1 over the lower and upper head, ring is the outer edge of the p-tap ring, and
    sub is a metal1 square on the ring's track, on the left side at mid height."""

    layout: Layout
    a: Box
    b: Box
    ring: Box
    sub: Box


def part(sizes):
    """The body upright between its two heads, each head with mcon and metal1 over it, in a p-tap ring."""
    width, length = sizes.width_nm, sizes.length_nm
    layout = Layout("resistor")
    track = rings.track_nm()
    x0 = y0 = track + CLEARANCE

    # heads below and above the body
    heads = [Box(x0, y0, x0 + width, y0 + HEAD), Box(x0, y0 + HEAD + length, x0 + width, y0 + 2 * HEAD + length)]
    layout.paint("xpolyres", Box(x0, y0 + HEAD, x0 + width, y0 + HEAD + length))
    metals = []
    for head in heads:
        layout.paint("xpolycontact", head)
        via = Box(head.x0 + VIA_INSET_ACROSS, head.y0 + VIA_INSET_ALONG, head.x1 - VIA_INSET_ACROSS, head.y1 - VIA_INSET_ALONG)
        layout.paint("viali", via)
        metal = via.grown(METAL_ACROSS, METAL_ALONG)
        layout.paint("metal1", metal)
        metals.append(metal)

    # the ring at the least clearance from the resistor
    contents = heads[0].union(heads[1])
    ring = rings.ptap_ring(layout, contents.grown(CLEARANCE), contents=contents)
    return Part(layout, metals[0], metals[1], ring, rings.label_box(ring))


def _cell(cell, overrides):
    drawn = part(checked_sizes(cell, overrides))
    layout = Layout(cell)
    layout.place(drawn.layout, Placement())
    layout.pin("a", "metal1", drawn.a)
    layout.pin("b", "metal1", drawn.b)
    layout.pin("sub", "metal1", drawn.sub)
    return layout


def res_bias_gate(overrides=None):
    return _cell("res_bias_gate", overrides)


def res_bias_band(overrides=None):
    return _cell("res_bias_band", overrides)


def res_bias_mid(overrides=None):
    return _cell("res_bias_mid", overrides)

