"""Binary banks of sky130_fd_pr__cap_mim_m3_1 units, each branch with an nfet switch to ground or with none."""

import dataclasses

from . import inverter, library, magic, resistor, rings, rules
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
    top: Box = None
    bus: Box = None


def snap(value):
    return -(-value // rules.GRID) * rules.GRID


def bank(sizes, landing="left", top_pad=True, plate_bus=None):
    """The units in a row with a ring of dummies, their top plates joined in metal4 above the row and their bottom
    plates brought down to a bus a branch, with the switches and a p-tap ring below when the bank is switched.

    plate_bus, in nm, replaces the metal2 bus of a fixed bank by a metal3 bus of that height, which the caller joins."""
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
    if plate_bus is not None:
        if s.switched:
            raise GeneratorError("plate_bus: a switched bank keeps a metal2 bus a branch")
        bus = Box(array.x0, top - plate_bus, array.x1, top)
        for capm, _, _ in active:
            tab = Box(capm.x1 + PLATE_RIM + PLATE_SPACING, bus.y0, capm.x1 + PLATE_RIM + PLATE_SPACING + TAB, capm.y0 + PLATE_RIM)
            layout.paint("metal3", tab)
            layout.paint("metal3", Box(capm.x1, capm.y0 - PLATE_RIM, tab.x1, capm.y0 + PLATE_RIM))
            bus = bus.union(tab)
        bus = Box(bus.x0, bus.y0, bus.x1, top)
        layout.paint("metal3", bus)
        return Bank(layout, spot.grown(LANDING_SURROUND), top_pad, None, [], None, band, bus)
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
    return Bank(layout, spot.grown(LANDING_SURROUND), top_pad, bottom_pad, gates, ring, band)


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


# band switch: metal3 bus under each bank, bars that gather the switch's strips, and the clearances between the parts
PLATE_BUS = 6000
SWITCH_BAR = 1200
BANK_GAP = 2000
RISER_GAP = 600
PART_GAP = 1000
BAR_LEAST = VIA2_REGION + 2 * VIA2_SURROUND + 2 * rules.GRID


@dataclasses.dataclass(frozen=True)
class SwitchSizes:
    bank: Sizes
    finger_width: int
    length: int
    fingers: int


def band_switch_sizes(overrides=None):
    given = library.sizes("band_switch", overrides)
    bank_sizes = Sizes(
        unit_width=library.length_nm("unit_width", given["unit_width"], UNIT_MIN),
        unit_length=library.length_nm("unit_length", given["unit_length"], UNIT_MIN),
        bits=library.count("bits", given["bits"], 1),
        switched=False, dummies=0, switch_width=SWITCH_WIDTH_MIN, switch_length=SWITCH_LENGTH_MIN, switch_fingers=2)
    sizes = SwitchSizes(
        bank=bank_sizes,
        finger_width=library.length_nm("switch_width", given["switch_width"], SWITCH_WIDTH_MIN),
        length=library.length_nm("switch_length", given["switch_length"], SWITCH_LENGTH_MIN),
        fingers=library.count("switch_fingers", given["switch_fingers"], 2),
    )
    if sizes.fingers % 2:
        raise GeneratorError(f"switch_fingers: {sizes.fingers} leave the two terminals with unequal end strips; give an even number")
    return sizes, inverter.checked_sizes(given)


def return_sizes():
    """The drain and source returns are the library's band return."""
    return resistor.checked_sizes("res_bias_band")


def divider_sizes(overrides=None):
    """The upper and lower legs of the divider from band, each one xhigh_po body."""
    given = library.sizes("band_switch", overrides)
    return tuple(resistor.checked_sizes({"ohms": given[name], "width": given["divider_width"]})
                 for name in ("divider_upper", "divider_lower"))


def band_switch_schematic(cell, overrides=None):
    """The devices and kit lengths of the returns' body and trim and of the divider's legs, which the band switch's
    schematic adds to its sizes."""
    sizes = return_sizes()
    upper, lower = divider_sizes(overrides)
    return {"return_model": sizes.model, "return_width": sizes.width_nm / 1000, "return_length": sizes.model_length_um,
            "return_trim_model": sizes.trim_model, "return_trim_length": sizes.trim_model_length_um,
            "divider_model": upper.model, "divider_resistor_width": upper.width_nm / 1000,
            "divider_upper_length": upper.model_length_um, "divider_lower_length": lower.model_length_um}


@dataclasses.dataclass
class Switch:
    layout: Layout
    a_bar: Box
    b_bar: Box
    gate: Box


def series_switch(sizes):
    """An nfet of many fingers whose strips alternate between terminal a, gathered in a bar above the device, and
    terminal b, gathered in a bar below the gate's poly bar. Each bar is metal1 with metal2 over it."""
    s = sizes
    layout = Layout("switch")
    width = s.finger_width
    pitch = s.length + 2 * rules.CONTACT_SPACING_TO_GATE + rules.CONTACT
    layout.paint("ndiff", Box(0, 0, 2 * rules.DIFF_ENCLOSURE_OF_CONTACT + s.fingers * pitch + rules.CONTACT, width))

    # gates on a poly bar below the device, contacted beyond its left end
    bar = (-rules.POLY_EXTENSION_OVER_GATE - 70 - GATE_BAR, -rules.POLY_EXTENSION_OVER_GATE - 70)
    reach = rules.POLY_CONTACT_SPACING_TO_DIFF + rules.CONTACT + rules.POLY_ENCLOSURE_OF_CONTACT
    first = rules.DIFF_ENCLOSURE_OF_CONTACT + rules.CONTACT + rules.CONTACT_SPACING_TO_GATE
    for gate in range(s.fingers):
        left = first + gate * pitch
        layout.paint("poly", Box(left, bar[0], left + s.length, width + rules.POLY_EXTENSION_OVER_GATE))
    layout.paint("poly", Box(-reach, bar[0], first + (s.fingers - 1) * pitch + s.length, bar[1]))
    contact = Box(-rules.POLY_CONTACT_SPACING_TO_DIFF - rules.CONTACT, bar[0] + rules.POLY_ENCLOSURE_OF_CONTACT,
                  -rules.POLY_CONTACT_SPACING_TO_DIFF, bar[1] - rules.POLY_ENCLOSURE_OF_CONTACT)
    layout.paint("polycont", contact)
    layout.paint("locali", contact.grown(0, rules.LI_ENCLOSURE_OF_CONTACT))
    layout.paint("viali", contact)
    gate_pad = contact.grown(60, 80)
    layout.paint("metal1", gate_pad)

    # strips of a up and strips of b down across the poly bar
    a_y = width + rules.METAL1_SPACING
    b_y = bar[0] - rules.METAL1_SPACING
    a_strips, b_strips = [], []
    for strip in range(s.fingers + 1):
        left = rules.DIFF_ENCLOSURE_OF_CONTACT + strip * pitch
        cut = Box(left, rules.DIFF_ENCLOSURE_OF_CONTACT, left + rules.CONTACT, width - rules.DIFF_ENCLOSURE_OF_CONTACT)
        layout.paint("ndiffc", cut)
        layout.paint("viali", cut)
        layout.paint("locali", cut.grown(0, rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT))
        middle = left + rules.CONTACT // 2
        if strip % 2:
            strip_box = Box(middle - STRIP_METAL // 2, b_y - SWITCH_BAR, middle + STRIP_METAL // 2, width)
            b_strips.append(strip_box)
        else:
            strip_box = Box(middle - STRIP_METAL // 2, 0, middle + STRIP_METAL // 2, a_y + SWITCH_BAR)
            a_strips.append(strip_box)
        layout.paint("metal1", strip_box)

    # bars, each with via1 along its length and wide enough for a via2, a reaching left and b right
    a_bar = Box(min(a_strips[0].x0, a_strips[-1].x1 - BAR_LEAST), a_y, a_strips[-1].x1, a_y + SWITCH_BAR)
    b_bar = Box(b_strips[0].x0, b_y - SWITCH_BAR, max(b_strips[-1].x1, b_strips[0].x0 + BAR_LEAST), b_y)
    for found in (a_bar, b_bar):
        layout.paint("metal1", found)
        layout.paint("metal2", found)
        layout.paint("via1", found.grown(-VIA_SURROUND))
    return Switch(layout, a_bar, b_bar, gate_pad)


def _via2_under(layout, box):
    """Via2 over all of a metal2 bar, with metal3 over it."""
    cut = box.grown(-VIA2_SURROUND)
    layout.paint("via2", cut)
    layout.paint("metal3", cut.grown(rules.METAL3_ENCLOSURE_OF_VIA2))


def _via_stack(layout, centre, lowest, highest):
    """One cut of each via from layer lowest up to layer highest at centre, with metal around each."""
    regions = {"via1": (VIA_REGION, "metal1", "metal2", VIA_SURROUND),
               "via2": (VIA2_REGION, "metal2", "metal3", VIA2_SURROUND)}
    order = ["metal1", "metal2", "metal3"]
    x, y = centre
    for via in ("via1", "via2")[order.index(lowest):order.index(highest)]:
        size, below, above, surround = regions[via]
        cut = Box(x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)
        layout.paint(via, cut)
        layout.paint(below, cut.grown(surround))
        layout.paint(above, cut.grown(surround if via == "via1" else VIA2_INSET))


def band_switch(overrides=None):
    """Cband on each side as a fixed bank over a metal3 bus, the series switch centred below the two banks with its
    inverter beside the gate, both in one p-tap ring, the returns and the divider beside the ring, and the band line
    below them."""
    sizes, inverter_sizes = band_switch_sizes(overrides)
    layout = Layout("band_switch")

    # banks, p mirrored to the left of the centre line and n to the right
    drawn = bank(sizes.bank, landing="right", top_pad=False, plate_bus=PLATE_BUS)
    extent = drawn.layout.extent()
    places = {"p": Placement(-BANK_GAP // 2 + extent.x0, 0, flip_x=True), "n": Placement(BANK_GAP // 2 - extent.x0, 0)}
    buses, tops = {}, {}
    for side, place in places.items():
        layout.place(drawn.layout, place)
        buses[side] = place.box(drawn.bus)
        tops[side] = place.box(drawn.top)
        layout.paint("metal3", place.box(drawn.landing).grown(3 * LANDING_SURROUND, 0))

    # switch centred under the banks, leaving room for its ring below the buses
    switch = series_switch(sizes)
    device = switch.layout.extent("ndiff")
    ring_room = rules.DIFF_SPACING + rings.track_nm() + PART_GAP
    place = Placement(snap(-device.width // 2), min(bus.y0 for bus in buses.values()) - ring_room - switch.a_bar.y1)
    layout.place(switch.layout, place)
    a_bar, b_bar, gate = place.box(switch.a_bar), place.box(switch.b_bar), place.box(switch.gate)

    # metal3 risers, a from the left half of its bar to the p bus, b from the right half of its bar to the n bus
    half = RISER_GAP // 2
    for bar, side, x0, x1 in ((a_bar, "p", a_bar.x0, -half), (b_bar, "n", half, b_bar.x1)):
        _via2_under(layout, Box(x0, bar.y0, x1, bar.y1))
        layout.paint("metal3", Box(x0, bar.y0, x1, buses[side].y1))

    # inverter beside the gate contact, its output up to the gate in metal2
    part = inverter.part(inverter_sizes)
    output_x = (part.output.x0 + part.output.x1) // 2
    gate_x = (gate.x0 + gate.x1) // 2
    top = part.vdd.y1
    place = Placement(gate_x - output_x, gate.y0 - rules.LI_SPACING - top)
    layout.place(part.layout, place)
    middle = place.box(part.input).centre[1]
    _via_stack(layout, (gate_x, middle), "metal1", "metal2")
    _via_stack(layout, gate.centre, "metal1", "metal2")
    layout.paint("metal2", Box(gate_x - VIA_REGION // 2 - VIA_SURROUND, middle, gate_x + VIA_REGION // 2 + VIA_SURROUND, gate.centre[1]))
    vdd, vss, input_pad = place.box(part.vdd), place.box(part.vss), place.box(part.input)

    # one p-tap ring round the switch and the inverter
    contents = layout.extent("ndiff", "pdiff", "poly", "locali", "metal1", "psubdiff", "nsubdiff").grown(rules.DIFF_SPACING)
    contents = contents.union(layout.extent("nwell").grown(rules.PTAP_SPACING_TO_NWELL))
    box = Box(-snap(-contents.x0), -snap(-contents.y0), snap(contents.x1), snap(contents.y1))
    ring = rings.ptap_ring(layout, box)
    layout.paint("metal1", Box(vss.x0, box.y0, vss.x0 + STRIP_METAL, vss.y0))

    # returns beside the ring, the upper head of each up to its side's bus and the lower one up to the tap line
    returns = resistor.part(return_sizes())
    frame = returns.layout.extent()
    lower_heads, frames = [], []
    for side, dx in (("p", ring.x0 - PART_GAP - frame.x1), ("n", ring.x1 + PART_GAP - frame.x0)):
        place = Placement(dx, ring.y1 - frame.y1)
        layout.place(returns.layout, place)
        upper, lower = place.box(returns.b), place.box(returns.a)
        middle = upper.centre[0]
        _via_stack(layout, upper.centre, "metal1", "metal2")
        _via_stack(layout, (middle, buses[side].y0 + VIA2_REGION), "metal2", "metal3")
        half = VIA2_REGION // 2 + VIA2_SURROUND
        layout.paint("metal2", Box(middle - half, upper.centre[1], middle + half, buses[side].y0 + VIA2_REGION))
        _via_stack(layout, lower.centre, "metal1", "metal3")
        lower_heads.append(lower)
        frames.append(place.box(frame))

    # divider beyond the n return, its lower leg nearer the switch, both standing on the returns' floor
    upper_leg, lower_leg = (resistor.part(leg_sizes) for leg_sizes in divider_sizes(overrides))
    x, legs = frames[-1].x1 + PART_GAP, {}
    for name, leg in (("lower", lower_leg), ("upper", upper_leg)):
        leg_frame = leg.layout.extent()
        place = Placement(x - leg_frame.x0, frames[-1].y0 - leg_frame.y0)
        layout.place(leg.layout, place)
        legs[name] = (place.box(leg.a), place.box(leg.b))
        frames.append(place.box(leg_frame))
        x = frames[-1].x1 + PART_GAP

    # tap line in metal3 through the returns' lower heads, with a riser to the upper head of each leg
    tap_y = lower_heads[0].centre[1]
    half = VIA2_REGION // 2 + VIA2_INSET
    leg_tops = [head for _, head in legs.values()]
    layout.paint("metal3", Box(lower_heads[0].centre[0] - half, tap_y - half, leg_tops[-1].centre[0] + half, tap_y + half))
    for head in leg_tops:
        _via_stack(layout, head.centre, "metal1", "metal3")
        layout.paint("metal3", Box(head.centre[0] - half, tap_y - half, head.centre[0] + half, head.centre[1] + half))

    # lower leg's foot to the switch's ring, in metal2 under the n return
    foot = legs["lower"][0]
    _via_stack(layout, foot.centre, "metal1", "metal2")
    half = VIA_REGION // 2 + VIA_SURROUND
    track = rings.track_nm()
    floor = max(ring.y0, frames[1].y0) + track // 2
    layout.paint("metal2", Box(foot.centre[0] - half, floor - half, foot.centre[0] + half, foot.centre[1]))
    layout.paint("metal2", Box(ring.x1 - track // 2 - half, floor - half, foot.centre[0] + half, floor + half))
    _via_stack(layout, (ring.x1 - track // 2, floor), "metal1", "metal2")

    # band line below the ring and the parts, reached from the inverter's input and the upper leg's foot
    band_top = min(ring.y0, *(part.y0 for part in frames)) - PART_GAP
    band_line = Box(min(bus.x0 for bus in buses.values()), band_top - SWITCH_BAR, max(bus.x1 for bus in buses.values()), band_top)
    layout.paint("metal2", band_line)
    for x, y in (input_pad.centre, legs["upper"][0].centre):
        _via_stack(layout, (x, y), "metal1", "metal2")
        layout.paint("metal2", Box(x - VIA_REGION // 2 - VIA_SURROUND, band_line.y0, x + VIA_REGION // 2 + VIA_SURROUND, y))

    layout.pin("outp", "metal4", tops["p"])
    layout.pin("outn", "metal4", tops["n"])
    layout.pin("band", "metal2", band_line)
    layout.pin("vdd", "metal1", vdd)
    layout.pin("vss", "metal1", rings.label_box(ring))
    return layout
