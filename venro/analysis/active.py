from functools import cache

import sympy as sp

from venro.analysis.values import number, read

j = sp.I
w = sp.Symbol("omega", positive=True)
gm, Cgs, Cb, Lg = sp.symbols("g_m C_gs C_b L_g", positive=True)
SYMBOLS = {"gm": gm, "Cgs": Cgs, "Cb": Cb, "Lg": Lg}
NAMES = tuple(SYMBOLS)

# printed forms
PRINTED_1 = (gm * (1 - w**2 * Cgs * Lg) + j * (w**3 * Cgs**2 * Lg - w * Cgs)) / (gm**2 + w**2 * Cgs**2)
PRINTED_2 = 1 / sp.sqrt(Lg * Cgs)
PRINTED_3 = ((gm * (1 - w**2 * (Cb + Cgs) * Lg) + j * (w**3 * Cgs * (Cb + Cgs) * Lg - w * Cgs))
             / (gm**2 + w**2 * Cgs**2 - w**2 * Lg * Cb * (gm**2 + w**2 * Cgs**2)))
PRINTED_4 = 1 / sp.sqrt(Lg * (Cgs + Cb))
PRINTED_5 = 1 / sp.sqrt(Lg * Cb)


@cache
def derive_za(with_cb=True):
    """Za = Vs / Is of Fig. 3b, from the node equations at the source and the gate."""
    current, source, gate = sp.symbols("I_s V_s V_g")
    device = gm * (gate - source)
    source_node = sp.Eq(current + device + j * w * Cgs * (gate - source), 0)
    to_ground = gate / (j * w * Lg) + (j * w * Cb * gate if with_cb else 0)
    gate_node = sp.Eq(j * w * Cgs * (source - gate) - to_ground, 0)
    solutions = sp.solve([source_node, gate_node], [source, gate], dict=True)
    if len(solutions) != 1:
        raise ArithmeticError(f"the node equations of Fig. 3b gave {len(solutions)} solutions")
    return sp.cancel(solutions[0][source] / current)


def positive_odd_roots(polynomial):
    found = sp.roots(sp.Poly(polynomial, w))
    if sum(found.values()) != sp.degree(polynomial, w):
        raise ArithmeticError(f"not every root of {polynomial} was found")
    return [root for root, multiplicity in found.items() if root.is_positive and multiplicity % 2]


@cache
def sign_changes(with_cb=True):
    """The frequencies where Re(Za) changes sign, as (zeros of its numerator, zeros of its denominator)."""
    real, _ = derive_za(with_cb).as_real_imag()
    numerator, denominator = sp.fraction(sp.cancel(sp.together(real)))
    return positive_odd_roots(numerator), positive_odd_roots(denominator)


@cache
def derived_window(with_cb=True):
    """wx from the zero of Re(Za), and with Cb also wp from its pole."""
    zeros, poles = sign_changes(with_cb)
    if len(zeros) != 1 or len(poles) != (1 if with_cb else 0):
        raise ArithmeticError(f"Re(Za) changes sign at zeros {zeros} and poles {poles}")
    return {"wx": zeros[0], "wp": poles[0]} if with_cb else {"wx": zeros[0]}


def agreement():
    """Derived minus printed form of (1) to (5), each simplified."""
    without_cb, with_cb = derived_window(False), derived_window(True)
    return {
        1: sp.simplify(derive_za(False) - PRINTED_1),
        2: sp.simplify(without_cb["wx"] - PRINTED_2),
        3: sp.simplify(derive_za(True) - PRINTED_3),
        4: sp.simplify(with_cb["wx"] - PRINTED_4),
        5: sp.simplify(with_cb["wp"] - PRINTED_5),
    }


def substituted(expression, elements):
    return expression.subs({SYMBOLS[name]: sp.Float(value, 30) for name, value in elements.items()})


def za(hertz, values=None, **keywords):
    """Za of (3) at a frequency in Hz, from the derived form."""
    elements = read(NAMES, values, keywords)
    number("frequency", hertz, "frequency")
    expression = substituted(derive_za(True), elements).subs(w, 2 * sp.pi * sp.Float(hertz, 30))
    return complex(expression.evalf(30))


def window(values=None, **keywords):
    """wx and wp in rad/s, from where Re(Za) of the derived (3) changes sign."""
    elements = read(NAMES, values, keywords)
    return {name: float(substituted(value, elements).evalf(30)) for name, value in derived_window(True).items()}


def onset_without_cb(values=None, **keywords):
    """wx in rad/s of the circuit without Cb, from where Re(Za) of the derived (1) changes sign."""
    elements = read(("gm", "Cgs", "Lg"), values, keywords)
    return float(substituted(derived_window(False)["wx"], elements).evalf(30))
