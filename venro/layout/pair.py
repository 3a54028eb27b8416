"""The VCO pair: two nfets in isolated p-well islands, A B over B A, inside one deep n-well ring."""

import dataclasses
import math

from . import library, rings, rules, wiring
from .magic import Box, GeneratorError, Layout, Placement
from .wiring import Leg

GENERATOR = "venro.layout.pair"

# metal1 buses in the channel between the two rows, from the top, and the drain bus in metal3 over their middle
BUSES = ["outp", "gp", "gn", "outn"]
GATE_BUS = 600
BUS_SPACING = 300
# n-well between two columns of islands
COLUMN_GAP = 1000
DRAIN_BAR = 600
# a via1 region holds one cut with its metal enclosure, and the strips' metal1 is as wide
VIA_REGION = rules.VIA1 + 2 * rules.METAL_ENCLOSURE_OF_VIA1
STRIP_METAL = VIA_REGION
# metal around a via1 region in one direction, and spare room added to some spacings
VIA_SURROUND = 30
MARGIN = 20
# metal3 around a via2 region, and metal2 beyond it along the column
VIA2_INSET = rules.METAL3_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2
VIA2_SURROUND = rules.METAL2_END_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2
# the drain exits of an upper and a lower island meet in one group of two rows of via2 cuts on the d bus
VIA2_ROWS = 2
DEVICES = {"a": ("gp", "outp"), "b": ("gn", "outn")}


def snap(value):
    """Up to the next grid point."""
    return -(-value // rules.GRID) * rules.GRID


@dataclasses.dataclass(frozen=True)
class Sizes:
    width: int
    length: int
    fingers: int
    islands: int
    dummies: int
    current: float

    @property
    def pitch(self):
        return self.length + 2 * rules.CONTACT_SPACING_TO_GATE + rules.CONTACT

    @property
    def strips(self):
        return self.fingers + 2 * self.dummies + 1

    @property
    def island_current(self):
        """Each device is shared out over half of the islands."""
        return self.current / (self.islands // 2)

    def strip_current(self, strip):
        """A source or drain strip feeds the device fingers on either side of it."""
        active = sum(self.dummies <= gate < self.dummies + self.fingers for gate in (strip - 1, strip))
        return active * self.island_current / self.fingers


def checked_sizes(overrides=None):
    given = library.sizes("pair_nr", overrides)
    sizes = Sizes(
        width=library.length_nm("width", given["width"], rules.NFET_WIDTH_MIN),
        length=library.length_nm("length", given["length"], rules.NFET_LENGTH_MIN),
        fingers=library.count("fingers", given["fingers"], 2),
        islands=library.count("islands", given["islands"], 4),
        dummies=library.count("dummies", given["dummies"], 0),
        current=library.current_ma("current", given["current"]),
    )
    if sizes.fingers % 2:
        raise GeneratorError(f"fingers: {sizes.fingers} per island leave a drain at one end of the row; give an even number")
    if sizes.fingers + 2 * sizes.dummies < 4:
        raise GeneratorError(f"fingers: {sizes.fingers} fingers and {sizes.dummies} dummies per island leave too few contact strips "
                             "to bring the gate, drain and source out apart; fingers plus twice the dummies must be at least 4")
    if sizes.islands % 4:
        raise GeneratorError(f"islands: {sizes.islands} cannot form A B over B A in common centroid; give a multiple of 4")
    return sizes


@dataclasses.dataclass(frozen=True)
class Exit:
    """A metal2 column by which a net leaves its island: from top down to the island's edge and on to the channel."""

    net: str
    x0: int
    x1: int
    top: int


@dataclasses.dataclass(frozen=True)
class WireWidths:
    """Widths that follow from the current: every source and drain exit, the outp and outn buses, and the d bus."""

    exit: int
    source_bus: int
    drain_bus: int


def wire_widths(sizes):
    # one width for every source and drain exit
    island = sizes.island_current
    drain_cuts = -(-wiring.cuts_for("via2", 2 * island) // VIA2_ROWS)
    exit = wiring.snap(max(wiring.width_for("metal2", island), wiring.span("via1", wiring.cuts_for("via1", island)),
                           wiring.span("via2", drain_cuts)), 2 * rules.GRID)

    # an exit meets its bus across the whole exit width, in as many rows of cuts as that needs
    rows = -(-wiring.cuts_for("via1", island) // wiring.cuts_along("via1", exit))
    source_bus = wiring.snap(max(wiring.width_for("metal1", sizes.current), wiring.span("via1", rows) + MARGIN), 2 * rules.GRID)
    drain_bus = wiring.snap(max(wiring.width_for("metal3", sizes.islands * island), wiring.span("via2", VIA2_ROWS) + 2 * VIA2_INSET),
                            2 * rules.GRID)
    return WireWidths(exit, source_bus, drain_bus)


class Island:
    """One p-well island in its own frame: the diffusion from (0, 0), gate contacts above it, the channel below."""

    def __init__(self, sizes, gate_on_right, source_strip, exit_width):
        self.sizes = sizes
        self.layout = Layout("island")
        self.legs = []
        self.diff = Box(0, 0, 2 * rules.DIFF_ENCLOSURE_OF_CONTACT + (sizes.strips - 1) * sizes.pitch + rules.CONTACT, sizes.width)
        self._fingers()
        self._gate_bar()
        self._dummy_ties()
        source_span = self._span(sum(self.strip_metal(source_strip)) // 2, exit_width)
        drain_span = self._span(self.diff.centre[0] // rules.GRID * rules.GRID, exit_width)

        # the plate carries the sources to their exit from whichever side brings more
        self.plate_current = wiring.beside(self.loads("source"), *source_span)
        plate_height = max(VIA_REGION + 2 * VIA_SURROUND, wiring.width_for("metal1", self.plate_current))
        self.plate_top = -rules.METAL1_SPACING - 3 * MARGIN
        plate = Box(self.diff.x0, self.plate_top - plate_height, self.diff.x1, self.plate_top)
        self.interior = self._contents().union(plate)
        self._sources_and_drains(drain_span)
        self.ring = rings.ptap_ring(self.layout, self.interior, contents=self._contents())
        self.well = self.ring.grown(rules.PTAP_SPACING_TO_NWELL)
        self.layout.paint("pwell", self.well)
        self.exits = [self._gate_exit(gate_on_right), self._drain_exit(drain_span), self._source_exit(source_span)]

    def contact_x(self, strip):
        return rules.DIFF_ENCLOSURE_OF_CONTACT + strip * self.sizes.pitch

    def gate_x(self, gate):
        return self.contact_x(gate) + rules.CONTACT + rules.CONTACT_SPACING_TO_GATE

    def role(self, strip):
        s = self.sizes
        if strip < s.dummies or strip > s.fingers + s.dummies:
            return "outer"
        return "source" if (strip - s.dummies) % 2 == 0 else "drain"

    def strip_metal(self, strip):
        middle = self.contact_x(strip) + rules.CONTACT // 2
        return middle - STRIP_METAL // 2, middle + STRIP_METAL // 2

    def loads(self, role):
        """(middle, current) of each strip of a role."""
        return [(sum(self.strip_metal(strip)) // 2, self.sizes.strip_current(strip))
                for strip in range(self.sizes.strips) if self.role(strip) == role]

    def busiest(self, role):
        return max((strip for strip in range(self.sizes.strips) if self.role(strip) == role), key=self.sizes.strip_current)

    @staticmethod
    def _span(middle, width):
        return middle - width // 2, middle + width // 2

    def _fingers(self):
        s, paint = self.sizes, self.layout.paint
        paint("ndiff", self.diff)
        for strip in range(s.strips):
            x = self.contact_x(strip)
            contact = Box(x, rules.DIFF_ENCLOSURE_OF_CONTACT, x + rules.CONTACT, s.width - rules.DIFF_ENCLOSURE_OF_CONTACT)
            paint("ndiffc", contact)
            paint("viali", contact)

    def _gate_bar(self):
        """Device gates joined by a poly bar above the row, with contacts, li and a metal1 bar over it."""
        s, paint = self.sizes, self.layout.paint
        enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
        li_overhang = rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT
        metal_overhang = (VIA_REGION - rules.CONTACT) // 2
        low = s.width + MARGIN + max(rules.POLY_CONTACT_SPACING_TO_DIFF, li_overhang + rules.LI_SPACING,
                                     rules.METAL1_SPACING + metal_overhang)
        high = low + rules.CONTACT
        first, last = self.gate_x(s.dummies), self.gate_x(s.dummies + s.fingers - 1) + s.length
        for gate in range(s.dummies, s.dummies + s.fingers):
            x = self.gate_x(gate)
            paint("poly", Box(x, -rules.POLY_EXTENSION_OVER_GATE, x + s.length, high + enclosure))
        paint("poly", Box(first, low - enclosure, last, high + enclosure))
        contact = Box(first + enclosure, low, last - enclosure, high)
        paint("polycont", contact)
        paint("locali", Box(first, low, last, high))
        paint("viali", contact)
        reach = self.strip_metal(0)[0] - VIA_SURROUND, self.strip_metal(s.strips - 1)[1] + VIA_SURROUND
        self.gate_bar = Box(reach[0], low - metal_overhang, reach[1], high + metal_overhang)
        paint("metal1", self.gate_bar)

    def _dummy_ties(self):
        """Dummy gates at each end, joined by a poly pad below the row whose contact goes to the source li."""
        s, paint = self.sizes, self.layout.paint
        enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
        spread = max(0, (rules.CONTACT + 2 * enclosure - s.length) // 2)
        beside = s.pitch - s.length - spread
        rise = snap(math.isqrt(max(0, rules.POLY_SPACING ** 2 - beside ** 2)) + 1) if beside < rules.POLY_SPACING else 0
        top = min(-rules.POLY_EXTENSION_OVER_GATE - rise - enclosure, -rules.POLY_CONTACT_SPACING_TO_DIFF) - MARGIN
        self.dummy_contact = (top - rules.CONTACT, top)
        for group in (range(s.dummies), range(s.dummies + s.fingers, s.strips - 1)):
            if not group:
                continue
            for gate in group:
                x = self.gate_x(gate)
                paint("poly", Box(x, top - rules.CONTACT - enclosure, x + s.length, s.width + rules.POLY_EXTENSION_OVER_GATE))
            x0, x1 = self.gate_x(group[0]) - spread, self.gate_x(group[-1]) + s.length + spread
            paint("poly", Box(x0, top - rules.CONTACT - enclosure, x1, top + enclosure))
            paint("polycont", Box(x0 + enclosure, top - rules.CONTACT, x1 - enclosure, top))

    def _contents(self):
        """The row's extent with its clearances to the ring's tap and metal1 track."""
        extent = self.layout.extent
        found = (extent("ndiff").grown(rules.DIFF_SPACING)
                 .union(extent("poly").grown(rules.POLY_SPACING_TO_DIFF))
                 .union(extent("polycont").grown(rules.POLY_CONTACT_SPACING_TO_PTAP))
                 .union(self.gate_bar.grown(rules.METAL1_SPACING)))
        return Box(-snap(-found.x0), -snap(-found.y0), snap(found.x1), snap(found.y1))

    def _sources_and_drains(self, drain_span):
        """Sources run down in li and metal1 into a plate on the ring; drains go up by via1 into a metal2 bar."""
        s, paint, w, inner = self.sizes, self.layout.paint, self.sizes.width, self.interior
        li_overhang = rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT
        paint("locali", Box(inner.x0, inner.y0, inner.x1, self.dummy_contact[1]))
        plate = Box(inner.x0, inner.y0, inner.x1, self.plate_top)
        paint("metal1", plate)
        self.legs.append(Leg("source", "plate", "metal1", self.plate_current, plate, along_y=False))

        # the bar carries the drains to their exit from whichever side brings more
        bar_current = wiring.beside(self.loads("drain"), *drain_span)
        busiest = {role: self.busiest(role) for role in ("source", "drain")}
        strip_cuts = wiring.cuts_for("via1", s.strip_current(busiest["drain"]))
        bar = max(DRAIN_BAR, wiring.width_for("metal2", bar_current), wiring.span("via1", strip_cuts))
        bottom = (w - bar) // 2 // rules.GRID * rules.GRID
        vias = []
        for strip in range(s.strips):
            x = self.contact_x(strip)
            left, right = self.strip_metal(strip)
            contact = Box(x, rules.DIFF_ENCLOSURE_OF_CONTACT, x + rules.CONTACT, w - rules.DIFF_ENCLOSURE_OF_CONTACT)
            if self.role(strip) == "drain":
                paint("locali", Box(x, -li_overhang, x + rules.CONTACT, w + li_overhang))
                metal = Box(left, 0, right, w)
                via = Box(left, max(bottom, rules.DIFF_ENCLOSURE_OF_CONTACT), right, min(bottom + bar, w - rules.DIFF_ENCLOSURE_OF_CONTACT))
                paint("via1", via)
                vias.append(via)
            else:
                paint("locali", Box(x, self.dummy_contact[1], x + rules.CONTACT, w + li_overhang))
                metal = Box(left, self.plate_top, right, w)
            paint("metal1", metal)
            if strip == busiest.get(self.role(strip)):
                current = s.strip_current(strip)
                self.legs += [Leg(self.role(strip), "strip mcon", "mcon", current, contact),
                              Leg(self.role(strip), "strip", "metal1", current, metal)]
                if self.role(strip) == "drain":
                    self.legs.append(Leg("drain", "strip via", "via1", current, via))
        self.drain_bar = Box(vias[0].x0 - VIA_SURROUND, bottom, vias[-1].x1 + VIA_SURROUND, bottom + bar)
        paint("metal2", self.drain_bar)
        self.legs.append(Leg("drain", "bar", "metal2", bar_current, self.drain_bar, along_y=False))

    def _gate_exit(self, on_right):
        left, right = self.strip_metal(self.sizes.strips - 1 if on_right else 0)
        self.layout.paint("via1", Box(left, self.gate_bar.y0, right, self.gate_bar.y1))
        return Exit("gate", left, right, self.gate_bar.y1 + VIA_SURROUND)

    def _drain_exit(self, span):
        return Exit("drain", *span, self.drain_bar.y1)

    def _source_exit(self, span):
        via = Box(span[0], self.interior.y0 + VIA_SURROUND, span[1], self.interior.y0 + VIA_SURROUND + VIA_REGION)
        self.layout.paint("via1", via)
        self.legs.append(Leg("source", "plate via", "via1", self.sizes.island_current, via))
        return Exit("source", *span, via.y1 + VIA_SURROUND)


def source_strips(sizes):
    """The strips under which the upper and the lower islands take their source down, about a quarter in from each end.

    The gate leaves at an end strip and the drain at the middle one, so that the two islands of a column use five places."""
    last = sizes.strips - 1
    quarter = max(1, min(last // 2 - 1, round(last / 4)))
    return quarter, last - quarter


@dataclasses.dataclass(frozen=True)
class Drawn:
    """The cell and every leg of its wiring from the devices to the ports, in the cell's frame."""

    layout: Layout
    legs: list


def pair_nr(overrides=None):
    return drawn(overrides).layout


def drawn(overrides=None):
    sizes = checked_sizes(overrides)
    widths = wire_widths(sizes)
    upper_source, lower_source = source_strips(sizes)
    kinds = {"upper": Island(sizes, False, upper_source, widths.exit), "lower": Island(sizes, True, lower_source, widths.exit)}
    _check_exits(sizes, widths, kinds)
    well = kinds["upper"].well
    columns = sizes.islands // 2
    edge = BUS_SPACING - rules.PTAP_SPACING_TO_NWELL
    heights = {net: widths.source_bus if net in ("outp", "outn") else GATE_BUS for net in BUSES}
    half = wiring.snap((2 * edge + sum(heights.values()) + (len(BUSES) - 1) * BUS_SPACING) // 2)
    pitch = well.width + COLUMN_GAP
    inside = Box(0, -half - well.height, columns * well.width + (columns - 1) * COLUMN_GAP, half + well.height)

    layout = Layout("pair_nr")
    layout.paint("nwell", inside)
    buses, legs, reach = {}, [], {}
    top = half - edge
    for net in BUSES:
        buses[net] = Box(inside.x0, top - heights[net], inside.x1, top)
        top -= heights[net] + BUS_SPACING
    buses["d"] = Box(inside.x0, -widths.drain_bus // 2, inside.x1, widths.drain_bus // 2)
    for net, bus in buses.items():
        layout.paint("metal3" if net == "d" else "metal1", bus)
    for net in ("outp", "outn"):
        legs.append(Leg("source", "bus", "metal1", sizes.current, buses[net], along_y=False, owner=f"the {net} bus"))
    legs.append(Leg("drain", "bus", "metal3", sizes.islands * sizes.island_current, buses["d"], along_y=False, owner="the d bus"))

    # the right half mirrors the left, and both rows face the channel between them
    for column in range(columns):
        mirrored = column >= columns / 2
        dx = column * pitch + (well.x1 if mirrored else -well.x0)
        for row in ("upper", "lower"):
            gate, source = DEVICES["ab"[(column + (row == "lower")) % 2]]
            island = kinds[row]
            if row == "upper":
                place = Placement(dx, half - well.y0, mirrored, False)
            else:
                place = Placement(dx, -half + well.y0, mirrored, True)
            layout.place(island.layout, place)
            owner = f"the {row} island of column {column}"
            legs += [leg.placed(place, owner) for leg in island.legs]
            nets = {"gate": gate, "drain": "d", "source": source}
            for exit in island.exits:
                column_box, contact = _route(layout, place, exit, buses[nets[exit.net]], row == "upper")
                reach.setdefault(nets[exit.net], []).append(column_box.x0 + column_box.x1)
                if exit.net == "gate":
                    continue
                bus_current = 2 * sizes.island_current if exit.net == "drain" else sizes.island_current
                legs += [Leg(exit.net, "exit", "metal2", sizes.island_current, column_box, owner=owner),
                         Leg(exit.net, "bus via", "via2" if exit.net == "drain" else "via1", bus_current, contact, owner=owner)]

    # each port sits midway between the exits that reach it, so that the islands of A and of B lie alike to theirs
    for net, bus in buses.items():
        middle = sum(reach[net]) // (2 * len(reach[net])) // rules.GRID * rules.GRID
        layout.pin(net, "metal3" if net == "d" else "metal1", Box(middle - bus.height // 2, bus.y0, middle + bus.height // 2, bus.y1))

    _, taps = rings.dnw_ring(layout, inside)
    layout.pin("dnw", "metal1", rings.label_box(taps))

    # n-taps in the n-well between columns, run into the deep n-well ring's taps
    track = rings.track_nm()
    for column in range(1, columns):
        left = column * pitch - COLUMN_GAP // 2 - track // 2
        rings.tap_strip(layout, Box(left, half, left + track, taps.y1), "nsubdiff", "nsubdiffcont",
                        (rings.TAP_END_ENCLOSURE, taps.y1 - inside.y1))
        rings.tap_strip(layout, Box(left, taps.y0, left + track, -half), "nsubdiff", "nsubdiffcont",
                        (inside.y0 - taps.y0, rings.TAP_END_ENCLOSURE))

    for leg in legs:
        if leg.limit + 1e-9 < leg.current:
            raise GeneratorError(f"current: {sizes.current:g} mA a device puts {leg.current:.3f} mA through the {leg.path} "
                                 f"{leg.part} at {leg.owner}, where {leg.size} {leg.unit} of {leg.layer} carry {leg.limit:.3f} mA")
    return Drawn(layout, legs)


def _check_exits(sizes, widths, kinds):
    """The metal2 columns of an upper and a lower island cross the channel side by side, so they must keep apart."""
    spans = sorted({(exit.x0, exit.x1, exit.net) for island in kinds.values() for exit in island.exits})
    for (_, first_end, first), (second_start, _, second) in zip(spans, spans[1:]):
        if second_start - first_end < rules.METAL2_SPACING:
            raise GeneratorError(f"current: {sizes.current:g} mA a device needs source and drain exits {widths.exit / 1000:g} um "
                                 f"wide, and the {first} and {second} exits of an island column then come closer than "
                                 f"{rules.METAL2_SPACING / 1000:g} um")


def _route(layout, place, exit, bus, downward):
    """A metal2 column from the island to the far edge of its bus, with via1 onto a metal1 bus or via2 onto the metal3 one.

    Returns the column and the contact."""
    x0, x1 = sorted((place.x(exit.x0), place.x(exit.x1)))
    start = place.y(exit.top)
    via, inset, beyond = ("via2", VIA2_INSET, VIA2_SURROUND) if exit.net == "drain" else ("via1", MARGIN // 2, VIA_SURROUND)
    contact = Box(x0, bus.y0 + inset, x1, bus.y1 - inset)
    if downward:
        column = Box(x0, contact.y0 - beyond, x1, start)
    else:
        column = Box(x0, start, x1, contact.y1 + beyond)
    layout.paint("metal2", column)
    # the drain exits of both rows share their contact
    if (via, contact) not in layout.shapes:
        layout.paint(via, contact)
    return column, contact


# the cross-coupled pair: finger groups along the one device row, and the net that each device's gate sits on
ORDER = "abba"
CROSS = {"a": ("da", "db"), "b": ("db", "da")}
# a gate bar clears the other device's finger ends by the poly spacing
BAR_GAP = rules.POLY_EXTENSION_OVER_GATE + rules.POLY_SPACING + rules.POLY_ENCLOSURE_OF_CONTACT + MARGIN
# the kit's nfets that the pair can be drawn in, and the Magic type painted over their gates
MODELS = {"nfet_01v8": None, "nfet_01v8_lvt": "nfetlvt"}


@dataclasses.dataclass(frozen=True)
class CrossSizes:
    width: int
    length: int
    fingers: int
    dummies: int
    current: float
    model: str

    @property
    def pitch(self):
        return self.length + 2 * rules.CONTACT_SPACING_TO_GATE + rules.CONTACT

    @property
    def group(self):
        return self.fingers // 2

    @property
    def gates(self):
        return 2 * self.fingers + 2 * self.dummies

    @property
    def strips(self):
        return self.gates + 1

    def device(self, gate):
        """The device of a gate in the row, or None for a dummy."""
        finger = gate - self.dummies
        if not 0 <= finger < 2 * self.fingers:
            return None
        return ORDER[finger // self.group]

    def role(self, strip):
        finger = strip - self.dummies
        if not 0 <= finger <= 2 * self.fingers:
            return "outer"
        return "source" if finger % 2 == 0 else "drain"

    def beside(self, strip, device):
        """The fingers of a device on either side of a strip."""
        return sum(self.device(gate) == device for gate in (strip - 1, strip))

    def strip_current(self, strip):
        """The most that a strip carries for any split of the tail between the devices."""
        return max(self.beside(strip, device) for device in "ab") * self.current / self.fingers


def cross_sizes(overrides=None):
    given = library.sizes("pair_cc", overrides)
    sizes = CrossSizes(
        width=library.length_nm("width", given["width"], rules.NFET_WIDTH_MIN),
        length=library.length_nm("length", given["length"], rules.NFET_LENGTH_MIN),
        fingers=library.count("fingers", given["fingers"], 4),
        dummies=library.count("dummies", given["dummies"], 1),
        current=library.current_ma("current", given["current"]),
        model=given["model"],
    )
    if not isinstance(sizes.model, str) or sizes.model not in MODELS:
        raise GeneratorError(f"model: {sizes.model!r} is not one of {', '.join(MODELS)}")
    if sizes.fingers % 4:
        raise GeneratorError(f"fingers: {sizes.fingers} per device cannot form A B B A from groups that begin and end on a "
                             "source; give a multiple of 4")
    return sizes


@dataclasses.dataclass(frozen=True)
class CrossDrawn:
    """The cell, every leg of its wiring, and the gate fingers of each device and of the dummies, row by row."""

    layout: Layout
    legs: list
    fingers: dict


class CrossPair:
    """The device row from (0, 0), its gate bars above (B) and below (A), a dummy row beyond each, all in one p-tap ring on
    the sources, in a p-well isolated by a deep n-well ring."""

    def __init__(self, sizes):
        self.sizes = sizes
        self.layout = Layout("pair_cc")
        self.legs = []
        self.fingers = {"a": [], "b": [], "dummy": [], "above": [], "below": []}
        self.tie = {}
        s = sizes
        self.diff = Box(0, 0, 2 * rules.DIFF_ENCLOSURE_OF_CONTACT + (s.strips - 1) * s.pitch + rules.CONTACT, s.width)

        # gate contacts of B above the row and of A below it
        self.bars = {"b": (s.width + BAR_GAP, s.width + BAR_GAP + rules.CONTACT), "a": (-BAR_GAP - rules.CONTACT, -BAR_GAP)}

        # the dummy rows clear the gate bars by the poly spacing
        beyond = BAR_GAP + rules.CONTACT + rules.POLY_ENCLOSURE_OF_CONTACT
        self.row_gap = snap(beyond + rules.POLY_SPACING + rules.POLY_EXTENSION_OVER_GATE) + MARGIN

        self._device_row()
        self._gate_bars()
        self._end_dummies()
        for side in ("above", "below"):
            self._dummy_row(side)
        self._low_threshold()
        contents = self._contents()
        self._ring_ties(contents)
        self.ring = rings.ptap_ring(self.layout, contents, contents=contents)
        self.well = self.ring.grown(rules.PTAP_SPACING_TO_NWELL)
        self.layout.paint("pwell", self.well)
        self._wiring()
        _, self.taps = rings.dnw_ring(self.layout, self.well)

    def contact_x(self, strip):
        return rules.DIFF_ENCLOSURE_OF_CONTACT + strip * self.sizes.pitch

    def gate_x(self, gate):
        return self.contact_x(gate) + rules.CONTACT + rules.CONTACT_SPACING_TO_GATE

    def strip_metal(self, strip):
        middle = self.contact_x(strip) + rules.CONTACT // 2
        return middle - STRIP_METAL // 2, middle + STRIP_METAL // 2

    def contact(self, strip, bottom=0):
        x = self.contact_x(strip)
        return Box(x, bottom + rules.DIFF_ENCLOSURE_OF_CONTACT, x + rules.CONTACT, bottom + self.sizes.width - rules.DIFF_ENCLOSURE_OF_CONTACT)

    def gate_span(self, device):
        gates = [gate for gate in range(self.sizes.gates) if self.sizes.device(gate) == device]
        return self.gate_x(gates[0]), self.gate_x(gates[-1]) + self.sizes.length

    def _device_row(self):
        s, paint = self.sizes, self.layout.paint
        li_overhang = rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT
        paint("ndiff", self.diff)
        for strip in range(s.strips):
            contact = self.contact(strip)
            paint("ndiffc", contact)
            if s.role(strip) != "outer":
                paint("viali", contact)
                paint("locali", Box(contact.x0, -li_overhang, contact.x1, s.width + li_overhang))
                left, right = self.strip_metal(strip)
                paint("metal1", Box(left, 0, right, s.width))

        # each device's fingers run to its own gate bar and stop short of the other's
        for gate in range(s.gates):
            device, x = s.device(gate), self.gate_x(gate)
            if device is None:
                continue
            if device == "a":
                finger = Box(x, self.bars["a"][0] - rules.POLY_ENCLOSURE_OF_CONTACT, x + s.length, s.width + rules.POLY_EXTENSION_OVER_GATE)
            else:
                finger = Box(x, -rules.POLY_EXTENSION_OVER_GATE, x + s.length, self.bars["b"][1] + rules.POLY_ENCLOSURE_OF_CONTACT)
            paint("poly", finger)
            self.fingers[device].append(Box(x, 0, x + s.length, s.width))

    def _gate_bars(self):
        """Poly bars with a contact, li and metal1 over them: B's over its two groups above the row, A's across the row below."""
        s, paint = self.sizes, self.layout.paint
        enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
        metal_overhang = (VIA_REGION - rules.CONTACT) // 2
        self.gate_bar = {}
        for device, (low, high) in self.bars.items():
            first, last = self.gate_span(device)
            paint("poly", Box(first, low - enclosure, last, high + enclosure))
            contact = Box(first + enclosure, low, last - enclosure, high)
            paint("polycont", contact)
            paint("viali", contact)
            paint("locali", Box(first, low, last, high))
            self.gate_bar[device] = Box(first, low - metal_overhang, last, high + metal_overhang)
            paint("metal1", self.gate_bar[device])

    def _end_dummies(self):
        """Dummy gates at each end of the row, joined above it by a poly pad whose li ties them to the row's end sources."""
        s, paint = self.sizes, self.layout.paint
        enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
        li_overhang = rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT
        spread = snap(max(0, -(-(rules.CONTACT + 2 * enclosure - s.length) // 2)))
        beside = s.pitch - s.length - spread
        rise = snap(math.isqrt(max(0, rules.POLY_SPACING ** 2 - beside ** 2)) + 1) if beside < rules.POLY_SPACING else 0
        low = max(s.width + rules.POLY_EXTENSION_OVER_GATE + rise + enclosure, s.width + rules.POLY_CONTACT_SPACING_TO_DIFF) + MARGIN
        high = low + rules.CONTACT
        pad_top = high + enclosure
        ends = ((range(s.dummies), range(s.dummies + 1)),
                (range(s.dummies + 2 * s.fingers, s.gates), range(s.dummies + 2 * s.fingers, s.strips)))
        for gates, strips in ends:
            for gate in gates:
                x = self.gate_x(gate)
                paint("poly", Box(x, -rules.POLY_EXTENSION_OVER_GATE, x + s.length, pad_top))
                self.fingers["dummy"].append(Box(x, 0, x + s.length, s.width))
            x0, x1 = self.gate_x(gates[0]) - spread, self.gate_x(gates[-1]) + s.length + spread
            paint("poly", Box(x0, low - enclosure, x1, pad_top))
            paint("polycont", Box(x0 + enclosure, low, x1 - enclosure, high))
            for strip in strips:
                contact = self.contact(strip)
                paint("locali", Box(contact.x0, -li_overhang, contact.x1, high))
            paint("locali", Box(self.contact_x(strips[0]), low, self.contact_x(strips[-1]) + rules.CONTACT, high))

    def _dummy_row(self, side):
        """A row of dummy fingers under the same gates, with a poly bar on the ring's side; the ring's li ties it."""
        s, paint = self.sizes, self.layout.paint
        enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
        bottom = s.width + self.row_gap if side == "above" else -self.row_gap - s.width
        diff = Box(self.diff.x0, bottom, self.diff.x1, bottom + s.width)
        paint("ndiff", diff)

        # the bar sits beyond the row, away from the device row
        offset = max(rules.POLY_CONTACT_SPACING_TO_DIFF, rules.POLY_SPACING_TO_DIFF + enclosure) + MARGIN
        low = diff.y1 + offset if side == "above" else diff.y0 - offset - rules.CONTACT
        high = low + rules.CONTACT
        first, last = self.gate_x(0), self.gate_x(s.gates - 1) + s.length
        for gate in range(s.gates):
            x = self.gate_x(gate)
            if side == "above":
                paint("poly", Box(x, diff.y0 - rules.POLY_EXTENSION_OVER_GATE, x + s.length, high + enclosure))
            else:
                paint("poly", Box(x, low - enclosure, x + s.length, diff.y1 + rules.POLY_EXTENSION_OVER_GATE))
            self.fingers[side].append(Box(x, diff.y0, x + s.length, diff.y1))
        paint("poly", Box(first, low - enclosure, last, high + enclosure))
        paint("polycont", Box(first + enclosure, low, last - enclosure, high))
        for strip in range(s.strips):
            contact = self.contact(strip, bottom)
            paint("ndiffc", contact)
            if side == "above":
                paint("locali", Box(contact.x0, contact.y0 - rules.LI_ENCLOSURE_OF_CONTACT, contact.x1, low))
            else:
                paint("locali", Box(contact.x0, high, contact.x1, contact.y1 + rules.LI_ENCLOSURE_OF_CONTACT))
        self.tie[side] = (low, high)

    def _low_threshold(self):
        kind = MODELS[self.sizes.model]
        if kind is None:
            return
        for boxes in self.fingers.values():
            for box in boxes:
                self.layout.paint(kind, box)

    def _contents(self):
        extent = self.layout.extent
        found = (extent("ndiff").grown(rules.DIFF_SPACING)
                 .union(extent("poly").grown(rules.POLY_SPACING_TO_DIFF))
                 .union(extent("polycont").grown(rules.POLY_CONTACT_SPACING_TO_PTAP))
                 .union(extent("metal1").grown(rules.METAL1_SPACING)))
        return Box(-snap(-found.x0), -snap(-found.y0), snap(found.x1), snap(found.y1))

    def _ring_ties(self, contents):
        """li from each dummy row's bar contact out to the ring's li on the top and bottom sides, and from the outer strip
        at each end of the device row to the ring's left and right sides, which puts the ring and the dummy rows on the
        sources."""
        paint, s = self.layout.paint, self.sizes
        low, _ = self.tie["above"]
        paint("locali", Box(contents.x0, low, contents.x1, contents.y1))
        _, high = self.tie["below"]
        paint("locali", Box(contents.x0, contents.y0, contents.x1, high))
        paint("locali", Box(contents.x0, 0, self.contact_x(0) + rules.CONTACT, s.width))
        paint("locali", Box(self.contact_x(s.strips - 1), 0, contents.x1, s.width))

    def _wiring(self):
        """Metal2 bars over the row, da at the top, s in the middle and db at the bottom, each rising or falling to a gate bar."""
        s, paint = self.sizes, self.layout.paint
        strips = {net: [] for net in ("da", "db", "s")}
        for strip in range(s.strips):
            role = s.role(strip)
            if role == "source":
                strips["s"].append(strip)
            elif role == "drain":
                strips[CROSS[s.device(strip - 1)][0]].append(strip)

        # each bar carries, to its port in the middle of the row, the larger share of the device whose fingers it serves
        centre = self.diff.centre[0] // rules.GRID * rules.GRID

        def bar_current(net, low, high):
            devices = "ab" if net == "s" else [device for device, nets in CROSS.items() if nets[0] == net]
            return max(wiring.beside([(sum(self.strip_metal(strip)) // 2, s.beside(strip, device) * s.current / s.fingers)
                                      for strip in strips[net]], low, high) for device in devices)

        # the bars keep their via1 cuts inside the strips' metal1, which needs a little beyond the cuts
        inset = rules.DIFF_ENCLOSURE_OF_CONTACT
        heights = {}
        for net, members in strips.items():
            cuts = wiring.cuts_for("via1", max(s.strip_current(strip) for strip in members))
            heights[net] = wiring.snap(max(wiring.width_for("metal2", bar_current(net, centre, centre)), wiring.span("via1", cuts)),
                                       2 * rules.GRID)
        strap = wiring.snap(wiring.span("via2", 1) + 2 * VIA2_INSET, 2 * rules.GRID)
        heights["s"] = max(heights["s"], strap)
        room = s.width - 2 * inset - sum(heights.values()) - 2 * rules.METAL2_SPACING
        if s.width - 2 * inset - 2 * wiring.span("via1", 1) - strap - 2 * rules.METAL2_SPACING < 0:
            raise GeneratorError(f"width: {s.width / 1000:g} um fingers hold no two drain bars of one via1 cut and an s bar of one "
                                 "via2 cut over the row")
        if room < 0:
            raise GeneratorError(f"current: {s.current:g} mA needs metal2 bars of {heights['da'] / 1000:g}, {heights['s'] / 1000:g} and "
                                 f"{heights['db'] / 1000:g} um over the row, more than {s.width / 1000:g} um fingers hold")

        # the s bar takes the room that the drain bars leave, and a metal3 strap over it joins it by via2 along the row.
        # The sources of A at the ends of the row lie farther from the port than those of B, and the drop along a bar
        # of the drain bars' width would put about 3 mV of offset on A.
        heights["s"] += room // (2 * rules.GRID) * (2 * rules.GRID)
        top, bottom = s.width - inset, inset
        middle = snap((bottom + heights["db"] + top - heights["da"] - heights["s"]) // 2)
        spans = {"da": (top - heights["da"], top), "s": (middle, middle + heights["s"]), "db": (bottom, bottom + heights["db"])}

        for net, (y0, y1) in spans.items():
            bar = Box(self.diff.x0, y0, self.diff.x1, y1)
            paint("metal2", bar)
            pin = Box(centre - (y1 - y0) // 2, y0, centre + (y1 - y0) // 2, y1)
            current = bar_current(net, pin.x0, pin.x1)
            self.legs.append(Leg(net, "bar", "metal2", current, bar, along_y=False, owner=f"the {net} bar"))
            if net == "s":
                paint("metal3", bar)
                self.legs += [Leg(net, "strap", "metal3", current, bar, along_y=False, owner="the s strap"),
                              self._strap_vias(y0, y1, current, centre)]
            self.layout.pin(net, "metal3" if net == "s" else "metal2", pin)
            for strip in strips[net]:
                left, right = self.strip_metal(strip)
                via = Box(left, y0, right, y1)
                paint("via1", via)
                owner, current = f"strip {strip}", s.strip_current(strip)
                self.legs += [Leg(net, "strip mcon", "mcon", current, self.contact(strip), owner=owner),
                              Leg(net, "strip", "metal1", current, Box(left, 0, right, s.width), owner=owner),
                              Leg(net, "strip via", "via1", current, via, owner=owner)]

        # each drain bar reaches the other device's gate bar
        for device, (drain, _) in CROSS.items():
            other = self.gate_bar["b" if device == "a" else "a"]
            y0, y1 = spans[drain]
            paint("metal2", Box(other.x0, min(y0, other.y0), other.x1, max(y1, other.y1)))
            paint("via1", Box(other.x0 + VIA_SURROUND, other.y0, other.x1 - VIA_SURROUND, other.y1))


    def _strap_vias(self, y0, y1, current, centre):
        """A column of via2 cuts in every gap between strips. Returns the leg of the column nearest the port, sized for
        all the current that reaches the port from one side.

        Magic's resistance extraction joins the two metals of one contact region at a single point, so one region along
        the whole row would leave the strap out of the extracted netlist."""
        region = rules.VIA2 + 2 * rules.METAL_ENCLOSURE_OF_VIA2
        vias = []
        for strip in range(self.sizes.strips - 1):
            middle = (self.strip_metal(strip)[1] + self.strip_metal(strip + 1)[0]) // 2 // rules.GRID * rules.GRID
            vias.append(Box(middle - region // 2, y0 + VIA2_INSET, middle + region // 2, y1 - VIA2_INSET))
            self.layout.paint("via2", vias[-1])
        nearest = min(vias, key=lambda via: abs(via.centre[0] - centre))
        return Leg("s", "strap via", "via2", current, nearest, owner="the s strap")


def pair_cc(overrides=None):
    return cross_drawn(overrides).layout


def cross_drawn(overrides=None):
    sizes = cross_sizes(overrides)
    cell = CrossPair(sizes)
    cell.layout.pin("dnw", "metal1", rings.label_box(cell.taps))
    for leg in cell.legs:
        if leg.limit + 1e-9 < leg.current:
            raise GeneratorError(f"current: {sizes.current:g} mA of tail puts {leg.current:.3f} mA through the {leg.path} "
                                 f"{leg.part} at {leg.owner}, where {leg.size} {leg.unit} of {leg.layer} carry {leg.limit:.3f} mA")
    return CrossDrawn(cell.layout, cell.legs, cell.fingers)
