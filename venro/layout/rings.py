"""Closed guard rings around a box: p-tap, n-tap in n-well, and deep n-well with its n-well and n-tap rings."""

from . import library, rules
from .magic import Box, GeneratorError, Layout

GENERATOR = "venro.layout.rings"

# contact strips stop this far short of the ring's corners, so that the strips of two sides keep licon and mcon spacing
CORNER_CLEARANCE = 200
# licon.7 wants 0.12 um of tap beyond a tap contact in one direction
TAP_END_ENCLOSURE = 120


def track_nm():
    return library.length_nm("ring track", library.RING_TRACK, rules.CONTACT + 2 * rules.TAP_ENCLOSURE_OF_CONTACT)


def _check_box(box, contents):
    if box.width <= 0 or box.height <= 0:
        raise GeneratorError(f"box: {box.width / 1000:g} by {box.height / 1000:g} um holds nothing")
    if contents is not None and not box.contains(contents):
        raise GeneratorError(f"box: {box.width / 1000:g} by {box.height / 1000:g} um is smaller than its contents, "
                             f"{contents.width / 1000:g} by {contents.height / 1000:g} um with clearance")


def _tap_ring(layout, box, diffusion, contact):
    """Tap, contacts, li and a metal1 track in one closed ring just outside box. Returns the ring's outer edge."""
    track = track_nm()
    outer = box.grown(track)
    side = (track - rules.CONTACT) // 2
    for layer in (diffusion, "locali", "metal1"):
        layout.ring(layer, outer, track)
    along = outer.x0 + side + rules.CONTACT + CORNER_CLEARANCE, outer.x1 - side - rules.CONTACT - CORNER_CLEARANCE
    for y in (outer.y0 + side, outer.y1 - side - rules.CONTACT):
        for layer in (contact, "viali"):
            layout.paint(layer, Box(along[0], y, along[1], y + rules.CONTACT))
    for x in (outer.x0 + side, outer.x1 - side - rules.CONTACT):
        for layer in (contact, "viali"):
            layout.paint(layer, Box(x, outer.y0 + TAP_END_ENCLOSURE, x + rules.CONTACT, outer.y1 - TAP_END_ENCLOSURE))
    return outer


def tap_strip(layout, box, diffusion, contact, ends):
    """A straight tap along the longer side of box, with contacts, li and metal1 over it.

    ends gives how far the contacts stay from each end of the strip."""
    track = min(box.width, box.height)
    side = (track - rules.CONTACT) // 2
    if box.height >= box.width:
        cut = Box(box.x0 + side, box.y0 + ends[0], box.x1 - side, box.y1 - ends[1])
    else:
        cut = Box(box.x0 + ends[0], box.y0 + side, box.x1 - ends[1], box.y1 - side)
    for layer in (diffusion, "locali", "metal1"):
        layout.paint(layer, box)
    for layer in (contact, "viali"):
        layout.paint(layer, cut)


def ptap_ring(layout, box, contents=None):
    """A p-tap ring on the substrate or p-well around box. Returns its outer edge."""
    _check_box(box, contents)
    return _tap_ring(layout, box, "psubdiff", "psubdiffcont")


def ntap_ring(layout, box, contents=None):
    """An n-tap ring around box, in an n-well that fills the ring and box. Returns the n-well's outer edge."""
    _check_box(box, contents)
    well = box.grown(track_nm() + rules.NWELL_ENCLOSURE_OF_NTAP)
    layout.paint("nwell", well)
    _tap_ring(layout, box, "nsubdiff", "nsubdiffcont")
    return well


def dnw_ring(layout, box, contents=None):
    """Deep n-well under box, the n-well ring over its edge and an n-tap ring in that n-well.

    Returns (the n-well's outer edge, the n-tap ring's outer edge)."""
    _check_box(box, contents)
    band = rules.NWELL_ENCLOSURE_OF_DNWELL + rules.DNWELL_ENCLOSURE_OF_NWELL_HOLE
    layout.paint("dnwell", box.grown(rules.DNWELL_ENCLOSURE_OF_NWELL_HOLE))
    well = box.grown(band)
    layout.ring("nwell", well, band)
    offset = (band - track_nm()) // 2 // rules.GRID * rules.GRID
    taps = _tap_ring(layout, box.grown(offset), "nsubdiff", "nsubdiffcont")
    return well, taps


def label_box(ring_outer):
    """A square on the middle of the left side of a ring's metal1 track."""
    track = track_nm()
    low = ((ring_outer.y0 + ring_outer.y1) // 2 - track // 2) // rules.GRID * rules.GRID
    return Box(ring_outer.x0, low, ring_outer.x0 + track, low + track)


def _default_box(cell, overrides):
    sizes = library.sizes(cell, overrides)
    return Box(0, 0, library.length_nm("width", sizes["width"], rules.GRID), library.length_nm("height", sizes["height"], rules.GRID))


def ring_ptap(overrides=None):
    layout = Layout("ring_ptap")
    outer = ptap_ring(layout, _default_box("ring_ptap", overrides))
    layout.pin("sub", "metal1", label_box(outer))
    return layout


def ring_ntap(overrides=None):
    layout = Layout("ring_ntap")
    box = _default_box("ring_ntap", overrides)
    ntap_ring(layout, box)
    layout.pin("well", "metal1", label_box(box.grown(track_nm())))
    return layout


def ring_dnw(overrides=None):
    layout = Layout("ring_dnw")
    box = _default_box("ring_dnw", overrides)
    if min(box.width, box.height) + 2 * rules.DNWELL_ENCLOSURE_OF_NWELL_HOLE < rules.DNWELL_WIDTH:
        narrow = "width" if box.width <= box.height else "height"
        raise GeneratorError(f"{narrow}: a box of {box.width / 1000:g} by {box.height / 1000:g} um gives deep n-well "
                             f"under the minimum width of {rules.DNWELL_WIDTH / 1000:g} um")
    _, taps = dnw_ring(layout, box)
    layout.pin("dnw", "metal1", label_box(taps))
    return layout
