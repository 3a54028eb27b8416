"""A static CMOS inverter as a part that a cell places: one nfet over a p-tap strip and one pfet under an n-tap strip
in its own n-well, on one poly gate."""

import dataclasses

from . import library, rings, rules
from .magic import Box, Layout

# the input's poly contact sits in the gap between the two diffusions, to the left of the gate
GAP = 720
# metal around a contact or via1 region
VIA_REGION = rules.VIA1 + 2 * rules.METAL_ENCLOSURE_OF_VIA1
STRIP_METAL = rules.CONTACT + 2 * 30
TAP = 290
NWELL_ENCLOSURE_OF_PDIFF = 180
NDIFF_SPACING_TO_NWELL = 340
TAP_SPACING_TO_DIFF = 270


@dataclasses.dataclass(frozen=True)
class Sizes:
    nfet_width: int
    pfet_width: int
    length: int


@dataclasses.dataclass
class Inverter:
    """The inverter in its own frame, with the metal1 boxes that a cell connects to."""

    layout: Layout
    input: Box
    output: Box
    vdd: Box
    vss: Box
    well: Box


def checked_sizes(given, prefix="inverter_"):
    """Sizes from the entries named prefix + nfet_width, pfet_width and length, in um."""
    sizes = Sizes(
        nfet_width=library.length_nm(prefix + "nfet_width", given[prefix + "nfet_width"], rules.NFET_WIDTH_MIN),
        pfet_width=library.length_nm(prefix + "pfet_width", given[prefix + "pfet_width"], rules.NFET_WIDTH_MIN),
        length=library.length_nm(prefix + "length", given[prefix + "length"], rules.NFET_LENGTH_MIN),
    )
    return sizes


def part(sizes):
    """The nfet at the bottom with its source down to the p-tap strip, the pfet above with its source up to the
    n-tap strip, the drains joined on the right in metal1 and the input contacted to the left of the gate."""
    s = sizes
    layout = Layout("inverter")
    cut = rules.DIFF_ENCLOSURE_OF_CONTACT
    gate_x = cut + rules.CONTACT + rules.CONTACT_SPACING_TO_GATE
    drain_x = gate_x + s.length + rules.CONTACT_SPACING_TO_GATE
    width = drain_x + rules.CONTACT + cut
    pdiff_y = s.nfet_width + GAP
    top = pdiff_y + s.pfet_width

    # diffusions and the gate
    layout.paint("ndiff", Box(0, 0, width, s.nfet_width))
    layout.paint("pdiff", Box(0, pdiff_y, width, top))
    layout.paint("poly", Box(gate_x, -rules.POLY_EXTENSION_OVER_GATE, gate_x + s.length, top + rules.POLY_EXTENSION_OVER_GATE))

    # input contact
    reach = rules.POLY_CONTACT_SPACING_TO_DIFF + rules.CONTACT + rules.POLY_ENCLOSURE_OF_CONTACT
    middle = s.nfet_width + GAP // 2
    half = rules.CONTACT // 2 + rules.POLY_ENCLOSURE_OF_CONTACT
    layout.paint("poly", Box(-reach, middle - half, gate_x + s.length, middle + half))
    contact = Box(-rules.POLY_CONTACT_SPACING_TO_DIFF - rules.CONTACT, middle - rules.CONTACT // 2,
                  -rules.POLY_CONTACT_SPACING_TO_DIFF, middle + rules.CONTACT // 2)
    layout.paint("polycont", contact)
    layout.paint("locali", contact.grown(0, rules.LI_ENCLOSURE_OF_CONTACT))
    layout.paint("viali", contact)
    input_pad = contact.grown(60, 80)
    layout.paint("metal1", input_pad)

    # taps below and above
    left = -reach
    vss = Box(left, -TAP_SPACING_TO_DIFF - TAP, width, -TAP_SPACING_TO_DIFF)
    vdd = Box(left, top + TAP_SPACING_TO_DIFF, width, top + TAP_SPACING_TO_DIFF + TAP)
    ends = (rings.TAP_END_ENCLOSURE, rings.TAP_END_ENCLOSURE)
    rings.tap_strip(layout, vss, "psubdiff", "psubdiffcont", ends)
    rings.tap_strip(layout, vdd, "nsubdiff", "nsubdiffcont", ends)
    well = Box(left, pdiff_y, width, vdd.y1).grown(NWELL_ENCLOSURE_OF_PDIFF)
    layout.paint("nwell", well)
    if well.y0 - s.nfet_width < NDIFF_SPACING_TO_NWELL:
        raise AssertionError("the n-well comes too close to the nfet")

    # contact strips, sources to their taps and drains joined
    for y0, y1, diffc in ((0, s.nfet_width, "ndiffc"), (pdiff_y, top, "pdiffc")):
        for x in (cut, drain_x):
            strip = Box(x, y0 + cut, x + rules.CONTACT, y1 - cut)
            layout.paint(diffc, strip)
            layout.paint("viali", strip)
            layout.paint("locali", strip.grown(0, rules.LI_ENCLOSURE_OF_CONTACT))
    centre = cut + rules.CONTACT // 2
    layout.paint("metal1", Box(centre - STRIP_METAL // 2, vss.y0, centre + STRIP_METAL // 2, s.nfet_width))
    layout.paint("metal1", Box(centre - STRIP_METAL // 2, pdiff_y, centre + STRIP_METAL // 2, vdd.y1))
    centre = drain_x + rules.CONTACT // 2
    output = Box(centre - STRIP_METAL // 2, 0, centre + STRIP_METAL // 2, top)
    layout.paint("metal1", output)
    return Inverter(layout, input_pad, output, vdd, vss, well)
