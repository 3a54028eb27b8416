import math

import pytest
import sympy as sp

from venro.analysis import active, tank

HAND_GATE = {"gm": 30e-3, "Cgs": 0.6e-12, "Lg": 10e-9, "Cb": 0.4e-12}
KS = [sp.Rational(3, 2), sp.Rational(26, 18)]


def test_printed_forms_agree_with_the_derivation():
    assert active.agreement() == {1: 0, 2: 0, 3: 0, 4: 0, 5: 0}
    assert tank.agreement() == 0


@pytest.mark.parametrize("wrong", [
    active.PRINTED_3.subs(active.gm, 2 * active.gm),
    active.PRINTED_3.subs({active.Cb: active.Cgs, active.Cgs: active.Cb}, simultaneous=True),
])
def test_a_wrong_form_does_not_simplify_to_zero(wrong):
    assert sp.simplify(active.derive_za(True) - wrong) != 0


def test_window_by_hand():
    edges = active.window(HAND_GATE)

    # wx = 1 / sqrt(10 nH * (0.6 pF + 0.4 pF)) = 1 / sqrt(1e-20) = 1e10 rad/s
    assert edges["wx"] == pytest.approx(1e10, rel=1e-9)

    # wp = 1 / sqrt(10 nH * 0.4 pF) = 1 / sqrt(4e-21) = 1.58113883e10 rad/s
    assert edges["wp"] == pytest.approx(1.58113883e10, rel=1e-8)

    # without Cb, wx = 1 / sqrt(10 nH * 0.6 pF) = 1 / sqrt(6e-21) = 1.29099445e10 rad/s
    without = {name: HAND_GATE[name] for name in ("gm", "Cgs", "Lg")}
    assert active.onset_without_cb(without) == pytest.approx(1.29099445e10, rel=1e-8)


def test_real_part_is_negative_inside_the_window_only():
    edges = active.window(HAND_GATE)
    signs = [math.copysign(1, active.za(edge * factor / (2 * math.pi), HAND_GATE).real)
             for edge in (edges["wx"], edges["wp"]) for factor in (0.999, 1.001)]
    assert signs == [1, -1, -1, 1]


def test_tank_by_hand():
    # L1 = L2 = 1 nH and C1 = C2 = 1 pF leave 1 - 3 u + u^2 = 0 in u = (w / w0)^2, w0 = 1 / sqrt(1e-21),
    # so w / w0 = (sqrt(5) -+ 1) / 2; f0 = 5.03292121e9 Hz gives 3.11051637e9 Hz and 8.14343758e9 Hz
    poles = tank.resonances(L1=1e-9, L2=1e-9, C1=1e-12, C2=1e-12)
    assert poles == pytest.approx((3.11051637e9, 8.14343758e9), rel=1e-8)


def test_tank_without_its_series_branch():
    # C2 -> 0 leaves the lower pole at 1 / (2 pi sqrt(1 nH * 1 pF)) = 5.03292121e9 Hz
    lower, upper = tank.resonances({"L1": 1e-9, "L2": 1e-9, "C1": 1e-12, "C2": 1e-21})
    assert lower == pytest.approx(5.03292121e9, rel=1e-6)
    assert upper > 100 * lower


def test_published_tank():
    poles = tank.resonances(tank.PUBLISHED)
    assert poles == pytest.approx((3.2545e9, 4.9050e9), rel=1e-4)


def test_bound():
    assert sp.simplify(tank.derive_bound() - tank.STATED_BOUND) == 0
    assert tank.bound(sp.Rational(3, 2)) == sp.Rational(576, 100)
    assert float(tank.bound(sp.Rational(26, 18))) == pytest.approx(7.0708, abs=1e-4)


@pytest.mark.parametrize("ratio", KS)
def test_bound_edges(ratio):
    edge = tank.bound(ratio)
    above = tank.length_ratios(edge * (1 + sp.Rational(1, 10**6)), ratio)[1]
    below = tank.length_ratios(edge * (1 - sp.Rational(1, 10**6)), ratio)[1]
    assert len(above) == 2 and below == []

    # each ratio found places the poles at w1 and k w1
    for length_ratio in above:
        lower, upper = tank.resonances(L1=1.0, L2=float(length_ratio), C1=float(edge * 1.000001), C2=1.0)
        assert upper / lower == pytest.approx(float(ratio), rel=1e-6)


def test_no_tank_at_five():
    roots, positive = tank.length_ratios(5, sp.Rational(3, 2))
    assert positive == []
    assert len(roots) == 2 and all(not root.is_real for root in roots)


@pytest.mark.parametrize("values, message", [
    ({"L1": 1e-9, "L2": 1e-9, "C1": -1e-12, "C2": 1e-12}, "capacitance C1 must be positive"),
    ({"L1": 0, "L2": 1e-9, "C1": 1e-12, "C2": 1e-12}, "inductance L1 must be positive"),
    ({"L1": 1e-9, "L2": 1e-9, "C1": 1e-12}, "capacitance C2 is missing"),
    ({"L1": 1e-9, "L2": "5.57n", "C1": 1e-12, "C2": 1e-12}, "inductance L2 must be a number"),
    ({"L1": 1e-9, "L2": 1e-9, "C1": float("nan"), "C2": 1e-12}, "capacitance C1 must be finite"),
    ({"L1": 1e-9, "L2": 1e-9, "C1": 1e-12, "C2": 1e-12, "C3": 1e-12}, "unknown element C3"),
])
def test_garbled_tank_input(values, message):
    with pytest.raises(ValueError, match=message):
        tank.resonances(values)


@pytest.mark.parametrize("change, message", [
    ({"Cb": -0.4e-12}, "capacitance Cb must be positive"),
    ({"Lg": 0.0}, "inductance Lg must be positive"),
    ({"gm": None}, "transconductance gm must be a number"),
    ({"Cgs": True}, "capacitance Cgs must be a number"),
])
def test_garbled_gate_input(change, message):
    with pytest.raises(ValueError, match=message):
        active.window(HAND_GATE | change)


def test_missing_and_doubled_gate_input():
    with pytest.raises(ValueError, match="inductance Lg is missing"):
        active.za(1e9, gm=30e-3, Cgs=0.6e-12, Cb=0.4e-12)
    with pytest.raises(ValueError, match="gm given both"):
        active.za(1e9, HAND_GATE, gm=30e-3)
    with pytest.raises(ValueError, match="frequency must be positive"):
        active.za(-1e9, HAND_GATE)


@pytest.mark.parametrize("ratio", [1, sp.Rational(2, 3)])
def test_pole_ratio_at_or_below_one(ratio):
    with pytest.raises(ValueError, match="pole ratio w2/w1 must exceed 1"):
        tank.bound(ratio)
