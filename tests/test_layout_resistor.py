import re

import pytest

from venro.analysis import devices, transient
from venro.layout import GeneratorError, library, resistor, rings
from venro.layout.magic import Layout, Placement
from test_layout_caps import refused
from venro.layout.views import PORTS, views

CELLS = ("res_bias_gate", "res_bias_band", "res_bias_mid")
DEVICE = re.compile(r"^Xr a b sub (sky130_fd_pr__res_xhigh_po_\dp\d\d) w=(\S+) l=(\S+)$", re.M)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_and_the_kit_device(cell):
    tcl, spice = views(cell)
    assert PORTS[cell] == ["a", "b", "sub"]
    assert re.search(rf"^\.subckt {cell} (.*)$", spice, re.M)[1].split() == PORTS[cell]
    pins = re.findall(r"^pin (\S+) (\d+) (\S+) ", tcl, re.M)
    assert pins == [("a", "1", "metal1"), ("b", "2", "metal1"), ("sub", "3", "metal1")]
    sizes = resistor.checked_sizes(cell)
    assert DEVICE.findall(spice) == [(sizes.model, "0.69", f"{sizes.model_length_um:g}")]


def test_the_library_values_are_those_of_the_macro_benches():
    assert library.CELLS["res_bias_gate"]["ohms"] == transient.RG
    assert library.CELLS["res_bias_band"]["ohms"] == transient.RETURN == devices.RETURN_OHM

    # two legs in parallel give the Cb bias of the macro benches
    assert library.CELLS["res_bias_mid"]["ohms"] == 2 * transient.RBIAS


@pytest.mark.parametrize("ohms, width", [(10e3, 0.69), (20e3, 0.69), (20e3, 0.35), (50e3, 1.41), (3e3, 2.85), (2e3, 5.73)])
def test_the_value_is_drawn_to_the_grid(ohms, width):
    sizes = resistor.sizes_for(ohms, width)
    assert sizes.length_nm % 5 == 0
    step = resistor.SHEET_OHMS * 5 / resistor.effective_width_nm(sizes.width_nm)
    assert abs(sizes.ohms - ohms) <= step / 2 + 1e-9


@pytest.mark.parametrize("cell, overrides, parameter", [
    ("res_bias_gate", {"width": 0.5}, "width"),
    ("res_bias_gate", {"width": 0.7}, "width"),
    ("res_bias_gate", {"width": 0.691}, "width"),
    ("res_bias_gate", {"width": "wide"}, "width"),
    ("res_bias_gate", {"width": -0.69}, "width"),
    ("res_bias_gate", {"ohms": 1000}, "ohms"),
    ("res_bias_gate", {"ohms": 0}, "ohms"),
    ("res_bias_gate", {"ohms": -10e3}, "ohms"),
    ("res_bias_gate", {"ohms": float("nan")}, "ohms"),
    ("res_bias_gate", {"ohms": "10k"}, "ohms"),
    ("res_bias_band", {"ohms": 2e6}, "ohms"),
    ("res_bias_band", {"length": 6.0}, "length"),
])
def test_refuses(tmp_path, cell, overrides, parameter):
    refused(tmp_path, cell, overrides, parameter)


def test_the_least_and_the_longest_body_are_drawn_and_just_past_them_fails():
    least = resistor.Sizes(690, resistor.MODEL_LENGTH_MIN - resistor.EXTRACTED_GROWTH).ohms
    longest = resistor.Sizes(690, resistor.LENGTH_MAX).ohms
    assert resistor.sizes_for(least + 1, 0.69).model_length_um >= 0.5
    assert resistor.sizes_for(longest - 1, 0.69).length_nm <= resistor.LENGTH_MAX
    with pytest.raises(GeneratorError, match="^ohms:.*least l"):
        resistor.sizes_for(least - 2, 0.69)
    with pytest.raises(GeneratorError, match="^ohms:.*longer than"):
        resistor.sizes_for(longest + 40, 0.69)


@pytest.mark.parametrize("width, length, parameter", [(500, 1000, "width"), (690, 1002, "length"), (690, 335, "length"),
                                                      (690, 100005, "length"), (690, 1000.0, "length")])
def test_sizes_given_directly_are_checked(width, length, parameter):
    with pytest.raises(GeneratorError, match=f"^{parameter}:"):
        resistor.Sizes(width, length)


def test_checked_sizes_takes_a_dict_and_names_what_is_missing():
    assert resistor.checked_sizes({"ohms": 10e3, "width": 0.69}) == resistor.checked_sizes("res_bias_gate")
    assert resistor.checked_sizes({"ohms": 10e3, "width": 0.69}, {"ohms": 20e3}) == resistor.checked_sizes("res_bias_band")
    with pytest.raises(GeneratorError, match="^width:"):
        resistor.checked_sizes({"ohms": 10e3})


def layer_boxes(layout, layer):
    return [box for found, box in layout.shapes if found == layer]


@pytest.mark.parametrize("width", [0.35, 0.69, 2.85])
def test_the_part_holds_its_heads_and_ring(width):
    sizes = resistor.sizes_for(20e3, width)
    drawn = resistor.part(sizes)
    assert (drawn.ring.x0, drawn.ring.y0) == (0, 0)
    assert drawn.layout.extent() == drawn.ring
    [body] = layer_boxes(drawn.layout, "xpolyres")
    heads = layer_boxes(drawn.layout, "xpolycontact")
    assert (body.width, body.height) == (sizes.width_nm, sizes.length_nm)
    assert [(head.width, head.height) for head in heads] == [(sizes.width_nm, resistor.HEAD)] * 2
    assert heads[0].y1 == body.y0 and heads[1].y0 == body.y1

    # each connection box is metal1 over its own head, and sub is on the ring's track
    metal = layer_boxes(drawn.layout, "metal1")
    assert drawn.a in metal and drawn.b in metal
    assert heads[0].contains(drawn.a) and heads[1].contains(drawn.b)
    track = rings.track_nm()
    assert drawn.sub.width == track and drawn.sub.x0 == drawn.ring.x0 and drawn.ring.contains(drawn.sub)

    # the tap keeps poly.9 from the resistor
    inner = drawn.ring.grown(-track)
    assert inner.grown(-resistor.CLEARANCE).contains(heads[0].union(heads[1]))


def test_two_parts_placed_in_one_cell_keep_their_connections():
    drawn = resistor.part(resistor.sizes_for(20e3, 0.69))
    cell = Layout("two")
    places = [Placement(0, 0), Placement(2 * drawn.ring.x1, 0, flip_x=True)]
    for place in places:
        cell.place(drawn.layout, place)
    pads = [place.box(drawn.a) for place in places]
    assert pads[1].x0 > pads[0].x1
    assert pads[1].width == pads[0].width
    assert len(layer_boxes(cell, "xpolyres")) == 2
