import klayout.db as db
import pytest

from venro.layout import dac, library, mim
from venro.layout.magic import GeneratorError


def region(layout, *layers):
    found = db.Region()
    for layer, box in layout.shapes:
        if layer in layers:
            found.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return found.merged()


def gates(layout):
    """Gate areas: poly over n or p diffusion."""
    return (region(layout, "poly") & region(layout, "ndiff", "pdiff")).merged()


@pytest.mark.parametrize("bit", range(dac.BITS))
def test_each_bit_has_its_share_of_switch_fingers(bit):
    sizes = dac.checked_sizes()
    block = dac.block(sizes, bit)
    channels = list((region(block.layout, "poly") & region(block.layout, "ndiff")).each())
    switch = [found for found in channels if found.bbox().height() == sizes.switch_width]
    assert len(switch) == 2 * 2 ** bit
    inverter = [found for found in channels if found.bbox().height() != sizes.switch_width]
    assert len(inverter) == 1


def test_the_array_takes_the_binary_groups_and_the_sizing_s_unit():
    sizes = dac.checked_sizes()
    assert sizes.array.ratios == (1, 1, 2, 4, 8, 16)
    assert sizes.array.current == pytest.approx(library.tail_unit_ma())


def test_block_rings_are_closed_round_their_devices():
    sizes = dac.checked_sizes()
    for bit in range(dac.BITS):
        layout = dac.block(sizes, bit).layout
        rings = [found for found in region(layout, "psubdiff").each() if found.holes() == 1]
        assert len(rings) == 1
        assert (region(layout, "ndiff", "pdiff", "poly") - db.Region(rings[0]).holes()).is_empty()


def test_every_gate_is_drawn_and_each_part_has_a_closed_ring():
    sizes = dac.checked_sizes()
    layout = dac.tail_dac()
    units = (sizes.array.rows + 2) * (sizes.array.columns + 2)
    switches = sum(2 * 2 ** bit for bit in range(dac.BITS))
    assert gates(layout).count() == units * sizes.array.fingers + switches + 2 * dac.BITS
    # the array's ring holds a hole a row of units and dummies, since p-tap strips cross the array between its rows
    rings = sorted(found.holes() for found in region(layout, "psubdiff").each() if found.holes())
    assert rings == [1] * dac.BITS + [sizes.array.rows + 2]


@pytest.mark.parametrize("name, value, says", [
    ("unit_ratios", [1, 1, 2, 4, 8, 15, 1], "unit_ratios"),
    ("unit_ratios", [2, 1, 2, 4, 8, 15], "unit_ratios"),
    ("switch_width", 0.3, "switch_width"),
    ("switch_length", 0.1, "switch_length"),
    ("inverter_pfet_width", 0.2, "inverter_pfet_width"),
])
def test_sizes_that_cannot_be_drawn_are_refused(name, value, says):
    with pytest.raises(GeneratorError, match=says):
        dac.tail_dac({name: value})


def test_ports_are_those_of_the_schematic():
    assert dac.PORTS == ["ct", "iref", "code0", "code1", "code2", "code3", "code4", "vdd", "vss"]
    assert mim.BAR_LEAST >= mim.VIA2_REGION + 2 * mim.VIA2_SURROUND
