import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from venro.layout import library

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ROOT / "cells"
FINGER = "sky130_fd_pr__cap_var_lvt"
VARACTORS = ("varactor_array", "cv_pair", "cb_varactor")
BANKS = ("mim_bank",)
# fixed MIMs of one unit and the figure that each bench prints
FIXED = {"cn_mim": "cn_ff", "c1_mim": "c1_ff", "c2_mim": "c2_ff"}
VDD = 1.8
VOUT = 1.0
CAP_HERTZ = 10e6
Q_HERTZ = 2e9
BANK_HERTZ = 2.6e9
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|unable to open|could not find|unknown subckt|"
                   r"no such vector|can't evaluate")
# the schematic against the kit, and the extracted cell against the kit, where wiring adds a few percent
SCHEMATIC = 1e-3
EXTRACTED = 0.15


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    return Path(root, "sky130A", "libs.tech", "combined")


def simulate(folder, name, body, models=True):
    """ngspice on a deck at tt and 27 C, with the kit's models unless told; the output, or a failure with its errors."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    library_file = kit_root() / "sky130.lib.spice"
    assert library_file.is_file(), f"no kit model library at {library_file}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    kit = f".lib {library_file} tt\n" if models else ""
    (folder / f"{name}.sp").write_text(f"* {name}\n{kit}.temp 27\n.param vdd={VDD}\n{body}\n.end\n")
    done = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    assert done.returncode == 0 and not errors, f"ngspice failed on {name} (exit {done.returncode}): {errors[:3]}"
    return text


def printed(text):
    """Every 'name = number' line, a list of values for each name in the order printed."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        number = float(value)
        assert math.isfinite(number), f"{name} is {value}"
        found.setdefault(name, []).append(number)
    return found


def bench(folder, cell, netlist, models=True):
    """The figures of benches/caps_CELL.sp on a netlist that defines the cell."""
    deck = (BENCHES / f"caps_{cell}.sp").read_text().split("\n", 1)[1]
    return printed(simulate(folder, cell, f"{netlist}\n{deck}", models))


def finger_lines(prefix, node, well, count):
    return [f"x{prefix}{index} {node} {well} 0 {FINGER} w=10 l=0.5" for index in range(count)]


@pytest.fixture(scope="module")
def finger(tmp_path_factory):
    """C at 10 MHz and Q at 2 GHz of one kit finger at each V(c0) - V(c1), c1 and b at ground."""
    volts = (VDD, -VDD, VOUT, VOUT - VDD, VDD / 2, -VDD / 2)
    lines = []
    for index, level in enumerate(volts):
        lines += [f"v{index} a{index} 0 dc {level:g} ac 1", f"x{index} a{index} 0 0 {FINGER} w=10 l=0.5"]
    names = " ".join(f"y{index}" for index in range(len(volts)))
    lets = [f"let y{index} = -i(v{index})" for index in range(len(volts))]
    body = "\n".join(lines + [".control", f"ac lin 1 {CAP_HERTZ:g} {CAP_HERTZ:g}", *lets,
                              *[f"let c{index} = imag(y{index}) / (2 * pi * {CAP_HERTZ:g})" for index in range(len(volts))],
                              "print " + names.replace("y", "c"), f"ac lin 1 {Q_HERTZ:g} {Q_HERTZ:g}", *lets,
                              *[f"let q{index} = imag(y{index}) / real(y{index})" for index in range(len(volts))],
                              "print " + names.replace("y", "q"), ".endc"])
    found = printed(simulate(tmp_path_factory.mktemp("finger"), "finger", body))
    return {level: (found[f"c{index}"][0], found[f"q{index}"][0]) for index, level in enumerate(volts)}


def kit_mim():
    """The kit's capacitance per um2 and the growth of each drawn side, from its nominal parameters."""
    text = (kit_root() / "continuous" / "parameters_cap_nom.spice").read_text()
    number = r"\{\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)"
    area = re.search(r"sw_cap_mim_ca\s*=\s*" + number, text)
    grow = re.search(r"sw_cap_mim_dw\s*=\s*" + number, text)
    assert area and grow, "the kit's MIM parameters were not found"
    return float(area[1]), float(grow[1]) * 1e6


def mim_farads(width, length):
    per_area, grow = kit_mim()
    return per_area * (width + grow) * (length + grow)


def series(first, second):
    return first * second / (first + second)


def schematic(cell):
    path = CELLS / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist"
    return path.read_text()


def test_varactor_array_schematic_reads_the_kit_finger(tmp_path, finger):
    fingers = library.CELLS["varactor_array"]["fingers"]
    found = bench(tmp_path, "varactor_array", schematic("varactor_array"))
    for name, level in (("cmax", VDD), ("cmin", -VDD)):
        assert found[f"{name}_ff"] == pytest.approx([fingers * finger[level][0] * 1e15] * 2, rel=SCHEMATIC)
        assert found[f"{name}_fingers"] == pytest.approx([fingers] * 2, rel=SCHEMATIC)
        assert found[f"q{name[1:]}"] == pytest.approx([finger[level][1]] * 2, rel=SCHEMATIC)
        assert found[f"q{name[1:]}_rel"] == pytest.approx([1.0] * 2, rel=SCHEMATIC)
    assert found["ratio"] == pytest.approx([finger[VDD][0] / finger[-VDD][0]] * 2, rel=SCHEMATIC)


def test_cv_pair_schematic_reads_the_kit_finger(tmp_path, finger):
    fingers = library.CELLS["cv_pair"]["fingers"]
    found = bench(tmp_path, "cv_pair", schematic("cv_pair"))
    print(f"\ncv_pair at vtune 0: bench {found['vtune0_ff'][0]:.2f} fF, {fingers} kit fingers at +{VOUT:g} V "
          f"{fingers * finger[VOUT][0] * 1e15:.2f} fF")
    for name, level in (("vtune0", VOUT), ("vtune18", VOUT - VDD), ("cmax", VDD), ("cmin", -VDD)):
        assert found[f"{name}_ff"] == pytest.approx([fingers * finger[level][0] * 1e15] * 2, rel=SCHEMATIC), name
        assert found[f"{name}_fingers"] == pytest.approx([fingers] * 2, rel=SCHEMATIC), name
    assert found["qmax_rel"] == pytest.approx([1.0] * 2, rel=SCHEMATIC)
    assert found["qmin_rel"] == pytest.approx([1.0] * 2, rel=SCHEMATIC)


def test_cb_varactor_schematic_reads_the_block_and_the_kit_finger(tmp_path, finger):
    sizes = library.CELLS["cb_varactor"]
    block = (2 ** sizes["block_bits"] - 1) * mim_farads(sizes["block_unit_width"], sizes["block_unit_length"])
    found = bench(tmp_path, "cb_varactor", schematic("cb_varactor"))
    for state, level in (("low", VDD / 2), ("high", -VDD / 2)):
        varactor = sizes["fingers"] * finger[level][0]
        hand = series(block, varactor)
        print(f"\ncb_varactor {state}: bench {found[f'{state}_ff'][0]:.3f} fF, by hand {hand * 1e15:.3f} fF")
        assert found[f"{state}_ff"] == pytest.approx([hand * 1e15] * 2, rel=SCHEMATIC)
        assert found[f"q{state}_rel"] == pytest.approx([1 + varactor / block] * 2, rel=SCHEMATIC)


def test_mim_schematics_are_the_area_times_the_kit_s_capacitance(tmp_path):
    print()
    for cell, figure in FIXED.items():
        sizes = library.CELLS[cell]
        hand = mim_farads(sizes["unit_width"], sizes["unit_length"]) * 1e15
        found = bench(tmp_path / cell, cell, schematic(cell))
        print(f"{cell}: bench {found[figure][0]:.3f} fF, by hand {hand:.3f} fF")
        assert found[figure] == pytest.approx([hand], rel=SCHEMATIC)
    for cell in BANKS:
        sizes = library.CELLS[cell]
        units = 2 ** sizes["bits"] - 1
        hand = units * mim_farads(sizes["unit_width"], sizes["unit_length"]) * 1e15
        found = bench(tmp_path / cell, cell, schematic(cell))
        print(f"{cell} at code 11: bench {found['c11_ff'][0]:.3f} fF, by hand {hand:.3f} fF")
        assert found["c11_ff"] == pytest.approx([hand], rel=SCHEMATIC)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Netlists that signoff extracts from build/gds, written outside the repository."""
    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("extracted")
    cells = ("varactor_array", *FIXED)
    for cell in cells:
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), f"build/gds/{cell}.gds is not built"
    done = subprocess.run([program, "extract", "signoff/primitives.toml", *cells, "--to", str(folder / "net"),
                           "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {cell: (folder / "net" / f"{cell}.spice").read_text() for cell in cells}


def test_extracted_cells_stay_near_the_kit(tmp_path, finger, extracted):
    fingers = library.CELLS["varactor_array"]["fingers"]
    found = bench(tmp_path / "array", "varactor_array", extracted["varactor_array"])
    hand = fingers * finger[VDD][0] * 1e15
    print(f"\nvaractor_array extracted Cmax: bench {found['cmax_ff'][0]:.2f} fF, {fingers} kit fingers {hand:.2f} fF")
    assert found["cmax_ff"] == pytest.approx([hand] * 2, rel=EXTRACTED)
    for cell, figure in FIXED.items():
        sizes = library.CELLS[cell]
        hand = mim_farads(sizes["unit_width"], sizes["unit_length"]) * 1e15
        found = bench(tmp_path / cell, cell, extracted[cell])
        print(f"{cell} extracted: bench {found[figure][0]:.2f} fF, by hand {hand:.2f} fF")
        assert found[figure] == pytest.approx([hand], rel=EXTRACTED)


@pytest.mark.parametrize("cell", VARACTORS)
def test_the_reference_finger_is_the_cell_s_finger(cell):
    sizes = library.CELLS[cell]
    text = (BENCHES / f"caps_{cell}.sp").read_text()
    references = re.findall(rf"(?m)^x\w+ .*{FINGER} w=(\S+) l=(\S+)\s*$", text)
    assert references, f"caps_{cell}.sp holds no kit finger"
    assert {(float(width), float(length)) for width, length in references} == {(sizes["width"], sizes["length"])}


def bank_stand_in(cell, lsb, msb, coupling, fixed=5e-15, ron=10.0):
    """A bank of ideal parts whose branches are joined below the switches, so that no two steps are alike.

    ngspice's voltage switches stay open in these AC runs, so each switch is a resistor set by its gate.
    """
    return "\n".join([
        f".subckt {cell} top b0 b1 vss",
        f"cfixed top vss {fixed:g}", f"clsb top n0 {lsb:g}", f"cmsb top n1 {msb:g}", f"cjoin n0 n1 {coupling:g}",
        f"r0 n0 vss r='v(b0) > {VDD / 2:g} ? {ron:g} : 1e15'", f"r1 n1 vss r='v(b1) > {VDD / 2:g} ? {ron:g} : 1e15'",
        ".ends"])


def bank_admittance(code, hertz, lsb, msb, coupling, fixed=5e-15, ron=10.0):
    """Admittance at top of the stand-in bank, by nodal analysis of its two inner nodes."""
    s = 2j * math.pi * hertz
    to_ground = [1 / ron if code & 1 else 1e-15, 1 / ron if code & 2 else 1e-15]
    matrix = np.array([[s * (lsb + coupling) + to_ground[0], -s * coupling],
                       [-s * coupling, s * (msb + coupling) + to_ground[1]]])
    inner = np.linalg.solve(matrix, np.array([s * lsb, s * msb]))
    return s * fixed + s * lsb * (1 - inner[0]) + s * msb * (1 - inner[1])


@pytest.mark.parametrize("cell", BANKS)
@pytest.mark.parametrize("lsb, msb, coupling, least, greatest", [
    (30e-15, 60e-15, 30e-15, "c", "a"),
    (30e-15, 100e-15, 10e-15, "c", "b"),
    (30e-15, 40e-15, 30e-15, "b", "a"),
    (30e-15, 20e-15, 100e-15, "b", "a"),
])
def test_bank_steps_and_q_on_a_stand_in(tmp_path, cell, lsb, msb, coupling, least, greatest):
    found = bench(tmp_path, cell, bank_stand_in(cell, lsb, msb, coupling), models=False)
    farads = [bank_admittance(code, CAP_HERTZ, lsb, msb, coupling).imag / (2 * math.pi * CAP_HERTZ) for code in range(4)]
    steps = dict(zip("abc", np.diff(farads) * 1e15))
    for code, name in enumerate(("c00_ff", "c01_ff", "c10_ff", "c11_ff")):
        assert found[name] == pytest.approx([farads[code] * 1e15], rel=1e-6)
    assert min(steps, key=steps.get) == least and max(steps, key=steps.get) == greatest
    assert found["step_min_ff"] == pytest.approx([steps[least]], rel=1e-6)
    assert found["step_max_ff"] == pytest.approx([steps[greatest]], rel=1e-6)
    on = bank_admittance(3, BANK_HERTZ, lsb, msb, coupling)
    assert found["q_on"] == pytest.approx([on.imag / on.real], rel=1e-6)


def test_a_bank_that_falls_between_codes_reads_a_negative_step(tmp_path):
    found = bench(tmp_path, "mim_bank", bank_stand_in("mim_bank", 30e-15, 20e-15, 100e-15), models=False)
    assert found["step_min_ff"][0] < 0


def test_a_lossless_bank_gives_no_q(tmp_path):
    cell = "\n".join([".subckt mim_bank top b0 b1 vss", "call top vss 90f", ".ends"])
    with pytest.raises(AssertionError, match="ngspice failed"):
        bench(tmp_path, "mim_bank", cell, models=False)


@pytest.mark.parametrize("cell", FIXED)
def test_a_fixed_mim_leaves_out_the_plates_capacitance_to_ground(tmp_path, cell):
    stand_in = "\n".join([f".subckt {cell} top bot", "cplates top bot 100f", "ctop top 0 7f", "cbot bot 0 5f", ".ends"])
    assert bench(tmp_path, cell, stand_in, models=False)[FIXED[cell]] == pytest.approx([100.0], rel=1e-9)


def varactor_stand_in(cell, first, second, coupling):
    """Kit fingers on each side, unequal in number, with a capacitor between the two sides."""
    if cell == "varactor_array":
        lines = [".subckt varactor_array c0a c0b c1a c1b sub", *finger_lines("a", "c0a", "c1a", first),
                 *finger_lines("b", "c0b", "c1b", second), f"cjoin c0a c0b {coupling:g}"]
    elif cell == "cv_pair":
        lines = [".subckt cv_pair outp outn vtune sub", *finger_lines("a", "outp", "vtune", first),
                 *finger_lines("b", "outn", "vtune", second), f"cjoin outp outn {coupling:g}"]
    else:
        lines = [".subckt cb_varactor gp gn cbp cbn band sub", "cblockp gp cbp 1p", "cblockn gn cbn 1p",
                 *finger_lines("a", "cbp", "band", first), *finger_lines("b", "cbn", "band", second),
                 f"cjoin gp gn {coupling:g}"]
    return "\n".join((lines if coupling else lines[:-1]) + [".ends"])


# the figure of each state, the bias of its reference finger, and whether it sits behind the 1 pF block
STATES = {"varactor_array": [("cmax", VDD), ("cmin", -VDD)],
          "cv_pair": [("vtune0", VOUT), ("vtune18", VOUT - VDD), ("cmax", VDD), ("cmin", -VDD)],
          "cb_varactor": [("low", VDD / 2), ("high", -VDD / 2)]}


@pytest.mark.parametrize("cell", VARACTORS)
@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_each_side_is_printed_in_order(tmp_path, finger, cell, first, second):
    found = bench(tmp_path, cell, varactor_stand_in(cell, first, second, 0.0))
    for name, level in STATES[cell]:
        each = finger[level][0]
        if cell == "cb_varactor":
            expected = [series(1e-12, count * each) / each for count in (first, second)]
        else:
            expected = [first, second]
        assert found[f"{name}_fingers"] == pytest.approx(expected, rel=SCHEMATIC), name


@pytest.mark.parametrize("cell", ("varactor_array", "cv_pair"))
def test_a_capacitor_between_the_sides_counts_twice(tmp_path, finger, cell):
    found = bench(tmp_path, cell, varactor_stand_in(cell, 2, 2, 10e-15))
    assert found["cmax_ff"] == pytest.approx([(2 * finger[VDD][0] + 2 * 10e-15) * 1e15] * 2, rel=SCHEMATIC)


@pytest.mark.parametrize("cell", FIXED)
def test_a_missing_cell_fails(tmp_path, cell):
    with pytest.raises(AssertionError, match="ngspice failed"):
        bench(tmp_path, cell, "", models=False)


def test_a_garbled_cell_fails(tmp_path):
    with pytest.raises(AssertionError, match="ngspice failed"):
        bench(tmp_path, "cn_mim", ".subckt cn_mim top bot\ncplates top\n.ends", models=False)


def test_a_non_number_is_refused():
    assert printed("cn_ff = 2.7e+02\nratio = 4.5\nratio = 4.6\n") == {"cn_ff": [270.0], "ratio": [4.5, 4.6]}
    with pytest.raises(AssertionError, match="nan"):
        printed("cn_ff = nan\n")
