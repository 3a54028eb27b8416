import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from venro.layout import library, mirror
from venro.layout.magic import GeneratorError
from venro.layout.views import views

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "mirror_dummy_row_deleted.patch"


def region(layout, *layers):
    found = db.Region()
    for layer, box in layout.shapes:
        if layer in layers:
            found.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return found.merged()


def centre_offsets(pattern, group):
    rows, columns = len(pattern), len(pattern[0])
    cells = [(row, column) for row in range(rows) for column in range(columns) if pattern[row][column] == group]
    return (sum(row for row, _ in cells) / len(cells) - (rows - 1) / 2,
            sum(column for _, column in cells) / len(cells) - (columns - 1) / 2)


@pytest.mark.parametrize("ratios, rows", [
    ([1, 1, 2, 4, 8, 16], 4),
    ([1, 1, 2, 4, 8], 2),
    ([1, 1, 2, 4, 8], 4),
    ([3, 1, 4, 8], 4),
    ([1, 2, 6], 3),
    ([2, 2, 4, 8], 2),
])
def test_default_pattern_centres_every_group(ratios, rows):
    """Each group of an even count has its centroid on the array's centre, and an odd group of n units lies at most
    half a unit over n from it in each direction, which is as close as n units on the grid can come."""
    pattern = mirror.centroid_pattern(ratios, rows)
    assert len(pattern) == rows and {len(line) for line in pattern} == {sum(ratios) // rows}
    for group, count in enumerate(ratios):
        assert sum(line.count(group) for line in pattern) == count
        dy, dx = centre_offsets(pattern, group)
        if count % 2:
            assert abs(dy) <= 0.5 / count + 1e-12 and abs(dx) <= 0.5 / count + 1e-12, (group, dy, dx)
        else:
            assert dy == pytest.approx(0, abs=1e-12) and dx == pytest.approx(0, abs=1e-12), (group, dy, dx)


def test_library_pattern_puts_reference_and_lsb_beside_the_centre():
    sizes = mirror.checked_sizes()
    assert (sizes.rows, sizes.columns) == (4, 8)
    middle = {sizes.pattern[row][column] for row in (1, 2) for column in (3, 4)}
    assert {0, 1} <= middle
    for row in range(4):
        for column in range(8):
            group = sizes.pattern[row][column]
            if sizes.ratios[group] % 2 == 0:
                assert sizes.pattern[3 - row][7 - column] == group


def test_every_group_spreads_over_the_array():
    sizes = mirror.checked_sizes()
    for group in (4, 5):
        rows = {row for row, line in enumerate(sizes.pattern) if group in line}
        columns = {column for line in sizes.pattern for column, found in enumerate(line) if found == group}
        assert rows == {0, 1, 2, 3}
        assert len(columns) >= min(8, sizes.ratios[group] // 2 + 2)


def test_a_given_grid_is_drawn_as_given():
    grid = [[5, 5, 4, 5], [3, 2, 0, 5], [5, 1, 2, 3], [5, 4, 5, 5]]
    sizes = mirror.checked_sizes({"ratios": [1, 1, 2, 2, 2, 8], "pattern": grid})
    assert sizes.pattern == tuple(tuple(line) for line in grid)
    drawn = mirror.array(sizes)
    boxes = [(box, group) for group, found in drawn.units.items() for box in found]
    xs = sorted({box.x0 for box, _ in boxes})
    ys = sorted({box.y0 for box, _ in boxes}, reverse=True)
    placed = [[None] * len(xs) for _ in ys]
    for box, group in boxes:
        placed[ys.index(box.y0)][xs.index(box.x0)] = group
    assert placed == grid


@pytest.mark.parametrize("overrides, says", [
    ({"fingers": 3}, "^fingers:"),
    ({"fingers": 0}, "^fingers:"),
    ({"width": 2.0}, "^width: 2 um holds no 6 drain tracks"),
    ({"width": 0.4}, "^width:"),
    ({"length": 0.1}, "^length:"),
    ({"length": 1.002}, "^length:"),
    ({"rows": 5}, "^rows: 32 units do not fill 5 rows"),
    ({"rows": 0}, "^rows:"),
    ({"ratios": [1, 1, 2, 4, 8, 0]}, "^ratios:"),
    ({"ratios": [1, 1, 2, 4, 8, 16, 32], "rows": 8}, "^ratios: the ports of mirror_cc are fixed"),
    ({"ratios": [32]}, "^ratios:"),
    ({"ratios": "1 1 2"}, "^ratios:"),
    ({"pattern": "spiral"}, "^pattern:"),
    ({"pattern": [[0, 1], [2, 2]]}, "^pattern: 2 rows where rows gives 4"),
    ({"pattern": [[5] * 8, [5] * 8, [5] * 8, [5] * 7]}, "^pattern: rows of 8, 8, 8, 7 units"),
    ({"pattern": [[5] * 8] * 4}, r"^pattern: holds \[0, 0, 0, 0, 0, 32\] units"),
    ({"pattern": [[5] * 8, [5] * 8, [5] * 8, [5] * 7 + [-1]]}, "^pattern:"),
    ({"current": 0.6, "width": 20.0}, "^current: 0.6 mA a unit"),
    ({"current": 1.0}, "^width: 6 um holds no 6 drain tracks"),
    ({"depth": 1}, "^depth:"),
])
def test_sizes_that_cannot_be_drawn_are_refused(overrides, says):
    with pytest.raises(GeneratorError, match=says):
        mirror.checked_sizes(overrides)


def test_a_placing_cell_holds_the_sizes_under_a_prefix():
    given = {f"mirror_{name}": value for name, value in library.CELLS["mirror_cc"].items()}
    assert mirror.sizes_from(given, "mirror_") == mirror.checked_sizes()
    with pytest.raises(GeneratorError, match="^mirror_fingers:"):
        mirror.sizes_from(given | {"mirror_fingers": 5}, "mirror_")
    with pytest.raises(GeneratorError, match="^mirror_pattern:"):
        mirror.sizes_from(given | {"mirror_pattern": [[0]]}, "mirror_")


def test_unit_current_is_the_tail_over_31_units():
    chosen = library.tail_unit_ma()
    assert library.CELLS["mirror_cc"]["current"] == chosen
    assert 31 * chosen == pytest.approx(4.764, abs=0.002)


@pytest.mark.parametrize("text, says", [
    (None, "gives no current"),
    ("[sizing]\nCn = 1e-13", "gives no current"),
    ("[sizing]\ncurrent = -0.002", "not a positive number"),
    ("[sizing]\ncurrent = \"2m\"", "not a positive number"),
    ("[sizing\ncurrent = 0.002", "gives no current"),
])
def test_a_missing_or_garbled_tail_current_is_refused(tmp_path, text, says):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(GeneratorError, match=f"^sizing: .*{says}"):
        library.tail_unit_ma(path)


def test_array_hands_over_its_nets():
    sizes = mirror.checked_sizes()
    drawn = mirror.array(sizes)
    layout = drawn.layout
    metal3, metal2 = region(layout, "metal3"), region(layout, "metal2")
    assert len(drawn.drains) == len(sizes.ratios)
    for bus in drawn.drains:
        assert db.Region(db.Box(bus.x0, bus.y0, bus.x1, bus.y1)).inside(metal3).count() == 1
    assert [bus.x0 for bus in drawn.drains] == sorted(bus.x0 for bus in drawn.drains)
    assert drawn.drains[0].x0 >= drawn.source.x1 + mirror.WIDE_METAL3_SPACING
    assert db.Region(db.Box(drawn.gate.x0, drawn.gate.y0, drawn.gate.x1, drawn.gate.y1)).inside(metal2).count() == 1
    assert drawn.gate.x1 < min(box.x0 for boxes in drawn.units.values() for box in boxes)

    # each drain bus meets its own group's tracks only, and no bus touches the source sheet or another bus
    via2 = region(layout, "via2")
    for group, bus in enumerate(drawn.drains):
        cuts = via2 & db.Region(db.Box(bus.x0, bus.y0, bus.x1, bus.y1))
        rows_of_group = sum(1 for line in sizes.pattern if group in line)
        assert cuts.count() == rows_of_group
    pieces = [piece for piece in metal3.each()]
    assert len(pieces) == len(sizes.ratios) + 1

    units = {group: len(boxes) for group, boxes in drawn.units.items()}
    assert units == dict(enumerate(sizes.ratios))
    assert layout.extent() == drawn.ring


def test_gates_count_every_unit_and_dummy():
    sizes = mirror.checked_sizes()
    layout = mirror.mirror_cc()
    gates = region(layout, "ndiff") & region(layout, "poly")
    assert gates.count() == (sizes.rows + 2) * (sizes.columns + 2) * sizes.fingers
    assert {(gate.bbox().width(), gate.bbox().height()) for gate in gates.each()} == {(sizes.length, sizes.width)}


def test_taps_join_the_ring_between_every_row():
    sizes = mirror.checked_sizes()
    taps = region(mirror.mirror_cc(), "psubdiff")
    assert taps.count() == 1
    assert next(taps.each()).holes() == sizes.rows + 2


def test_schematic_takes_the_library_sizes():
    sizes = library.CELLS["mirror_cc"]
    _, spice = views("mirror_cc")
    devices = re.findall(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__nfet_01v8 (.*)$", spice, re.M)
    unit = f"w={sizes['width'] * sizes['fingers']:g} l={sizes['length']:g} nf={sizes['fingers']}"
    assert {found[5] for found in devices} == {unit}
    for group, count in enumerate(sizes["ratios"]):
        assert sum(found[1:5] == (f"d{group}", "g", "s", "sub") for found in devices) == count
    units = sum(sizes["ratios"])
    columns = units // sizes["rows"]
    dummies = [found for found in devices if found[1:5] == ("s", "s", "s", "sub")]
    assert len(dummies) == (sizes["rows"] + 2) * (columns + 2) - units
    assert len(devices) == units + len(dummies)


def test_planted_fault_deletes_the_top_dummy_row(tmp_path):
    """The patched generator, drawn by Magic, fails the structure check with the message that the fault entry expects."""
    assert FAULT.read_text().splitlines()[0].startswith("Deliberate test bug")
    for tool in ("patch", "magic"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "venro", copy / "venro", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    environment = os.environ | {"PYTHONPATH": str(copy)}
    done = subprocess.run([sys.executable, "-m", "venro.layout", "--out", "cells", "mirror_cc"], cwd=copy,
                          capture_output=True, text=True, env=environment)
    assert done.returncode == 0, done.stderr
    rc = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "cells/mirror_cc.tcl"], cwd=copy,
                          capture_output=True, text=True)
    gds = copy / "build" / "gds" / "mirror_cc.gds"
    assert gds.is_file(), done.stdout[-2000:]
    done = subprocess.run([sys.executable, "-m", "venro.check", str(gds)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "FAIL mirror_cc mirror_cc: dummy row missing: the top row holds 32 active devices of 40" in done.stdout
