import math
import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from venro.check.__main__ import main as check_main
from venro.layout import GeneratorError, library, pair, rules, wiring
from venro.layout.views import views, write

# average DC current at Tj = 90 C: mA per um of width, mA per cut
PER_UM = {"metal1": 2.8, "metal2": 2.8, "metal3": 6.8}
PER_CUT = {"mcon": 0.36, "via1": 0.29, "via2": 0.48}
CUTS = {"mcon": (170, 190, 0), "via1": (150, 170, 55), "via2": (200, 200, 40)}
PAINTED = {"mcon": "viali"}


def refused(tmp_path, overrides, parameter):
    out = tmp_path / "out"
    with pytest.raises(GeneratorError, match=rf"^{parameter}:"):
        write(out, ["pair_cc"], overrides)
    assert not out.exists()


@pytest.mark.parametrize("overrides, parameter", [
    ({"fingers": 15}, "fingers"),
    ({"fingers": 6}, "fingers"),
    ({"fingers": 2}, "fingers"),
    ({"fingers": 0}, "fingers"),
    ({"dummies": 0}, "dummies"),
    ({"width": 5.002}, "width"),
    ({"length": 0.153}, "length"),
    ({"width": 0.41}, "width"),
    ({"width": 1.245, "current": 0.05}, "width"),
    ({"length": 0.145}, "length"),
    ({"current": 30.0}, "current"),
    ({"current": "4.764 mA"}, "current"),
    ({"fingers": 16.5}, "fingers"),
    ({"depth": 1}, "depth"),
    ({"model": "pfet_01v8"}, "model"),
    ({"model": 1}, "model"),
])
def test_refused(tmp_path, overrides, parameter):
    refused(tmp_path, overrides, parameter)


def test_messages_say_why():
    with pytest.raises(GeneratorError, match=r"^fingers: 15 per device cannot form A B B A .* multiple of 4$"):
        pair.cross_sizes({"fingers": 15})
    with pytest.raises(GeneratorError, match=r"^fingers: 2 is below the minimum of 4$"):
        pair.cross_sizes({"fingers": 2})
    with pytest.raises(GeneratorError, match=r"^width: 5.002 um is off the 5 nm grid$"):
        pair.cross_sizes({"width": 5.002})
    with pytest.raises(GeneratorError, match=r"^model: 'pfet_01v8' is not one of nfet_01v8, nfet_01v8_lvt$"):
        pair.cross_sizes({"model": "pfet_01v8"})


def test_smallest_pair_is_drawn(tmp_path):
    # two drain bars of one via1 cut and an s bar of one via2 cut, with their spacings and insets, need 1.25 um fingers
    write(tmp_path, ["pair_cc"], {"width": 1.25, "fingers": 4, "dummies": 1, "current": 0.05})
    assert (tmp_path / "pair_cc.tcl").exists()


def test_library_instance_at_the_sizing_current():
    sizing = library.sizing()
    sizes = library.CELLS["pair_cc"]
    assert (sizes["width"], sizes["length"], sizes["fingers"], sizes["model"]) == (5.0, 0.45, 40, "nfet_01v8_lvt")
    assert sizes["current"] == pytest.approx(2 * sizing["current"] * 1e3)


def device_order(drawn):
    fingers = sorted((box.x0, device) for device in ("a", "b", "dummy") for box in drawn.fingers[device])
    return "".join({"a": "A", "b": "B", "dummy": "d"}[device] for _, device in fingers)


@pytest.mark.parametrize("overrides", [None, {"fingers": 8, "dummies": 2, "current": 2.0},
                                       {"fingers": 4, "length": 0.5, "current": 1.0}])
def test_abba_order_and_one_centroid(overrides):
    drawn = pair.cross_drawn(overrides)
    sizes = pair.cross_sizes(overrides)
    group = sizes.fingers // 2
    ends = "d" * sizes.dummies
    assert device_order(drawn) == ends + "A" * group + "B" * 2 * group + "A" * group + ends
    centroids = {device: sum(box.x0 + box.x1 for box in drawn.fingers[device]) / (2 * len(drawn.fingers[device]))
                 for device in "ab"}
    assert len(drawn.fingers["a"]) == len(drawn.fingers["b"]) == sizes.fingers
    assert centroids["a"] == centroids["b"]


def painted(drawn, layer):
    return [box for name, box in drawn.layout.shapes if name == layer]


def test_fingers_are_drawn_gates_on_their_own_bars():
    """Every finger is poly across the diffusion, and the poly of A reaches the bar below the row, that of B the bar above."""
    drawn = pair.cross_drawn()
    width = pair.cross_sizes().width
    poly, diffusion = painted(drawn, "poly"), painted(drawn, "ndiff")
    for device in ("a", "b", "dummy", "above", "below"):
        for finger in drawn.fingers[device]:
            assert any(box.contains(finger) for box in poly), (device, finger)
            assert any(box.contains(finger) for box in diffusion), (device, finger)
    for finger in drawn.fingers["a"]:
        reach = max((box for box in poly if box.contains(finger)), key=lambda box: box.height)
        assert reach.y0 < -pair.BAR_GAP and reach.y1 < width + pair.BAR_GAP
    for finger in drawn.fingers["b"]:
        reach = max((box for box in poly if box.contains(finger)), key=lambda box: box.height)
        assert reach.y1 > width + pair.BAR_GAP and reach.y0 > -pair.BAR_GAP


def test_dummy_rows_above_and_below():
    drawn = pair.cross_drawn()
    row = sorted(drawn.fingers["a"] + drawn.fingers["b"] + drawn.fingers["dummy"], key=lambda box: box.x0)
    top = max(box.y1 for box in row)
    bottom = min(box.y0 for box in row)
    for side in ("above", "below"):
        dummies = sorted(drawn.fingers[side], key=lambda box: box.x0)
        assert [(box.x0, box.x1, box.height) for box in dummies] == [(box.x0, box.x1, box.height) for box in row]
        if side == "above":
            assert all(box.y0 > top for box in dummies)
        else:
            assert all(box.y1 < bottom for box in dummies)


def cards(text):
    return [line.split() for line in re.sub(r"\n\+", " ", text).splitlines() if line[:1].lower() == "x"]


def parameters(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


@pytest.mark.parametrize("overrides", [None, {"fingers": 8, "width": 2.0, "length": 0.3, "dummies": 2, "current": 0.5},
                                       {"model": "nfet_01v8", "length": 0.15}])
def test_schematic_takes_the_library_sizes(overrides):
    sizes = library.sizes("pair_cc", overrides)
    _, spice = views("pair_cc", overrides)
    found = cards(spice)
    devices = {"a": [], "b": []}
    assert re.search(r"(?m)^\.subckt pair_cc da db s dnw$", spice)
    for words in found:
        assert words[-1 - len(parameters(words))] == f"sky130_fd_pr__{sizes['model']}"
        assert parameters(words)["l"] == sizes["length"]
        nets = words[1:5]
        if nets == ["da", "db", "s", "s"]:
            devices["a"].append(parameters(words))
        elif nets == ["db", "da", "s", "s"]:
            devices["b"].append(parameters(words))
        else:
            assert nets == ["s"] * 4, words
            assert parameters(words)["w"] == sizes["width"]
    for device in "ab":
        assert sum(group["w"] for group in devices[device]) == pytest.approx(sizes["width"] * sizes["fingers"])
        assert sum(group["nf"] for group in devices[device]) == sizes["fingers"]
    row = 2 * sizes["fingers"] + 2 * sizes["dummies"]
    assert sum(words[1:5] == ["s"] * 4 for words in found) == 2 * sizes["dummies"] + 2 * row


def measured(leg):
    if leg.layer in CUTS:
        size, spacing, border = CUTS[leg.layer]
        along = [max(0, (side - 2 * border + spacing) // (size + spacing)) for side in (leg.box.width, leg.box.height)]
        return along[0] * along[1]
    return leg.box.width if leg.along_y else leg.box.height


def needed(leg):
    if leg.layer in PER_CUT:
        return math.ceil(leg.current / PER_CUT[leg.layer] - 1e-9)
    return leg.current / PER_UM[leg.layer] * 1000 - 1e-6


def test_every_leg_carries_its_current():
    drawn = pair.cross_drawn()
    shapes = set(drawn.layout.shapes)
    nets = {leg.path for leg in drawn.legs}
    assert nets == {"da", "db", "s"}
    for leg in drawn.legs:
        assert (PAINTED.get(leg.layer, leg.layer), leg.box) in shapes, leg
        assert measured(leg) >= needed(leg), leg


def test_currents_of_the_switched_pair():
    # the whole tail of 4.764 mA in one device of 40 fingers: a drain strip takes two fingers, the bars half of a device
    tail = library.CELLS["pair_cc"]["current"]
    finger = tail / 40
    drawn = pair.cross_drawn()
    legs = {(leg.path, leg.part, leg.owner): leg for leg in drawn.legs}
    for net in ("da", "db"):
        for leg in drawn.legs:
            if leg.path == net and leg.part == "strip":
                assert leg.current == pytest.approx(2 * finger)
    sources = sorted(leg.current for leg in drawn.legs if leg.path == "s" and leg.part == "strip")
    assert sources[0] == pytest.approx(finger) and sources[-1] == pytest.approx(2 * finger)
    assert legs[("da", "bar", "the da bar")].current == pytest.approx(tail / 2)
    assert legs[("s", "bar", "the s bar")].current == pytest.approx(tail / 2)


def test_just_past_a_strip_is_refused(tmp_path):
    # a drain strip of 0.26 um metal1 carries 0.728 mA, two fingers of the tail over 16; fingers of 6 um leave the s bar
    # room for the via2 cuts that carry the tail's half at that current
    limit = wiring.carried("metal1", pair.STRIP_METAL) * 16 / 2
    pair.cross_drawn({"fingers": 16, "width": 6.0, "current": round(limit, 4)})
    with pytest.raises(GeneratorError, match=r"^current: .* drain|^current: .* strip"):
        pair.cross_drawn({"fingers": 16, "width": 6.0, "current": round(limit, 4) + 0.001})


def test_strap_vias_carry_the_half_tail():
    # 16 fingers of 5 um leave the s bar 6 via2 cuts a column, which carry 2.88 mA, half of a tail of 5.76 mA
    pair.cross_drawn({"fingers": 16, "current": 5.76})
    with pytest.raises(GeneratorError, match=r"^current: 5.762 mA of tail puts 2.881 mA through the s strap via .* 6 cuts"):
        pair.cross_drawn({"fingers": 16, "current": 5.762})


def boxes(drawn, layer):
    found = db.Region()
    for box in painted(drawn, layer):
        found.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return found.merged()


@pytest.mark.parametrize("model, kind", [("nfet_01v8_lvt", "nfetlvt"), ("nfet_01v8", None)])
def test_every_gate_takes_the_model(model, kind):
    drawn = pair.cross_drawn({"model": model})
    gates = db.Region()
    for finger in (box for fingers in drawn.fingers.values() for box in fingers):
        gates.insert(db.Box(finger.x0, finger.y0, finger.x1, finger.y1))
    assert ((boxes(drawn, "poly") & boxes(drawn, "ndiff")) ^ gates).is_empty()
    if kind is None:
        assert not painted(drawn, "nfetlvt")
    else:
        assert (boxes(drawn, kind) ^ gates).is_empty()


def test_isolated_pwell_inside_the_deep_nwell_ring():
    """The p-well holds the p-tap ring and all diffusion, the n-well ring meets it all round, and the deep n-well lies
    under both."""
    drawn = pair.cross_drawn()
    pwell, nwell, dnwell = boxes(drawn, "pwell"), boxes(drawn, "nwell"), boxes(drawn, "dnwell")
    ptap, ndiff = boxes(drawn, "psubdiff"), boxes(drawn, "ndiff")
    assert pwell.count() == 1 and nwell.count() == 1 and dnwell.count() == 1
    assert (ptap + ndiff - pwell).is_empty()
    assert (ptap.sized(rules.PTAP_SPACING_TO_NWELL) & nwell).is_empty()
    assert (nwell.holes() ^ pwell).is_empty()
    assert (pwell - dnwell).is_empty()
    assert ((dnwell.sized(rules.NWELL_ENCLOSURE_OF_DNWELL) - dnwell) - nwell).is_empty()
    assert [name for name, layer, _ in drawn.layout.pins] == ["da", "s", "db", "dnw"]


def test_source_strap_joins_its_bar_all_along_the_row():
    """The s bar fills the room between the drain bars, with metal3 over it and a via2 column in each gap between strips."""
    drawn = pair.cross_drawn()
    sizes = pair.cross_sizes()
    bars = {leg.path: leg.box for leg in drawn.legs if leg.part == "bar"}
    assert bars["da"].y0 - bars["s"].y1 < rules.METAL2_SPACING + 10
    assert bars["s"].y0 - bars["db"].y1 < rules.METAL2_SPACING + 10
    assert min(bars["da"].y0 - bars["s"].y1, bars["s"].y0 - bars["db"].y1) >= rules.METAL2_SPACING
    assert painted(drawn, "metal3") == [bars["s"]]
    vias = sorted(painted(drawn, "via2"), key=lambda box: box.x0)
    assert len(vias) == sizes.strips - 1
    assert all(bars["s"].contains(via) for via in vias)
    assert all(second.x0 > first.x1 for first, second in zip(vias, vias[1:]))
    assert vias[0].x0 < sizes.pitch and vias[-1].x1 > bars["s"].x1 - sizes.pitch
    assert {name: layer for name, layer, _ in drawn.layout.pins}["s"] == "metal3"


def test_built_cell_passes_the_structure_check(tmp_path, capsys):
    program = shutil.which("magic")
    assert program, "magic is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    tcl, _ = views("pair_cc")
    (tmp_path / "pair_cc.tcl").write_text(tcl)
    done = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", f"{root}/sky130A/libs.tech/magic/sky130A.magicrc", "pair_cc.tcl"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    gds = tmp_path / "build" / "gds" / "pair_cc.gds"
    assert done.returncode == 0 and gds.is_file(), done.stdout[-2000:] + done.stderr[-2000:]
    assert check_main([str(gds)]) == 0
    out = capsys.readouterr().out
    rows = 2 * 40 + 2
    assert "ok   pair_cc p-tap ring: guard ring closed" in out
    assert "ok   pair_cc deep n-well ring: deep n-well ring closed" in out
    assert "ok   pair_cc island 1: guard ring closed" in out
    assert re.search(r"(?m)^ok   pair_cc p-tap ring net: guard ring at \(\S+, \S+\) on s$", out)
    assert f"ok   pair_cc island 1: dummy row below the devices ({rows} tied off)" in out
    assert f"ok   pair_cc island 1: dummy row above the devices ({rows} tied off)" in out
    assert f"dummies at both ends of row 2 ({rows} devices, 2 tied off)" in out
