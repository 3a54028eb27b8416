import math

import pytest

from venro.analysis import active, fig3b

# planted faults: each is applied to a copy of the deck only
FAULTS = {
    "cb_cgs_swapped": ("* deliberate test bug: Cgs and Cb trade places, so the gate has Cb to the source and Cgs to ground\n",
                       [("cgs g s {cgs}", "cgs g s {cb}"), ("cb g 0 {cb}", "cb g 0 {cgs}")]),
    "gm_doubled": ("* deliberate test bug: the device transconductance is doubled\n",
                   [("gdevice 0 s g s {gm}", "gdevice 0 s g s {2*gm}")]),
}


def planted(folder, name):
    header, edits = FAULTS[name]
    text = fig3b.BENCH.read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"the fault {name} no longer applies: {old!r}"
        text = text.replace(old, new)
    deck = folder / f"fig3b_ac_{name}.sp"
    deck.write_text(header + text)
    return deck


def worst(rows):
    return max(max(row["error_re"], row["error_im"]) for row in rows)


def test_ac_check_agrees(tmp_path):
    rows = fig3b.compare(fig3b.VALUES, folder=tmp_path)
    assert [row["hertz"] for row in rows] == list(fig3b.FREQUENCIES)
    assert fig3b.agrees(rows)
    assert worst(rows) < 1e-9


def test_frequencies_span_the_window():
    edges = active.window(fig3b.VALUES)
    fx, fp = edges["wx"] / (2 * math.pi), edges["wp"] / (2 * math.pi)
    sides = [(hertz < fx, hertz < fp) for hertz in fig3b.FREQUENCIES]
    assert sides == [(True, True), (False, True), (False, True), (False, False), (False, False)]


@pytest.mark.parametrize("name", sorted(FAULTS))
def test_planted_faults_break_agreement(tmp_path, name):
    rows = fig3b.compare(fig3b.VALUES, folder=tmp_path, deck=planted(tmp_path, name))
    assert not fig3b.agrees(rows)
    assert worst(rows) > 10 * fig3b.TOLERANCE


@pytest.mark.parametrize("index", [0, 4])
@pytest.mark.parametrize("part", ["error_re", "error_im"])
def test_tolerance_edge(index, part):
    rows = [{"error_re": 0.0, "error_im": 0.0} for _ in range(5)]
    rows[index][part] = fig3b.TOLERANCE
    assert fig3b.agrees(rows)
    rows[index][part] = fig3b.TOLERANCE * 1.001
    assert not fig3b.agrees(rows)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        fig3b.simulate(fig3b.VALUES, folder=tmp_path)


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(fig3b.BENCH.read_text().replace(".include run.inc", ".include nothing.inc"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        fig3b.simulate(fig3b.VALUES, folder=tmp_path, deck=deck)
    with pytest.raises(RuntimeError, match="no AC deck"):
        fig3b.simulate(fig3b.VALUES, folder=tmp_path, deck=tmp_path / "absent.sp")


def test_garbled_output_is_refused():
    frequencies = (1e9,)
    good = "hz = 1.0e+09\nza_re = 2.5e+01\nza_im = -3.2e+00\n"
    assert fig3b.parse(good, frequencies) == [complex(25, -3.2)]
    for text in (good + "za_re = 2.6e+01\n", good.replace("za_im", "zb_im"), good.replace("2.5e+01", "nan"),
                 good.replace("1.0e+09", "1.1e+09")):
        with pytest.raises(RuntimeError):
            fig3b.parse(text, frequencies)


def test_garbled_ac_input(tmp_path):
    with pytest.raises(ValueError, match="capacitance Cb must be positive"):
        fig3b.simulate(fig3b.VALUES | {"Cb": -500e-15}, folder=tmp_path)
    with pytest.raises(ValueError, match="five frequencies"):
        fig3b.simulate(fig3b.VALUES, frequencies=(1e9, 2e9), folder=tmp_path)
