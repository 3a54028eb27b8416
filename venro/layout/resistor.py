"""High-value poly resistors, one sky130_fd_pr__res_xhigh_po body in a p-tap ring of its own, or such a body in series
with a sky130_fd_pr__res_high_po trim in one ring.

A cell that places resistors of its own takes them from part():

    sizes = resistor.sizes_for(16.6e3, 0.69, trim=4.3e3)
    drawn = resistor.part(sizes)
    layout.place(drawn.layout, Placement(x, y))

and connects to Placement(x, y).box(drawn.a), .box(drawn.b) and .box(drawn.sub), all metal1, and with a trim also
to .box(drawn.t), the metal1 at the junction of the trim from a and the body to b. The ring's metal1 track is
closed, so wiring from a head leaves over the ring in metal2 or above.
"""

import dataclasses
import math

from . import library, rings, rules
from .magic import Box, GeneratorError, Layout, Placement

GENERATOR = "venro.layout.resistor"
PORTS = ["a", "b", "sub"]
TRIMMED_PORTS = PORTS + ["t"]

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

# the kit's model sky130_fd_pr__res_high_po in the same file, a plain resistor at its tnom of 30 C: the body is
# rs * (l + 0.247) / weff and both heads together one element of 345.8312 / (weff + 0.1558), weff = w - 0.001 less
# the same crowding term, all in um
TRIM_SHEET_OHMS = 325.0
TRIM_LENGTH_GAIN = 247
TRIM_WIDTH_LOSS = 1
TRIM_HEAD_OHM_UM = 345.8312
TRIM_HEAD_WIDTH = 155.8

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
# The body stands in a second column this far from the trim. The trim's RPM reaches 0.29 um beyond its poly and must
# keep 0.2 um from the xhigh_po body (rpm.7), and the strap to the junction runs between the columns.
COLUMN_GAP = 1000


@dataclasses.dataclass(frozen=True)
class Sizes:
    """Body width and drawn lengths of the body and the trim in nm, the trim zero for none. The kit's l is the drawn
    length plus EXTRACTED_GROWTH."""

    width_nm: int
    length_nm: int
    trim_length_nm: int = 0

    def __post_init__(self):
        if self.width_nm not in WIDTHS:
            raise GeneratorError(f"width: {_um(self.width_nm)} um is not one of the kit's widths "
                                 f"{', '.join(_um(width) for width in WIDTHS)} um")
        _check_length("length", "body", self.length_nm)
        if not _whole(self.trim_length_nm) or self.trim_length_nm:
            _check_length("trim", "trim", self.trim_length_nm)

    @property
    def model(self):
        return "sky130_fd_pr__res_xhigh_po_" + self._width_suffix

    @property
    def trim_model(self):
        return "sky130_fd_pr__res_high_po_" + self._width_suffix

    @property
    def _width_suffix(self):
        return f"{self.width_nm / 1000:.2f}".replace(".", "p")

    @property
    def model_length_um(self):
        """The kit's l, as Magic extracts it."""
        return (self.length_nm + EXTRACTED_GROWTH) / 1000

    @property
    def trim_model_length_um(self):
        return (self.trim_length_nm + EXTRACTED_GROWTH) / 1000 if self.trim_length_nm else 0.0

    @property
    def ohms(self):
        """The body's typical value at the kit's nominal 25 C, with no voltage across it or to the substrate."""
        return 2 * head_ohms(self.width_nm) + body_ohms(self.width_nm, self.length_nm + EXTRACTED_GROWTH)

    @property
    def trim_ohms(self):
        """The trim's typical value at its model's nominal 30 C."""
        if not self.trim_length_nm:
            return 0.0
        return trim_head_ohms(self.width_nm) + trim_body_ohms(self.width_nm, self.trim_length_nm + EXTRACTED_GROWTH)


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _check_length(name, part, length_nm):
    if not _whole(length_nm) or length_nm % rules.GRID:
        raise GeneratorError(f"{name}: {length_nm!r} nm is not a whole number on the {rules.GRID} nm grid")
    if length_nm + EXTRACTED_GROWTH < MODEL_LENGTH_MIN:
        raise GeneratorError(f"{name}: a {part} of {_um(length_nm)} um is below the kit's least l of "
                             f"{_um(MODEL_LENGTH_MIN)} um")
    if length_nm > LENGTH_MAX:
        raise GeneratorError(f"{name}: a {part} of {_um(length_nm)} um is longer than the straight body "
                             f"of {_um(LENGTH_MAX)} um that this generator draws")


def _um(nm):
    return f"{nm / 1000:g}"


def effective_width_nm(width_nm):
    return width_nm - WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - width_nm, 0)


def head_ohms(width_nm):
    """One head."""
    return HEAD_OHM_UM / ((effective_width_nm(width_nm) + HEAD_WIDTH) / 1000)


def body_ohms(width_nm, model_length_nm):
    return SHEET_OHMS * (model_length_nm - LENGTH_LOSS) / effective_width_nm(width_nm)


def trim_effective_width_nm(width_nm):
    return width_nm - TRIM_WIDTH_LOSS - CROWDING * max(CROWDING_WIDTH - width_nm, 0)


def trim_head_ohms(width_nm):
    """Both heads of the trim."""
    return TRIM_HEAD_OHM_UM / ((trim_effective_width_nm(width_nm) + TRIM_HEAD_WIDTH) / 1000)


def trim_body_ohms(width_nm, model_length_nm):
    return TRIM_SHEET_OHMS * (model_length_nm + TRIM_LENGTH_GAIN) / trim_effective_width_nm(width_nm)


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def sizes_for(ohms, width_um, trim=0):
    """The Sizes whose typical values are ohms for the body and trim for the trim at the given kit width, each
    length rounded to the 5 nm grid. A trim of zero draws none."""
    if not _number(ohms) or ohms <= 0:
        raise GeneratorError(f"ohms: {ohms!r} is not a positive number")
    if not _number(trim) or trim < 0:
        raise GeneratorError(f"trim: {trim!r} is neither zero nor a positive number")
    width_nm = library.length_nm("width", width_um)
    if width_nm not in WIDTHS:
        raise GeneratorError(f"width: {width_um} um is not one of the kit's widths "
                             f"{', '.join(_um(width) for width in WIDTHS)} um")
    model_length = (ohms - 2 * head_ohms(width_nm)) * effective_width_nm(width_nm) / SHEET_OHMS + LENGTH_LOSS
    length_nm = _drawn_length("ohms", "body", ohms, width_um, model_length)
    if not trim:
        return Sizes(width_nm, length_nm)

    trim_model_length = (trim - trim_head_ohms(width_nm)) * trim_effective_width_nm(width_nm) / TRIM_SHEET_OHMS - TRIM_LENGTH_GAIN
    return Sizes(width_nm, length_nm, _drawn_length("trim", "trim", trim, width_um, trim_model_length))


def _drawn_length(parameter, part, ohms, width_um, model_length):
    """The drawn length in nm on the grid for the kit's l of model_length nm, refused outside the kit and the generator."""
    length_nm = round((model_length - EXTRACTED_GROWTH) / rules.GRID) * rules.GRID
    if model_length < MODEL_LENGTH_MIN:
        raise GeneratorError(f"{parameter}: {ohms:g} ohm at a width of {width_um} um needs an l of {model_length / 1000:.3g} um, "
                             f"below the kit's least l of {_um(MODEL_LENGTH_MIN)} um")
    if length_nm > LENGTH_MAX:
        raise GeneratorError(f"{parameter}: {ohms:g} ohm at a width of {width_um} um needs a {part} of {_um(length_nm)} um, "
                             f"longer than the straight body of {_um(LENGTH_MAX)} um that this generator draws")
    return length_nm


def checked_sizes(cell_or_dict, overrides=None):
    """Sizes from a library cell's ohms, width and trim, with overrides, or from a dict that holds the first two and
    perhaps a trim."""
    if isinstance(cell_or_dict, str):
        given = library.sizes(cell_or_dict, overrides)
    else:
        given = dict(cell_or_dict)
        given.update(overrides or {})
    missing = [name for name in ("ohms", "width") if name not in given]
    if missing:
        raise GeneratorError(f"{missing[0]}: no such size given (a resistor needs ohms and width)")
    return sizes_for(given["ohms"], given["width"], given.get("trim", 0))


def ports(given):
    """The ports of a cell with the given library sizes."""
    return TRIMMED_PORTS if given.get("trim") else PORTS


def schematic_sizes(cell, overrides=None):
    """The sizes that the schematic template adds to the library's: the kit's l of the body and of a trim in um."""
    sizes = checked_sizes(cell, overrides)
    found = {"length": sizes.model_length_um}
    if sizes.trim_length_nm:
        found["trim_length"] = sizes.trim_model_length_um
    return found


@dataclasses.dataclass
class Part:
    """A resistor in its own frame, the ring's outer corner at the origin.

    a is the metal1 over the lower head of the first column, the trim's if there is one, and b that over the body's
    upper head. ring is the outer edge of the p-tap ring, sub a metal1 square on the ring's track, on the left side
    at mid height, and t the metal1 strap between the trim and the body, None without a trim."""

    layout: Layout
    a: Box
    b: Box
    ring: Box
    sub: Box
    t: Box | None = None


def _column(layout, layer, x, y, width, length):
    """A body of layer upright between two heads, each head with mcon and metal1 over it. Returns the heads and
    the metal1 over them, lower first."""
    heads = [Box(x, y, x + width, y + HEAD), Box(x, y + HEAD + length, x + width, y + 2 * HEAD + length)]
    layout.paint(layer, Box(x, y + HEAD, x + width, y + HEAD + length))
    metals = []
    for head in heads:
        layout.paint("xpolycontact", head)
        via = Box(head.x0 + VIA_INSET_ACROSS, head.y0 + VIA_INSET_ALONG, head.x1 - VIA_INSET_ACROSS, head.y1 - VIA_INSET_ALONG)
        layout.paint("viali", via)
        metal = via.grown(METAL_ACROSS, METAL_ALONG)
        layout.paint("metal1", metal)
        metals.append(metal)
    return heads, metals


def part(sizes):
    """The body upright between its two heads in a p-tap ring. With a trim, the trim stands upright from a, the body
    in a second column to its right up to b, and a metal1 strap between the columns joins the trim's upper head to
    the body's lower head."""
    width = sizes.width_nm
    layout = Layout("resistor")
    x0 = y0 = rings.track_nm() + CLEARANCE
    if not sizes.trim_length_nm:
        heads, metals = _column(layout, "xpolyres", x0, y0, width, sizes.length_nm)
        a, b, strap = metals[0], metals[1], None
    else:
        # trim, body and the strap, which keeps its spacing from a beside it and from b at any height
        heads, first = _column(layout, "ppolyres", x0, y0, width, sizes.trim_length_nm)
        body_heads, second = _column(layout, "xpolyres", x0 + width + COLUMN_GAP, y0, width, sizes.length_nm)
        strap = Box(first[0].x1 + rules.METAL1_SPACING, second[0].y0, second[1].x0 - rules.METAL1_SPACING, first[1].y1)
        layout.paint("metal1", strap)
        layout.paint("metal1", Box(first[1].x0, first[1].y0, strap.x1, first[1].y1))
        layout.paint("metal1", Box(strap.x0, second[0].y0, second[0].x1, second[0].y1))
        heads += body_heads
        a, b = first[0], second[1]

    # the ring at the least clearance from the resistor
    contents = heads[0]
    for head in heads[1:]:
        contents = contents.union(head)
    ring = rings.ptap_ring(layout, contents.grown(CLEARANCE), contents=contents)
    return Part(layout, a, b, ring, rings.label_box(ring), strap)


def _cell(cell, overrides):
    sizes = checked_sizes(cell, overrides)
    if bool(library.CELLS[cell].get("trim")) != bool(sizes.trim_length_nm):
        raise GeneratorError(f"trim: {cell} has the ports {', '.join(ports(library.CELLS[cell]))}, which a trim of "
                             f"zero does not draw")
    drawn = part(sizes)
    layout = Layout(cell)
    layout.place(drawn.layout, Placement())
    layout.pin("a", "metal1", drawn.a)
    layout.pin("b", "metal1", drawn.b)
    layout.pin("sub", "metal1", drawn.sub)
    if drawn.t is not None:
        layout.pin("t", "metal1", drawn.t)
    return layout


def res_bias_gate(overrides=None):
    return _cell("res_bias_gate", overrides)


def res_bias_band(overrides=None):
    return _cell("res_bias_band", overrides)


def res_bias_mid(overrides=None):
    return _cell("res_bias_mid", overrides)

