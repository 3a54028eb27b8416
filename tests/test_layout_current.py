import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from venro.layout import GeneratorError, pair, rules, wiring
from venro.layout.magic import Box
from venro.layout.views import views, write

# average DC current at Tj = 90 C: mA per um of width, mA per cut
PER_UM = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8}
PER_CUT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48}
LEF_NAMES = {"metal1": "met1", "metal2": "met2", "metal3": "met3", "mcon": "mcon", "via1": "via", "via2": "via2"}
# cut size, spacing and border of the cut arrays that Magic draws in a contact region
CUTS = {"mcon": (170, 190, 0), "via1": (150, 170, 55), "via2": (200, 200, 40)}
PAINTED = {"mcon": "viali"}
GDS_CUTS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44)}
DEVICE = 2.35
ISLAND = DEVICE / 2
ISLAND_PARTS = {("source", "strip mcon"), ("source", "strip"), ("source", "plate"), ("source", "plate via"), ("source", "exit"),
                ("source", "bus via"), ("drain", "strip mcon"), ("drain", "strip"), ("drain", "strip via"), ("drain", "bar"),
                ("drain", "exit"), ("drain", "bus via")}


def cuts_along(via, length):
    size, spacing, border = CUTS[via]
    return max(0, (length - 2 * border + spacing) // (size + spacing))


def measured(leg):
    """The leg's cuts, or its metal width across the current, from its box."""
    if leg.layer in CUTS:
        return cuts_along(leg.layer, leg.box.width) * cuts_along(leg.layer, leg.box.height)
    return leg.box.width if leg.along_y else leg.box.height


def needed(leg):
    if leg.layer in PER_CUT:
        return math.ceil(leg.current / PER_CUT[leg.layer] - 1e-9)
    return leg.current / PER_UM[leg.layer] * 1000 - 1e-6


def legs_of(overrides=None):
    drawn = pair.drawn(overrides)
    return drawn, {(leg.owner, leg.path, leg.part): leg for leg in drawn.legs}


def test_limits_are_the_kit_lef_numbers():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    lef = Path(root, "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
    assert lef.is_file(), f"no technology LEF at {lef}"
    found = dict(re.findall(r"(?ms)^LAYER (\S+)\s.*?DCCURRENTDENSITY AVERAGE ([\d.]+) ;.*?^END \1\s*$", lef.read_text()))
    for layer, value in (PER_UM | PER_CUT).items():
        assert float(found[LEF_NAMES[layer]]) == value
    assert rules.CURRENT_PER_UM == PER_UM
    assert rules.CURRENT_PER_CUT == PER_CUT


def test_every_leg_carries_its_current():
    drawn, _ = legs_of()
    painted = {(layer, box) for layer, box in drawn.layout.shapes}
    for leg in drawn.legs:
        assert (PAINTED.get(leg.layer, leg.layer), leg.box) in painted, leg
        assert measured(leg) >= needed(leg), leg
        assert measured(leg) == leg.size


def test_every_path_from_each_island_to_its_port():
    drawn, _ = legs_of()
    islands = {}
    for leg in drawn.legs:
        if "island" in leg.owner:
            islands.setdefault(leg.owner, set()).add((leg.path, leg.part))
    assert len(islands) == 4
    assert all(parts == ISLAND_PARTS for parts in islands.values())
    buses = {(leg.owner, leg.layer) for leg in drawn.legs if leg.part == "bus"}
    assert buses == {("the outp bus", "metal1"), ("the outn bus", "metal1"), ("the d bus", "metal3")}


def test_currents_along_the_paths():
    drawn, _ = legs_of()
    expected = {"exit": ISLAND, "plate via": ISLAND, "strip": ISLAND / 8, "strip mcon": ISLAND / 8, "strip via": ISLAND / 8}
    for leg in drawn.legs:
        if leg.part in expected:
            assert leg.current == pytest.approx(expected[leg.part]), leg
        elif leg.part == "bus via":
            assert leg.current == pytest.approx(2 * ISLAND if leg.path == "drain" else ISLAND), leg
        elif leg.part == "bus":
            assert leg.current == pytest.approx(2 * DEVICE if leg.path == "drain" else DEVICE), leg


def test_the_old_wiring_would_fail():
    # a 0.26 um exit, one via1 cut, and buses 0.6 um wide
    for layer, size, current in (("metal2", 260, ISLAND), ("via1", 1, ISLAND), ("metal1", 600, DEVICE), ("metal1", 600, 2 * DEVICE)):
        assert wiring.carried(layer, size) < current


def test_worst_side_in_both_orders():
    assert wiring.beside([(0, 1.0), (100, 0.25)], 40, 60) == 1.0
    assert wiring.beside([(0, 0.25), (100, 1.0)], 40, 60) == 1.0
    assert wiring.beside([(0, 0.25), (50, 5.0), (100, 1.0)], 40, 60) == 1.0

    # the upper island leaves a quarter in from its left end and the lower one a quarter in from its right
    _, legs = legs_of()
    sizes = pair.checked_sizes()
    for row, busier in (("upper", "right"), ("lower", "left")):
        island = pair.Island(sizes, row == "lower", pair.source_strips(sizes)[row == "lower"], pair.wire_widths(sizes).exit)
        low, high = next((exit.x0, exit.x1) for exit in island.exits if exit.net == "source")
        sides = {"left": sum(current for x, current in island.loads("source") if x < low),
                 "right": sum(current for x, current in island.loads("source") if x > high)}
        assert sides[busier] > sides[{"left": "right", "right": "left"}[busier]]
        assert island.plate_current == pytest.approx(sides[busier])
        assert legs[(f"the {row} island of column 0", "source", "plate")].current == pytest.approx(sides[busier])


@pytest.mark.parametrize("current, expected", [
    (0.5, {"exit": 280, "source_bus": 280, "drain_bus": 730}),
    (1.0, {"exit": 680, "source_bus": 360, "drain_bus": 730}),
    (2.35, {"exit": 1540, "source_bus": 840, "drain_bus": 730}),
    (2.72, {"exit": 1540, "source_bus": 980, "drain_bus": 800}),
])
def test_each_width_takes_its_larger_need(current, expected):
    # via2 sets the exit at 1 mA and via1 at 2.35 mA; the cuts set the buses at 0.5 mA and the metal at 2.72 mA
    widths = pair.wire_widths(pair.checked_sizes({"current": current}))
    assert {name: getattr(widths, name) for name in expected} == expected


@pytest.mark.parametrize("current, part, layer, at, past", [
    (2.352, ("the outp bus", "source", "bus"), "metal1", 840, 850),
    (2.9, ("the upper island of column 0", "source", "plate via"), "via1", 5, 6),
    (2.72, ("the d bus", "drain", "bus"), "metal3", 800, 810),
])
def test_just_past_a_limit_widens_the_wire(current, part, layer, at, past):
    _, legs = legs_of({"current": current})
    assert legs[part].layer == layer and legs[part].size == at
    drawn, legs = legs_of({"current": current + 0.0001})
    assert legs[part].size == past
    assert all(measured(leg) >= needed(leg) for leg in drawn.legs)


def test_just_past_the_room_is_refused(tmp_path):
    legs_of({"current": 3.48})
    out = tmp_path / "out"
    with pytest.raises(GeneratorError, match=r"^current: 3.4801 mA .* exits"):
        write(out, ["pair_nr"], {"current": 3.4801})
    assert not out.exists()


@pytest.mark.parametrize("value", ["2.35 mA", -1.0, float("nan"), True, None])
def test_garbled_current_is_refused(tmp_path, value):
    out = tmp_path / "out"
    with pytest.raises(GeneratorError, match=r"^current:"):
        write(out, ["pair_nr"], {"current": value})
    assert not out.exists()


def test_outputs_are_wired_alike():
    drawn, legs = legs_of()
    pins = {name: box for name, _, box in drawn.layout.pins}
    reach = {}
    for leg in drawn.legs:
        if leg.path == "source" and leg.part == "exit":
            contact = legs[(leg.owner, "source", "bus via")].box
            port = next(name for name in ("outp", "outn") if pins[name].y0 <= contact.y0 and contact.y1 <= pins[name].y1)
            middle = (leg.box.x0 + leg.box.x1) // 2 - (pins[port].x0 + pins[port].x1) // 2
            reach.setdefault(port, []).append((abs(middle), leg.box.height, leg.box.width))
    assert len(reach["outp"]) == len(reach["outn"]) == 2
    assert sorted(reach["outp"]) == sorted(reach["outn"])


def test_magic_draws_the_cuts_counted(tmp_path):
    program = shutil.which("magic")
    assert program, "magic is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    tcl, _ = views("pair_nr")
    (tmp_path / "pair_nr.tcl").write_text(tcl)
    done = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", f"{root}/sky130A/libs.tech/magic/sky130A.magicrc", "pair_nr.tcl"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    gds = tmp_path / "build" / "gds" / "pair_nr.gds"
    assert done.returncode == 0 and gds.is_file(), done.stdout[-2000:] + done.stderr[-2000:]

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    drawn, _ = legs_of()
    groups = [leg for leg in drawn.legs if leg.layer in GDS_CUTS]
    assert {leg.layer for leg in groups} == set(GDS_CUTS)
    for leg in groups:
        index = layout.find_layer(db.LayerInfo(*GDS_CUTS[leg.layer]))
        assert index is not None, f"no {leg.layer} in the GDS"
        box = db.Region(db.Box(leg.box.x0, leg.box.y0, leg.box.x1, leg.box.y1))
        assert db.Region(top.shapes(index)).inside(box).count() == measured(leg), leg


def test_leg_sizes_follow_the_box():
    leg = wiring.Leg("source", "bus", "metal1", 1.0, Box(0, 0, 10000, 600), along_y=False)
    assert (leg.size, leg.limit) == (600, pytest.approx(1.68))
    assert wiring.Leg("source", "exit", "metal2", 1.0, Box(0, 0, 420, 5000)).limit == pytest.approx(1.176)
    assert wiring.Leg("source", "plate via", "via1", 1.0, Box(0, 0, 1540, 260)).size == 5
