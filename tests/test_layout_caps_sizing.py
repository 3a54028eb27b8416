import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from venro.layout import library

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "venro" / "analysis" / "data" / "sizing.toml"
FINGERS = {"Cv_fingers": "cv_pair", "Cb_fingers": "cb_varactor"}
# the MIM parts of the sizing and the cell, and how many units of the cell's size make the part
MIMS = {"Cn": ("cn_mim", "unit", 1), "C1_mim": ("c1_mim", "unit", 1), "C2": ("c2_mim", "unit", 1),
        "Cdc": ("cb_varactor", "block_unit", None)}
TOLERANCE = 0.01


def chosen(table):
    """The table that holds the sizing's parameters, wherever it sits in the file."""
    if isinstance(table, dict):
        if "Cv_fingers" in table:
            return table
        for value in table.values():
            if found := chosen(value):
                return found
    return None


def farads(entry, name):
    if name in entry:
        return float(entry[name])
    if f"{name}_fF" in entry:
        return float(entry[f"{name}_fF"]) * 1e-15
    raise AssertionError(f"sizing.toml gives no {name}")


def unit_farads(tmp_path, sizes):
    """The kit model's capacitance at tt of each (width, length) in um."""
    program, root = shutil.which("ngspice"), os.environ.get("PDK_ROOT")
    assert program and root, "ngspice or PDK_ROOT is missing"
    lines = ["* mim units", f'.lib "{root}/sky130A/libs.tech/combined/sky130.lib.spice" tt']
    for n, (width, length) in enumerate(sizes):
        lines += [f"v{n} a{n} 0 dc 0 ac 1", f"x{n} a{n} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
    lines += [".control", "ac lin 1 10meg 10meg", *[f"print imag(-i(v{n}))/(2*pi*1e7)" for n in range(len(sizes))], ".endc", ".end", ""]
    (tmp_path / "units.sp").write_text("\n".join(lines))
    done = subprocess.run([program, "-b", "units.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    found = [float(value) for value in re.findall(r"^imag\(-i\(v\d+\)\)/\(2\*pi\*1e7\) = (\S+)", done.stdout, re.M)]
    assert len(found) == len(sizes), done.stdout[-2000:] + done.stderr[-2000:]
    return found


def test_library_sizes_are_the_sizing_study_s(tmp_path):
    entry = chosen(tomllib.loads(TABLE.read_text()))
    assert entry, "sizing.toml holds no table with Cv_fingers"
    for name, cell in FINGERS.items():
        assert library.CELLS[cell]["fingers"] == entry[name], f"{cell} fingers against {name}"
    wanted = []
    for name, (cell, prefix, count) in MIMS.items():
        sizes = library.CELLS[cell]
        units = count or 2 ** sizes["block_bits"] - 1
        wanted.append((name, units, (sizes[f"{prefix}_width"], sizes[f"{prefix}_length"])))
    for (name, units, _), each in zip(wanted, unit_farads(tmp_path, [size for *_, size in wanted])):
        assert units * each == pytest.approx(farads(entry, name), rel=TOLERANCE), name


def test_the_table_is_found_where_it_sits():
    assert chosen({"sizing": {"plain": {"Cv_fingers": 6, "Cn": 4e-13}}}) == {"Cv_fingers": 6, "Cn": 4e-13}
    assert chosen({"other": {"L1": 1e-9}}) is None
    assert farads({"Cn_fF": 400.0}, "Cn") == pytest.approx(4e-13)
    with pytest.raises(AssertionError, match="no Cdc"):
        farads({"Cn": 4e-13}, "Cdc")


@pytest.mark.parametrize("text, says", [
    (None, "gives no"),
    ("[sizing\nCn = 1", "gives no"),
    ("[other]\nCn = 1e-13", "gives no"),
    ("[sizing]\nCv_fingers = 6\nCb_fingers = 4\nCdc = 1e-12", "Cn"),
    ("[sizing]\nCv_fingers = 6\nCb_fingers = 4\nCdc = 1e-12\nCn = -1e-13", "Cn"),
    ("[sizing]\nCv_fingers = 6\nCb_fingers = 4\nCdc = \"1p\"\nCn = 1e-13", "Cdc"),
    ("[sizing]\nCv_fingers = 6\nCb_fingers = 4\nCdc = 1e-12\nCn = 1e-13\nC2 = 1e-13", "C1_mim"),
    ("[sizing]\nCv_fingers = 6\nCb_fingers = 4\nCdc = 1e-12\nCn = 1e-13\nC1_mim = 5e-14\nC2 = 0", "C2"),
])
def test_a_missing_or_garbled_sizing_is_refused(tmp_path, text, says):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(library.GeneratorError, match=rf"^sizing: .*{says}"):
        library.sizing(path)


def test_unit_sides_follow_the_model_formula():
    # a 10 um square is 2.0 fF/um2 times 10.15 um squared, 206.045 fF
    assert library.mim_side(206.045e-15) == 10.0
    for side in (2.01, 3.7, 13.35, 14.71, 29.99):
        grown = side + library.MIM_GROWTH
        assert library.mim_side(library.MIM_PER_AREA * grown ** 2 * 1e-15) == side
        for step in (-0.01, 0.01):
            grown = side + step + library.MIM_GROWTH
            assert library.mim_side(library.MIM_PER_AREA * grown ** 2 * 1e-15) == round(side + step, 2)


@pytest.mark.parametrize("side", [1.99, 30.01])
def test_a_unit_past_the_generator_s_sides_is_refused(side):
    grown = side + library.MIM_GROWTH
    with pytest.raises(library.GeneratorError, match=rf"side of {side:g} um, outside the 2 to 30 um"):
        library.mim_side(library.MIM_PER_AREA * grown ** 2 * 1e-15)
