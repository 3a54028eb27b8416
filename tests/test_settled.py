import math
from pathlib import Path

import numpy as np
import pytest

from venro.analysis import settled, sizing, taps
from venro.analysis.settled import SettledError

FIT = Path(__file__).resolve().parents[1] / "venro" / "analysis" / "data" / "settled"
HEADER = "sizing,corner,band,vtune,settled_ghz,amplitude_v\n"


def records_file(tmp_path, body, header=HEADER):
    path = tmp_path / "records.csv"
    path.write_text(header + body)
    return path


# records

def test_records_read_back(tmp_path):
    path = records_file(tmp_path, "candidate.toml,tt,low,0.9,1.75,0.36\n")
    (row,) = settled.records(path)
    assert (row["corner"], row["band"], row["vtune"], row["settled_ghz"]) == ("tt", "low", 0.9, 1.75)
    assert row["sizing"] == str((tmp_path / "candidate.toml").resolve())


@pytest.mark.parametrize("header, body, pattern", [
    ("sizing,corner,band,vtune,settled_ghz\n", "a.toml,tt,low,0.9,1.75\n", "has no column amplitude_v"),
    (HEADER, "a.toml,tt,low,0.9,fast,0.36\n", "line 2 is garbled"),
    (HEADER, "a.toml,tt,middle,0.9,1.75,0.36\n", "line 2 holds a band"),
    (HEADER, "a.toml,tt,low,0.9,1.75,0\n", "line 2 holds no oscillation"),
    (HEADER, "a.toml,tt,low,0.9,nan,0.36\n", "line 2 holds a band or a figure"),
    (HEADER, "", "holds no run"),
])
def test_bad_records_are_refused(tmp_path, header, body, pattern):
    with pytest.raises(SettledError, match=pattern):
        settled.records(records_file(tmp_path, body, header))


def test_missing_records_are_refused(tmp_path):
    with pytest.raises(SettledError, match="cannot be read"):
        settled.records(tmp_path / "absent.csv")


# the large-signal varactor

class Curves:
    """A C-V table of C = a + b V^2 at one corner, on a fine grid."""

    def __init__(self, a, b):
        volts = np.linspace(-1.8, 1.8, 3601)
        self.curves = {"tt": (volts, a + b * volts**2, np.ones_like(volts))}


@pytest.mark.parametrize("bias, swing", [(0.2, 0.3), (-0.4, 0.5)])
def test_varactor_change_by_hand(bias, swing):
    """For C = a + b V^2 the fundamental of the charge gives a + b (V0^2 + A^2 / 4), a change of b A^2 / 4."""
    where = sizing.Grid(("tt",), ("typ",), (0,), ("low",), {"low": (0.9,)}, (0.9,))
    change = sizing.varactor_change(Curves(40e-15, 10e-15), where, np.full((1,), bias), np.full((1,), swing))
    assert change[0] == pytest.approx(10e-15 * swing**2 / 4, rel=1e-3)


def test_a_straight_varactor_does_not_change():
    where = sizing.Grid(("tt",), ("typ",), (0,), ("low",), {"low": (0.9,)}, (0.9,))
    curves = Curves(40e-15, 0.0)
    volts = curves.curves["tt"][0]
    curves.curves["tt"] = (volts, 40e-15 + 5e-15 * volts, volts)
    change = sizing.varactor_change(curves, where, np.array([0.1]), np.array([0.5]))
    assert abs(change[0]) < 1e-20


# the fit

def synthetic_rows(coefficients):
    rows = []
    for band, bias, amplitude, conductance in (("low", 0.1, 0.3, 4e-3), ("low", 0.9, 0.4, 5e-3), ("low", -0.8, 0.5, 6e-3),
                                                ("high", 0.1, 1.1, 3e-3), ("high", 1.0, 1.4, 3.5e-3),
                                                ("high", -0.7, 0.6, 2.5e-3), ("low", 0.2, 0.35, 4.5e-3)):
        row = {"corner": "tt", "band": band, "vtune": 0.9, "gigahertz": 2.0 if band == "low" else 2.6,
               "conductance": conductance, "node": 2e-12, "bias": bias, "fingers": 40, "current": 2e-3}
        row["amplitude_v"] = coefficients[f"amplitude_{band}"] * 2 * row["current"] / conductance
        row["settled_ghz"] = settled.predicted_row(coefficients, row)
        rows.append(row)
    return rows


def test_fit_recovers_known_coefficients():
    known = {"amplitude_low": 0.55, "amplitude_high": 1.05, "one": -0.004, "cv": -0.27}
    found, rms = settled.fit(synthetic_rows(known))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9)
    assert rms < 1e-9


def test_fit_needs_enough_runs():
    rows = synthetic_rows({"amplitude_low": 0.55, "amplitude_high": 1.05, "one": 0.0, "cv": -0.3})
    with pytest.raises(SettledError, match="too few"):
        settled.fit(rows[:4])


# the committed fit

def test_committed_fit_loads():
    found = settled.load()
    assert set(found) == set(settled.TERMS)
    assert -1 < found["cv"] < 0


@pytest.mark.parametrize("change, pattern", [
    (lambda text: text.replace("# generated", "# written", 1), "does not begin with the generator's line"),
    (lambda text: text.replace("cv = ", "cv = \"x\" #", 1), "gives the term cv"),
    (lambda text: text.replace("[fit]", "[fit", 1), "does not parse"),
])
def test_garbled_fit_is_refused(tmp_path, change, pattern):
    path = tmp_path / "settled.toml"
    path.write_text(change(settled.TABLE.read_text()))
    with pytest.raises(SettledError, match=pattern):
        settled.load(path)


def test_missing_fit_is_refused(tmp_path):
    with pytest.raises(SettledError, match="cannot be read"):
        settled.load(tmp_path / "settled.toml")


# the marginal root

def test_tank_loss_cancels_the_active_network_at_the_marginal_root():
    """A second computation of the conductance: Re Ya of the scaled device at the same point."""
    row = {"sizing": str(FIT / "candidate_a.toml"), "corner": "tt", "band": "high", "vtune": 1.8}
    values, variant = settled.sizing_file(row["sizing"])
    where = settled.condition(row)
    figures = sizing.large_signal(values, variant, where)
    elements = {name: value for name, value in sizing.elements(values, variant, where, "lossy").items()
                if name not in ("Cs", "Rs")}
    elements["gm"] = elements["gm"] * figures["factor"]
    _, active, _, _ = taps.network_admittances(1j * figures["gigahertz"], elements)
    active = float(np.real(active).reshape(-1)[0]) * sizing.roots.SIEMENS
    assert figures["conductance"].item() == pytest.approx(-active, rel=0.01)
    assert figures["conductance"].item() > 0
