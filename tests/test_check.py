import random
import subprocess
import sys
from pathlib import Path

import pytest

from cases import structure_cases as cases
from venro.check.__main__ import main


def check(tmp_path, capsys, drawing, name="cell.gds"):
    path = drawing.write(tmp_path / name)
    status = main([str(path)])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("drawing", [cases.ring_ptap, cases.ring_ntap, cases.ring_dnw, cases.pair_nr, cases.res_bias])
def test_closed_rings_pass(tmp_path, capsys, drawing):
    cell = drawing()
    status, out = check(tmp_path, capsys, cell)
    assert status == 0
    assert out.splitlines()[-1] == f"STRUCTURE PASS {cell.cell.name}"


@pytest.mark.parametrize("gap", [0.2, 0.005])
@pytest.mark.parametrize("drawing", [cases.ring_ptap, cases.ring_ntap])
def test_ring_gap_is_open(tmp_path, capsys, drawing, gap):
    status, out = check(tmp_path, capsys, drawing(gap=gap))
    assert status == 1
    assert "guard ring open" in out
    assert "STRUCTURE FAIL" in out


@pytest.mark.parametrize("drawing", [cases.ring_ptap, cases.ring_ntap])
def test_ring_missing(tmp_path, capsys, drawing):
    status, out = check(tmp_path, capsys, drawing(present=False))
    assert status == 1
    assert "guard ring missing" in out


@pytest.mark.parametrize("options, says", [
    ({"nwell": False}, "deep n-well ring missing: no n-well ring"),
    ({"nwell_gap": 0.2}, "deep n-well ring open: n-well ring leaves the dnwell edge bare"),
    ({"overhang": 0.0}, "deep n-well ring open: n-well ring leaves the dnwell edge bare"),
    ({"dnwell": False}, "deep n-well ring missing: no dnwell"),
    ({"ntap": False}, "deep n-well ring missing: no n-tap ring"),
])
def test_deep_nwell_ring_faults(tmp_path, capsys, options, says):
    status, out = check(tmp_path, capsys, cases.ring_dnw(**options))
    assert status == 1
    assert says in out


def test_nwell_overhang_just_past_zero(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.ring_dnw(overhang=0.005))
    assert status == 0, out


def test_island_ring_missing_names_island(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.pair_nr(without_ring=2))
    assert status == 1
    failures = [line for line in out.splitlines() if line.startswith("FAIL")]
    assert failures == ["FAIL pair_nr island 3 lower left: guard ring missing"]


def test_island_ring_open(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.pair_nr(ring_gap=0.2))
    assert status == 1
    assert out.count("guard ring open") == 4


def test_island_count(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.pair_nr(islands=3))
    assert status == 1
    assert "found 3 in the deep n-well, expected 4" in out


@pytest.mark.parametrize("drawing, says", [
    (lambda: cases.ring_ptap(port="vss"), "port labels on metal1 are vss, expected sub alone"),
    (lambda: cases.ring_ntap(port=""), "port labels on metal1 are none, expected well alone"),
    (lambda: cases.ring_ptap(skip=("mcon",)), "the label's net stops at mcon"),
    (lambda: cases.ring_ptap(skip=("licon1",)), "the label's net stops at licon1"),
    (cases.ring_ptap_with_gate, "1 gates found in a cell that holds no device"),
    (cases.ring_ptap_in_pieces, "part of the tap ring is not on the label's net"),
])
def test_ring_port(tmp_path, capsys, drawing, says):
    status, out = check(tmp_path, capsys, drawing())
    assert status == 1
    assert says in out


@pytest.mark.parametrize("drawing, says", [
    (lambda: cases.res_bias(gap=0.2), "guard ring open"),
    (lambda: cases.res_bias(gap=0.005), "guard ring open"),
    (lambda: cases.res_bias(present=False), "guard ring missing"),
    (lambda: cases.res_bias(shift=1.305), "resistor outside its guard ring"),
    (lambda: cases.res_bias(shift=6.0), "resistor outside its guard ring"),
    (lambda: cases.res_bias(marked=False), "no shapes on polyres 66/13"),
])
def test_resistor_ring(tmp_path, capsys, drawing, says):
    status, out = check(tmp_path, capsys, drawing())
    assert status == 1
    assert says in out


def test_resistor_just_inside_its_ring(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.res_bias(shift=1.295))
    assert status == 0, out


def test_ring_port_second_label(tmp_path, capsys):
    drawing = cases.ring_dnw()
    drawing.label("sub", 0.5, 8)
    status, out = check(tmp_path, capsys, drawing)
    assert status == 1
    assert "port labels on metal1 are dnw, sub, expected dnw alone" in out


def test_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "pair_nr.gds")]) == 1
    assert "no such file" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"", random.Random(7).randbytes(4096), b"\x00\x06\x00\x02\x00\x58"])
def test_garbled_file(tmp_path, capsys, content):
    path = tmp_path / "pair_nr.gds"
    path.write_bytes(content)
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "STRUCTURE FAIL pair_nr"


def test_foreign_layers(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.foreign_layers())
    assert status == 1
    assert "no shapes on dnwell 64/18, li1 67/20, licon1 66/44, mcon 67/44, met1 68/20, nsdm 93/44, nwell 64/20, tap 65/44" in out


def test_two_top_cells(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.two_top_cells())
    assert status == 1
    assert "2 top cells" in out


def test_unknown_top_cell(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.unknown_cell())
    assert status == 1
    assert "no structure rules for top cell nokit_cell" in out


def test_command_line(tmp_path):
    good = cases.ring_ptap().write(tmp_path / "good.gds")
    bad = cases.ring_ptap(gap=0.2).write(tmp_path / "bad.gds")
    command = [sys.executable, "-m", "venro.check"]
    root = Path(__file__).parents[1]
    assert subprocess.run(command + [str(good)], capture_output=True, cwd=root).returncode == 0
    result = subprocess.run(command + [str(good), str(bad)], capture_output=True, text=True, cwd=root)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "STRUCTURE FAIL ring_ptap"
