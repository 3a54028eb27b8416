"""The tail DAC: the mirror array, and for each bit an on and a dump switch with the inverter that drives the dump
switch, in a column to the right of the array."""

import dataclasses

from . import inverter, library, mim, mirror, rings, rules
from .magic import Box, GeneratorError, Placement

GENERATOR = "venro.layout.dac"
BITS = 5
PORTS = ["ct", "iref"] + [f"code{bit}" for bit in range(BITS)] + ["vdd", "vss"]

# clearances between the parts, and the width of the vertical ct and vdd buses
SWITCH_GAP = 1500
BLOCK_GAP = 1000
COLUMN_GAP = 2000
BUS = 2000
METAL3_SPACING = 300
VIA3_REGION = mim.VIA3_REGION
METAL3_AROUND_VIA3 = mim.LANDING_SURROUND
METAL4_AROUND_VIA3 = mim.METAL4_ENCLOSURE_OF_VIA3


@dataclasses.dataclass(frozen=True)
class Sizes:
    array: mirror.Sizes
    switch_width: int
    switch_length: int
    inverter: inverter.Sizes


def checked_sizes(overrides=None):
    given = library.sizes("tail_dac", overrides)
    array = mirror.sizes_from(given, "unit_")
    if array.ratios[1:] != tuple(2 ** bit for bit in range(BITS)):
        raise GeneratorError(f"unit_ratios: {list(array.ratios)} is not a reference and the {BITS} binary groups 1 to {2 ** (BITS - 1)}")
    return Sizes(array=array,
                 switch_width=library.length_nm("switch_width", given["switch_width"], mim.SWITCH_WIDTH_MIN),
                 switch_length=library.length_nm("switch_length", given["switch_length"], mim.SWITCH_LENGTH_MIN),
                 inverter=inverter.checked_sizes(given))


@dataclasses.dataclass
class Block:
    """One bit in its own frame: entry is the metal2 bar of the switches' common node, ct the metal4 and vdd the metal3
    ends at the block's right edge, code the metal2 of the input."""

    layout: mim.Layout
    entry: Box
    ct: Box
    vdd: list
    code: Box
    ring: Box


def _via3(layout, centre):
    x, y = centre
    half = VIA3_REGION // 2
    cut = Box(x - half, y - half, x + half, y + half)
    layout.paint("via3", cut)
    layout.paint("metal3", cut.grown(METAL3_AROUND_VIA3))
    layout.paint("metal4", cut.grown(METAL4_AROUND_VIA3))


def block(sizes, bit):
    """The on switch, node to ct, and the dump switch, node to vdd, side by side with their node bars joined above;
    the inverter below, its output up to the dump switch's gate and its input to the on switch's gate."""
    s = sizes
    layout = mim.Layout(f"bit{bit}")
    switch_sizes = mim.SwitchSizes(None, s.switch_width, s.switch_length, 2 ** bit)
    on, dump = mim.series_switch(switch_sizes), mim.series_switch(switch_sizes)
    layout.place(on.layout, Placement())
    dx = mim.snap(on.layout.extent().x1 + SWITCH_GAP - dump.layout.extent().x0)
    place = Placement(dx, 0)
    layout.place(dump.layout, place)
    dump_a, dump_b, dump_gate = place.box(dump.a_bar), place.box(dump.b_bar), place.box(dump.gate)

    # common node joined over the gap
    bridge = Box(on.a_bar.x1, on.a_bar.y0, dump_a.x0, on.a_bar.y1)
    layout.paint("metal1", bridge)
    layout.paint("metal2", bridge)
    entry = Box(on.a_bar.x0, on.a_bar.y0, min(on.a_bar.x1, on.a_bar.x0 + mim.BAR_LEAST), on.a_bar.y1)
    mim._via2_under(layout, entry)

    # inverter below the bars, its output under the dump switch's gate
    part = inverter.part(s.inverter)
    output_x = (part.output.x0 + part.output.x1) // 2
    gate_x = (dump_gate.x0 + dump_gate.x1) // 2
    lowest = min(on.b_bar.y0, dump_b.y0) - rules.METAL1_SPACING - mim.VIA_SURROUND
    place = Placement(gate_x - output_x, lowest - part.vdd.y1)
    layout.place(part.layout, place)
    input_pad, vdd_strip, vss_strip = place.box(part.input), place.box(part.vdd), place.box(part.vss)
    middle = input_pad.centre[1]
    half = mim.VIA_REGION // 2 + mim.VIA_SURROUND
    mim._via_stack(layout, (gate_x, middle), "metal1", "metal2")
    mim._via_stack(layout, dump_gate.centre, "metal1", "metal2")
    layout.paint("metal2", Box(gate_x - half, middle - half, gate_x + half, dump_gate.centre[1]))

    # input to the on switch's gate
    on_x, on_y = on.gate.centre
    input_x = input_pad.centre[0]
    mim._via_stack(layout, (input_x, middle), "metal1", "metal2")
    mim._via_stack(layout, (on_x, on_y), "metal1", "metal2")
    code = Box(on_x - half, middle - half, input_x + half, middle + half)
    layout.paint("metal2", code)
    layout.paint("metal2", Box(on_x - half, middle - half, on_x + half, on_y))

    # ring round the devices, the inverter's ground tied to it
    contents = layout.extent("ndiff", "pdiff", "poly", "locali", "metal1", "psubdiff", "nsubdiff").grown(rules.DIFF_SPACING)
    contents = contents.union(layout.extent("nwell").grown(rules.PTAP_SPACING_TO_NWELL))
    box = Box(-mim.snap(-contents.x0), -mim.snap(-contents.y0), mim.snap(contents.x1), mim.snap(contents.y1))
    ring = rings.ptap_ring(layout, box)
    layout.paint("metal1", Box(vss_strip.x0, box.y0, vss_strip.x0 + mim.STRIP_METAL, vss_strip.y0))
    right = ring.x1 + BLOCK_GAP

    # ct in metal4 from the on switch's far bar, vdd in metal3 from the dump switch's far bar
    ct_cut = Box(on.b_bar.x1 - mim.BAR_LEAST, on.b_bar.y0, on.b_bar.x1, on.b_bar.y1)
    mim._via2_under(layout, ct_cut)
    _via3(layout, ct_cut.centre)
    height = VIA3_REGION + 2 * METAL4_AROUND_VIA3
    ct = Box(ct_cut.centre[0] - height // 2, ct_cut.centre[1] - height // 2, right, ct_cut.centre[1] + height // 2)
    layout.paint("metal4", ct)
    mim._via2_under(layout, dump_b)
    vdd = [Box(dump_b.x0, dump_b.y0 + mim.VIA2_SURROUND, right, dump_b.y1 - mim.VIA2_SURROUND)]
    layout.paint("metal3", vdd[0])

    # the inverter's n-tap joins the dump switch's far bar in metal1
    layout.paint("metal1", Box(vdd_strip.x1 - mim.STRIP_METAL, vdd_strip.y0, dump_b.x0 + mim.STRIP_METAL, vdd_strip.y1))
    layout.paint("metal1", Box(dump_b.x0, vdd_strip.y0, dump_b.x0 + mim.STRIP_METAL, dump_b.y0))
    return Block(layout, entry, Box(right - height, ct.y0, right, ct.y1), [Box(right - half, found.y0, right, found.y1) for found in vdd],
                 code, ring)


def tail_dac(overrides=None):
    s = checked_sizes(overrides)
    layout = mim.Layout("tail_dac")
    drawn = mirror.array(s.array)
    layout.place(drawn.layout, Placement())
    buses = drawn.drains

    # blocks in a column right of the drain buses, the MSB lowest, so that each bus turns right above those on its right
    blocks = [block(s, bit) for bit in range(BITS)]
    left = buses[-1].x1 + COLUMN_GAP
    turn = buses[-1].y1 - mim.SWITCH_BAR // 2
    places, bottom = {}, None
    for bit in reversed(range(BITS)):
        found = blocks[bit]
        entry_y = found.entry.centre[1]
        dy = turn - entry_y
        if bottom is not None:
            dy = max(dy, bottom - found.ring.y0)
        place = Placement(left - found.ring.x0, mim.snap(dy) if dy > 0 else -mim.snap(-dy))
        layout.place(found.layout, place)
        places[bit] = place
        entry = place.box(found.entry)
        bus = buses[bit + 1]
        layout.paint("metal3", Box(bus.x0, bus.y0, bus.x1, entry.y1))
        layout.paint("metal3", Box(bus.x0, entry.y0, entry.x1, entry.y1))
        bottom = place.box(found.ring).y1 + BLOCK_GAP
        turn = max(entry.y1, bus.y1) + METAL3_SPACING + mim.SWITCH_BAR // 2

    # a metal1 spine left of the column ties every block's ring to the array's
    track = rings.track_nm()
    spans = [places[bit].box(blocks[bit].ring) for bit in range(BITS)]
    spine = Box(left - COLUMN_GAP // 2 - track, min(drawn.ring.y1 - track, *(found.y0 for found in spans)),
                left - COLUMN_GAP // 2, max(found.y1 for found in spans))
    layout.paint("metal1", spine)
    layout.paint("metal1", Box(drawn.ring.x1 - track, drawn.ring.y1 - track, spine.x1, drawn.ring.y1))
    for bit in range(BITS):
        found = places[bit].box(blocks[bit].ring)
        middle = (found.y0 + found.y1) // 2 // rules.GRID * rules.GRID
        layout.paint("metal1", Box(spine.x0, middle - track // 2, found.x0 + track, middle - track // 2 + track))

    # ct and vdd buses right of the column
    right = max(places[bit].box(blocks[bit].ct).x1 for bit in range(BITS))
    low = min(places[bit].box(blocks[bit].vdd[0]).y0 for bit in range(BITS))
    high = max(places[bit].box(blocks[bit].ct).y1 for bit in range(BITS))
    ct_bus = Box(right, low, right + BUS, high)
    vdd_bus = Box(ct_bus.x1 + METAL3_SPACING + BLOCK_GAP, low, ct_bus.x1 + METAL3_SPACING + BLOCK_GAP + BUS, high)
    layout.paint("metal4", ct_bus)
    layout.paint("metal3", vdd_bus)
    for bit in range(BITS):
        ct = places[bit].box(blocks[bit].ct)
        layout.paint("metal4", Box(ct.x0, ct.y0, ct_bus.x1, ct.y1))
        for found in blocks[bit].vdd:
            tap = places[bit].box(found)
            layout.paint("metal3", Box(tap.x0, tap.y0, vdd_bus.x1, tap.y1))

    # reference: its drain bus down below the array and across to the gate bus, which comes down to meet it
    reference = buses[0]
    ring = drawn.ring
    level = ring.y0 - BLOCK_GAP
    strap = Box(drawn.gate.x0, level - mim.SWITCH_BAR, reference.x1, level)
    layout.paint("metal3", Box(reference.x0, strap.y0, reference.x1, reference.y1))
    layout.paint("metal3", strap)
    layout.paint("metal2", Box(drawn.gate.x0, strap.y0, drawn.gate.x1, drawn.gate.y1))
    mim._via2_under(layout, Box(drawn.gate.x0, strap.y0, drawn.gate.x1, strap.y1))

    # common source to the ring over its upper side
    sheet = drawn.source
    middle = (sheet.x0 + sheet.x1) // 2 // rules.GRID * rules.GRID
    tie_y = ring.y1 - track // 2
    layout.paint("metal3", Box(middle - mim.VIA2_REGION, sheet.y1 - mim.VIA2_REGION, middle + mim.VIA2_REGION, tie_y + mim.VIA2_REGION // 2 + mim.VIA2_INSET))
    mim._via_stack(layout, (middle, tie_y), "metal1", "metal3")

    layout.pin("ct", "metal4", ct_bus)
    layout.pin("iref", "metal3", strap)
    for bit in range(BITS):
        layout.pin(f"code{bit}", "metal2", places[bit].box(blocks[bit].code))
    layout.pin("vdd", "metal3", vdd_bus)
    layout.pin("vss", "metal1", rings.label_box(ring))
    return layout
