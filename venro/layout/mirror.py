"""Current-mirror arrays: equal sky130_fd_pr__nfet_01v8 units in common centroid, a full ring of dummy units round them
and a p-tap ring round everything."""

import dataclasses
import math

from . import library, rings, rules, wiring
from .magic import Box, GeneratorError, Layout, Placement

GENERATOR = "venro.layout.mirror"

VIA_REGION = rules.VIA1 + 2 * rules.METAL_ENCLOSURE_OF_VIA1
STRIP_METAL = VIA_REGION
VIA_SURROUND = 30
MARGIN = 20
VIA2_INSET = rules.METAL3_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2
VIA2_SURROUND = rules.METAL2_END_ENCLOSURE_OF_VIA2 - rules.METAL_ENCLOSURE_OF_VIA2
# m3.3d asks 0.4 um from metal3 wider than 3 um, which the source sheet is
WIDE_METAL3_SPACING = 400
METAL3_SPACING = 300
# the metal1 source bar under each row, and the via stacks from it to the metal3 source sheet, one at each unit boundary
SOURCE_BAR = 1000
STACK = 1000
GATE_BUS = 600


@dataclasses.dataclass(frozen=True)
class Sizes:
    """A unit is fingers gates of width by length; ratios gives the units of each group, the reference first; pattern
    holds the group of each unit, top row first; current is the drain current of one unit in mA."""

    width: int
    length: int
    fingers: int
    ratios: tuple
    pattern: tuple
    current: float

    @property
    def rows(self):
        return len(self.pattern)

    @property
    def columns(self):
        return len(self.pattern[0])

    @property
    def pitch(self):
        return self.length + 2 * rules.CONTACT_SPACING_TO_GATE + rules.CONTACT

    @property
    def strips(self):
        """Contact strips along a row, the dummy columns included."""
        return (self.columns + 2) * self.fingers + 1


def centroid_pattern(ratios, rows):
    """The default placement: point-symmetric pairs of units, from the centre outwards.

    The odd groups share the innermost pairs two by two, one unit each, so the reference and the LSB sit next to the
    centre. The other pairs are dealt out from the centre to the edge, each to the group that lags most behind its
    share, and then exchanged between groups for as long as an exchange brings the groups' second moments closer to
    the whole array's, so that a quadratic gradient also cancels as far as the counts allow. Every group of an even
    count then has its centroid on the centre, and an odd group of n units lies 1/n of a unit pair's offset from it."""
    total = sum(ratios)
    columns = total // rows
    middle = ((rows - 1) / 2, (columns - 1) / 2)

    def mirrored(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    def offset(cell):
        return cell[0] - middle[0], cell[1] - middle[1]

    def place(cell):
        dy, dx = offset(cell)
        return dy * dy + dx * dx, math.atan2(dy, dx), cell

    cells = sorted(((row, column) for row in range(rows) for column in range(columns)), key=place)
    pairs, seen = [], set()
    centre = None
    for cell in cells:
        if cell in seen:
            continue
        seen |= {cell, mirrored(cell)}
        if cell == mirrored(cell):
            centre = cell
        else:
            pairs.append(cell)

    grid = {}
    odd = [group for group, count in enumerate(ratios) if count % 2]
    if centre is not None:
        grid[centre] = odd.pop(0)
    for first, second in zip(odd[0::2], odd[1::2]):
        cell = pairs.pop(0)
        grid[cell], grid[mirrored(cell)] = first, second

    # deal
    need = [count // 2 for count in ratios]
    owner = []
    for index in range(len(pairs)):
        served = [owner.count(group) for group in range(len(ratios))]
        open_groups = [group for group in range(len(ratios)) if served[group] < need[group]]
        owner.append(max(open_groups, key=lambda one: (need[one] * (index + 1) / len(pairs) - served[one], -need[one], -one)))

    # exchange
    moments = [[dy * dy, dx * dx, dy * dx] for dy, dx in map(offset, pairs)]
    whole = [sum(offset(cell)[0] ** 2 for cell in cells) / total, sum(offset(cell)[1] ** 2 for cell in cells) / total, 0.0]

    def cost(owners):
        found = 0.0
        for group in set(owners):
            mine = [moments[index] for index, one in enumerate(owners) if one == group]
            for axis in range(3):
                found += (2 * sum(moment[axis] for moment in mine) - ratios[group] * whole[axis]) ** 2
        return found

    best = cost(owner)
    improved = True
    while improved:
        improved = False
        for first in range(len(pairs)):
            for second in range(first + 1, len(pairs)):
                if owner[first] == owner[second]:
                    continue
                trial = list(owner)
                trial[first], trial[second] = trial[second], trial[first]
                found = cost(trial)
                if found < best - 1e-9:
                    owner, best, improved = trial, found, True
    for cell, group in zip(pairs, owner):
        grid[cell] = grid[mirrored(cell)] = group
    return tuple(tuple(grid[row, column] for column in range(columns)) for row in range(rows))


def _pattern(pattern, ratios, rows, name):
    if pattern == "centroid":
        return centroid_pattern(ratios, rows)
    if isinstance(pattern, str) or not isinstance(pattern, (list, tuple)) or not pattern:
        raise GeneratorError(f"{name}: {pattern!r} is neither 'centroid' nor a grid of group indices")
    grid = []
    for line in pattern:
        if isinstance(line, str) or not isinstance(line, (list, tuple)):
            raise GeneratorError(f"{name}: row {line!r} is not a list of group indices")
        grid.append(tuple(library.count(name, found) for found in line))
    if len({len(line) for line in grid}) != 1:
        raise GeneratorError(f"{name}: rows of {', '.join(str(len(line)) for line in grid)} units do not form a rectangle")
    if len(grid) != rows:
        raise GeneratorError(f"{name}: {len(grid)} rows where rows gives {rows}")
    counts = [sum(line.count(group) for line in grid) for group in range(len(ratios))]
    if counts != list(ratios) or sum(counts) != rows * len(grid[0]):
        raise GeneratorError(f"{name}: holds {counts} units of the groups, where ratios gives {list(ratios)}")
    return tuple(grid)


def sizes_from(given, prefix=""):
    """Sizes from the entries named prefix + width, length, fingers, ratios, rows, pattern and current, in um and mA,
    as a cell that places an array holds them. A GeneratorError names the entry that cannot be drawn."""
    names = {size: prefix + size for size in ("width", "length", "fingers", "ratios", "rows", "pattern", "current")}
    ratios = given[names["ratios"]]
    if isinstance(ratios, str) or not isinstance(ratios, (list, tuple)) or len(ratios) < 2:
        raise GeneratorError(f"{names['ratios']}: {ratios!r} is not a list of a reference and at least one output group")
    ratios = tuple(library.count(names["ratios"], found, 1) for found in ratios)
    rows = library.count(names["rows"], given[names["rows"]], 1)
    if sum(ratios) % rows:
        raise GeneratorError(f"{names['rows']}: {sum(ratios)} units do not fill {rows} rows")
    sizes = Sizes(
        width=library.length_nm(names["width"], given[names["width"]], rules.NFET_WIDTH_MIN),
        length=library.length_nm(names["length"], given[names["length"]], rules.NFET_LENGTH_MIN),
        fingers=library.count(names["fingers"], given[names["fingers"]], 2),
        ratios=ratios,
        pattern=_pattern(given[names["pattern"]], ratios, rows, names["pattern"]),
        current=library.current_ma(names["current"], given[names["current"]]),
    )
    if sizes.fingers % 2:
        raise GeneratorError(f"{names['fingers']}: {sizes.fingers} per unit leave a drain at one end of the unit; "
                             "give an even number")
    groups = len(sizes.ratios)
    height = track_height(sizes)
    needed = groups * height + (groups - 1) * rules.METAL2_SPACING
    if needed > sizes.width:
        raise GeneratorError(f"{names['width']}: {sizes.width / 1000:g} um holds no {groups} drain tracks of "
                             f"{height / 1000:g} um over the row, which need {needed / 1000:g} um")
    if wiring.cuts_for("via1", sizes.current / (sizes.fingers // 2)) > 1:
        raise GeneratorError(f"{names['current']}: {sizes.current:g} mA a unit is more than its drain strips carry "
                             "through one via1 cut each")
    return sizes


def checked_sizes(overrides=None):
    given = library.sizes("mirror_cc", overrides)
    if ports(given) != ports(library.CELLS["mirror_cc"]):
        raise GeneratorError(f"ratios: the ports of mirror_cc are fixed as {' '.join(ports(library.CELLS['mirror_cc']))}")
    return sizes_from(given)


def ports(given):
    """A drain a group, the reference first, then the common gate, the common source and the substrate."""
    return [f"d{group}" for group in range(len(given["ratios"]))] + ["g", "s", "sub"]


def track_height(sizes):
    """A metal2 track over a row carries the drains of one group's units in that row."""
    most = max(line.count(group) for line in sizes.pattern for group in range(len(sizes.ratios)))
    return wiring.snap(max(VIA_REGION + 2 * VIA_SURROUND, wiring.width_for("metal2", most * sizes.current)), 2 * rules.GRID)


@dataclasses.dataclass(frozen=True)
class Frame:
    """Heights within a row, from the bottom of its diffusion, and the row pitch."""

    gate_low: int
    dummy_top: int
    bar: tuple
    tap: tuple
    pitch: int
    spread: int

    @property
    def gate_high(self):
        return self.gate_low + rules.CONTACT

    @property
    def pad(self):
        return self.dummy_top - rules.CONTACT - rules.POLY_ENCLOSURE_OF_CONTACT, self.dummy_top + rules.POLY_ENCLOSURE_OF_CONTACT


def frame(sizes):
    s = sizes
    li_overhang = rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT
    metal_overhang = (VIA_REGION - rules.CONTACT) // 2
    gate_low = s.width + MARGIN + max(rules.POLY_CONTACT_SPACING_TO_DIFF, li_overhang + rules.LI_SPACING,
                                      rules.METAL1_SPACING + metal_overhang)

    # a dummy pad wider than its gates comes closer to the next gate, so it drops until the corners keep poly spacing
    enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
    spread = max(0, (rules.CONTACT + 2 * enclosure - s.length) // 2)
    beside = s.pitch - s.length - spread
    rise = wiring.snap(math.isqrt(max(0, rules.POLY_SPACING ** 2 - beside ** 2)) + 1) if beside < rules.POLY_SPACING else 0
    dummy_top = min(-rules.POLY_EXTENSION_OVER_GATE - rise - enclosure, -rules.POLY_CONTACT_SPACING_TO_DIFF) - MARGIN
    bar_top = -rules.METAL1_SPACING - 3 * MARGIN
    bar = (bar_top - SOURCE_BAR, bar_top)

    # a p-tap strip with li above the gate bar keeps every diffusion within latch-up reach of a tap
    gate_metal = gate_low + rules.CONTACT + metal_overhang
    gate_poly = gate_low + rules.CONTACT + enclosure
    tap_low = wiring.snap(max(gate_low + rules.CONTACT + rules.POLY_CONTACT_SPACING_TO_PTAP, gate_poly + rules.POLY_SPACING_TO_DIFF,
                              gate_low + rules.CONTACT + rules.LI_SPACING, s.width + rules.DIFF_SPACING))
    tap = (tap_low, tap_low + rings.track_nm())

    # the gate bar and the tap of the row below come up to the source bar, the dummy pads and the li plate of the row above
    pad_bottom = dummy_top - rules.CONTACT - enclosure
    pitch = max(gate_metal + rules.METAL1_SPACING - bar[0], gate_poly + rules.POLY_SPACING - pad_bottom,
                tap[1] + rules.POLY_SPACING_TO_DIFF - pad_bottom, tap[1] + rules.LI_SPACING - (dummy_top - rules.CONTACT),
                tap[1] + rules.POLY_CONTACT_SPACING_TO_PTAP - (dummy_top - rules.CONTACT), tap[1] + rules.DIFF_SPACING)
    return Frame(gate_low, dummy_top, bar, tap, wiring.snap(pitch + MARGIN, 2 * rules.GRID), spread)


@dataclasses.dataclass
class Array:
    """An array in its own frame, with the boxes that a cell connects to.

    drains holds the metal3 bus of each group's drains, the reference's first, on the right of the array; gate is the
    metal2 bus of the common gate on its left; source is the metal3 sheet of the common source over the array; ring is
    the outer edge of the p-tap ring, whose metal1 track is the substrate and which p-tap strips in li join across the
    array between the rows; units maps each group to the boxes of its units' diffusion, in the order of the pattern."""

    layout: Layout
    sizes: Sizes
    drains: list
    gate: Box
    source: Box
    ring: Box
    units: dict


class _Drawing:
    def __init__(self, sizes):
        self.sizes = sizes
        self.frame = frame(sizes)
        self.layout = Layout("mirror")
        s = sizes
        self.diff_width = 2 * rules.DIFF_ENCLOSURE_OF_CONTACT + (s.strips - 1) * s.pitch + rules.CONTACT
        self.track = track_height(sizes)
        groups = len(s.ratios)
        stack = groups * self.track + (groups - 1) * rules.METAL2_SPACING
        bottom = (s.width - stack) // 2 // rules.GRID * rules.GRID
        self.slots = [(bottom + group * (self.track + rules.METAL2_SPACING),
                       bottom + group * (self.track + rules.METAL2_SPACING) + self.track) for group in range(groups)]

    def contact_x(self, strip):
        return rules.DIFF_ENCLOSURE_OF_CONTACT + strip * self.sizes.pitch

    def gate_x(self, gate):
        return self.contact_x(gate) + rules.CONTACT + rules.CONTACT_SPACING_TO_GATE

    def strip_middle(self, strip):
        return self.contact_x(strip) + rules.CONTACT // 2

    def group(self, row, column):
        """The group of the unit at a drawn row and column, counted from the bottom left dummy; None for a dummy."""
        s = self.sizes
        if 1 <= row <= s.rows and 1 <= column <= s.columns:
            return s.pattern[s.rows - row][column - 1]
        return None

    def row_y(self, row):
        return row * self.frame.pitch

    def draw_row(self, row):
        """One row of units on one diffusion: active gates up to the gate bar, dummy gates down to a pad tied to the
        source li plate, sources down to the metal1 bar, drains up by via1 to their group's metal2 track.

        Returns the row's gate bar (None in a dummy row), the left edge of each group's drain strips by group, and the
        via stacks on its source bar."""
        s, f, paint = self.sizes, self.frame, self.layout.paint
        y = self.row_y(row)
        li_overhang = rules.LI_ENCLOSURE_OF_CONTACT - rules.DIFF_ENCLOSURE_OF_CONTACT
        paint("ndiff", Box(0, y, self.diff_width, y + s.width))

        # gates
        active, dummies = [], []
        for gate in range(s.strips - 1):
            (active if self.group(row, gate // s.fingers) is not None else dummies).append(gate)
        for gate in active:
            x = self.gate_x(gate)
            paint("poly", Box(x, y - rules.POLY_EXTENSION_OVER_GATE, x + s.length, y + f.gate_high + rules.POLY_ENCLOSURE_OF_CONTACT))
        for gate in dummies:
            x = self.gate_x(gate)
            paint("poly", Box(x, y + f.pad[0], x + s.length, y + s.width + rules.POLY_EXTENSION_OVER_GATE))
        gate_bar = None
        if active:
            first, last = self.gate_x(active[0]), self.gate_x(active[-1]) + s.length
            enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
            paint("poly", Box(first, y + f.gate_low - enclosure, last, y + f.gate_high + enclosure))
            contact = Box(first + enclosure, y + f.gate_low, last - enclosure, y + f.gate_high)
            paint("polycont", contact)
            paint("locali", Box(first, y + f.gate_low, last, y + f.gate_high))
            paint("viali", contact)
            overhang = (VIA_REGION - rules.CONTACT) // 2
            gate_bar = Box(first, y + f.gate_low - overhang, last, y + f.gate_high + overhang)

        # dummy pads, a run of neighbouring dummy gates each
        runs = []
        for gate in dummies:
            if runs and runs[-1][-1] == gate - 1:
                runs[-1].append(gate)
            else:
                runs.append([gate])
        enclosure = rules.POLY_ENCLOSURE_OF_CONTACT
        for run in runs:
            x0, x1 = self.gate_x(run[0]) - f.spread, self.gate_x(run[-1]) + s.length + f.spread
            paint("poly", Box(x0, y + f.pad[0], x1, y + f.pad[1]))
            paint("polycont", Box(x0 + enclosure, y + f.dummy_top - rules.CONTACT, x1 - enclosure, y + f.dummy_top))
        paint("locali", Box(0, y + f.dummy_top - rules.CONTACT, self.diff_width, y + f.dummy_top))

        # strips
        drains = {}
        for strip in range(s.strips):
            x = self.contact_x(strip)
            contact = Box(x, y + rules.DIFF_ENCLOSURE_OF_CONTACT, x + rules.CONTACT, y + s.width - rules.DIFF_ENCLOSURE_OF_CONTACT)
            paint("ndiffc", contact)
            paint("viali", contact)
            middle = self.strip_middle(strip)
            left, right = middle - STRIP_METAL // 2, middle + STRIP_METAL // 2
            group = self.group(row, strip // s.fingers) if strip % 2 else None
            if group is None:
                paint("locali", Box(x, y + f.dummy_top - rules.CONTACT, x + rules.CONTACT, y + s.width + li_overhang))
                paint("metal1", Box(left, y + f.bar[0], right, y + s.width))
                continue
            paint("locali", Box(x, y - li_overhang, x + rules.CONTACT, y + s.width + li_overhang))
            paint("metal1", Box(left, y, right, y + s.width))
            slot = self.slots[group]
            paint("via1", Box(left, y + slot[0] + VIA_SURROUND, right, y + slot[1] - VIA_SURROUND))
            drains.setdefault(group, []).append(left)

        # source bar with a via stack at each unit boundary
        regions = []
        for column in range(s.columns + 3):
            middle = self.strip_middle(column * s.fingers)
            regions.append(Box(middle - STACK // 2, y + f.bar[0] + VIA2_SURROUND, middle + STACK // 2, y + f.bar[1] - VIA2_SURROUND))
        bar = Box(regions[0].x0, y + f.bar[0], regions[-1].x1, y + f.bar[1])
        paint("metal1", bar)
        for region in regions:
            paint("via1", region)
            paint("via2", region)
            paint("metal2", region.grown(VIA2_SURROUND))
        return gate_bar, drains, regions


def array(sizes):
    """The units in their pattern inside a ring of dummy units, with the wiring that brings out each group's drains, the
    common gate and the common source, and a p-tap ring round all. sizes comes from checked_sizes or sizes_from."""
    s = sizes
    drawing = _Drawing(sizes)
    layout, paint = drawing.layout, drawing.layout.paint
    groups = len(s.ratios)

    gate_bars, tracks, regions = {}, {}, []
    for row in range(s.rows + 2):
        gate_bar, drains, stacks = drawing.draw_row(row)
        regions += stacks
        if gate_bar is not None:
            gate_bars[row] = gate_bar
        for group, lefts in drains.items():
            tracks[row, group] = (lefts[0], len(lefts) * 2 // s.fingers)

    # metal3 source sheet over the array
    sheet = Box(min(region.x0 for region in regions) - VIA2_INSET, min(region.y0 for region in regions) - VIA2_INSET,
                max(region.x1 for region in regions) + VIA2_INSET, max(region.y1 for region in regions) + VIA2_INSET)
    paint("metal3", sheet)

    # drain buses on the right, the reference's nearest, each met by via2 on its group's tracks
    rows_per_track = wiring.cuts_along("via2", drawing.track)
    x = wiring.snap(sheet.x1 + WIDE_METAL3_SPACING + MARGIN, 2 * rules.GRID)
    low = drawing.row_y(1) + drawing.slots[0][0] - VIA2_INSET
    high = drawing.row_y(s.rows) + drawing.slots[-1][1] + VIA2_INSET
    drains = []
    for group in range(groups):
        busiest = max(units for (row, found), (_, units) in tracks.items() if found == group)
        along = -(-wiring.cuts_for("via2", busiest * s.current) // rows_per_track)
        width = wiring.snap(max(wiring.width_for("metal3", s.ratios[group] * s.current), wiring.span("via2", along) + 2 * VIA2_INSET),
                            2 * rules.GRID)
        for (row, found), (left, _) in sorted(tracks.items()):
            if found != group:
                continue
            y = drawing.row_y(row)
            slot = drawing.slots[group]
            track = Box(left - VIA_SURROUND, y + slot[0], x + width - VIA2_INSET + VIA2_SURROUND, y + slot[1])
            paint("metal2", track)
            paint("via2", Box(x + VIA2_INSET, track.y0, x + width - VIA2_INSET, track.y1))
        bus = Box(x, low, x + width, high)
        paint("metal3", bus)
        drains.append(bus)
        x = bus.x1 + METAL3_SPACING + MARGIN

    # gate bus on the left, reached by each active row's gate bar
    right = min(region.x0 for region in regions) - VIA2_SURROUND - rules.METAL2_SPACING - MARGIN
    left = (right - GATE_BUS) // (2 * rules.GRID) * 2 * rules.GRID
    gate = Box(left, min(bar.y0 for bar in gate_bars.values()), left + GATE_BUS, max(bar.y1 for bar in gate_bars.values()))
    paint("metal2", gate)
    for bar in gate_bars.values():
        paint("metal1", Box(gate.x0, bar.y0, bar.x1, bar.y1))
        paint("via1", Box(gate.x0 + VIA_SURROUND, bar.y0, gate.x1 - VIA_SURROUND, bar.y1))

    # p-tap ring round all
    extent = layout.extent
    found = (extent("ndiff").grown(rules.DIFF_SPACING)
             .union(extent("poly").grown(rules.POLY_SPACING_TO_DIFF))
             .union(extent("polycont").grown(rules.POLY_CONTACT_SPACING_TO_PTAP))
             .union(extent("locali").grown(rules.LI_SPACING))
             .union(extent("metal1").grown(rules.METAL1_SPACING))
             .union(extent("metal2", "metal3")))
    box = Box(-wiring.snap(-found.x0), -wiring.snap(-found.y0), wiring.snap(found.x1), wiring.snap(found.y1))
    ring = rings.ptap_ring(layout, box)

    # taps across the array in each channel between rows, in li only under the channel's metal1, joined to the ring
    track = rings.track_nm()
    side = (track - rules.CONTACT) // 2
    for row in range(s.rows + 1):
        y = drawing.row_y(row) + drawing.frame.tap[0]
        strip = Box(box.x0, y, box.x1, y + track)
        paint("psubdiff", strip)
        paint("locali", strip)
        paint("psubdiffcont", Box(box.x0 + rings.TAP_END_ENCLOSURE, y + side, box.x1 - rings.TAP_END_ENCLOSURE, y + side + rules.CONTACT))

    units = {}
    for row in range(1, s.rows + 1):
        for column in range(1, s.columns + 1):
            x0 = drawing.contact_x(column * s.fingers)
            y = drawing.row_y(row)
            units.setdefault(drawing.group(row, column), []).append(
                Box(x0, y, drawing.contact_x((column + 1) * s.fingers) + rules.CONTACT, y + s.width))
    return Array(layout, sizes, drains, gate, sheet, ring, units)


def mirror_cc(overrides=None):
    drawn = array(checked_sizes(overrides))
    layout = Layout("mirror_cc")
    layout.place(drawn.layout, Placement())
    for group, bus in enumerate(drawn.drains):
        layout.pin(f"d{group}", "metal3", bus)
    layout.pin("g", "metal2", drawn.gate)
    middle = (drawn.source.x0 + drawn.source.x1) // 2 // rules.GRID * rules.GRID
    layout.pin("s", "metal3", Box(middle - STACK // 2, drawn.source.y0, middle + STACK // 2, drawn.source.y0 + STACK))
    layout.pin("sub", "metal1", rings.label_box(drawn.ring))
    return layout
