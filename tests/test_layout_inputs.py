import pytest

from venro.layout import GeneratorError, rings
from venro.layout.__main__ import main
from venro.layout.magic import Box, Layout
from venro.layout.views import write


def refused(tmp_path, cells, overrides, parameter):
    out = tmp_path / "out"
    with pytest.raises(GeneratorError, match=rf"^{parameter}:"):
        write(out, cells, overrides)
    assert not out.exists()


@pytest.mark.parametrize("overrides, parameter", [
    ({"width": 0.41}, "width"),
    ({"length": 0.145}, "length"),
    ({"fingers": 15}, "fingers"),
    ({"fingers": 2, "dummies": 0}, "fingers"),
    ({"islands": 3}, "islands"),
    ({"islands": 6}, "islands"),
    ({"width": -5.0}, "width"),
    ({"fingers": "sixteen"}, "fingers"),
    ({"length": 0.153}, "length"),
    ({"dummies": 1.5}, "dummies"),
    ({"depth": 1}, "depth"),
])
def test_pair_refuses(tmp_path, overrides, parameter):
    refused(tmp_path, ["pair_nr"], overrides, parameter)


def test_limits_themselves_are_drawn(tmp_path):
    # the smallest row has room only for the exits of a small current
    write(tmp_path, ["pair_nr"], {"width": 0.42, "length": 0.15, "fingers": 4, "dummies": 0, "current": 0.05})
    assert (tmp_path / "pair_nr.tcl").exists()


def test_ring_box_smaller_than_contents():
    with pytest.raises(GeneratorError, match="^box:.*smaller than its contents"):
        rings.ptap_ring(Layout("test"), Box(0, 0, 2000, 2000), contents=Box(-10, 0, 1000, 1000))


def test_empty_ring_box(tmp_path):
    refused(tmp_path, ["ring_ntap"], {"width": 0}, "width")


def test_deep_nwell_too_narrow_writes_no_cell_at_all(tmp_path):
    refused(tmp_path, ["ring_ptap", "ring_dnw"], {"width": 0.5, "height": 0.5}, "width")


def test_cli_prints_the_parameter_and_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert main(["--out", str(out), "--set", "fingers=15", "pair_nr"]) == 1
    assert "fingers:" in capsys.readouterr().err
    assert not out.exists()


def test_cli_unknown_cell(tmp_path, capsys):
    assert main(["--out", str(tmp_path / "out"), "nocell"]) == 1
    assert "cell:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
