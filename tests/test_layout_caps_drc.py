import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from venro.layout import library
from venro.layout.views import views

# Magic's full rules take every cap_var_lvt gate for a tap with no contact of its own (licon.16); the kit's own
# device generator draws varactors that show the same, so these cells must show that rule on their gates and no other
DRC = """
gds read {gds}
load {cell}
select top cell
units internal
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
units microns print
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK [lmap value $box {{ format %.3f [string trimright $value um] }}] $why" }}
}}
quit -noprompt
"""
VARACTOR_CELLS = ["varactor_array", "cv_pair", "cb_varactor"]


def magic(folder, script):
    program = shutil.which("magic")
    assert program, "magic is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    (folder / "run.tcl").write_text(script)
    done = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", f"{root}/sky130A/libs.tech/magic/sky130A.magicrc", "run.tcl"],
                          cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def markers(folder, cell):
    tcl, _ = views(cell)
    magic(folder, tcl)
    gds = folder / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"magic wrote no {gds}"
    text = magic(folder, DRC.format(gds=gds, cell=cell))
    assert "STYLE drc(full)" in text, "Magic did not take its full rules"
    return gds, parse(text)


def parse(text):
    found = []
    for line in text.splitlines():
        if line.startswith("MARK "):
            match = re.fullmatch(r"MARK (\S+) (\S+) (\S+) (\S+) (.*\(([^()]+)\))\s*", line)
            assert match, f"unread marker line: {line}"
            found.append((match[6], tuple(round(float(value) * 1000) for value in match.groups()[:4])))
    return found


def gates(gds):
    """The varactor gates, poly over tap, in nm."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    top.flatten(True)
    region = {name: db.Region(top.shapes(layout.layer(*number))) for name, number in (("poly", (66, 20)), ("tap", (65, 44)))}
    return (region["poly"] & region["tap"]).merged()


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(db.Box(*box))
    return found.merged()


@pytest.mark.parametrize("cell", VARACTOR_CELLS)
def test_only_licon16_and_only_on_the_varactor_gates(tmp_path, cell):
    gds, found = markers(tmp_path, cell)
    assert {rule for rule, _ in found} == {"licon.16"}, found
    drawn = gates(gds)
    sizes = library.CELLS[cell]
    assert drawn.count() == 2 * sizes["fingers"] + 2 * sizes["dummies"]
    # Magic may cut one gate's marker into pieces
    assert (region(box for _, box in found) ^ drawn).is_empty()


def test_a_mim_bank_shows_no_marker(tmp_path):
    _, found = markers(tmp_path, "mim_bank")
    assert found == []


def test_any_other_rule_or_place_is_told_apart():
    text = "STYLE drc(full)\nMARK 0.480 0.000 0.980 10.000 All taps must be contacted (licon.16)\nMARK 0.000 0.000 0.100 0.100 Metal1 spacing < 0.14um (met1.2)\n"
    assert parse(text) == [("licon.16", (480, 0, 980, 10000)), ("met1.2", (0, 0, 100, 100))]
    with pytest.raises(AssertionError, match="unread marker"):
        parse("MARK 0.480 0.000 All taps must be contacted\n")
