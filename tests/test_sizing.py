import math
import re

import numpy as np
import pytest

from venro.analysis import roots, sizing, tank, taps
from venro.analysis.roots import RADIANS
from venro.analysis.sizing import SizingError

CHOSEN = sizing.ATTEMPTS["plain-even"]


@pytest.fixture(scope="module")
def table():
    return sizing.load(sizing.PLAIN_TABLE)


def where(corners=("tt", "ss"), vtunes=(0.0, 1.8), codes=(0,), biases=(0.9,)):
    return sizing.Grid(tuple(corners), ("typ",), tuple(codes), ("low",), {"low": tuple(biases)}, tuple(vtunes))


def laid_out(layout, entries):
    """Roots of a Grid from entries[corner][code][bias][vtune] = [(GHz, growth per us), ...]."""
    found = np.zeros(layout.shape + (len(entries[0][0][0][0]),), dtype=complex)
    for corner, per_corner in enumerate(entries):
        for code, per_code in enumerate(per_corner):
            for bias, per_bias in enumerate(per_code):
                for vtune, listed in enumerate(per_bias):
                    found[corner, 0, code, 0, bias, vtune] = [complex(growth / (RADIANS * 1e-6), gigahertz)
                                                              for gigahertz, growth in listed]
    mask = np.ones(found.shape, dtype=bool)
    return found, mask, mask


def span(growth=100.0, decay=200.0, low=1.74, high=1.86):
    """One vtune span of two points, the selected root tuning from low to high GHz."""
    return [[(low, growth), (3.5, -decay)], [(high, growth), (3.6, -decay)]]


def judged(layout, entries, reading="fixed", current=2e-3):
    return sizing.judged(*laid_out(layout, entries), layout, reading, current)


def centred(percent):
    """Span ends around 1.8 GHz whose range is the given percentage."""
    return 1.8 * (1 - percent / 200), 1.8 * (1 + percent / 200)


# bad input

@pytest.mark.parametrize("change, pattern", [
    ({"L1": -1e-9}, "sizing entry L1 must be positive, got -1e-09"),
    ({"Cdc": 0.0}, "sizing entry Cdc must be positive"),
    ({"current": float("nan")}, "sizing entry current must be finite"),
    ({"Cv_fingers": 12.5}, "Cv_fingers must be a whole number of fingers"),
    ({"width": 165e-6}, "does not split into 2 instances"),
    ({"width": 300e-6}, "lies outside the table's 80 to 240 um"),
    ({"current": 3.5e-3}, "lies outside the table's 1.5 to 3.0 mA"),
    ({"Cx": 1e-12}, "unknown entry Cx"),
])
def test_bad_sizing_is_refused(change, pattern):
    values = dict(CHOSEN["sizing"]) | change
    with pytest.raises(SizingError, match=pattern):
        sizing.assess(values, CHOSEN["variant"])


def test_missing_entry_and_variant_are_refused():
    values = {name: value for name, value in CHOSEN["sizing"].items() if name != "Lg"}
    with pytest.raises(SizingError, match="Lg missing from the sizing"):
        sizing.check(values, "plain")
    with pytest.raises(SizingError, match="variant must be one of plain, inductive, capacitive"):
        sizing.check(CHOSEN["sizing"], "nokit")
    with pytest.raises(SizingError, match="tap_ratio missing"):
        sizing.check(dict(CHOSEN["sizing"]), "inductive")
    with pytest.raises(SizingError, match="tap ratio n must be 1 or more"):
        sizing.check(dict(CHOSEN["sizing"]) | {"tap_ratio": 0.8}, "inductive")


def test_no_root_near_either_band():
    # inductors a hundred times larger put every root below 0.5 GHz
    values = {name: value * (100 if name[0] == "L" else 1) for name, value in CHOSEN["sizing"].items()
              if name in sizing.PARAMETERS}
    assessment = sizing.assess(values, "plain")
    assert not assessment.passed
    assert assessment.rules["found"]["margin"] == sizing.BROKEN
    assert re.match(r"no root lies between 1 and 4 GHz at \w+, MIM \w+, code \d, \w+ band, .*so the sizing is near "
                    r"neither band", assessment.rules["found"]["message"])


# limits, each just past and just inside

@pytest.mark.parametrize("growth, passed", [(39.9, False), (40.1, True)])
def test_growth_limit(growth, passed):
    assessment = judged(where(("tt",)), [[[span(growth=growth)]]])
    assert assessment.passed is passed
    assert (assessment.rules["growth"]["margin"] >= 0) is passed


@pytest.mark.parametrize("decay, passed", [(14.9, False), (15.1, True)])
def test_decay_limit(decay, passed):
    assessment = judged(where(("tt",)), [[[span(decay=decay)]]])
    assert assessment.passed is passed
    assert (assessment.rules["decay"]["margin"] >= 0) is passed


@pytest.mark.parametrize("percent, passed", [(5.9, False), (6.1, True)])
def test_fine_tune_limit(percent, passed):
    low, high = centred(percent)
    assessment = judged(where(("tt",)), [[[span(low=low, high=high)]]])
    assert assessment.rules["fine"]["figure"] == pytest.approx(percent, rel=1e-9)
    assert assessment.passed is passed


@pytest.mark.parametrize("milliamperes, passed", [(5.01, False), (4.99, True)])
def test_supply_limit(milliamperes, passed):
    current = (milliamperes * 1e-3 - sizing.REFERENCE) / 2
    assessment = judged(where(("tt",)), [[[span()]]], current=current)
    assert assessment.rules["supply"]["figure"] == pytest.approx(milliamperes * 1e-3)
    assert assessment.passed is passed


def test_window_and_target():
    # the low band at 2.25 GHz lies outside its window, and a span above 1.8 GHz misses the target at tt only
    outside = judged(where(("tt",)), [[[span(low=2.15, high=2.25)]]])
    assert outside.rules["window"]["margin"] < 0 and outside.rules["target"]["margin"] < 0
    elsewhere = judged(where(("tt", "ss")), [[[span()]], [[span(low=1.9, high=2.03)]]])
    assert elsewhere.passed


def test_second_growing_root_fails():
    entries = [[[[[(1.8, 100.0), (2.6, 50.0)], [(1.9, 100.0), (2.7, 50.0)]]]]]
    assessment = judged(where(("tt",)), entries)
    assert assessment.rules["single"]["figure"] == 2
    assert assessment.rules["decay"]["figure"] == pytest.approx(-50.0)
    assert not assessment.passed


def test_mode_jump_fails():
    # the growing root moves from the 1.74 GHz mode to the 1.88 GHz one, which was decaying
    entries = [[[[[(1.74, 100.0), (1.88, -200.0)], [(1.75, -200.0), (1.88, 100.0)]]]]]
    assessment = judged(where(("tt",)), entries)
    assert assessment.rules["continuity"]["margin"] == sizing.BROKEN


# the worst condition, unequal values in both orders

@pytest.mark.parametrize("first, second, corner", [(45.0, 42.0, "ss"), (42.0, 45.0, "tt")])
def test_worst_growth_in_both_orders(first, second, corner):
    assessment = judged(where(), [[[span(growth=first)]], [[span(growth=second)]]])
    assert assessment.rules["growth"]["figure"] == pytest.approx(42.0)
    assert assessment.rules["growth"]["where"].startswith(corner)


@pytest.mark.parametrize("first, second, corner", [(20.0, 17.0, "ss"), (17.0, 20.0, "tt")])
def test_worst_decay_in_both_orders(first, second, corner):
    assessment = judged(where(), [[[span(decay=first)]], [[span(decay=second)]]])
    assert assessment.rules["decay"]["figure"] == pytest.approx(17.0)
    assert assessment.rules["decay"]["where"].startswith(corner)


@pytest.mark.parametrize("order", [(7.0, 6.5), (6.5, 7.0)])
def test_worst_fine_tune_in_both_orders(order):
    entries = [[[span(low=centred(percent)[0], high=centred(percent)[1])]] for percent in order]
    assessment = judged(where(), entries)
    assert assessment.rules["fine"]["figure"] == pytest.approx(6.5)
    assert assessment.rules["fine"]["where"].startswith(("tt", "ss")[order.index(6.5)])


def test_worst_rule_sets_the_margin():
    # growth 44 is 10 % over its limit and decay 16 is 6.7 % over its limit, so decay binds
    assessment = judged(where(("tt",)), [[[span(growth=44.0, decay=16.0, low=1.6, high=2.0)]]])
    assert assessment.binding == "decay"
    assert assessment.worst == pytest.approx(16.0 / 15 - 1)


@pytest.mark.parametrize("levels", [(0.3, 0.9), (0.9, 0.3)])
def test_calibration_picks_the_better_bias(levels):
    # the bias level at 0.3 V grows at only 30 per us, so the fixed reading would fail and the calibration passes
    layout = where(("tt",), biases=levels)
    entries = [[[span(growth=30.0 if level == 0.3 else 100.0) for level in levels]]]
    assessment = judged(layout, entries, reading="bias")
    assert assessment.passed
    assert assessment.calibration[0, 0, 0, 1] == levels.index(0.9)
    with pytest.raises(SizingError, match="fixed reading takes the flat Cb states only"):
        judged(layout, entries, reading="fixed")


def test_calibrated_code_against_every_code():
    # code 1 grows at 30 per us, so every code fails and the calibrated code passes
    layout = where(("tt",), codes=(0, 1))
    entries = [[[span(growth=100.0)], [span(growth=30.0)]]]
    assert not judged(layout, entries, reading="bias").passed
    assert judged(layout, entries, reading="code").passed


# committed table

def test_committed_roots_recompute(table):
    errors = sizing.differences(table)
    assert len(errors) > 100
    worst = max(errors, key=lambda entry: entry[1])
    assert worst[1] <= sizing.TOLERANCE, worst


def test_committed_plain_table_is_the_drawn_sizing(table):
    assert sizing.PLAIN_TABLE.read_text().split("\n", 1)[0] == sizing.FIRST_LINE
    assert table["sizing"] == CHOSEN["sizing"]
    assert (table["variant"], table["reading"]) == (CHOSEN["variant"], CHOSEN["reading"])
    assessment = sizing.assess(CHOSEN["sizing"], CHOSEN["variant"], CHOSEN["reading"])
    assert table["passed"] is assessment.passed
    assert table["worst_margin"] == pytest.approx(assessment.worst, abs=1e-5)


def test_batch_and_single_solvers_agree():
    assessment = sizing.assess(CHOSEN["sizing"], CHOSEN["variant"], CHOSEN["reading"])
    layout = assessment.where
    for model in sizing.MODELS:
        picked = assessment.results[model]["picked"]
        for index in [(0, 0, 0, 0, 0, 0), (1, 2, 3, 1, 0, 18), (4, 1, 2, 0, 0, 9)]:
            corner, mim, code, band, level, vtune = index
            name = layout.bands[band]
            found = sizing.solve_condition(CHOSEN["sizing"], CHOSEN["variant"], model, layout.corners[corner],
                                           layout.mims[mim], layout.codes[code], name, layout.biases[name][level],
                                           layout.vtunes[vtune])
            assert found.roots[0].gigahertz == pytest.approx(picked["gigahertz"][index], rel=1e-9)
            assert found.roots[0].growth == pytest.approx(picked["growth"][index], rel=1e-9)


@pytest.mark.parametrize("change, pattern", [
    (lambda text: text.replace("# generated by", "# written by", 1), "generator's line"),
    (lambda text: text.replace("[roots]", "[root_list]", 1), "has no roots"),
    (lambda text: re.sub(r"(?m)^L1 = \S+", "L1 = -2e-09", text, count=1), "L1 must be positive"),
    (lambda text: text.replace("ghz = [", "ghz = [[", 1), "does not parse"),
    (lambda text: re.sub(r"growth = \[[^\]]*\]", "growth = []", text, count=1), "unequal or empty"),
], ids=["first_line", "section", "negative", "garbled", "empty"])
def test_garbled_table_fails(tmp_path, change, pattern):
    path = tmp_path / "sizing.toml"
    path.write_text(change(sizing.PLAIN_TABLE.read_text()))
    assert path.read_text() != sizing.PLAIN_TABLE.read_text()
    with pytest.raises(SizingError, match=pattern):
        sizing.load(path)


def test_changed_table_value_is_caught(tmp_path, table):
    # deliberate test bug: the first stored frequency is raised by 0.2 %
    text = sizing.PLAIN_TABLE.read_text()
    first = re.search(r"ghz = \[([0-9.e+-]+)", text)
    path = tmp_path / "sizing.toml"
    path.write_text(text[:first.start(1)] + repr(float(first.group(1)) * 1.002) + text[first.end(1):])
    assert max(error for _, error in sizing.differences(sizing.load(path))) > sizing.TOLERANCE


# tap variants

def test_inductive_tap_at_unity_is_the_plain_model():
    assert taps.solve_inductive(roots.GROWING, 1.0) == roots.solve(roots.GROWING)


def test_inductive_tap_scales_the_active_admittance():
    s = complex(-2e6, 2 * math.pi * 2.3e9)
    plain_tank, plain_active = roots.admittances(s, roots.GROWING)
    tapped_tank, tapped_active = roots.admittances(s, taps.inductive(roots.GROWING, 2.0))
    assert tapped_active == pytest.approx(plain_active / 4, rel=1e-12)
    assert tapped_tank == pytest.approx(plain_tank - roots.GROWING["gds"] * 0.75, rel=1e-12)


def test_tap_sections_make_up_l1():
    inner, outer = taps.sections(4e-9, 1.8)
    assert inner == pytest.approx(4e-9 / 1.8**2)
    assert inner + outer + 2 * math.sqrt(inner * outer) == pytest.approx(4e-9)
    with pytest.raises(ValueError, match="tap ratio n must be 1 or more"):
        taps.sections(4e-9, 0.5)


def test_vanishing_capacitive_divider_is_the_plain_model():
    plain = roots.solve(roots.GROWING)
    tapped = taps.solve(roots.GROWING | {"Ctop": 1e-6, "Cbottom": 1e-18})
    assert tapped.flagged == ()
    oscillating = [root for root in tapped.roots if root.gigahertz > 0]
    assert len(oscillating) == len(plain.roots)
    for ours, theirs in zip(sorted(oscillating), sorted(plain.roots)):
        assert ours.gigahertz == pytest.approx(theirs.gigahertz, rel=1e-6)
        assert ours.growth == pytest.approx(theirs.growth, rel=1e-5)

    # the divider adds one real root, the tap charging through gm + gds, near -31 mS / 1 uF
    extra = [root for root in tapped.roots if root.gigahertz == 0]
    assert len(extra) == 1 and -0.1 < extra[0].growth < 0


def test_network_without_losses_is_the_plain_model():
    generator = np.random.default_rng(11)
    for _ in range(20):
        values = {name: value * generator.uniform(0.3, 3.0) for name, value in roots.GROWING.items()}
        ours, theirs = taps.solve(values), roots.solve(values)
        assert len(ours.roots) == len(theirs.roots)
        for first, second in zip(ours.roots, theirs.roots):
            assert first.gigahertz == pytest.approx(second.gigahertz, rel=1e-8, abs=1e-9)
            assert first.growth == pytest.approx(second.growth, rel=1e-8, abs=1e-6)


def test_varactor_resistance_towards_zero_is_an_ideal_capacitor():
    ideal = roots.solve(roots.GROWING | {"C1": roots.GROWING["C1"] + 0.5e-12})
    lossy = taps.solve(roots.GROWING | {"Cv": 0.5e-12, "Rv": 1e-4, "Rb": 1e-4})
    oscillating = [root for root in lossy.roots if root.gigahertz > 0]
    for first, second in zip(oscillating, ideal.roots):
        assert first.gigahertz == pytest.approx(second.gigahertz, rel=1e-5)
        assert first.growth == pytest.approx(second.growth, rel=1e-4)
    with pytest.raises(ValueError, match="Cv and Rv come together"):
        taps.solve(roots.GROWING | {"Cv": 0.5e-12})


# sweep pieces

@pytest.mark.parametrize("family", [0, 1])
def test_tank_from_poles(family):
    ratio = 1.5
    capacitance_ratio = 1.3 * 4 * ratio**2 / (ratio**2 - 1)**2
    l2, c1, c2 = sizing.tank_from_poles(2.0e9, ratio, capacitance_ratio, family, 3e-9)
    poles = tank.resonances(L1=3e-9, L2=l2, C1=c1, C2=c2)
    assert poles[0] == pytest.approx(2.0e9, rel=1e-9)
    assert poles[1] == pytest.approx(3.0e9, rel=1e-9)
    with pytest.raises(SizingError, match="no tank has C1/C2"):
        sizing.tank_from_poles(2.0e9, ratio, 0.9 * 4 * ratio**2 / (ratio**2 - 1)**2, family, 3e-9)


def test_sampling_is_fixed_by_its_seed():
    drawn = []
    for _ in range(2):
        generator = np.random.default_rng(5)
        drawn.append([sizing.sample(generator, "plain") for _ in range(3)])
    assert drawn[0] == drawn[1]
    assert drawn[0][0] != drawn[0][1]
