import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from venro.layout import inverter, library, mim, resistor
from venro.layout.magic import GeneratorError
from venro.layout.views import views

ROOT = Path(__file__).resolve().parents[1]


def region(layout, *layers):
    found = db.Region()
    for layer, box in layout.shapes:
        if layer in layers:
            found.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return found.merged()


def chosen():
    return tomllib.loads((ROOT / "venro" / "analysis" / "data" / "sizing.toml").read_text())["sizing"]


def test_cband_units_hold_the_chosen_value():
    sizes = library.CELLS["band_switch"]
    units = 2 ** sizes["bits"] - 1
    side = sizes["unit_width"] + library.MIM_GROWTH
    farads = units * library.MIM_PER_AREA * side * side * 1e-15
    assert farads == pytest.approx(chosen()["Cband"], rel=2e-3)
    assert sizes["unit_width"] == sizes["unit_length"]


def test_switch_width_is_the_chosen_one():
    sizes = library.CELLS["band_switch"]
    assert sizes["switch_width"] * sizes["switch_fingers"] == pytest.approx(chosen()["switch_width"] * 1e6)


def test_schematic_takes_the_library_sizes():
    sizes = library.CELLS["band_switch"]
    _, spice = views("band_switch")
    mims = re.findall(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)$", spice, re.M)
    units = 2 ** sizes["bits"] - 1
    assert sorted(mims) == sorted([("outp", "ta", f"{sizes['unit_width']:g}", f"{sizes['unit_length']:g}")] * units
                                  + [("outn", "tb", f"{sizes['unit_width']:g}", f"{sizes['unit_length']:g}")] * units)
    switch = re.search(r"^Xswitch ta gate tb vss sky130_fd_pr__nfet_01v8 w=(\S+) l=(\S+) nf=(\d+)$", spice, re.M)
    assert switch, spice
    assert float(switch[1]) == pytest.approx(sizes["switch_width"] * sizes["switch_fingers"])
    assert int(switch[3]) == sizes["switch_fingers"]
    assert re.search(r"^Xinvn gate band vss vss sky130_fd_pr__nfet_01v8 ", spice, re.M)
    assert re.search(r"^Xinvp gate band vdd vdd sky130_fd_pr__pfet_01v8 ", spice, re.M)
    returns = resistor.checked_sizes("res_bias_band")
    width = f"{returns.width_nm / 1000:g}"
    trims = re.findall(rf"^X\S+ tap (\S+) vss {returns.trim_model} w=(\S+) l=(\S+)$", spice, re.M)
    bodies = re.findall(rf"^X\S+ (\S+) (t[ab]) vss {returns.model} w=(\S+) l=(\S+)$", spice, re.M)
    assert sorted(trims) == [(f"trim{side}", width, f"{returns.trim_model_length_um:g}") for side in "ab"]
    assert sorted(bodies) == [(f"trim{side}", f"t{side}", width, f"{returns.model_length_um:g}") for side in "ab"]
    upper, lower = (resistor.checked_sizes({"ohms": sizes[name], "width": sizes["divider_width"]})
                    for name in ("divider_upper", "divider_lower"))
    legs = re.findall(rf"^X\S+ (\S+) (\S+) vss {upper.model} w=(\S+) l=(\S+)$", spice, re.M)
    assert sorted(leg for leg in legs if "tap" in leg[:2]) == sorted([
        ("band", "tap", f"{upper.width_nm / 1000:g}", f"{upper.model_length_um:g}"),
        ("tap", "vss", f"{lower.width_nm / 1000:g}", f"{lower.model_length_um:g}")])


def test_switch_strips_alternate_between_its_bars():
    sizes, _ = mim.band_switch_sizes()
    switch = mim.series_switch(sizes)
    metal = region(switch.layout, "metal1")
    a_net = [shape for shape in metal.each() if shape.bbox().overlaps(db.Box(*_corners(switch.a_bar)))]
    b_net = [shape for shape in metal.each() if shape.bbox().overlaps(db.Box(*_corners(switch.b_bar)))]
    assert len(a_net) == 1 and len(b_net) == 1
    cuts = region(switch.layout, "ndiffc")
    over_a = cuts.interacting(db.Region(a_net[0]))
    over_b = cuts.interacting(db.Region(b_net[0]))
    assert over_a.count() == sizes.fingers // 2 + 1
    assert over_b.count() == sizes.fingers // 2
    assert region(switch.layout, "ndiff").count() == 1


def test_ring_closes_round_every_device():
    layout = mim.band_switch()
    taps = region(layout, "psubdiff")
    rings = [shape for shape in taps.each() if shape.holes() == 1]
    assert len(rings) == 5
    inside = db.Region()
    for ring in rings:
        inside += db.Region(ring).holes()
    assert (region(layout, "ndiff", "pdiff", "poly", "xpolyres", "ppolyres", "xpolycontact") - inside).is_empty()
    for ring in rings:
        assert not (region(layout, "xpolyres", "ppolyres") & db.Region(ring).holes()).is_empty() or \
            not (region(layout, "ndiff") & db.Region(ring).holes()).is_empty()


def test_inverter_diffusions_keep_clear_of_each_other():
    part = inverter.part(inverter.checked_sizes(library.CELLS["band_switch"]))
    well = region(part.layout, "nwell")
    assert (region(part.layout, "pdiff") - well).is_empty()
    assert (region(part.layout, "ndiff") & well.sized(inverter.NDIFF_SPACING_TO_NWELL - 1)).is_empty()


@pytest.mark.parametrize("name, value, says", [
    ("switch_fingers", 47, "switch_fingers"),
    ("switch_width", 0.3, "switch_width"),
    ("unit_width", 1.5, "unit_width"),
    ("inverter_nfet_width", 0.25, "inverter_nfet_width"),
    ("inverter_length", 0.1, "inverter_length"),
    ("switch_length", "long", "switch_length"),
    ("divider_upper", 100, "ohms"),
    ("divider_lower", -25e3, "ohms"),
    ("divider_width", 0.5, "width"),
])
def test_sizes_that_cannot_be_drawn_are_refused(name, value, says):
    with pytest.raises(GeneratorError, match=says):
        mim.band_switch({name: value})


def _corners(box):
    return box.x0, box.y0, box.x1, box.y1
