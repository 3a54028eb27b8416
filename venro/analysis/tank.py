import math
from functools import cache

import sympy as sp

from venro.analysis.values import number, read

j = sp.I
w = sp.Symbol("omega", positive=True)
L1, L2, C1, C2 = sp.symbols("L_1 L_2 C_1 C_2", positive=True)
SYMBOLS = {"L1": L1, "L2": L2, "C1": C1, "C2": C2}
NAMES = tuple(SYMBOLS)

# capacitance and inductance ratios, and the pole ratio w2 / w1
x, y, k = sp.symbols("x y k", positive=True)

PRINTED_6 = (j * w * L1 * (1 - w**2 * C2 * L2)
             / (1 - w**2 * (C1 * L1 + C2 * (L1 + L2)) + w**4 * C1 * C2 * L1 * L2))
STATED_BOUND = 4 * k**2 / (k**2 - 1)**2

PUBLISHED = {"L1": 0.92e-9, "L2": 5.57e-9, "C1": 1.677e-12, "C2": 293e-15}
PUBLISHED_BANDS = (3.6e9, 5.2e9)


@cache
def derive_zt():
    """Zt of Fig. 5, L1 parallel to C1 and to the series branch L2-C2, from the node equations."""
    current, tank, middle = sp.symbols("I_t V_t V_m")
    tank_node = sp.Eq(current - tank / (j * w * L1) - j * w * C1 * tank - (tank - middle) / (j * w * L2), 0)
    middle_node = sp.Eq((tank - middle) / (j * w * L2) - j * w * C2 * middle, 0)
    solutions = sp.solve([tank_node, middle_node], [tank, middle], dict=True)
    if len(solutions) != 1:
        raise ArithmeticError(f"the node equations of Fig. 5 gave {len(solutions)} solutions")
    return sp.cancel(solutions[0][tank] / current)


def agreement():
    """Derived minus printed form of (6), simplified."""
    return sp.simplify(derive_zt() - PRINTED_6)


@cache
def pole_polynomial():
    """The denominator of the derived Zt as a polynomial in u = w^2, leading coefficient first."""
    u = sp.Symbol("u", positive=True)
    denominator = sp.fraction(derive_zt())[1]
    polynomial = sp.Poly(sp.expand(denominator), w)
    if any(power % 2 for (power,) in polynomial.monoms()):
        raise ArithmeticError(f"the denominator of Zt holds odd powers of w: {denominator}")
    even = sum(coefficient * u**(power // 2) for (power,), coefficient in polynomial.terms())
    return sp.Poly(even, u)


def resonances(values=None, **keywords):
    """The two pole frequencies of Zt in Hz, lower first."""
    elements = read(NAMES, values, keywords)
    exact = {SYMBOLS[name]: sp.Rational(value) for name, value in elements.items()}
    coefficients = [coefficient.subs(exact) for coefficient in pole_polynomial().all_coeffs()]
    roots = sp.roots(sp.Poly(coefficients, sp.Symbol("u")))
    squares = sorted(float(root) for root in roots if root.is_real and root.is_positive)
    if len(squares) != 2:
        raise ArithmeticError(f"Zt has {len(squares)} real poles at {elements}, expected 2")
    return tuple(math.sqrt(square) / (2 * math.pi) for square in squares)


@cache
def ratio_quadratic():
    """The quadratic in y = L2/L1 whose positive real roots place the poles at w1 and k w1 for x = C1/C2.

    Vieta's relations of the pole polynomial give the sum and the product of w1^2 and w2^2. With
    w2^2 = k^2 w1^2 the sum fixes w1^2, and the product then leaves a relation in x, y and k only.
    """
    leading, middle, constant = pole_polynomial().all_coeffs()
    total, product = -middle / leading, constant / leading
    lower = sp.Symbol("u_1", positive=True)
    (lower_square,) = sp.solve(sp.Eq(lower * (1 + k**2), total), lower)
    relation = sp.together((k**2 * lower_square**2 - product).subs({C1: x * C2, L2: y * L1}))
    numerator = sp.factor(sp.fraction(relation)[0])
    quadratic = [factor for factor in sp.Mul.make_args(numerator) if factor.has(y)]
    if len(quadratic) != 1 or sp.degree(quadratic[0], y) != 2 or quadratic[0].has(L1, C2):
        raise ArithmeticError(f"the pole condition does not reduce to one quadratic in y: {numerator}")
    return sp.Poly(quadratic[0], y)


@cache
def derive_bound():
    """The least x = C1/C2 at which the quadratic in y has a real root, for k > 1.

    Both roots there are positive, since their sum and their product are.
    """
    quadratic = ratio_quadratic()
    discriminant = sp.factor(sp.discriminant(quadratic.as_expr(), y))
    edges = [edge for edge in sp.solve(discriminant, x) if edge.is_positive is not False]
    if len(edges) != 1:
        raise ArithmeticError(f"the discriminant {discriminant} vanishes at {edges} for x > 0")
    edge = sp.factor(edges[0])

    excess = sp.Symbol("excess", positive=True)
    leading, middle, constant = quadratic.all_coeffs()
    for name, term in (("sum", -middle / leading), ("product", constant / leading)):
        value = sp.factor(term.subs(x, edge).subs(k, 1 + excess))
        if not value.is_positive:
            raise ArithmeticError(f"the {name} of the roots y at the bound is {value}, not positive")
    return edge


def bound(ratio):
    """C1/C2 bound for poles at w1 and ratio * w1."""
    number("k", ratio, "pole ratio w2/w1")
    if ratio <= 1:
        raise ValueError(f"pole ratio w2/w1 must exceed 1, got {ratio!r}")
    return derive_bound().subs(k, sp.Rational(ratio))


def length_ratios(capacitance_ratio, ratio):
    """All roots y = L2/L1 of the quadratic at x = C1/C2 and k = w2/w1, exact, and the real positive ones."""
    number("x", capacitance_ratio, "capacitance ratio C1/C2")
    number("k", ratio, "pole ratio w2/w1")
    if ratio <= 1:
        raise ValueError(f"pole ratio w2/w1 must exceed 1, got {ratio!r}")
    quadratic = ratio_quadratic().as_expr().subs({x: sp.Rational(capacitance_ratio), k: sp.Rational(ratio)})
    roots = [root for root, multiplicity in sp.roots(sp.Poly(quadratic, y)).items() for _ in range(multiplicity)]
    if len(roots) != 2:
        raise ArithmeticError(f"the quadratic {quadratic} gave roots {roots}")
    return roots, [root for root in roots if root.is_real and root.is_positive]
