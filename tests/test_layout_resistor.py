import re

import klayout.db as db
import pytest

from venro.analysis import devices, transient
from venro.layout import GeneratorError, library, resistor, rings, rules
from venro.layout.magic import Layout, Placement
from test_layout_caps import refused
from venro.layout.views import PORTS, views

CELLS = ("res_bias_gate", "res_bias_band", "res_bias_mid")
DEVICE = re.compile(r"^X\S+ (\S+) (\S+) sub (sky130_fd_pr__res_x?high_po_\dp\d\d) w=(\S+) l=(\S+)$", re.M)


@pytest.mark.parametrize("cell", CELLS)
def test_ports_and_the_kit_devices(cell):
    tcl, spice = views(cell)
    sizes = resistor.checked_sizes(cell)
    trimmed = cell == "res_bias_band"
    assert PORTS[cell] == (["a", "b", "sub", "t"] if trimmed else ["a", "b", "sub"])
    assert re.search(rf"^\.subckt {cell} (.*)$", spice, re.M)[1].split() == PORTS[cell]
    pins = re.findall(r"^pin (\S+) (\d+) (\S+) ", tcl, re.M)
    assert pins == [(port, str(index + 1), "metal1") for index, port in enumerate(PORTS[cell])]
    body = ("t" if trimmed else "a", "b", sizes.model, "0.69", f"{sizes.model_length_um:g}")
    trim = [("a", "t", sizes.trim_model, "0.69", f"{sizes.trim_model_length_um:g}")] if trimmed else []
    assert DEVICE.findall(spice) == trim + [body]


def test_the_library_values_are_those_of_the_macro_benches():
    assert library.CELLS["res_bias_gate"]["ohms"] == transient.RG
    assert transient.RETURN == devices.RETURN_OHM

    # two legs in parallel give the Cb bias of the macro benches
    assert library.CELLS["res_bias_mid"]["ohms"] == 2 * transient.RBIAS


@pytest.mark.parametrize("ohms, width", [(10e3, 0.69), (20e3, 0.69), (20e3, 0.35), (50e3, 1.41), (3e3, 2.85), (2e3, 5.73)])
def test_the_value_is_drawn_to_the_grid(ohms, width):
    sizes = resistor.sizes_for(ohms, width)
    assert sizes.length_nm % 5 == 0
    step = resistor.SHEET_OHMS * 5 / resistor.effective_width_nm(sizes.width_nm)
    assert abs(sizes.ohms - ohms) <= step / 2 + 1e-9
    assert sizes.trim_length_nm == 0 and sizes.trim_ohms == 0


@pytest.mark.parametrize("trim, width", [(4.3e3, 0.69), (1e3, 0.69), (4.3e3, 0.35), (10e3, 2.85)])
def test_the_trim_is_drawn_to_the_grid(trim, width):
    sizes = resistor.sizes_for(16.6e3, width, trim)
    assert sizes.trim_length_nm % 5 == 0
    step = resistor.TRIM_SHEET_OHMS * 5 / resistor.trim_effective_width_nm(sizes.width_nm)
    assert abs(sizes.trim_ohms - trim) <= step / 2 + 1e-9
    assert sizes.length_nm == resistor.sizes_for(16.6e3, width).length_nm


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
    ("res_bias_band", {"trim": 0}, "trim"),
    ("res_bias_band", {"trim": -4.3e3}, "trim"),
    ("res_bias_band", {"trim": 700}, "trim"),
    ("res_bias_band", {"trim": 2e6}, "trim"),
    ("res_bias_band", {"trim": "4k"}, "trim"),
    ("res_bias_band", {"trim": float("inf")}, "trim"),
    ("res_bias_gate", {"trim": 4.3e3}, "trim"),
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

    least = resistor.Sizes(690, 1000, resistor.MODEL_LENGTH_MIN - resistor.EXTRACTED_GROWTH).trim_ohms
    assert resistor.sizes_for(10e3, 0.69, least + 1).trim_model_length_um >= 0.5
    with pytest.raises(GeneratorError, match="^trim:.*least l"):
        resistor.sizes_for(10e3, 0.69, least - 1)


@pytest.mark.parametrize("width, length, trim, parameter", [
    (500, 1000, 0, "width"), (690, 1002, 0, "length"), (690, 335, 0, "length"), (690, 100005, 0, "length"),
    (690, 1000.0, 0, "length"), (690, 1000, 1002, "trim"), (690, 1000, 335, "trim"), (690, 1000, 100005, "trim"),
    (690, 1000, 1000.0, "trim"), (690, 1000, 0.0, "trim"), (690, 1000, False, "trim"),
])
def test_sizes_given_directly_are_checked(width, length, trim, parameter):
    with pytest.raises(GeneratorError, match=f"^{parameter}:"):
        resistor.Sizes(width, length, trim)


def test_checked_sizes_takes_a_dict_and_names_what_is_missing():
    assert resistor.checked_sizes({"ohms": 10e3, "width": 0.69}) == resistor.checked_sizes("res_bias_gate")
    assert resistor.checked_sizes({"ohms": 10e3, "width": 0.69}, {"ohms": 16.6e3, "trim": 4.3e3}) == resistor.checked_sizes("res_bias_band")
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
    assert drawn.t is None and not layer_boxes(drawn.layout, "ppolyres")


@pytest.mark.parametrize("ohms, trim", [(16.6e3, 4.3e3), (16.6e3, 1e3), (5e3, 20e3)])
def test_the_trimmed_part_holds_both_columns_and_the_strap(ohms, trim):
    sizes = resistor.sizes_for(ohms, 0.69, trim)
    drawn = resistor.part(sizes)
    [body] = layer_boxes(drawn.layout, "xpolyres")
    [trimmed] = layer_boxes(drawn.layout, "ppolyres")
    heads = layer_boxes(drawn.layout, "xpolycontact")
    assert (body.width, body.height, trimmed.width, trimmed.height) == (690, sizes.length_nm, 690, sizes.trim_length_nm)
    assert body.x0 - trimmed.x1 == resistor.COLUMN_GAP and trimmed.y0 == body.y0
    assert len(heads) == 4 and heads[1].y0 == trimmed.y1 and heads[2].y1 == body.y0 and heads[3].y0 == body.y1

    # a over the trim's lower head, b over the body's upper head, and the strap between the columns
    assert heads[0].contains(drawn.a) and heads[3].contains(drawn.b)
    strap = region(drawn.layout, "metal1").interacting(boxes(drawn.t))
    assert strap.count() == 1
    assert [head for head in heads if not (strap & boxes(head)).is_empty()] == [heads[1], heads[2]]
    assert trimmed.x1 < drawn.t.x0 and drawn.t.x1 < body.x0
    for pad in (drawn.a, drawn.b):
        assert (strap & boxes(pad.grown(rules.METAL1_SPACING - 1))).is_empty()

    inner = drawn.ring.grown(-rings.track_nm())
    assert inner.grown(-resistor.CLEARANCE) == heads[0].union(heads[1]).union(heads[2]).union(heads[3])


def region(layout, layer):
    return boxes(*layer_boxes(layout, layer)).merged()


def boxes(*found):
    return db.Region([db.Box(box.x0, box.y0, box.x1, box.y1) for box in found])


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
