import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_caps_bench import ERROR, SPICEINIT, kit_root, printed
from venro.analysis import transient
from venro.layout import library, resistor

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS = ("res_bias_gate", "res_bias_band", "res_bias_mid")
FIGURE = {"res_bias_gate": "gate", "res_bias_band": "band", "res_bias_mid": "mid"}
VDD = 1.8
# the heads' potential in each bench
COMMON = {"res_bias_gate": VDD, "res_bias_band": VDD, "res_bias_mid": VDD / 2}
# the bench against the kit's formula; the deck's temperature correction takes the body's heads along, 1 % of the value
HAND = 2e-3
# substrate term of the kit's body, sub1 to sub5 of sky130_fd_pr__res_xhigh_po
SUBSTRATE = (1.2, 41.26e-3, 8.697e-3, 24.0, 39.86)
# temperature coefficients of the kit's body and heads, about its tnom
TC1 = (-1.47e-3, -5e-7)
TC2 = 2.7e-6
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25.0
# those of the trim's body, tc1sky130_fd_pr__res_generic_pobody and tc2 about the tnom of sky130_fd_pr__res_high_po;
# its heads have none
TRIM_TC = (0.514e-3, 1.22e-6)
TRIM_TNOM = 30.0
# the macro benches' stand-in for a return
RETURN_OHMS = 20e3


def simulate(folder, name, body, temp=27):
    """ngspice on a deck at tt with the kit's models; the output, or a failure with its errors."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    library_file = kit_root() / "sky130.lib.spice"
    assert library_file.is_file(), f"no kit model library at {library_file}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(f"* {name}\n.lib {library_file} tt\n.temp {temp}\n.param vdd={VDD}\n{body}\n.end\n")
    done = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    assert done.returncode == 0 and not errors, f"ngspice failed on {name} (exit {done.returncode}): {errors[:3]}"
    return text


def figures(folder, cell, netlist, temp=27):
    """Every figure in kOhm that benches/CELL.sp prints on a netlist that defines the cell."""
    deck = (BENCHES / f"{cell}.sp").read_text().split("\n", 1)[1]
    found = printed(simulate(folder, cell, f"{netlist}\n{deck}", temp))
    name = FIGURE[cell]
    names = [f"{name}_kohm", f"{name}_flat_kohm"] + ([f"{name}_body_kohm", f"{name}_trim_kohm"] if cell == "res_bias_band" else [])
    assert all(len(found.get(figure, [])) == 1 for figure in names), found
    return {figure[len(name) + 1:]: found[figure][0] for figure in names}


def bench(folder, cell, netlist, temp=27):
    """(figure, flat figure) in kOhm of benches/CELL.sp on a netlist that defines the cell."""
    found = figures(folder, cell, netlist, temp)
    return found["kohm"], found["flat_kohm"]


def hand_ohms(sizes, common=VDD, temp=27):
    """The body from the kit's model, two heads and its sheet resistance times its squares with the substrate term
    at the heads' potential, each with its temperature coefficients, and the trim."""
    return body_at(sizes, common, temp) + trim_at(sizes, temp)


def body_at(sizes, common=VDD, temp=27):
    rise = temp - TNOM
    return heads_at(sizes, temp) + flat_body(sizes, common) * (1 + (TC1[0] + TC1[1] * resistor.SHEET_OHMS) * rise + TC2 * rise**2)


def flat_body(sizes, common=VDD):
    sub1, sub2, sub3, sub4, sub5 = SUBSTRATE
    substrate = (sub1 + sub2 * math.tanh(sub3 * (min(-2 * common, sub4) + sub5))) / (sub1 + sub2 * math.tanh(sub3 * sub5))
    return resistor.body_ohms(sizes.width_nm, sizes.length_nm + resistor.EXTRACTED_GROWTH) * substrate


def heads_at(sizes, temp):
    rise = temp - TNOM
    return 2 * resistor.head_ohms(sizes.width_nm) * (1 + HEAD_TC[0] * rise + HEAD_TC[1] * rise**2)


def trim_at(sizes, temp):
    """325 ohm per square times the trim's squares, moved by its coefficients, and its heads."""
    if not sizes.trim_length_nm:
        return 0.0
    rise = temp - TRIM_TNOM
    return trim_heads(sizes) + 325.0 * trim_squares(sizes) * (1 + TRIM_TC[0] * rise + TRIM_TC[1] * rise**2)


def trim_squares(sizes):
    """(l + 0.247) / (w - 0.001), in um."""
    return (sizes.trim_model_length_um + 0.247) / (sizes.width_nm / 1000 - 0.001)


def trim_heads(sizes):
    """Both heads, 345.8312 ohm um over w - 0.001 + 0.1558 um."""
    return 345.8312 / (sizes.width_nm / 1000 - 0.001 + 0.1558)


def schematic(cell):
    path = ROOT / "cells" / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist"
    return path.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_the_schematic_reads_the_sheet_and_heads_at_tt(tmp_path, cell):
    sizes = resistor.checked_sizes(cell)
    figure, flat = bench(tmp_path, cell, schematic(cell))
    hand = hand_ohms(sizes, COMMON[cell]) / 1e3
    squares = (sizes.model_length_um - resistor.LENGTH_LOSS / 1000) / (resistor.effective_width_nm(sizes.width_nm) / 1000)
    print(f"\n{cell} at tt: bench {figure:.4f} kOhm ({flat:.4f} kOhm as ngspice gives it), by hand {hand:.4f} kOhm, "
          f"{squares:.3f} squares of {resistor.SHEET_OHMS:g} ohm and two heads of {resistor.head_ohms(sizes.width_nm):.2f} ohm")
    assert figure == pytest.approx(hand, rel=HAND)


@pytest.mark.parametrize("temp", [-40, 85])
def test_cold_and_hot_follow_the_coefficients_of_each_part(tmp_path, temp):
    cell = "res_bias_band"
    sizes = resistor.checked_sizes(cell)
    found = figures(tmp_path, cell, schematic(cell), temp)
    hand = hand_ohms(sizes, temp=temp) / 1e3
    nominal = hand_ohms(sizes, temp=25) / 1e3
    print(f"\n{cell} at {temp} C: bench {found['kohm']:.4f} kOhm (body {found['body_kohm']:.4f}, trim "
          f"{found['trim_kohm']:.4f}), by hand {hand:.4f} kOhm (body {body_at(sizes, temp=temp) / 1e3:.4f}, trim "
          f"{trim_at(sizes, temp) / 1e3:.4f}), flat {found['flat_kohm']:.4f} kOhm, {nominal:.4f} kOhm at 25 C by hand")
    assert found["kohm"] == pytest.approx(hand, rel=HAND)
    assert found["body_kohm"] == pytest.approx(body_at(sizes, temp=temp) / 1e3, rel=HAND)
    assert found["trim_kohm"] == pytest.approx(trim_at(sizes, temp) / 1e3, rel=HAND)
    assert found["kohm"] == pytest.approx(found["body_kohm"] + found["trim_kohm"], rel=1e-6)
    assert (found["kohm"] > nominal) == (temp < 25)

    # ngspice holds the body flat and moves its heads and the trim
    assert found["flat_kohm"] * 1e3 == pytest.approx(flat_body(sizes) + heads_at(sizes, temp) + trim_at(sizes, temp), rel=HAND)

    # the body's factor on the whole value, as the bench of a plain body applies it, misses by more than the test allows
    factor = 1 + (TC1[0] + TC1[1] * resistor.SHEET_OHMS) * (temp - TNOM) + TC2 * (temp - TNOM)**2
    assert found["flat_kohm"] * factor != pytest.approx(hand, rel=5 * HAND)


def test_the_trim_reads_its_sheet_and_squares(tmp_path):
    cell = "res_bias_band"
    sizes = resistor.checked_sizes(cell)
    found = figures(tmp_path, cell, schematic(cell))
    hand = trim_at(sizes, 27) / 1e3
    print(f"\ntrim at tt: bench {found['trim_kohm']:.4f} kOhm, by hand {hand:.4f} kOhm, {trim_squares(sizes):.3f} squares "
          f"of 325 ohm and heads of {trim_heads(sizes):.2f} ohm")
    assert found["trim_kohm"] == pytest.approx(hand, rel=HAND)
    assert sizes.trim_ohms / 1e3 == pytest.approx(trim_at(sizes, TRIM_TNOM) / 1e3, rel=1e-9)

    # a trim of half the length reads far from the hand figure of the drawn one
    half, count = re.subn(r"(?m)^(Xtrim .* l=)\S+$", lambda line: f"{line[1]}{sizes.trim_model_length_um / 2:g}", schematic(cell))
    assert count == 1
    shorter = figures(tmp_path / "half", cell, half)
    assert shorter["trim_kohm"] != pytest.approx(hand, rel=0.3)


def test_the_macro_benches_return_lies_between_hot_and_cold():
    sizes = resistor.checked_sizes("res_bias_band")
    assert hand_ohms(sizes, temp=85) < RETURN_OHMS < hand_ohms(sizes, temp=-40)
    assert transient.RETURN == RETURN_OHMS


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """Netlists that signoff extracts from build/gds, written outside the repository."""
    program = shutil.which("signoff")
    assert program, "signoff is not on PATH"
    folder = tmp_path_factory.mktemp("extracted")
    for cell in CELLS:
        assert (ROOT / "build" / "gds" / f"{cell}.gds").is_file(), f"build/gds/{cell}.gds is not built"
    done = subprocess.run([program, "extract", "signoff/primitives.toml", *CELLS, "--to", str(folder / "net"),
                           "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return {cell: (folder / "net" / f"{cell}.spice").read_text() for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_the_extracted_cell_is_the_kit_device_of_the_schematic(tmp_path, cell, extracted):
    sizes = resistor.checked_sizes(cell)
    devices = sorted(re.findall(r"(?m)^X\S+ \S+ \S+ \S+ (\S+)(.*)$", extracted[cell]))
    wanted = [(sizes.model, sizes.model_length_um)] + ([(sizes.trim_model, sizes.trim_model_length_um)] if sizes.trim_length_nm else [])
    assert [model for model, _ in devices] == sorted(model for model, _ in wanted), devices
    for model, length in wanted:
        assert f"l={length:g}" in dict(devices)[model].split()
    figure, _ = bench(tmp_path, cell, extracted[cell])
    hand = hand_ohms(sizes, COMMON[cell]) / 1e3
    print(f"\n{cell} extracted at tt: bench {figure:.4f} kOhm, by hand {hand:.4f} kOhm")
    assert figure == pytest.approx(hand, rel=HAND)


def test_a_resistor_of_half_the_length_is_caught(tmp_path):
    cell = "res_bias_band"
    sizes = resistor.checked_sizes(cell)
    half = schematic(cell).replace(f"l={sizes.model_length_um:g}", f"l={sizes.model_length_um / 2:g}")
    figure, _ = bench(tmp_path, cell, half)
    assert figure != pytest.approx(hand_ohms(sizes) / 1e3, rel=0.3)


@pytest.mark.parametrize("cell", CELLS)
def test_a_missing_or_garbled_cell_fails(tmp_path, cell):
    ports = " ".join(resistor.ports(library.CELLS[cell]))
    with pytest.raises(AssertionError, match="ngspice failed"):
        bench(tmp_path / "missing", cell, "")
    with pytest.raises(AssertionError, match="ngspice failed"):
        bench(tmp_path / "garbled", cell, f".subckt {cell} {ports}\nrx a\n.ends")


@pytest.mark.parametrize("name, pattern", [
    ("sheet", r"sw_sky130_fd_pr__res_xhigh_po_rs = \{2000\.0\+"),
    ("length", r"leff = \{l-0\.0592\}"),
    ("width", r"weff = \{w-0\.056\+2\*sw_polycd\}"),
    ("head", r"rhead0 = \{188\.2/\(weff-0\.0672\*max\(0\.69-w,0\)\+1\.41\)\}"),
    ("body", r"rbody0 = \{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-0\.0672\*max\(0\.69-w,0\)\)\}"),
    ("substrate", r"sub1 = 1\.2 ;.*\n\+ sub2 = 41\.26e-3 ;.*\n\+ sub3 = 8\.697e-3 ;.*\n\+ sub4 = 24 ;.*\n\+ sub5 = 39\.86 ;"),
    ("coefficients", r"\.model resbody r tc1 = \{-1\.47e-3-5e-7\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = 2\.7e-6 tnom = 25"),
    ("heads", r"\.model reshead r tc1 = -4\.3e-4 tc2 = -1\.3e-5 tnom = 25"),
    ("trim sheet", r"sw_sky130_fd_pr__res_high_po_rs = \{325\.0\+"),
    ("trim length", r"leff = \{l\+0\.247\}"),
    ("trim width", r"rbody_dw = \{-0\.001\+sw_polycd\*2e6\}"),
    ("trim heads", r"\+ rhead_ps = 345\.8312\n"),
    ("trim effective width", r"\+ weff = \{w\+rbody_dw-0\.0672\*max\(0\.69-w,0\)\+2\*sw_polycd\}"),
    ("trim elements", r"rhead r0 rb rhead_model w = \{weff\+0\.1558\} l = 1\nrbody rb r1 rbody_model w = \{weff\} l = \{leff\}"),
    ("trim coefficients", r"tc1sky130_fd_pr__res_generic_pobody= 0\.514e-3\n\.param   tc2sky130_fd_pr__res_generic_pobody= 0\.122e-5"),
    ("trim model", r"\+ tc1 = \{tc1sky130_fd_pr__res_generic_pobody\} tc2 = \{tc2sky130_fd_pr__res_generic_pobody\} tnom = 30"),
])
def test_the_numbers_are_the_kit_s(name, pattern):
    continuous = kit_root() / "continuous"
    text = (continuous / "models_resistors.spice").read_text() + (continuous / "parameters_res_nom.spice").read_text()
    assert re.search(pattern, text), f"the kit's {name} term is not as the generator and the tests take it"
    assert (resistor.SHEET_OHMS, resistor.LENGTH_LOSS, resistor.WIDTH_LOSS, resistor.CROWDING, resistor.CROWDING_WIDTH,
            resistor.HEAD_OHM_UM, resistor.HEAD_WIDTH) == (2000.0, 59.2, 56, 0.0672, 690, 188.2, 1410)
    assert (resistor.TRIM_SHEET_OHMS, resistor.TRIM_LENGTH_GAIN, resistor.TRIM_WIDTH_LOSS, resistor.TRIM_HEAD_OHM_UM,
            resistor.TRIM_HEAD_WIDTH) == (325.0, 247, 1, 345.8312, 155.8)


def test_magic_extracts_the_drawn_body_plus_the_growth():
    tech = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech").read_text()
    for width in resistor.WIDTHS:
        sizes = resistor.Sizes(width, 1000, 1000)
        for model, layer in ((sizes.model, "uhrpoly"), (sizes.trim_model, "xhrpoly")):
            line = re.search(rf"device rsubcircuit {model}\s+{layer}\s*\\\s*\n(.*)", tech)
            assert line and "l=l+0.16" in line[1], f"no extraction rule of {model} with l=l+0.16"
    assert resistor.EXTRACTED_GROWTH == 160
