import pytest

from cases import structure_cases as cases
from venro.check.__main__ import main


def check(tmp_path, capsys, drawing):
    path = drawing.write(tmp_path / "mirror_cc.gds")
    status = main([str(path)])
    return status, capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("turned, sides", [(False, ("bottom", "top")), (True, ("right", "left"))])
def test_full_ring_passes(tmp_path, capsys, order, turned, sides):
    status, out = check(tmp_path, capsys, cases.mirror_cc(order=order, turned=turned))
    assert status == 0, out
    for side in sides:
        assert f"ok   mirror_cc mirror_cc: {side} row of the ring tied off (6 devices)" in out
    assert "dummies at both ends of rows 2 to 4" in out


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("without, turned, says", [
    ((4,), False, "dummy row missing: the top row holds 4 active devices of 6"),
    ((0,), False, "dummy row missing: the bottom row holds 4 active devices of 6"),
    ((4,), True, "dummy row missing: the left row holds 4 active devices of 6"),
    ((0,), True, "dummy row missing: the right row holds 4 active devices of 6"),
    ((0, 4), False, "dummy row missing: the bottom row holds 4 active devices of 6"),
])
def test_missing_dummy_row(tmp_path, capsys, order, without, turned, says):
    status, out = check(tmp_path, capsys, cases.mirror_cc(without=without, order=order, turned=turned))
    assert status == 1
    assert f"FAIL mirror_cc mirror_cc: {says}" in out
    assert out.splitlines()[-1] == "STRUCTURE FAIL mirror_cc"


@pytest.mark.parametrize("untied, says", [
    ([(row, 0) for row in (1, 2, 3)], "dummy column missing: left end of row 2 not tied off (6 devices)"),
    ([(row, 5) for row in (1, 2, 3)], "dummy column missing: right end of row 4 not tied off (6 devices)"),
    ([(2, 5)], "dummy column missing: right end of row 3 not tied off (6 devices)"),
    ([(2, 0), (2, 5)], "dummy column missing: left and right end of row 3 not tied off (6 devices)"),
])
def test_missing_dummy_column(tmp_path, capsys, untied, says):
    status, out = check(tmp_path, capsys, cases.mirror_cc(untied=untied))
    assert status == 1
    assert f"FAIL mirror_cc mirror_cc: {says}" in out


@pytest.mark.parametrize("untied, says", [
    ([(4, 2)], "dummy row missing: the top row holds 1 active devices of 6"),
    ([(0, 0)], "dummy row missing: the bottom row holds 1 active devices of 6"),
])
def test_active_device_in_a_dummy_row(tmp_path, capsys, untied, says):
    status, out = check(tmp_path, capsys, cases.mirror_cc(untied=untied))
    assert status == 1
    assert f"FAIL mirror_cc mirror_cc: {says}" in out


@pytest.mark.parametrize("short, says", [
    (4, "dummy row missing: the top row of dummies does not span the array"),
    (0, "dummy row missing: the bottom row of dummies does not span the array"),
    (2, "dummy column missing: row 3 stops short of the array's ends"),
])
def test_short_row(tmp_path, capsys, short, says):
    status, out = check(tmp_path, capsys, cases.mirror_cc(short=short))
    assert status == 1
    assert f"FAIL mirror_cc mirror_cc: {says}" in out


def test_two_rows_are_no_ring(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.mirror_cc(without=(1, 2, 3)))
    assert status == 1
    assert "dummy row missing: 2 rows of devices" in out


def test_no_devices(tmp_path, capsys):
    status, out = check(tmp_path, capsys, cases.mirror_cc(without=(0, 1, 2, 3, 4)))
    assert status == 1
    assert "STRUCTURE FAIL mirror_cc" in out
