"""Binary banks of sky130_fd_pr__cap_mim_m3_1 units, each branch with an nfet switch to ground or with none."""

import dataclasses

from . import library, magic, rings, rules
from .magic import Box, GeneratorError, Placement

GENERATOR = "venro.layout.mim"

# the layers above metal3, painted after the shared order so that no plain layer covers a contact
UPPER_LAYERS = ["metal4", "mimcap", "via3", "mimcapcontact"]

# kit rules of the MIM capacitor; the unit minimum is that of Magic's sky130 device generator
UNIT_MIN = 2000
PLATE_SPACING = 1200
CAPM_SPACING_TO_METAL3 = 1340
CAPM_SPACING_TO_VIA3 = 140
VIA3 = 200
VIA3_REGION = VIA3 + 2 * 60
METAL4_ENCLOSURE_OF_VIA3 = 65
# via3.5 asks 0.09 um of metal3 beyond the cut on two adjacent sides
LANDING_SURROUND = 40

# unit geometry: the bottom plate around each MIM, its contact inside it, and the metal4 top over it
PLATE_RIM = 200
CONTACT_INSET = 200
TOP_INSET = 100
# a dummy's bottom plate reaches past its outer side, where one via3 shorts it to its top
DUMMY_REACH = CAPM_SPACING_TO_VIA3 + 60 + VIA3_REGION

# a bottom plate leaves by a metal3 tab in the gap to the right of its unit, which keeps the spacing to the next
# unit's MIM and plate on both sides
TAB = 400
GAP_X = TAB + 2 * max(PLATE_SPACING + PLATE_RIM, CAPM_SPACING_TO_METAL3)
GAP_Y = PLATE_SPACING + 2 * PLATE_RIM
BUS = 400
BUS_SPACING = 300

# switches
SWITCH_LENGTH_MIN = rules.NFET_LENGTH_MIN
SWITCH_WIDTH_MIN = rules.NFET_WIDTH_MIN
GATE_BAR = rules.CONTACT + 2 * rules.POLY_ENCLOSURE_OF_CONTACT
STRIP_METAL = rules.CONTACT + 2 * 30
SWITCH_GAP = 1000
VIA_REGION = rules.VIA1 + 2 * rules.METAL_ENCLOSURE_OF_VIA1
VIA_SURROUND = 30
VIA2_REGION = rules.VIA2 + 2 * rules.METAL_ENCLOSURE_OF_VIA2
VIA2_INSET = rules.METAL3_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2
VIA2_SURROUND = rules.METAL2_END_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2


class Layout(magic.Layout):
    """The shared layout writer with metal4, via3 and the MIM layers added."""

    def paint(self, layer, box):
        if layer not in UPPER_LAYERS:
            return super().paint(layer, box)
        for value in (box.x0, box.y0, box.x1, box.y1):
            if value % rules.GRID:
                raise ValueError(f"{layer} {box} is off the {rules.GRID} nm grid")
        if box.width and box.height:
            self.shapes.append((layer, box))

    def tcl(self, generator, ports):
        lines = super().tcl(generator, ports).split("\n")
        upper = [f"rect {layer} {magic.um(box.x0)} {magic.um(box.y0)} {magic.um(box.x1)} {magic.um(box.y1)}"
                 for layer in UPPER_LAYERS for found, box in self.shapes if found == layer]
        last = max(n for n, line in enumerate(lines) if line.startswith("proc ") or line.startswith("rect "))
        return "\n".join(lines[:last + 1] + upper + lines[last + 1:])


@dataclasses.dataclass(frozen=True)
class Sizes:
    unit_width: int
    unit_length: int
    bits: int
    switched: bool
    dummies: int
    switch_width: int
    switch_length: int
    switch_fingers: int

    @property
    def units(self):
        return 2 ** self.bits - 1

    @property
    def order(self):
        """The branch of each unit along the row: the LSB in the middle and every branch spread evenly about it."""
        return [self.bits - 1 - ((position & -position).bit_length() - 1) for position in range(1, self.units + 1)]

    def fingers(self, branch):
        return self.switch_fingers * 2 ** branch


def checked_sizes(cell, overrides=None):
    given = library.sizes(cell, overrides)
    switched = library.count("switched", given["switched"], 0)
    if switched > 1:
        raise GeneratorError(f"switched: {given['switched']} is neither 0 nor 1")
    sizes = Sizes(
        unit_width=library.length_nm("unit_width", given["unit_width"], UNIT_MIN),
        unit_length=library.length_nm("unit_length", given["unit_length"], UNIT_MIN),
        bits=library.count("bits", given["bits"], 1),
        switched=bool(switched),
        dummies=library.count("dummies", given["dummies"], 0),
        switch_width=library.length_nm("switch_width", given["switch_width"], SWITCH_WIDTH_MIN),
        switch_length=library.length_nm("switch_length", given["switch_length"], SWITCH_LENGTH_MIN),
        switch_fingers=library.count("switch_fingers", given["switch_fingers"], 2),
    )
    if sizes.dummies > 1:
        raise GeneratorError(f"dummies: {sizes.dummies} rings of dummy units; the bank draws none or one")
    if sizes.switch_fingers % 2:
        raise GeneratorError(f"switch_fingers: {sizes.switch_fingers} leave a drain at one end of the switch; give an even number")
    if ports(given) != ports(library.CELLS[cell]):
        changed = "switched" if given["switched"] != library.CELLS[cell]["switched"] else "bits"
        raise GeneratorError(f"{changed}: the ports of {cell} are fixed as {' '.join(ports(library.CELLS[cell]))}")
    return sizes


def block_sizes(given, prefix):
    """A fixed bank without dummies, from sizes named with prefix, as a DC block inside another cell."""
    names = {size: prefix + size for size in ("unit_width", "unit_length", "bits")}
    return Sizes(
        unit_width=library.length_nm(names["unit_width"], given[names["unit_width"]], UNIT_MIN),
        unit_length=library.length_nm(names["unit_length"], given[names["unit_length"]], UNIT_MIN),
        bits=library.count(names["bits"], given[names["bits"]], 1),
        switched=False, dummies=0, switch_width=SWITCH_WIDTH_MIN, switch_length=SWITCH_LENGTH_MIN, switch_fingers=2,
    )


def ports(given):
    """A switched bank has the top plate, a gate per bit and ground; a fixed one has its two plates."""
    if given["switched"]:
        return ["top"] + [f"b{bit}" for bit in range(int(given["bits"]))] + ["vss"]
    return ["top", "bot"]


@dataclasses.dataclass
class Bank:
    """A bank in its own frame, with the boxes that a cell connects to or labels."""

    layout: Layout
    landing: Box
    top_pad: Box
    bottom_pad: Box
    gates: list
    ring: Box


def snap(value):
    return -(-value // rules.GRID) * rules.GRID


def bank(sizes, landing="left", top_pad=True):
    """The units in a row with a ring of dummies, their top plates joined in metal4 above the row and their bottom
    plates brought down to a bus a branch, with the switches and a p-tap ring below when the bank is switched."""
    s = sizes
    layout = Layout("bank")
    rows = 1 + 2 * s.dummies
    columns = s.units + 2 * s.dummies
    pitch = (s.unit_width + GAP_X, s.unit_length + GAP_Y)

    # units, active in the middle row and dummies around them
    active, dummies = [], []
    for row in range(rows):
        for column in range(columns):
            capm = Box(column * pitch[0], row * pitch[1], column * pitch[0] + s.unit_width, row * pitch[1] + s.unit_length)
            inner = row == s.dummies and s.dummies <= column < s.dummies + s.units
            (active if inner else dummies).append((capm, row, column))
            layout.paint("metal3", capm.grown(PLATE_RIM))
            layout.paint("mimcap", capm)
            layout.paint("mimcapcontact", capm.grown(-CONTACT_INSET))
    array = layout.extent("mimcap")
    reach = DUMMY_REACH if s.dummies else PLATE_RIM

    # each dummy's bottom plate reaches out past its outer side to a via3 under its top
    for capm, row, column in dummies:
        middle, half = capm.centre, VIA3_REGION // 2
        if row == 0:
            via = Box(middle[0] - half, capm.y0 - DUMMY_REACH, middle[0] + half, capm.y0 - DUMMY_REACH + VIA3_REGION)
        elif row == rows - 1:
            via = Box(middle[0] - half, capm.y1 + DUMMY_REACH - VIA3_REGION, middle[0] + half, capm.y1 + DUMMY_REACH)
        elif column == 0:
            via = Box(capm.x0 - DUMMY_REACH, middle[1] - half, capm.x0 - DUMMY_REACH + VIA3_REGION, middle[1] + half)
        else:
            via = Box(capm.x1 + DUMMY_REACH - VIA3_REGION, middle[1] - half, capm.x1 + DUMMY_REACH, middle[1] + half)
        layout.paint("metal3", capm.grown(PLATE_RIM).union(via))
        layout.paint("metal4", via.grown(METAL4_ENCLOSURE_OF_VIA3).union(capm.grown(-TOP_INSET)))
        layout.paint("via3", via)

    # top plates: a metal4 strip down each column, joined by a band above the array that holds the landing for via3,
    # as far from every MIM and plate as unrelated metal3 must be
    clear = array.y1 + max(reach + PLATE_SPACING, CAPM_SPACING_TO_METAL3) + LANDING_SURROUND + 2 * rules.GRID
    inset = TOP_INSET + METAL4_ENCLOSURE_OF_VIA3
    x0 = array.x0 + inset if landing == "left" else array.x1 - inset - VIA3_REGION
    spot = Box(x0, clear, x0 + VIA3_REGION, clear + VIA3_REGION)
    band = Box(array.x0 + TOP_INSET, array.y1 - TOP_INSET, array.x1 - TOP_INSET, spot.y1 + METAL4_ENCLOSURE_OF_VIA3)
    layout.paint("metal4", band)
    for column in range(columns):
        x0 = column * pitch[0]
        layout.paint("metal4", Box(x0 + TOP_INSET, array.y0 - reach, x0 + s.unit_width - TOP_INSET, band.y1))
    layout.paint("via3", spot)
    layout.paint("metal3", spot.grown(LANDING_SURROUND))
    top_pad = _down(layout, spot, "right" if landing == "left" else "left") if top_pad else None

    # bottom plates: metal3 tabs down to a metal2 bus a branch, or to one bus when the bank is fixed
    top = array.y0 - reach - PLATE_SPACING
    buses = []
    for _ in range(s.bits if s.switched else 1):
        buses.append(Box(array.x0, top - BUS, array.x1, top))
        top -= BUS + BUS_SPACING
    for capm, branch in zip((capm for capm, _, _ in active), s.order):
        bus = buses[branch if s.switched else 0]
        tab = Box(capm.x1 + PLATE_RIM + PLATE_SPACING, bus.y0, capm.x1 + PLATE_RIM + PLATE_SPACING + TAB, capm.y0 + PLATE_RIM)
        layout.paint("metal3", tab)
        layout.paint("metal3", Box(capm.x1, capm.y0 - PLATE_RIM, tab.x1, capm.y0 + PLATE_RIM))
        layout.paint("via2", Box(tab.x0 + VIA2_INSET, bus.y0 + (BUS - VIA2_REGION) // 2, tab.x1 - VIA2_INSET, bus.y0 + (BUS + VIA2_REGION) // 2))
    right = max(bus.x1, layout.extent("via2").x1 + VIA2_SURROUND)
    buses = [Box(bus.x0, bus.y0, right, bus.y1) for bus in buses]
    for bus in buses:
        layout.paint("metal2", bus)

    gates, ring, bottom_pad = [], None, None
    if s.switched:
        gates, ring = _switches(layout, s, buses)
    else:
        via = Box(buses[0].x0 + VIA_SURROUND, buses[0].y0 + (BUS - VIA_REGION) // 2, buses[0].x0 + VIA_SURROUND + VIA_REGION,
                  buses[0].y0 + (BUS + VIA_REGION) // 2)
        layout.paint("via1", via)
        bottom_pad = via.grown(0, VIA_SURROUND)
        layout.paint("metal1", bottom_pad)
    return Bank(layout, spot.grown(LANDING_SURROUND), top_pad, bottom_pad, gates, ring)


def _down(layout, spot, side):
    """Vias from the metal3 under a via3 down to a metal1 pad, side by side towards side. Returns the pad."""
    sign = 1 if side == "right" else -1
    edge = spot.x1 if side == "right" else spot.x0
    start = edge + sign * (rules.VIA2_SPACING + VIA2_INSET)
    via2 = Box(min(start, start + sign * VIA2_REGION), spot.y0, max(start, start + sign * VIA2_REGION), spot.y0 + VIA2_REGION)
    layout.paint("metal3", spot.union(via2.grown(VIA2_INSET)))
    layout.paint("via2", via2)
    start = (via2.x1 if side == "right" else via2.x0) + sign * (VIA2_SURROUND + rules.VIA1_SPACING)
    via1 = Box(min(start, start + sign * VIA_REGION), spot.y0, max(start, start + sign * VIA_REGION), spot.y0 + VIA_REGION)
    layout.paint("metal2", via2.union(via1).grown(VIA2_SURROUND, 0))
    layout.paint("via1", via1)
    pad = via1.grown(VIA_SURROUND)
    layout.paint("metal1", pad)
    return pad


def _switches(layout, sizes, buses):
    """One nfet a branch, side by side below the buses, drains up to the branch's bus, sources down into the p-tap ring.

    Returns the gate pads from the LSB up, and the ring's outer edge."""
    s = sizes
    pitch = s.switch_length + 2 * rules.CONTACT_SPACING_TO_GATE + rules.CONTACT
    width = s.switch_width
    drain_bar = (width + rules.METAL1_SPACING, width + rules.METAL1_SPACING + VIA_REGION + 2 * VIA_SURROUND)
    top = buses[-1].y0 - rules.METAL1_SPACING - drain_bar[1]
    bar = (-rules.POLY_EXTENSION_OVER_GATE - 70 - GATE_BAR, -rules.POLY_EXTENSION_OVER_GATE - 70)
    reach = rules.POLY_CONTACT_SPACING_TO_DIFF + rules.CONTACT + rules.POLY_ENCLOSURE_OF_CONTACT
    gates, sources, x = [], [], buses[-1].x0 + reach
    for branch in range(s.bits):
        fingers = s.fingers(branch)
        place = Placement(x, top)
        diff = Box(0, 0, 2 * rules.DIFF_ENCLOSURE_OF_CONTACT + fingers * pitch + rules.CONTACT, width)
        layout.paint("ndiff", place.box(diff))

        # gates joined by a poly bar below the row, contacted beyond its left end
        first = rules.DIFF_ENCLOSURE_OF_CONTACT + rules.CONTACT + rules.CONTACT_SPACING_TO_GATE
        for gate in range(fingers):
            left = first + gate * pitch
            layout.paint("poly", place.box(Box(left, bar[0], left + s.switch_length, width + rules.POLY_EXTENSION_OVER_GATE)))
        layout.paint("poly", place.box(Box(-reach, bar[0], first + (fingers - 1) * pitch + s.switch_length, bar[1])))
        contact = Box(-rules.POLY_CONTACT_SPACING_TO_DIFF - rules.CONTACT, bar[0] + rules.POLY_ENCLOSURE_OF_CONTACT,
                      -rules.POLY_CONTACT_SPACING_TO_DIFF, bar[1] - rules.POLY_ENCLOSURE_OF_CONTACT)
        layout.paint("polycont", place.box(contact))
        layout.paint("locali", place.box(contact.grown(0, rules.LI_ENCLOSURE_OF_CONTACT)))
        layout.paint("viali", place.box(contact))
        pad = place.box(contact.grown(60, 80))
        layout.paint("metal1", pad)
        gates.append(pad)

        # drains up into a bar, sources kept for the ring
        drains = []
        for strip in range(fingers + 1):
            left = rules.DIFF_ENCLOSURE_OF_CONTACT + strip * pitch
            cut = Box(left, rules.DIFF_ENCLOSURE_OF_CONTACT, left + rules.CONTACT, width - rules.DIFF_ENCLOSURE_OF_CONTACT)
            layout.paint("ndiffc", place.box(cut))
            layout.paint("viali", place.box(cut))
            layout.paint("locali", place.box(cut.grown(0, rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT)))
            middle = left + rules.CONTACT // 2
            if strip % 2:
                layout.paint("metal1", place.box(Box(middle - STRIP_METAL // 2, 0, middle + STRIP_METAL // 2, drain_bar[1])))
                drains.append(middle)
            else:
                sources.append(place.box(Box(middle - STRIP_METAL // 2, 0, middle + STRIP_METAL // 2, width)))
        bar_box = place.box(Box(drains[0] - STRIP_METAL // 2, drain_bar[0], drains[-1] + STRIP_METAL // 2, drain_bar[1]))
        layout.paint("metal1", bar_box)

        # the riser meets its bus with a via1 over the middle of the switch
        middle = (bar_box.x0 + bar_box.x1) // 2 // rules.GRID * rules.GRID
        bus = buses[branch]
        riser = Box(middle - VIA_REGION // 2, bar_box.y0, middle + VIA_REGION // 2, bus.y1 - VIA_SURROUND)
        layout.paint("metal1", riser)
        layout.paint("via1", Box(riser.x0, bus.y0 + (BUS - VIA_REGION) // 2, riser.x1, bus.y0 + (BUS + VIA_REGION) // 2))
        x = place.box(diff).x1 + SWITCH_GAP + reach

    # the ring goes round the whole bank, and its lower side runs just below the gate bars
    contents = layout.extent("ndiff", "poly", "locali", "metal1").grown(rules.DIFF_SPACING).union(
        layout.extent("metal3", "metal2").grown(rules.METAL1_SPACING))
    box = Box(-snap(-contents.x0), top + bar[0] - 200, snap(contents.x1), snap(contents.y1))
    ring = rings.ptap_ring(layout, box)

    # sources run down across the gate bar in metal1 into the ring
    for source in sources:
        layout.paint("metal1", Box(source.x0, box.y0 - rings.track_nm() // 2, source.x1, source.y1))
    return gates, ring


def _bank_cell(cell, overrides):
    sizes = checked_sizes(cell, overrides)
    drawn = bank(sizes)
    layout = Layout(cell)
    layout.place(drawn.layout, Placement())
    layout.pin("top", "metal1", drawn.top_pad)
    if sizes.switched:
        for bit, pad in enumerate(drawn.gates):
            layout.pin(f"b{bit}", "metal1", pad)
        layout.pin("vss", "metal1", rings.label_box(drawn.ring))
    else:
        layout.pin("bot", "metal1", drawn.bottom_pad)
    return layout


def mim_bank(overrides=None):
    return _bank_cell("mim_bank", overrides)


def cn_mim(overrides=None):
    return _bank_cell("cn_mim", overrides)


def c1_mim(overrides=None):
    return _bank_cell("c1_mim", overrides)


def c2_mim(overrides=None):
    return _bank_cell("c2_mim", overrides)
