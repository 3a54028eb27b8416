import pytest

from cases import structure_cases as cases
from venro.check.__main__ import main


def check(tmp_path, capsys, dummies):
    path = cases.pair_nr(dummies=dummies).write(tmp_path / "pair_nr.gds")
    status = main([str(path)])
    return status, capsys.readouterr().out


def test_dummies_at_both_ends(tmp_path, capsys):
    status, out = check(tmp_path, capsys, ("left", "right"))
    assert status == 0
    assert out.count("dummies at both ends of the row (6 devices, 2 tied off)") == 4


@pytest.mark.parametrize("dummies, end", [
    (("left",), "right end"),
    (("right",), "left end"),
    ((), "left and right end"),
])
def test_dummy_missing_at_one_end(tmp_path, capsys, dummies, end):
    status, out = check(tmp_path, capsys, dummies)
    assert status == 1
    for island in ("island 1 upper left", "island 2 upper right", "island 3 lower left", "island 4 lower right"):
        assert f"FAIL pair_nr {island}: dummy row missing: {end} of the row not tied off" in out


def check_pair_cc(tmp_path, capsys, **options):
    path = cases.pair_cc(**options).write(tmp_path / "pair_cc.gds")
    status = main([str(path)])
    return status, capsys.readouterr().out


def test_dummy_rows_above_and_below(tmp_path, capsys):
    status, out = check_pair_cc(tmp_path, capsys)
    assert status == 0, out
    assert "ok   pair_cc island 1: dummy row below the devices (6 tied off)" in out
    assert "ok   pair_cc island 1: dummy row above the devices (6 tied off)" in out
    assert "ok   pair_cc p-tap ring: guard ring closed" in out
    assert "ok   pair_cc deep n-well ring: deep n-well ring closed" in out
    assert "ok   pair_cc p-well islands: found 1 in the deep n-well" in out
    assert "ok   pair_cc p-tap ring net: guard ring at (6.075, 8.750) on s" in out


def test_pair_cc_outside_a_deep_nwell(tmp_path, capsys):
    status, out = check_pair_cc(tmp_path, capsys, isolated=False)
    assert status == 1
    assert "FAIL pair_cc deep n-well ring: deep n-well ring missing: no dnwell 64/18 shape" in out
    assert "FAIL pair_cc p-well islands: found 0 in the deep n-well, expected 1" in out


@pytest.mark.parametrize("label, says", [
    (None, "guard ring at (6.075, 8.750) on no labelled net, expected s"),
    ("sub", "guard ring at (6.075, 8.750) on the net of sub, expected s alone"),
])
def test_pair_cc_ring_off_the_sources(tmp_path, capsys, label, says):
    status, out = check_pair_cc(tmp_path, capsys, ring_label=label)
    assert status == 1
    assert f"FAIL pair_cc p-tap ring net: {says}" in out
    assert out.splitlines()[-1] == "STRUCTURE FAIL pair_cc"


def test_pair_cc_ring_on_two_labelled_nets(tmp_path, capsys):
    drawing = cases.pair_cc()
    drawing.label("sub", 0.75, 4.0)
    status = main([str(drawing.write(tmp_path / "pair_cc.gds"))])
    out = capsys.readouterr().out
    assert status == 1
    assert "FAIL pair_cc p-tap ring net: guard ring at (6.075, 8.750) on the net of s, sub, expected s alone" in out


@pytest.mark.parametrize("options, says", [
    ({"above": False}, "dummy row missing above the devices: the outermost row has 4 devices not tied off"),
    ({"below": False}, "dummy row missing below the devices: the outermost row has 4 devices not tied off"),
    ({"untied": (2,)}, "dummy row missing above the devices: the outermost row has 1 devices not tied off"),
    ({"short": True}, "dummy row short below the devices"),
])
def test_dummy_row_faults(tmp_path, capsys, options, says):
    status, out = check_pair_cc(tmp_path, capsys, **options)
    assert status == 1
    assert f"FAIL pair_cc island 1: {says}" in out
    assert out.splitlines()[-1] == "STRUCTURE FAIL pair_cc"


def test_both_dummy_rows_missing(tmp_path, capsys):
    status, out = check_pair_cc(tmp_path, capsys, above=False, below=False)
    assert status == 1
    assert "dummy row missing below the devices" in out and "dummy row missing above the devices" in out


def test_an_untied_end_of_a_dummy_row_is_found_twice(tmp_path, capsys):
    status, out = check_pair_cc(tmp_path, capsys, untied=(0,))
    assert status == 1
    assert "dummy row missing: left end of row 3 not tied off" in out
    assert "dummy row missing above the devices: the outermost row has 1 devices not tied off" in out


def test_rows_around_in_both_orders():
    from venro.check.devices import Mos, rows_around
    import klayout.db as db

    def row(y, tied, count=4, left=0):
        return [Mos(db.Box(left + 1000 * index, y, left + 1000 * index + 150, y + 2000), tied) for index in range(count)]

    active = row(10000, False)
    active[0] = Mos(active[0].gate, True)
    for groups in ([row(0, True), active, row(20000, True)], [row(20000, True), active, row(0, True)]):
        found = rows_around("cell", groups)
        assert [finding.passed for finding in found] == [True, True]
    found = rows_around("cell", [active, row(20000, True)])
    assert [finding.text for finding in found if not finding.passed] == \
        ["dummy row missing below the devices: the outermost row has 3 devices not tied off"]
    assert [finding.passed for finding in rows_around("cell", [row(0, True), row(20000, True)])] == [False]
    found = rows_around("cell", [row(0, True), active, row(20000, True, count=3, left=1000)])
    assert [finding.text for finding in found if not finding.passed] == \
        ["dummy row short above the devices: it does not reach past both ends of the device rows"]
