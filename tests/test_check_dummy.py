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
