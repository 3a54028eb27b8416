import math
import re
import shutil
import tempfile
from pathlib import Path

import pytest

from venro.analysis import parasitics
from venro.analysis.parasitics import WiringError

SOURCES = Path(__file__).resolve().parent / "cases" / "wiring"


def staged(folder):
    """The cases laid out as a signoff run leaves them, each bench's printout as its run.log."""
    shutil.copytree(SOURCES, folder)
    for printed in folder.glob("*/*/printed.txt"):
        printed.rename(printed.with_name("run.log"))
    return folder


CASES = staged(Path(tempfile.mkdtemp(prefix="wiring_cases_")) / "runs")
CORNERS = {"tt": {"process": "tt", "temp": 27.0, "vdd": 1.8}, "ss": {"process": "ss", "temp": 27.0, "vdd": 1.8},
           "ff": {"process": "ff", "temp": 27.0, "vdd": 1.8}, "cold": {"process": "tt", "temp": -40.0, "vdd": 1.8},
           "hot": {"process": "tt", "temp": 85.0, "vdd": 1.8}}

# sizes of the cells the case logs were run on
CELLS = {"varactor_array": {"fingers": 4}, "cv_pair": {"fingers": 94},
         "cb_varactor": {"fingers": 14, "block_unit_width": 8.34, "block_unit_length": 8.34, "block_bits": 2},
         "cn_mim": {"unit_width": 9.08, "unit_length": 9.08}, "mim_bank": {"unit_width": 10.0, "unit_length": 10.0}}

# metal4 over metal3 in the kit's Magic extraction rules (defaultoverlap allm4 metal4 allm3 metal3)
METAL4_OVER_METAL3_AF_UM2 = 84.03
FF = 1e-15


@pytest.fixture
def runs(tmp_path):
    return staged(tmp_path / "runs")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def codes(units, top, terminals):
    lsb, msb = units
    return {"c11": top + lsb + msb, "c01": top + lsb + parasitics.series(msb, terminals[1]),
            "c10": top + msb + parasitics.series(lsb, terminals[0]),
            "c00": top + parasitics.series(lsb, terminals[0]) + parasitics.series(msb, terminals[1])}


def bank(units, switches, wiring):
    """Held bank runs of both signs from known switch terminals and terminal wiring."""
    wired = codes(units, 80 * FF, [switch + extra for switch, extra in zip(switches, wiring)])
    bare = codes(units, 0.0, switches)
    return {(True, 1): wired, (True, -1): wired, (False, 1): bare, (False, -1): bare}


# reading the logs

def test_case_logs_read():
    logs = parasitics.read_logs(CASES, CORNERS)
    assert set(logs) == set(parasitics.PRINTED)
    assert len(logs["cv_pair"]["hot"]["cmin_ff"]) == 2
    assert logs["cn_mim"]["tt"]["cn_ff"] == [178.25053]


def test_missing_log_fails(runs):
    (runs / "cv_pair" / "ss" / "run.log").unlink()
    with pytest.raises(WiringError, match=r"no run log at .*cv_pair/ss/run\.log"):
        parasitics.read_logs(runs, CORNERS)


def test_garbled_number_fails(runs):
    edit(runs / "varactor_array" / "ff" / "run.log", "cmin_ff = 4.", "cmin_ff = 4.x")
    with pytest.raises(WiringError, match=r"varactor_array/ff/run\.log prints a garbled cmin_ff"):
        parasitics.read_logs(runs, CORNERS)


def test_missing_printed_line_fails(runs):
    path = runs / "mim_bank" / "cold" / "run.log"
    path.write_text(re.sub(r"(?m)^c10_ff = .*\n", "", path.read_text()))
    with pytest.raises(WiringError, match=r"mim_bank/cold/run\.log prints c10_ff 0 times, expected 1"):
        parasitics.read_logs(runs, CORNERS)


def test_missing_corner_fails(runs):
    shutil.rmtree(runs / "cn_mim" / "hot")
    with pytest.raises(WiringError, match=r"no corner hot for cn_mim"):
        parasitics.read_logs(runs, CORNERS)


def test_log_of_another_corner_fails(runs):
    shutil.copy(runs / "cb_varactor" / "tt" / "run.log", runs / "cb_varactor" / "hot" / "run.log")
    with pytest.raises(WiringError, match=r"cb_varactor/hot/run\.log is not a run at tt, 1.8 v, 85 c"):
        parasitics.read_logs(runs, CORNERS)


def test_write_fails_without_writing(runs, tmp_path, capsys):
    (runs / "cn_mim" / "tt" / "run.log").unlink()
    table = tmp_path / "wiring.toml"
    assert parasitics.main(["write", "--runs", str(runs), "--table", str(table)]) == 1
    assert "cn_mim/tt/run.log" in capsys.readouterr().err
    assert not table.exists()


def test_cells_against_library():
    facts = parasitics.cell_facts(CASES, cells=CELLS)
    assert (facts["varactor_array_fingers"], facts["cv_pair_fingers"], facts["cb_varactor_fingers"]) == (4, 94, 14)
    assert facts["cdc"] == pytest.approx(3 * 2.0 * 8.49 ** 2 * FF, rel=1e-9)
    with pytest.raises(WiringError, match=r"cv_pair in .*cv_pair/tt/cells\.spice holds fingers a side \[94, 94\]"):
        parasitics.cell_facts(CASES, cells=CELLS | {"cv_pair": {"fingers": 90}})


# solving

@pytest.mark.parametrize("swap", [False, True])
def test_line_recovers_fixed_and_per_finger(swap):
    points = [(4, (3.0 + 4 * 2.5) * FF), (94, (3.0 + 94 * 2.5) * FF)]
    fixed, per_finger = parasitics.line(*(points[::-1] if swap else points))
    assert fixed == pytest.approx(3.0 * FF, rel=1e-9)
    assert per_finger == pytest.approx(2.5 * FF, rel=1e-9)


def test_line_needs_two_finger_counts():
    with pytest.raises(WiringError, match="both cells hold 4 fingers"):
        parasitics.line((4, 1 * FF), (4, 2 * FF))


@pytest.mark.parametrize("swap", [False, True])
def test_block_solve_recovers_gate_and_mid(swap):
    cdc, gate, mid = 432 * FF, 19 * FF, 25 * FF
    states = [(varactor, gate + parasitics.series(cdc, varactor + mid)) for varactor in (604 * FF, 106 * FF)]
    found = parasitics.block_solve(cdc, *(states[::-1] if swap else states))
    assert found == pytest.approx((gate, mid), rel=1e-9)


def test_block_solve_refuses_states_that_do_not_rise_together():
    with pytest.raises(WiringError, match="do not rise together"):
        parasitics.block_solve(432 * FF, (604 * FF, 100 * FF), (106 * FF, 200 * FF))


def test_bank_solve_recovers_top_and_terminals():
    units = (206 * FF, 412 * FF)
    top, terminals, c00 = parasitics.bank_solve(units, codes(units, 80 * FF, (110 * FF, 205 * FF)))
    assert top == pytest.approx(80 * FF, rel=1e-9)
    assert terminals == pytest.approx([110 * FF, 205 * FF], rel=1e-9)
    assert c00 == pytest.approx(codes(units, 80 * FF, (110 * FF, 205 * FF))["c00"], rel=1e-9)


def test_bank_solve_refuses_an_off_branch_above_its_unit():
    units = (206 * FF, 412 * FF)
    found = codes(units, 80 * FF, (110 * FF, 205 * FF)) | {"c10": 80 * FF + 412 * FF + 210 * FF}
    with pytest.raises(WiringError, match="series model does not hold"):
        parasitics.bank_solve(units, found)


@pytest.mark.parametrize("wiring", [(11 * FF, 16 * FF), (16 * FF, 11 * FF)])
def test_band_terminal_is_the_greater_branch(wiring):
    logs = {cell: values["tt"] for cell, values in parasitics.read_logs(CASES, CORNERS).items()}
    facts = parasitics.cell_facts(CASES, cells=CELLS)
    figures, checks = parasitics.corner_figures(logs, facts, bank(facts["bank_units"], (99 * FF, 198 * FF), wiring))
    assert figures["band_terminal"] == pytest.approx(16 * FF, rel=1e-9)
    assert (checks["bank_terminal_0"], checks["bank_terminal_1"]) == pytest.approx(wiring, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("apart, passes", [(0.049, True), (0.051, False)])
def test_flat_states_must_agree(apart, passes, swap):
    values = [100 * FF * (1 + apart / 2), 100 * FF * (1 - apart / 2)]
    states = dict(zip(("cmax", "cmin"), ([value] * 2 for value in (values[::-1] if swap else values))))
    if passes:
        assert parasitics.agree("cv_pair", states) is states
    else:
        with pytest.raises(WiringError, match="cv_pair gives .* more than 5% apart"):
            parasitics.agree("cv_pair", states)


# hand calculations

@pytest.fixture(scope="module")
def case_figures():
    logs = {cell: values["tt"] for cell, values in parasitics.read_logs(CASES, CORNERS).items()}
    facts = parasitics.cell_facts(CASES, cells=CELLS)
    return parasitics.corner_figures(logs, facts, bank(facts["bank_units"], (99 * FF, 198 * FF), (11 * FF, 16 * FF)))


def test_cn_fixed_against_metal4_over_the_plate(case_figures):
    # Magic adds the metal4 over the MIM's plate to the kit's model, so the excess is about that overlap
    # over the drawn area, and a little more for the metal4 beyond the plate's edge
    side = CELLS["cn_mim"]["unit_width"]
    overlap = METAL4_OVER_METAL3_AF_UM2 * side ** 2 * 1e-18
    assert 1.0 <= case_figures[0]["cn_fixed"] / overlap <= 1.3


def test_cv_pair_wiring_against_its_extracted_capacitors(case_figures):
    # the wiring at outp in the extracted netlist: to the substrate and vtune, and twice the capacitance to
    # outn, since the bench drives the two sides in antiphase
    text = (CASES / "cv_pair" / "tt" / "cells.spice").read_text()
    found = {tuple(sorted(nodes.split())): float(value) for nodes, value in
             re.findall(r"(?m)^Cw\d+ (\S+ \S+) (\S+)$", text)}
    at_outp = found[("outp", "sub")] + found[("outp", "vtune")] + 2 * found[("outn", "outp")]
    figures = case_figures[0]
    fitted = figures["cv_fixed"] + CELLS["cv_pair"]["fingers"] * figures["cv_per_finger"]
    assert fitted == pytest.approx(at_outp, rel=0.01)


def test_flat_states_give_the_same_wiring(case_figures):
    checks = case_figures[1]
    assert checks["pair_wiring_cmax"] == pytest.approx(checks["pair_wiring_cmin"], rel=1e-3)
    assert checks["array_wiring_cmax"] == pytest.approx(checks["array_wiring_cmin"], rel=1e-3)


# the committed table

def test_committed_table_loads():
    figures = parasitics.load()
    assert set(figures) == set(parasitics.FIGURES)
    assert all(math.isfinite(value) and value > 0 for value in figures.values())
    assert 1.0 < figures["cn_ratio"] < 1.2


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cb_mid = {value = ", "cb_mid = {value = x", 1),
    lambda text: re.sub(r"(?m)^band_top = .*\n", "", text),
    lambda text: text.split("\n", 1)[1],
    lambda text: text.replace('corner = "tt"', 'corner = "ss"', 1),
])
def test_garbled_table_fails(tmp_path, change):
    path = tmp_path / "wiring.toml"
    text = parasitics.TABLE.read_text()
    path.write_text(change(text))
    assert path.read_text() != text
    with pytest.raises(WiringError):
        parasitics.load(path)


def test_show_prints_every_figure(capsys):
    parasitics.show()
    printed = capsys.readouterr().out
    assert all(name in printed for name in parasitics.FIGURES)
