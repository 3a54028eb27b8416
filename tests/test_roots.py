import math

import numpy as np
import pytest
import sympy as sp

from venro.analysis import active, roots, tank
from venro.analysis.roots import Root, Solution

# near-zero stand-ins for removed elements, since every element must be positive
ABSENT = {"Cgs": 1e-19, "Cn": 1e-19, "Cgd": 1e-19, "gm": 1e-12, "gds": 1e-12}
SINGLE_LC = {"L1": 2e-9, "C1": 3e-12, "L2": 1e-12, "C2": 1e-18, "Lg": 8e-9, "Cb": 0.3e-12} | ABSENT
TANK_ONLY = {"L1": 2e-9, "C1": 3e-12, "L2": 4e-9, "C2": 0.5e-12, "Lg": 8e-9, "Cb": 0.3e-12} | ABSENT

# planted fault, applied to a copy of the deck only
FAULT = ("* deliberate test bug: the series resistance of L1 is doubled\n", "rl1s l1s 0 {rl1s}", "rl1s l1s 0 {2*rl1s}")


def nearest(solution, gigahertz):
    return min(solution.roots, key=lambda root: abs(root.gigahertz - gigahertz))


def state(*entries, flagged=()):
    return Solution(tuple(Root(gigahertz, growth, 0.0) for gigahertz, growth in entries),
                    tuple(Root(gigahertz, growth, 0.0) for gigahertz, growth in flagged))


def sizings(count):
    generator = np.random.default_rng(7)
    return [{name: value * generator.uniform(0.3, 3.0) for name, value in roots.GROWING.items()}
            for _ in range(count)]


@pytest.mark.parametrize("values", [roots.GROWING, roots.DECAYING, *sizings(20)])
def test_roots_satisfy_the_admittance_sum(values):
    solution = roots.solve(values)
    assert solution.flagged == ()
    assert sum(1 if root.gigahertz > 0 else 0.5 for root in solution.roots) == 3
    for root in solution.roots:
        s = complex(root.growth * 1e6, 2 * math.pi * root.gigahertz * 1e9)
        yt, ya = roots.admittances(s, values)
        assert abs(yt + ya) < 1e-9 * abs(yt)


def test_admittances_follow_equations_3_and_6():
    values = roots.GROWING
    hertz = 2.1e9
    yt, ya = roots.admittances(complex(0, 2 * math.pi * hertz), values, model=roots.LOSSLESS)

    gate = {"gm": values["gm"], "Cgs": values["Cgs"] + values["Cn"], "Lg": values["Lg"], "Cb": values["Cb"] + values["Cgd"]}
    assert ya == pytest.approx(1 / active.za(hertz, gate), rel=1e-9)

    exact = {tank.SYMBOLS[name]: sp.Float(values[name], 30) for name in tank.NAMES}
    zt = complex(tank.derive_zt().subs(exact).subs(tank.w, 2 * sp.pi * sp.Float(hertz, 30)).evalf(30))
    assert yt == pytest.approx(1 / zt + values["gds"], rel=1e-9)


def test_lossless_tank_keeps_the_poles_of_6():
    solution = roots.solve(TANK_ONLY, model=roots.LOSSLESS)
    poles = tank.resonances({name: TANK_ONLY[name] for name in tank.NAMES})
    for pole in poles:
        root = nearest(solution, pole / 1e9)
        assert root.gigahertz == pytest.approx(pole / 1e9, rel=1e-6)
        assert abs(root.growth) < 1e-3


def test_single_lc_with_series_resistance():
    # Rs = 0.668e9 * 2 nH = 1.336 ohm, so sigma = -Rs / 2 L1 = -3.34e8 per s = -334 per us, and
    # omega = sqrt(1 / (2 nH * 3 pF) - 3.34e8^2) = sqrt(1.66667e20 - 1.11556e17) = 1.290563e10 rad/s, 2.053994 GHz
    solution = roots.solve(SINGLE_LC, model=roots.Losses(series=0.668e9, shunt=0.0))
    root = nearest(solution, 2.05)
    assert root.growth == pytest.approx(-334.0, rel=1e-5)
    assert root.gigahertz == pytest.approx(2.053994, rel=1e-5)


def test_single_lc_with_shunt_resistance():
    # Rp = 2 nH / 3.62e-12 s = 552.486 ohm, so sigma = -1 / (2 Rp C1) = -3.01667e8 per s = -301.667 per us, and
    # omega = sqrt(1.66667e20 - 3.01667e8^2) = 1.290644e10 rad/s, 2.054121 GHz
    solution = roots.solve(SINGLE_LC, model=roots.Losses(series=0.0, shunt=3.62e-12))
    root = nearest(solution, 2.05)
    assert root.growth == pytest.approx(-301.667, rel=1e-5)
    assert root.gigahertz == pytest.approx(2.054121, rel=1e-5)


def test_a_spurious_factor_is_flagged(monkeypatch):
    # deliberate test bug: the coefficients are multiplied by p^2 + 4, a root at 2 GHz that Yt + Ya does not hold
    honest = roots.coefficient_function()
    monkeypatch.setattr(roots, "coefficient_function",
                        lambda: lambda *scaled: np.polymul(honest(*scaled), [1.0, 0.0, 4.0]))
    solution = roots.solve(roots.GROWING)
    assert len(solution.roots) == 3
    assert [round(root.gigahertz, 9) for root in solution.flagged] == [2.0]
    assert solution.flagged[0].residual > 1e-3
    assert not roots.judge(solution, "high").passed


@pytest.mark.parametrize("values", [roots.GROWING, roots.DECAYING], ids=["growing", "decaying"])
def test_transient_agrees_with_the_solver(tmp_path, values):
    result = roots.compare(values, folder=tmp_path)
    growing = [root for root in result["solution"].roots if root.growth > 0]
    assert len(growing) == (1 if values is roots.GROWING else 0)
    assert roots.agrees(result)
    assert abs(result["error_frequency"]) < roots.TOLERANCE and abs(result["error_growth"]) < roots.TOLERANCE


@pytest.mark.parametrize("values", [roots.GROWING, roots.DECAYING], ids=["growing", "decaying"])
def test_planted_fault_breaks_agreement(tmp_path, values):
    header, old, new = FAULT
    text = roots.BENCH.read_text()
    assert text.count(old) == 1, "the planted fault no longer applies"
    deck = tmp_path / "roots_tran_fault.sp"
    deck.write_text(header + text.replace(old, new))
    assert not roots.agrees(roots.compare(values, folder=tmp_path, deck=deck))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        roots.compare(roots.GROWING, folder=tmp_path)


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(roots.BENCH.read_text().replace(".include run.inc", ".include nothing.inc"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        roots.simulate(roots.GROWING, 5e-12, 1e-9, folder=tmp_path, deck=deck)
    with pytest.raises(RuntimeError, match="no transient deck"):
        roots.simulate(roots.GROWING, 5e-12, 1e-9, folder=tmp_path, deck=tmp_path / "absent.sp")
    with pytest.raises(ValueError, match="maximum step must be a positive"):
        roots.simulate(roots.GROWING, 0, 1e-9, folder=tmp_path)


def test_measure_on_a_known_wave():
    time = np.arange(0, 40e-9, 5e-12)
    volts = np.exp(-60e6 * time) * np.sin(2 * math.pi * 2.2e9 * time + 0.3)
    gigahertz, growth = roots.measure(time, volts, 5e-9, 35e-9)
    assert gigahertz == pytest.approx(2.2, rel=1e-4)
    assert growth == pytest.approx(-60.0, rel=1e-3)


def test_measure_refuses_a_mix_and_a_short_window():
    time = np.arange(0, 40e-9, 5e-12)
    volts = (np.exp(-60e6 * time) * np.sin(2 * math.pi * 2.2e9 * time)
             + np.exp(-200e6 * time) * np.sin(2 * math.pi * 2.5e9 * time))
    with pytest.raises(RuntimeError, match="not straight"):
        roots.measure(time, volts, 1e-9, 39e-9)
    with pytest.raises(RuntimeError, match="fewer than 20"):
        roots.measure(time, np.sin(2 * math.pi * 2.2e9 * time), 1e-9, 5e-9)
    with pytest.raises(ValueError, match="does not lie inside the run"):
        roots.measure(time, volts, 1e-9, 50e-9)


@pytest.mark.parametrize("field", ["error_frequency", "error_growth"])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edge(field, sign):
    result = {"error_frequency": 0.0, "error_growth": 0.0}
    result[field] = sign * roots.TOLERANCE
    assert roots.agrees(result)
    result[field] = sign * roots.TOLERANCE * 1.001
    assert not roots.agrees(result)


@pytest.mark.parametrize("change, message", [
    ({"C1": -3e-12}, "capacitance C1 must be positive"),
    ({"gds": 0.0}, "output conductance gds must be positive"),
    ({"gm": "30m"}, "transconductance gm must be a number"),
    ({"Lg": float("nan")}, "inductance Lg must be finite"),
    ({"Cx": 1e-12}, "unknown element Cx"),
])
def test_garbled_input_fails(change, message):
    with pytest.raises(ValueError, match=message):
        roots.solve(roots.GROWING | change)


def test_missing_element_fails():
    values = {name: value for name, value in roots.GROWING.items() if name not in ("Lg", "gds")}
    with pytest.raises(ValueError, match="inductance Lg, output conductance gds are missing"):
        roots.solve(values)
    with pytest.raises(ValueError, match="element values must be a dict"):
        roots.solve([1e-9] * 11)


def test_garbled_inductor_model_fails():
    with pytest.raises(ValueError, match="inductor model series must be a finite number, zero or more"):
        roots.solve(roots.GROWING, model=roots.Losses(series=-1.0, shunt=3.62e-12))
    with pytest.raises(ValueError, match="must be a Losses"):
        roots.solve(roots.GROWING, model=(0.668e9, 3.62e-12))


def test_no_root_near_either_band():
    # inductors a hundred times larger put every root below 0.4 GHz
    values = {name: value * (100 if name.startswith("L") else 1) for name, value in roots.GROWING.items()}
    verdict = roots.judge(roots.solve(values), "low")
    assert not verdict.passed and verdict.selected is None
    assert verdict.problems[0].startswith("no root lies between 1 and 4 GHz, so the sizing is near neither band")


@pytest.mark.parametrize("gigahertz, near", [(1.0, True), (0.999, False), (4.0, True), (4.001, False)])
def test_near_band_edges(gigahertz, near):
    verdict = roots.judge(state((gigahertz, -100.0), (0.5, -200.0)), "low")
    assert verdict.problems[0].startswith("no root lies between") is not near


def test_fastest_root_in_both_orders():
    slow, quick = Root(2.6, 45.0, 0.0), Root(1.8, 50.0, 0.0)
    assert roots.fastest([slow, quick]) is quick
    assert roots.fastest([quick, slow]) is quick
    for entries in (((2.6, 45.0), (1.8, 50.0)), ((1.8, 50.0), (2.6, 45.0))):
        verdict = roots.judge(state(*entries), "low")
        assert verdict.selected.gigahertz == 1.8
        assert verdict.problems == ("2 roots grow, where one is allowed (roots: 1.8000 GHz at +50.0 per us, "
                                    "2.6000 GHz at +45.0 per us)",
                                    "the root at 2.6000 GHz has a growth of +45.0 per us, where every other root "
                                    "must decay at 15 per us or more")
    with pytest.raises(ValueError, match="no root to pick"):
        roots.fastest([])


def test_solver_orders_its_roots():
    found = roots.solve(roots.GROWING).roots
    assert [root.growth for root in found] == sorted((root.growth for root in found), reverse=True)


@pytest.mark.parametrize("band, gigahertz, inside", [
    ("low", 1.4, True), ("low", 1.3999, False), ("low", 2.2, True), ("low", 2.2001, False),
    ("high", 2.2, True), ("high", 2.1999, False), ("high", 3.2, True), ("high", 3.2001, False),
])
def test_window_edges(band, gigahertz, inside):
    verdict = roots.judge(state((gigahertz, 100.0), (3.9, -100.0)), band)
    assert verdict.passed is inside


@pytest.mark.parametrize("growth, passed", [(40.0, True), (39.99, False)])
def test_growth_limit(growth, passed):
    assert roots.judge(state((2.6, growth), (1.3, -100.0)), "high").passed is passed


@pytest.mark.parametrize("decay, passed", [(15.0, True), (14.99, False)])
def test_decay_limit_in_both_orders(decay, passed):
    for entries in (((1.8, 100.0), (2.6, -decay)), ((2.6, -decay), (1.8, 100.0))):
        assert roots.judge(state(*entries), "low").passed is passed


def test_no_growing_root_fails():
    verdict = roots.judge(roots.solve(roots.DECAYING), "high")
    assert not verdict.passed
    assert verdict.problems[0].startswith("no root grows")


def test_flagged_roots_fail_the_state():
    verdict = roots.judge(state((2.6, 100.0), (1.3, -100.0), flagged=[(1.9, -50.0)]), "high")
    assert not verdict.passed
    assert "miss Yt + Ya = 0" in verdict.problems[0]


def test_garbled_judge_input_fails():
    with pytest.raises(ValueError, match="band must be one of low, high"):
        roots.judge(state((2.6, 100.0)), "middle")
    with pytest.raises(ValueError, match="judge takes a Solution"):
        roots.judge([Root(2.6, 100.0, 0.0)], "high")
    with pytest.raises(ValueError, match="finite Root entries"):
        roots.judge(state((2.6, float("nan"))), "high")
