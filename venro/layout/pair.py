"""The VCO pair: two nfets in isolated p-well islands, A B over B A, inside one deep n-well ring."""

import dataclasses
import math

from . import library, rings, rules
from .magic import Box, GeneratorError, Layout, Placement

GENERATOR = "venro.layout.pair"

# channel buses between the two rows, from the top
BUSES = ["outp", "gp", "d", "gn", "outn"]
BUS_WIDTH = 600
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

    @property
    def pitch(self):
        return self.length + 2 * rules.CONTACT_SPACING_TO_GATE + rules.CONTACT

    @property
    def strips(self):
        return self.fingers + 2 * self.dummies + 1


def checked_sizes(overrides=None):
    given = library.sizes("pair_nr", overrides)
    sizes = Sizes(
        width=library.length_nm("width", given["width"], rules.NFET_WIDTH_MIN),
        length=library.length_nm("length", given["length"], rules.NFET_LENGTH_MIN),
        fingers=library.count("fingers", given["fingers"], 2),
        islands=library.count("islands", given["islands"], 4),
        dummies=library.count("dummies", given["dummies"], 0),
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


class Island:
    """One p-well island in its own frame: the diffusion from (0, 0), gate contacts above it, the channel below."""

    def __init__(self, sizes, gate_on_right, source_strip):
        self.sizes = sizes
        self.layout = Layout("island")
        self.diff = Box(0, 0, 2 * rules.DIFF_ENCLOSURE_OF_CONTACT + (sizes.strips - 1) * sizes.pitch + rules.CONTACT, sizes.width)
        self._fingers()
        self._gate_bar()
        self._dummy_ties()
        self.plate_top = -rules.METAL1_SPACING - 3 * MARGIN
        plate = Box(self.diff.x0, self.plate_top - VIA_REGION - 2 * VIA_SURROUND, self.diff.x1, self.plate_top)
        self.interior = self._contents().union(plate)
        self._sources_and_drains()
        self.ring = rings.ptap_ring(self.layout, self.interior, contents=self._contents())
        self.well = self.ring.grown(rules.PTAP_SPACING_TO_NWELL)
        self.layout.paint("pwell", self.well)
        self.exits = [self._gate_exit(gate_on_right), self._drain_exit(), self._source_exit(source_strip)]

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

    def _sources_and_drains(self):
        """Sources run down in li and metal1 into a plate on the ring; drains go up by via1 into a metal2 bar."""
        s, paint, w, inner = self.sizes, self.layout.paint, self.sizes.width, self.interior
        li_overhang = rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT
        paint("locali", Box(inner.x0, inner.y0, inner.x1, self.dummy_contact[1]))
        paint("metal1", Box(inner.x0, inner.y0, inner.x1, self.plate_top))
        bottom = (w - DRAIN_BAR) // 2 // rules.GRID * rules.GRID
        vias = []
        for strip in range(s.strips):
            x = self.contact_x(strip)
            left, right = self.strip_metal(strip)
            if self.role(strip) == "drain":
                paint("locali", Box(x, -li_overhang, x + rules.CONTACT, w + li_overhang))
                paint("metal1", Box(left, 0, right, w))
                via = Box(left, max(bottom, rules.DIFF_ENCLOSURE_OF_CONTACT), right, min(bottom + DRAIN_BAR, w - rules.DIFF_ENCLOSURE_OF_CONTACT))
                paint("via1", via)
                vias.append(via)
            else:
                paint("locali", Box(x, self.dummy_contact[1], x + rules.CONTACT, w + li_overhang))
                paint("metal1", Box(left, self.plate_top, right, w))
        self.drain_bar = Box(vias[0].x0 - VIA_SURROUND, bottom, vias[-1].x1 + VIA_SURROUND, bottom + DRAIN_BAR)
        paint("metal2", self.drain_bar)

    def _gate_exit(self, on_right):
        left, right = self.strip_metal(self.sizes.strips - 1 if on_right else 0)
        self.layout.paint("via1", Box(left, self.gate_bar.y0, right, self.gate_bar.y1))
        return Exit("gate", left, right, self.gate_bar.y1 + VIA_SURROUND)

    def _drain_exit(self):
        middle = self.diff.centre[0] // rules.GRID * rules.GRID
        return Exit("drain", middle - VIA_REGION // 2, middle + VIA_REGION // 2, self.drain_bar.y1)

    def _source_exit(self, strip):
        left, right = self.strip_metal(strip)
        via = Box(left, self.interior.y0 + VIA_SURROUND, right, self.interior.y0 + VIA_SURROUND + VIA_REGION)
        self.layout.paint("via1", via)
        return Exit("source", left, right, via.y1 + VIA_SURROUND)


def source_strips(sizes):
    """The strips under which the upper and the lower islands take their source down, about a quarter in from each end.

    The gate leaves at an end strip and the drain at the middle one, so that the two islands of a column use five places."""
    last = sizes.strips - 1
    quarter = max(1, min(last // 2 - 1, round(last / 4)))
    return quarter, last - quarter


def pair_nr(overrides=None):
    sizes = checked_sizes(overrides)
    upper_source, lower_source = source_strips(sizes)
    kinds = {"upper": Island(sizes, False, upper_source), "lower": Island(sizes, True, lower_source)}
    well = kinds["upper"].well
    columns = sizes.islands // 2
    edge = BUS_SPACING - rules.PTAP_SPACING_TO_NWELL
    half = snap((2 * edge + len(BUSES) * BUS_WIDTH + (len(BUSES) - 1) * BUS_SPACING) // 2)
    pitch = well.width + COLUMN_GAP
    inside = Box(0, -half - well.height, columns * well.width + (columns - 1) * COLUMN_GAP, half + well.height)

    layout = Layout("pair_nr")
    layout.paint("nwell", inside)
    buses = {}
    for index, net in enumerate(BUSES):
        top = half - edge - index * (BUS_WIDTH + BUS_SPACING)
        buses[net] = Box(inside.x0, top - BUS_WIDTH, inside.x1, top)
        layout.paint("metal1", buses[net])
        layout.pin(net, "metal1", Box(inside.x0, top - BUS_WIDTH, inside.x0 + BUS_WIDTH, top))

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
            nets = {"gate": gate, "drain": "d", "source": source}
            for exit in island.exits:
                _route(layout, place, exit, buses[nets[exit.net]], row == "upper")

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
    return layout


def _route(layout, place, exit, bus, downward):
    """A metal2 column from the island to the far edge of its bus, with via1 onto the bus."""
    x0, x1 = sorted((place.x(exit.x0), place.x(exit.x1)))
    start = place.y(exit.top)
    via = Box(x0, bus.y0 + MARGIN // 2, x1, bus.y1 - MARGIN // 2)
    if downward:
        layout.paint("metal2", Box(x0, via.y0 - VIA_SURROUND, x1, start))
    else:
        layout.paint("metal2", Box(x0, start, x1, via.y1 + VIA_SURROUND))
    layout.paint("via1", via)
