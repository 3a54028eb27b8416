"""Varactor arrays of sky130_fd_pr__cap_var_lvt fingers in two common-centroid halves, and the cells built on them."""

import dataclasses

from . import library, mim, rings, rules
from .magic import Box, GeneratorError, Layout, Placement

GENERATOR = "venro.layout.varactor"

# kit rules of the varactor, as Magic's sky130 rules and device generator give them
LENGTH_MIN = 180
WIDTH_MIN = 1000
CONTACT_SPACING_TO_GATE = 250
NWELL_ENCLOSURE_OF_POLY = 150
NWELL_SPACING = 1270
POLY_CONTACT_SPACING_TO_DIFF = 190
TAP_END_ENCLOSURE = 120
POLY_PAD = rules.CONTACT + 2 * rules.POLY_ENCLOSURE_OF_CONTACT

# wiring above and below the row, in nm from the edge of the diffusion
VIA_REGION = rules.VIA1 + 2 * rules.METAL_ENCLOSURE_OF_VIA1
VIA_SURROUND = 30
PAD_METAL = VIA_REGION + 2 * VIA_SURROUND
STRIP_METAL = rules.CONTACT + 2 * 30
BUS = PAD_METAL
WELL_BUS = 400
VIA2_REGION = rules.VIA2 + 2 * rules.METAL_ENCLOSURE_OF_VIA2
VIA2_INSET = rules.METAL3_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2
VIA2_SURROUND = rules.METAL2_END_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2
COLUMN = VIA2_REGION + 2 * VIA2_INSET
COLUMN_GAP = 600
BLOCK_GAP = 2000
# the two halves' gate buses run side by side along the whole row, so they keep well apart to couple little
BUS_GAP = 800
WELL_BUS_GAP = 500

TERMINALS = ("c0a", "c1a", "c0b", "c1b")


@dataclasses.dataclass(frozen=True)
class Sizes:
    width: int
    length: int
    fingers: int
    dummies: int
    nets: dict

    @property
    def pitch(self):
        return rules.CONTACT + 2 * CONTACT_SPACING_TO_GATE + self.length

    @property
    def shared_well(self):
        return self.nets["c1a"] == self.nets["c1b"]

    @property
    def order(self):
        """The gates from left to right: 'd' for a dummy, else the half. A B B A repeated is common centroid for any even count."""
        return "d" * self.dummies + "abba" * (self.fingers // 2) + "d" * self.dummies


def checked_sizes(cell, overrides=None):
    given = library.sizes(cell, overrides)
    nets = {terminal: given[terminal] for terminal in TERMINALS}
    for terminal, net in nets.items():
        if not isinstance(net, str) or not net.isidentifier() or net == "sub":
            raise GeneratorError(f"{terminal}: {net!r} is not a net name other than sub")
    if nets["c0a"] == nets["c0b"] or nets["c0a"] in (nets["c1a"], nets["c1b"]) or nets["c0b"] in (nets["c1a"], nets["c1b"]):
        raise GeneratorError(f"c0b: the halves' nets {nets} leave a gate on the other half's gate or on a well; "
                             "only c1a and c1b may share a net")
    sizes = Sizes(
        width=library.length_nm("width", given["width"], WIDTH_MIN),
        length=library.length_nm("length", given["length"], LENGTH_MIN),
        fingers=library.count("fingers", given["fingers"], 2),
        dummies=library.count("dummies", given["dummies"], 1),
        nets=nets,
    )
    if sizes.fingers % 2:
        raise GeneratorError(f"fingers: {sizes.fingers} per half cannot be split A B B A about one centre; give an even number")
    wanted = ports(library.CELLS[cell])
    if ports(given) != wanted:
        raise GeneratorError(f"{next(t for t in TERMINALS if given[t] != library.CELLS[cell][t])}: the ports of {cell} are fixed "
                             f"as {' '.join(wanted)}")
    return sizes


def ports(given):
    """The cell's ports in order: the gates and wells of both halves, then the substrate."""
    return list(dict.fromkeys(given[terminal] for terminal in ("c0a", "c0b", "c1a", "c1b"))) + ["sub"]


@dataclasses.dataclass
class Array:
    """A varactor array in its own frame, with the boxes that a cell connects to or labels."""

    layout: Layout
    columns: dict
    pads: dict
    well_buses: dict
    ring: Box


def snap(value):
    return -(-value // rules.GRID) * rules.GRID


def islands(sizes):
    """Runs of gates that share an n-well: the whole row when the halves share c1, else each run of one half with its dummies."""
    if sizes.shared_well:
        return [sizes.order]
    found, current = [], ""
    for gate in sizes.order:
        half = "a" if gate == "d" else gate
        if current and ("a" if current[-1] == "d" else current[-1]) != half:
            found.append(current)
            current = ""
        current += gate
    return found + [current]


def array(sizes):
    """The row of fingers in its n-well or wells, the gate and well wiring, and a p-tap ring around it all."""
    s, width = sizes, sizes.width
    layout = Layout("varactor")

    # rows of wiring beside each long edge of the diffusion, as distances from that edge: the gate pads with the
    # near gate bus over them, the far gate bus, and the well bus
    pad = POLY_CONTACT_SPACING_TO_DIFF + rules.CONTACT // 2
    reach = pad + rules.CONTACT // 2 + rules.POLY_ENCLOSURE_OF_CONTACT
    near = (pad - PAD_METAL // 2, pad + PAD_METAL // 2)
    far = (near[1] + BUS_GAP, near[1] + BUS_GAP + BUS)
    well = (far[1] + WELL_BUS_GAP, far[1] + WELL_BUS_GAP + WELL_BUS)

    def beside(end, low, high):
        return (width + low, width + high) if end == "top" else (-high, -low)

    gates, strips, x = [], [], 0
    for island in islands(s):
        diff = Box(x, 0, x + 2 * rules.DIFF_ENCLOSURE_OF_CONTACT + len(island) * s.pitch + rules.CONTACT, width)
        layout.paint("nsubdiff", diff)
        half = "a" if island[0] == "d" else island[0]
        for strip in range(len(island) + 1):
            left = x + rules.DIFF_ENCLOSURE_OF_CONTACT + strip * s.pitch
            strips.append((left, half))
            if strip < len(island):
                gates.append((left + rules.CONTACT + CONTACT_SPACING_TO_GATE, island[strip]))
        layout.paint("nwell", Box(diff.x0 - rules.NWELL_ENCLOSURE_OF_NTAP, -reach - NWELL_ENCLOSURE_OF_POLY,
                                  diff.x1 + rules.NWELL_ENCLOSURE_OF_NTAP, width + reach + NWELL_ENCLOSURE_OF_POLY))
        x = diff.x1 + NWELL_SPACING + 2 * rules.NWELL_ENCLOSURE_OF_NTAP
    row = layout.extent("nsubdiff")

    # well contacts, run up to the top well bus and down to the bottom one
    for left, half in strips:
        contact = Box(left, TAP_END_ENCLOSURE, left + rules.CONTACT, width - TAP_END_ENCLOSURE)
        layout.paint("nsubdiffcont", contact)
        layout.paint("viali", contact)
        layout.paint("locali", contact.grown(0, rules.LI_ENCLOSURE_OF_CONTACT))
        middle = left + rules.CONTACT // 2
        top = width + well[0] if s.shared_well or half == "a" else width
        bottom = -well[0] if s.shared_well or half == "b" else 0
        layout.paint("metal1", Box(middle - STRIP_METAL // 2, bottom, middle + STRIP_METAL // 2, top))

    # gates contacted at both ends, as the kit's model takes the gate resistance to be; A meets its near bus at
    # the top and B at the bottom, and each rises past the other's near bus to its far bus on the other side
    pads = {"a": [], "b": [], "d": []}
    for left, kind in gates:
        middle = left + s.length // 2
        ends = ("top",) if kind == "d" else ("top", "bottom")
        poly_low = -reach if "bottom" in ends else -rules.POLY_EXTENSION_OVER_GATE
        layout.paint("poly", Box(left, poly_low, left + s.length, width + reach))
        for end in ends:
            centre = beside(end, pad, pad)[0]
            contact = Box(middle - rules.CONTACT // 2, centre - rules.CONTACT // 2, middle + rules.CONTACT // 2, centre + rules.CONTACT // 2)
            layout.paint("poly", contact.grown((max(s.length, POLY_PAD) - rules.CONTACT) // 2, rules.POLY_ENCLOSURE_OF_CONTACT))
            layout.paint("polycont", contact)
            layout.paint("locali", contact.grown(0, rules.LI_ENCLOSURE_OF_CONTACT))
            layout.paint("viali", contact)
            metal = Box(middle - PAD_METAL // 2, centre - PAD_METAL // 2, middle + PAD_METAL // 2, centre + PAD_METAL // 2)
            if kind == "d":
                layout.paint("metal1", metal.union(Box(metal.x0, metal.y0, metal.x1, width + well[1])))
            elif (kind, end) in (("a", "top"), ("b", "bottom")):
                layout.paint("metal1", metal)
                layout.paint("via1", metal.grown(-VIA_SURROUND))
            else:
                low, high = beside(end, *far)
                layout.paint("metal1", metal.union(Box(metal.x0, low, metal.x1, high)))
                layout.paint("via1", Box(metal.x0, low, metal.x1, high).grown(-VIA_SURROUND))
            pads[kind].append((end, metal))

    # gate buses in metal2 across the row, joined at its ends by metal3 columns, A on the left and B on the right
    spans = {"a": [beside("top", *near), beside("bottom", *far)], "b": [beside("top", *far), beside("bottom", *near)]}
    columns = {}
    for half, pair in spans.items():
        x0 = row.x0 - COLUMN_GAP - COLUMN if half == "a" else row.x1 + COLUMN_GAP
        column = Box(x0, min(low for low, _ in pair) - VIA2_INSET, x0 + COLUMN, max(high for _, high in pair) + VIA2_INSET)
        for y0, y1 in pair:
            via = Box(column.x0 + VIA2_INSET, (y0 + y1 - VIA2_REGION) // 2, column.x1 - VIA2_INSET, (y0 + y1 + VIA2_REGION) // 2)
            layout.paint("metal2", Box(min(row.x0, via.x0 - VIA2_SURROUND), y0, max(row.x1, via.x1 + VIA2_SURROUND), y1))
            layout.paint("via2", via)
        layout.paint("metal3", column)
        columns[half] = column

    # well buses in metal1 across the row
    well_buses = {}
    if s.shared_well or any(half == "a" for _, half in strips):
        well_buses["top"] = Box(row.x0, width + well[0], row.x1, width + well[1])
    if s.shared_well or any(half == "b" for _, half in strips):
        well_buses["bottom"] = Box(row.x0, -well[1], row.x1, -well[0])
    for bus in well_buses.values():
        layout.paint("metal1", bus)

    contents = layout.extent("nwell").grown(rules.PTAP_SPACING_TO_NWELL).union(
        layout.extent("metal1", "locali").grown(rules.LI_SPACING))
    box = Box(-snap(-contents.x0), -snap(-contents.y0), snap(contents.x1), snap(contents.y1))
    ring = rings.ptap_ring(layout, box, contents=contents)
    return Array(layout, columns, pads, well_buses, ring)


def _labels(layout, drawn, nets):
    """One label a port: a gate pad of each half, each well bus, and the ring."""
    tops = [box for end, box in drawn.pads["a"] if end == "top"]
    bottoms = [box for end, box in drawn.pads["b"] if end == "bottom"]
    layout.pin(nets["c0a"], "metal1", tops[len(tops) // 2])
    layout.pin(nets["c0b"], "metal1", bottoms[len(bottoms) // 2])
    for end, terminal in (("top", "c1a"), ("bottom", "c1b")):
        if terminal == "c1b" and nets["c1b"] == nets["c1a"]:
            continue
        bus = drawn.well_buses[end]
        middle = bus.centre[0] // rules.GRID * rules.GRID
        layout.pin(nets[terminal], "metal1", Box(middle - bus.height // 2, bus.y0, middle + bus.height // 2, bus.y1))
    layout.pin("sub", "metal1", rings.label_box(drawn.ring))


def _array_cell(cell, overrides):
    sizes = checked_sizes(cell, overrides)
    drawn = array(sizes)
    layout = Layout(cell)
    layout.place(drawn.layout, Placement())
    _labels(layout, drawn, sizes.nets)
    return layout


def varactor_array(overrides=None):
    return _array_cell("varactor_array", overrides)


def cv_pair(overrides=None):
    return _array_cell("cv_pair", overrides)


def cb_varactor(overrides=None):
    """The varactor pair with a MIM DC block on each side: the blocks' bottom plates on the gates gp and gn, their
    top plates on the varactor gates cbp and cbn, and the varactor wells on band."""
    sizes = checked_sizes("cb_varactor", overrides)
    blocks = mim.block_sizes(library.sizes("cb_varactor", overrides), "block_")
    drawn = array(sizes)
    block = mim.bank(blocks, landing="right", top_pad=False)
    layout = mim.Layout("cb_varactor")
    layout.place(drawn.layout, Placement())
    _labels(layout, drawn, sizes.nets)

    # the p block to the left and the n block mirrored to the right, each landing level with the top of its column
    extent = block.layout.extent()
    for half, gate in (("a", "gp"), ("b", "gn")):
        column = drawn.columns[half]
        dy = column.y1 - block.landing.y1
        if half == "a":
            place = Placement(drawn.ring.x0 - BLOCK_GAP - extent.x1, dy)
        else:
            place = Placement(drawn.ring.x1 + BLOCK_GAP + extent.x1, dy, flip_x=True)
        layout.place(block.layout, place)
        landing = place.box(block.landing)
        layout.paint("metal3", landing.union(Box(column.x0, landing.y0, column.x1, landing.y1)))
        layout.pin(gate, "metal1", place.box(block.bottom_pad))
    return layout

