import math
import re
from pathlib import Path

from venro.analysis import active, spice
from venro.analysis.values import number, read

BENCH = Path(__file__).resolve().parents[2] / "benches" / "fig3b_ac.sp"
VALUES = {"gm": 30e-3, "Cgs": 600e-15, "Lg": 8e-9, "Cb": 500e-15}
FREQUENCIES = (1.0e9, 2.0e9, 2.4e9, 2.7e9, 4.0e9)
TOLERANCE = 1e-3
FIGURES = ("hz", "za_re", "za_im")


def parameters(elements, frequencies):
    names = {"gm": "gm", "Cgs": "cgs", "Lg": "lg", "Cb": "cb"}
    lines = [f".param {names[name]}={value!r}" for name, value in elements.items()]
    lines += [f".param f{index}={hertz!r}" for index, hertz in enumerate(frequencies, 1)]
    return "\n".join(lines) + "\n"


def parse(text, frequencies):
    """Za at each frequency from the printed 'name = value' lines, which must come once a frequency, in order."""
    columns = {}
    for name in FIGURES:
        values = [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)\s*$", text)]
        if len(values) != len(frequencies):
            raise RuntimeError(f"ngspice printed {name} {len(values)} times, expected {len(frequencies)}")
        if not all(map(math.isfinite, values)):
            raise RuntimeError(f"ngspice printed {name} = {values}")
        columns[name] = values
    for printed, wanted in zip(columns["hz"], frequencies):
        if not math.isclose(printed, wanted, rel_tol=1e-12):
            raise RuntimeError(f"ngspice ran at {printed} Hz, expected {wanted} Hz")
    return [complex(real, imaginary) for real, imaginary in zip(columns["za_re"], columns["za_im"])]


def simulate(values=None, frequencies=FREQUENCIES, folder=None, deck=BENCH, **keywords):
    """Za at each frequency from an ngspice AC run of the Fig. 3b deck."""
    elements = read(active.NAMES, values, keywords)
    if len(frequencies) != 5:
        raise ValueError(f"the Fig. 3b deck runs five frequencies, got {len(frequencies)}")
    for hertz in frequencies:
        number("frequency", hertz, "frequency")
    with spice.batch(deck, parameters(elements, frequencies), "AC check", "AC", "Fig. 3b", folder) as (_, output):
        return parse(output, frequencies)


def error(simulated, expected):
    return abs(simulated - expected) / abs(expected)


def compare(values=None, frequencies=FREQUENCIES, folder=None, deck=BENCH, **keywords):
    """One row a frequency: Hz, Za from the derived (3), Za from ngspice, and the relative errors of Re and Im."""
    elements = read(active.NAMES, values, keywords)
    simulated = simulate(elements, frequencies, folder, deck)
    rows = []
    for hertz, spice in zip(frequencies, simulated):
        expected = active.za(hertz, elements)
        rows.append({"hertz": hertz, "sympy": expected, "ngspice": spice,
                     "error_re": error(spice.real, expected.real), "error_im": error(spice.imag, expected.imag)})
    return rows


def agrees(rows, tolerance=TOLERANCE):
    if len(rows) != 5:
        raise ValueError(f"the AC check needs five rows, got {len(rows)}")
    return all(row["error_re"] <= tolerance and row["error_im"] <= tolerance for row in rows)
