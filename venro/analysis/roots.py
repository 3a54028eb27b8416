import math
from dataclasses import dataclass
from functools import cache
from pathlib import Path
from typing import NamedTuple

import numpy as np
import sympy as sp

from venro.analysis import spice
from venro.analysis.values import read

NAMES = ("L1", "C1", "L2", "C2", "Lg", "Cgs", "Cn", "Cgd", "Cb", "gm", "gds")
BENCH = Path(__file__).resolve().parents[2] / "benches" / "roots_tran.sp"

# normalised units: time 1 / (2 pi 1 GHz), capacitance 1 pF, conductance 2 pi mS, inductance 25.33 nH
RADIANS = 2 * math.pi * 1e9
FARADS = 1e-12
SIEMENS = RADIANS * FARADS
HENRIES = 1 / (RADIANS * SIEMENS)

# a root is kept when |Yt + Ya| stays below this fraction of the summed branch magnitudes at out
RESIDUAL = 1e-6

# band windows of the bench definitions, in GHz, and the root limits of the sizing rules, per us
WINDOWS = {"low": (1.4, 2.2), "high": (2.2, 3.2)}
NEAR = (1.0, 4.0)
GROWTH = 40.0
DECAY = 15.0

# transient comparison
# The window opens once the next root has fallen e^-SETTLE behind the dominant one, and lasts CYCLES
# periods or SPAN time constants of the dominant root, whichever is longer.
TOLERANCE = 0.02
STEPS = 100
SETTLE = 10.0
CYCLES = 50
SPAN = 4.0
STRAIGHT = 0.005
GROWING = {"L1": 2e-9, "C1": 3e-12, "L2": 4e-9, "C2": 0.5e-12, "Lg": 8e-9, "Cgs": 0.2e-12, "Cn": 0.4e-12,
           "Cgd": 0.04e-12, "Cb": 0.3e-12, "gm": 30e-3, "gds": 1e-3}
DECAYING = GROWING | {"gds": 20e-3}


class Losses(NamedTuple):
    """Inductor model, Rs = series * L in series with L and Rp = L / shunt across the pair."""

    series: float
    shunt: float


INDUCTOR = Losses(series=0.668e9, shunt=3.62e-12)
LOSSLESS = Losses(series=0.0, shunt=0.0)


class Root(NamedTuple):
    gigahertz: float
    growth: float
    residual: float


@dataclass(frozen=True)
class Solution:
    roots: tuple
    flagged: tuple


@dataclass(frozen=True)
class Verdict:
    band: str
    selected: Root | None
    problems: tuple

    @property
    def passed(self):
        return not self.problems


p = sp.Symbol("p")
L1, C1, L2, C2, Lg, Cp, Cbp, gm, gds, alpha, theta = sp.symbols(
    "L_1 C_1 L_2 C_2 L_g C' C_b' g_m g_ds alpha theta")
ARGUMENTS = (L1, C1, L2, C2, Lg, Cp, Cbp, gm, gds, alpha, theta)


def inductor(inductance):
    return (1 + theta * (p + alpha)) / (inductance * (p + alpha))


@cache
def characteristic():
    """det of the nodal matrix at out, mid (L2 to C2) and gate, cleared of the inductor denominators."""
    out = C1 * p + gds + inductor(L1) + inductor(L2) + Cp * p + gm
    matrix = sp.Matrix([[out, -inductor(L2), -Cp * p - gm],
                        [-inductor(L2), inductor(L2) + C2 * p, 0],
                        [-Cp * p, 0, Cp * p + inductor(Lg) + Cbp * p]])
    cleared = sp.cancel(sp.expand(matrix.det(method="berkowitz") * L1 * L2 * Lg * (p + alpha)**3))
    numerator, denominator = sp.fraction(cleared)
    if denominator != 1:
        raise ArithmeticError(f"the cleared determinant keeps the denominator {denominator}")
    polynomial = sp.Poly(numerator, p)
    if polynomial.degree() != 6:
        raise ArithmeticError(f"the cleared determinant has degree {polynomial.degree()}, expected 6")
    return polynomial


@cache
def coefficient_function():
    return sp.lambdify(ARGUMENTS, characteristic().all_coeffs(), modules="math", cse=True)


def sizing(values=None, keywords=None):
    return read(NAMES, values, keywords)


def losses(model):
    if not isinstance(model, Losses):
        raise ValueError(f"the inductor model must be a Losses(series, shunt), got {model!r}")
    for name, value in model._asdict().items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"inductor model {name} must be a finite number, zero or more, got {value!r}")
    return model


def normalised(elements, model):
    return (elements["L1"] / HENRIES, elements["C1"] / FARADS, elements["L2"] / HENRIES, elements["C2"] / FARADS,
            elements["Lg"] / HENRIES, (elements["Cgs"] + elements["Cn"]) / FARADS,
            (elements["Cb"] + elements["Cgd"]) / FARADS, elements["gm"] / SIEMENS, elements["gds"] / SIEMENS,
            model.series / RADIANS, model.shunt * RADIANS)


def branch_admittances(point, scaled):
    """Yt of the tank with gds, Ya of the active network and the sum of the magnitudes of the branches at out.

    All three are in units of SIEMENS at a normalised point.
    """
    l1, c1, l2, c2, lg, cp, cbp, g, gd, series, shunt = scaled

    def lossy(inductance):
        return (1 + shunt * (point + series)) / (inductance * (point + series))

    with np.errstate(divide="ignore", invalid="ignore"):
        branches = (c1 * point, gd, lossy(l1), 1 / (1 / lossy(l2) + 1 / (c2 * point)))
        gate = lossy(lg) + cbp * point
        active = (cp * point + g) * gate / (cp * point + gate)
    tank = sum(branches)
    return tank, active, sum(np.abs(branch) for branch in branches) + np.abs(active)


def admittances(s, values=None, model=INDUCTOR, **keywords):
    """Yt (tank and gds) and Ya (active network) in siemens at the complex frequency s in rad/s."""
    scaled = normalised(sizing(values, keywords), losses(model))
    tank, active, _ = branch_admittances(np.complex128(s) / RADIANS, scaled)
    return complex(tank) * SIEMENS, complex(active) * SIEMENS


def solve(values=None, model=INDUCTOR, **keywords):
    """Every root of Yt + Ya = 0 with omega >= 0, fastest-growing first.

    Frequency is in GHz and growth in per us. A root of the cleared determinant that leaves
    |Yt + Ya| above RESIDUAL of the summed branch magnitudes belongs to a factor that Yt + Ya
    does not hold, or to a mode that hardly reaches out, and is put in Solution.flagged instead.
    """
    scaled = normalised(sizing(values, keywords), losses(model))
    coefficients = np.array(coefficient_function()(*scaled), dtype=float)
    if not np.all(np.isfinite(coefficients)) or coefficients[0] == 0:
        raise ArithmeticError(f"the characteristic polynomial has coefficients {coefficients}")

    # the companion matrix that numpy.roots builds, without its trimming of zero coefficients
    companion = np.eye(len(coefficients) - 1, k=-1)
    companion[0] = -coefficients[1:] / coefficients[0]
    found = np.linalg.eigvals(companion)
    found = found[found.imag >= 0]

    # scale by the branches rather than by |Yt|, since Yt itself vanishes at a root when Ya is small
    tank, active, scale = branch_admittances(found, scaled)
    with np.errstate(divide="ignore", invalid="ignore"):
        residuals = np.abs(tank + active) / scale
    kept, flagged = [], []
    for root, residual in zip(found, residuals):
        entry = Root(float(root.imag), float(root.real) * RADIANS * 1e-6, float(residual))
        (kept if residual <= RESIDUAL else flagged).append(entry)
    return Solution(tuple(ordered(kept)), tuple(ordered(flagged)))


def ordered(roots):
    return sorted(roots, key=lambda root: (-root.growth, root.gigahertz))


def fastest(roots):
    if not roots:
        raise ValueError("there is no root to pick from")
    return ordered(roots)[0]


def listing(roots):
    return ", ".join(f"{root.gigahertz:.4f} GHz at {root.growth:+.1f} per us" for root in ordered(roots)) or "none"


def judge(solution, band):
    """The fastest-growing root and every way in which the roots of one band state break the sizing rules.

    A flagged root fails the state, since it may be a mode that the check cannot see.
    """
    if band not in WINDOWS:
        raise ValueError(f"band must be one of {', '.join(WINDOWS)}, got {band!r}")
    if not isinstance(solution, Solution):
        raise ValueError(f"judge takes a Solution from solve, got {solution!r}")
    roots = solution.roots
    if any(not isinstance(root, Root) or not all(map(math.isfinite, root)) for root in roots + solution.flagged):
        raise ValueError(f"the roots must be finite Root entries, got {solution!r}")
    if solution.flagged:
        return Verdict(band, None, (f"{len(solution.flagged)} roots of the determinant miss Yt + Ya = 0 "
                                    f"(flagged: {listing(solution.flagged)})",))
    if not any(NEAR[0] <= root.gigahertz <= NEAR[1] for root in roots):
        return Verdict(band, None, (f"no root lies between {NEAR[0]:g} and {NEAR[1]:g} GHz, so the sizing is near "
                                    f"neither band (roots: {listing(roots)})",))

    selected = fastest(roots)
    others = [root for root in roots if root is not selected]
    growing = [root for root in roots if root.growth > 0]
    problems = []
    if not growing:
        problems.append(f"no root grows (roots: {listing(roots)})")
    elif len(growing) > 1:
        problems.append(f"{len(growing)} roots grow, where one is allowed (roots: {listing(growing)})")
    if selected.growth < GROWTH:
        problems.append(f"the selected root at {selected.gigahertz:.4f} GHz grows at {selected.growth:.1f} per us, "
                        f"below {GROWTH:g}")
    low, high = WINDOWS[band]
    if not low <= selected.gigahertz <= high:
        problems.append(f"the selected root at {selected.gigahertz:.4f} GHz lies outside the {band} band window, "
                        f"{low:g} to {high:g} GHz")
    for root in others:
        if -root.growth < DECAY:
            problems.append(f"the root at {root.gigahertz:.4f} GHz has a growth of {root.growth:+.1f} per us, "
                            f"where every other root must decay at {DECAY:g} per us or more")
    return Verdict(band, selected, tuple(problems))


def deck_parameters(elements, step, stop):
    inductors = {"l1": elements["L1"], "l2": elements["L2"], "lg": elements["Lg"]}
    values = {"c1": elements["C1"], "c2": elements["C2"], "cprime": elements["Cgs"] + elements["Cn"],
              "cbprime": elements["Cb"] + elements["Cgd"], "gm": elements["gm"], "rds": 1 / elements["gds"]}
    for name, inductance in inductors.items():
        values |= {name: inductance, f"r{name}s": INDUCTOR.series * inductance, f"r{name}p": inductance / INDUCTOR.shunt}
    values |= {"tstep": step, "tstop": stop}
    return "".join(f".param {name}={value!r}\n" for name, value in values.items())


def simulate(values, step, stop, folder=None, deck=BENCH):
    """Time and v(out) from an ngspice transient of the per-side circuit with the plan's inductor model."""
    elements = sizing(values)
    for label, value in (("maximum step", step), ("stop time", stop)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"the {label} must be a positive number of seconds, got {value!r}")
    if stop / step > 2e6:
        raise ValueError(f"a stop time of {stop:g} s at a {step:g} s step asks for over 2e6 points")
    with spice.batch(deck, deck_parameters(elements, step, stop), "transient comparison", "transient", "transient",
                     folder) as (run, _):
        wave = run / "out.txt"
        if not wave.is_file():
            raise RuntimeError("ngspice wrote no waveform out.txt")
        table = np.loadtxt(wave, ndmin=2)
    if table.shape[1] != 2 or len(table) < 100 or not np.all(np.isfinite(table)):
        raise RuntimeError(f"the waveform from ngspice has shape {table.shape} or holds a value that is not finite")
    time, volts = table[:, 0], table[:, 1]
    if np.any(np.diff(time) <= 0) or time[-1] < 0.99 * stop:
        raise RuntimeError(f"the waveform time runs to {time[-1]:g} s, not to {stop:g} s, or goes backwards")
    return time, volts


def crossings(time, volts):
    rising = np.flatnonzero((volts[:-1] < 0) & (volts[1:] >= 0))
    fraction = -volts[rising] / (volts[rising + 1] - volts[rising])
    return time[rising] + fraction * (time[rising + 1] - time[rising])


def peaks(time, volts):
    """Positive local maxima, each placed by the parabola through it and its neighbours."""
    inner = np.flatnonzero((volts[1:-1] > volts[:-2]) & (volts[1:-1] >= volts[2:]) & (volts[1:-1] > 0)) + 1
    found = []
    for index in inner:
        fit = np.polyfit(time[index - 1:index + 2] - time[index], volts[index - 1:index + 2], 2)
        if fit[0] >= 0:
            found.append((time[index], volts[index]))
            continue
        offset = -fit[1] / (2 * fit[0])
        found.append((time[index] + offset, np.polyval(fit, offset)))
    return np.array(found).reshape(-1, 2)


def slope(points):
    return np.polyfit(points[:, 0], np.log(points[:, 1]), 1)[0]


def measure(time, volts, start, stop):
    """Frequency in GHz from the rising zero crossings and growth in per us from the log of the peaks.

    The growth of each half of the window must agree within STRAIGHT of the whole, or the mode
    does not dominate there and no figure is given.
    """
    if not 0 <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:g} to {stop:g} s does not lie inside the run of {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], volts[inside])
    tops = peaks(time[inside], volts[inside])
    if len(edges) < 20 or len(tops) < 20:
        raise RuntimeError(f"the window holds {len(edges)} rising crossings and {len(tops)} peaks, fewer than 20")
    gigahertz = (len(edges) - 1) / (edges[-1] - edges[0]) / 1e9

    growth = slope(tops) * 1e-6
    middle = len(tops) // 2
    halves = [slope(tops[:middle]) * 1e-6, slope(tops[middle:]) * 1e-6]
    if any(abs(half - growth) > STRAIGHT * abs(growth) for half in halves):
        raise RuntimeError(f"the log envelope is not straight over the window, growth {halves[0]:.2f} and "
                           f"{halves[1]:.2f} per us in its halves against {growth:.2f}")
    return gigahertz, growth


def plan(solution):
    """Maximum step, window start and stop, and stop time of the run for the dominant root."""
    if solution.flagged:
        raise ValueError(f"the solver flagged {listing(solution.flagged)}, so the dominant mode is not known")
    selected = fastest(solution.roots)
    if selected.gigahertz <= 0:
        raise ValueError(f"the dominant root is real ({listing(solution.roots)}), so there is no period to run")
    if len(solution.roots) < 2:
        raise ValueError("the dominant root has no other root to settle against")
    period = 1e-9 / selected.gigahertz
    gap = (selected.growth - ordered(solution.roots)[1].growth) * 1e6
    if gap <= 0:
        raise ValueError(f"no single root dominates: {listing(solution.roots)}")
    start = SETTLE / gap
    length = max(CYCLES * period, SPAN / (abs(selected.growth) * 1e6))
    return period / STEPS, start, start + length


def compare(values=None, folder=None, deck=BENCH, **keywords):
    """The dominant root from the solver beside the frequency and growth measured in the transient."""
    elements = sizing(values, keywords)
    solution = solve(elements)
    step, start, stop = plan(solution)
    time, volts = simulate(elements, step, stop + STEPS * step, folder, deck)
    gigahertz, growth = measure(time, volts, start, stop)
    selected = fastest(solution.roots)
    return {"solution": solution, "selected": selected, "step": step, "window": (start, stop),
            "gigahertz": gigahertz, "growth": growth,
            "error_frequency": gigahertz / selected.gigahertz - 1, "error_growth": growth / selected.growth - 1}


def agrees(result, tolerance=TOLERANCE):
    return abs(result["error_frequency"]) <= tolerance and abs(result["error_growth"]) <= tolerance


def main():
    passed = True
    for label, values in (("growing", GROWING), ("decaying", DECAYING)):
        result = compare(values)
        print(f"{label}: gm {values['gm'] * 1e3:g} mS, gds {values['gds'] * 1e3:g} mS")
        for root in result["solution"].roots:
            print(f"  root {root.gigahertz:.4f} GHz, {root.growth:+9.2f} per us, residual {root.residual:.1e}")
        for root in result["solution"].flagged:
            print(f"  flagged {root.gigahertz:.4f} GHz, {root.growth:+9.2f} per us, residual {root.residual:.1e}")
        start, stop = result["window"]
        print(f"  transient {result['gigahertz']:.4f} GHz, {result['growth']:+9.2f} per us over {start * 1e9:.2f} "
              f"to {stop * 1e9:.2f} ns at a {result['step'] * 1e12:.2f} ps step, errors "
              f"{result['error_frequency']:+.2%} and {result['error_growth']:+.2%}")
        passed &= agrees(result)
    return 0 if passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
