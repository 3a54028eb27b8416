from functools import cache

import numpy as np
import sympy as sp

from venro.analysis import roots
from venro.analysis.roots import FARADS, HENRIES, INDUCTOR, RADIANS, RESIDUAL, SIEMENS, Root, Solution
from venro.analysis.values import number, read

# the active network and the device, which move to the tap
ACTIVE = ("Cgs", "Cn", "Cgd", "Cb", "gm", "gds")

# optional elements of the general network, the varactors' series resistances, the divider and the band switch
OPTIONAL = ("Cv", "Rv", "Rb", "Ctop", "Cbottom", "Cs", "Rs")

# shift of the eigenvalue problem, in normalised units, well to the right of every root
SHIFT = 7.3


def ratio_value(ratio):
    number("n", ratio, "tap ratio n")
    if ratio < 1:
        raise ValueError(f"tap ratio n must be 1 or more, got {ratio!r}")
    return float(ratio)


def transform(elements, ratio):
    """The active network of a set of elements scaled to its admittance seen across a tap of ratio n.

    Works on floats and on numpy arrays alike, without checking them.
    """
    square = ratio**2
    scaled = dict(elements)
    for name in ACTIVE:
        scaled[name] = elements[name] / square
    scaled["Lg"] = elements["Lg"] * square
    if "Rb" in elements:
        scaled["Rb"] = elements["Rb"] * square
    return scaled


def inductive(values=None, ratio=1.0, **keywords):
    """Plain-model elements whose active network gives Ya / n^2 at out.

    The sources sit on a tap of L1 that carries 1/n of the voltage of out, and the tap is taken as an
    ideal autotransformer, with unity coupling between the sections and no leakage inductance. An ideal
    transformer scales every admittance behind it by 1/n^2, which is the same as scaling the impedance
    of the active network by n^2, so gm, gds and the capacitors are divided by n^2 and Lg, with its
    series and shunt resistances, is multiplied by n^2.
    """
    return transform(roots.sizing(values, keywords), ratio_value(ratio))


def sections(inductance, ratio):
    """The tap-to-ct and out-to-tap inductances of an ideal autotransformer L1 with tap ratio n."""
    number("L1", inductance)
    ratio = ratio_value(ratio)
    return inductance / ratio**2, inductance * (1 - 1 / ratio)**2


def solve_inductive(values=None, ratio=1.0, model=INDUCTOR, **keywords):
    """Every root with the active network on a tap of L1, fastest-growing first."""
    return roots.solve(inductive(values, ratio, **keywords), model=model)


@cache
def coefficient_function():
    """The coefficients of the determinant of roots, as a function that takes numpy arrays."""
    return sp.lambdify(roots.ARGUMENTS, roots.characteristic().all_coeffs(), modules="numpy", cse=True)


def solve_plain(scaled):
    """Roots of many element sets of the plain model at once, as roots.solve gives them for one.

    scaled is an (count, 11) array of the arguments of roots.normalised. Returns the complex roots in
    normalised units, a mask of those with omega >= 0, a mask of the kept ones and the residuals.
    """
    scaled = np.atleast_2d(np.asarray(scaled, dtype=float))
    found = coefficient_function()(*scaled.T)
    rows = np.stack(np.broadcast_arrays(*[np.asarray(value, dtype=float) for value in found]), axis=-1)
    if not np.all(np.isfinite(rows)) or np.any(rows[:, 0] == 0):
        raise ArithmeticError("a characteristic polynomial has a coefficient that is not finite or a zero lead")
    count, width = rows.shape
    companion = np.zeros((count, width - 1, width - 1))
    companion[:, 1:, :-1] = np.eye(width - 2)
    companion[:, 0, :] = -rows[:, 1:] / rows[:, :1]
    found = np.linalg.eigvals(companion)
    tank, active, scale = roots.branch_admittances(found, tuple(scaled.T[:, :, None]))
    with np.errstate(divide="ignore", invalid="ignore"):
        residuals = np.abs(tank + active) / scale
    upper = found.imag >= 0
    return found, upper, upper & (residuals <= RESIDUAL), residuals


def checked(values):
    """Element values of the general network, the plain ones required and the optional ones in pairs."""
    given = {name: value for name, value in values.items() if name in OPTIONAL}
    elements = read(roots.NAMES, {name: value for name, value in values.items() if name not in OPTIONAL})
    if ("Cv" in given) != ("Rv" in given):
        raise ValueError("Cv and Rv come together, the fine-tune varactor and its series resistance")
    if ("Ctop" in given) != ("Cbottom" in given):
        raise ValueError("Ctop and Cbottom come together, the two capacitors of the divider")
    if ("Cs" in given) != ("Rs" in given):
        raise ValueError("Cs and Rs come together, the band switch's capacitor and its on-resistance")
    for name, value in given.items():
        number(name, value, f"{'resistance' if name.startswith('R') else 'capacitance'} {name}")
    return elements | given


def layout(names):
    """Positions of the node voltages and inductor currents of the general network."""
    nodes = ["out", "mid", "gate"]
    nodes += [node for node, name in (("varactor", "Cv"), ("band", "Rb"), ("tap", "Ctop"), ("switch", "Cs"))
              if name in names]
    return {name: index for index, name in enumerate(nodes + ["L1", "L2", "Lg"])}


def matrices(values, model=INDUCTOR):
    """G and C of the modified nodal equations (G + p C) x = 0, in normalised units, over a batch axis.

    L1 runs from out to AC ground, L2 from out to mid with C2 from mid to ground, and each inductor
    carries its series resistance in its branch and its shunt resistance across it. The fine-tune
    varactor is Cv in series with Rv from out, the band switch's branch Cs in series with Rs, and Cb
    is in series with Rb from the gate. With Ctop and Cbottom the device, gds and C' sit on the tap
    between them.
    """
    names = set(values)
    where = layout(names)
    arrays = {name: np.atleast_1d(np.asarray(value, dtype=float)) for name, value in values.items()}
    shape = np.broadcast_shapes(*[array.shape for array in arrays.values()])
    arrays = {name: np.broadcast_to(array, shape).reshape(-1) for name, array in arrays.items()}
    size = len(where)
    conductance = np.zeros((arrays["L1"].size, size, size))
    capacitance = np.zeros_like(conductance)
    series, shunt = model.series / RADIANS, model.shunt * RADIANS

    def stamp(matrix, value, first, second=None):
        a = where[first]
        matrix[:, a, a] += value
        if second is not None:
            b = where[second]
            matrix[:, b, b] += value
            matrix[:, a, b] -= value
            matrix[:, b, a] -= value

    def inductor(name, first, second=None):
        inductance = arrays[name] / HENRIES
        branch, a = where[name], where[first]
        conductance[:, a, branch] += 1
        conductance[:, branch, a] += 1
        if second is not None:
            b = where[second]
            conductance[:, b, branch] -= 1
            conductance[:, branch, b] -= 1
        conductance[:, branch, branch] -= series * inductance
        capacitance[:, branch, branch] -= inductance
        if shunt:
            stamp(conductance, shunt / inductance, first, second)

    source = "tap" if "Ctop" in names else "out"
    stamp(capacitance, arrays["C1"] / FARADS, "out")
    inductor("L1", "out")
    inductor("L2", "out", "mid")
    stamp(capacitance, arrays["C2"] / FARADS, "mid")
    inductor("Lg", "gate")
    stamp(capacitance, arrays["Cgd"] / FARADS, "gate")
    if "Rb" in names:
        stamp(conductance, 1 / (arrays["Rb"] * SIEMENS), "gate", "band")
        stamp(capacitance, arrays["Cb"] / FARADS, "band")
    else:
        stamp(capacitance, arrays["Cb"] / FARADS, "gate")
    if "Cv" in names:
        stamp(conductance, 1 / (arrays["Rv"] * SIEMENS), "out", "varactor")
        stamp(capacitance, arrays["Cv"] / FARADS, "varactor")
    if "Cs" in names:
        stamp(conductance, 1 / (arrays["Rs"] * SIEMENS), "out", "switch")
        stamp(capacitance, arrays["Cs"] / FARADS, "switch")
    if source == "tap":
        stamp(capacitance, arrays["Ctop"] / FARADS, "out", "tap")
        stamp(capacitance, arrays["Cbottom"] / FARADS, "tap")
    stamp(capacitance, (arrays["Cgs"] + arrays["Cn"]) / FARADS, "gate", source)
    stamp(conductance, arrays["gds"] / SIEMENS, source)

    # the device drives gm (Vg - Vs) into its source
    transconductance = arrays["gm"] / SIEMENS
    conductance[:, where[source], where[source]] += transconductance
    conductance[:, where[source], where["gate"]] -= transconductance
    return conductance, capacitance, shape


def degree(names):
    """Order of the network, the three inductor currents and the independent capacitor voltages."""
    return 6 + ("Cv" in names) + ("Rb" in names) + ("Ctop" in names) + ("Cs" in names)


def network_admittances(point, values, model=INDUCTOR):
    """Yt at out and Ys, the admittance of the rest of the network seen at out, in normalised units.

    Also gives a scale for the residual, the summed magnitudes of the terms of Yt Ytop + Yt Ytap +
    Ytop Ytap with a tap and of Yt + Ya without one, which stays finite at a mode that hardly reaches out.
    """
    series, shunt = model.series / RADIANS, model.shunt * RADIANS
    value = {name: np.asarray(entry, dtype=float) for name, entry in values.items()}

    def lossy(name):
        inductance = value[name] / HENRIES
        return (1 + shunt * (point + series)) / (inductance * (point + series))

    def branch(capacitor, resistor):
        if resistor not in value:
            return value[capacitor] / FARADS * point
        capacitance = value[capacitor] / FARADS * point
        return capacitance / (1 + capacitance * value[resistor] * SIEMENS)

    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        tapped = "Ctop" in value
        gds = value["gds"] / SIEMENS
        branches = [value["C1"] / FARADS * point, lossy("L1"), 1 / (1 / lossy("L2") + 1 / (value["C2"] / FARADS * point))]
        if "Cv" in value:
            branches.append(branch("Cv", "Rv"))
        if "Cs" in value:
            branches.append(branch("Cs", "Rs"))
        if not tapped:
            branches.append(gds + 0 * point)
        gate = lossy("Lg") + value["Cgd"] / FARADS * point + branch("Cb", "Rb")
        prime = (value["Cgs"] + value["Cn"]) / FARADS * point
        active = (prime + value["gm"] / SIEMENS) * gate / (prime + gate)
        tank = sum(branches)
        tank_size = sum(np.abs(entry) for entry in branches)
        if not tapped:
            return tank, active, np.abs(tank + active), tank_size + np.abs(active)
        coupling = value["Ctop"] / FARADS * point
        at_tap = value["Cbottom"] / FARADS * point + gds + active
        tap_size = np.abs(value["Cbottom"] / FARADS * point) + gds + np.abs(active)
        seen = coupling * at_tap / (coupling + at_tap)
        residual = np.abs(tank * coupling + tank * at_tap + coupling * at_tap)
        scale = tank_size * np.abs(coupling) + tank_size * tap_size + np.abs(coupling) * tap_size
        return tank, seen, residual, scale


def solve_network(values, model=INDUCTOR):
    """Roots of many element sets of the general network at once, in the form of solve_plain.

    values maps element names to floats or arrays of one shape. The roots are the finite eigenvalues
    of the pencil G + p C, found as SHIFT - 1 / mu from the eigenvalues mu of (G + SHIFT C)^-1 C,
    where the infinite ones give mu = 0 and the largest degree(values) of |mu| are kept.
    """
    conductance, capacitance, shape = matrices(values, roots.losses(model))
    mu = np.linalg.eigvals(np.linalg.solve(conductance + SHIFT * capacitance, capacitance))
    order = degree(values)
    largest = np.take_along_axis(mu, np.argsort(-np.abs(mu), axis=-1)[:, :order], axis=-1)
    if np.any(np.abs(largest) < 1e-9 * np.abs(largest).max(axis=-1, keepdims=True)):
        raise ArithmeticError(f"the network has fewer than {order} finite roots")
    found = SHIFT - 1 / largest
    flat = {name: np.broadcast_to(np.asarray(entry, dtype=float), shape).reshape(-1, 1) for name, entry in values.items()}
    _, _, residual, scale = network_admittances(found, flat, model)
    with np.errstate(divide="ignore", invalid="ignore"):
        residuals = residual / scale
    upper = found.imag >= 0
    return found, upper, upper & (residuals <= RESIDUAL), residuals


def solution(found, upper, kept, residuals):
    """One row of a batch solve as a roots.Solution."""
    entries = [(Root(float(root.imag), float(root.real) * RADIANS * 1e-6, float(residual)), keep)
               for root, is_upper, keep, residual in zip(found, upper, kept, residuals) if is_upper]
    return Solution(tuple(roots.ordered([entry for entry, keep in entries if keep])),
                    tuple(roots.ordered([entry for entry, keep in entries if not keep])))


def solve(values=None, model=INDUCTOR, **keywords):
    """Every root of the general network with omega >= 0, fastest-growing first, as roots.solve gives them."""
    if values is None:
        values = {}
    elements = checked({**values, **keywords})
    return solution(*(part[0] for part in solve_network(elements, model)))
