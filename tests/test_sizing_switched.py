import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from venro.analysis import sizing
from venro.analysis.sizing import SizingError

POINTER = Path(__file__).parent / "cases" / "sizing" / "switched_pointer.toml"
ZERO_WIRING = {"cv_fixed": 0.0, "cv_per_finger": 0.0, "cb_gate": 0.0, "cb_mid": 0.0, "cn_fixed": 0.0,
               "band_top": 0.0, "band_terminal": 0.0}


class Parts(sizing.Library):
    """The committed device table with a switch of fixed figures in place of the table's rows."""

    def __init__(self, switch, wiring=ZERO_WIRING):
        super().__init__(sizing.library().table, dict(wiring))
        self.fixed = switch

    def switch(self, width):
        return dict(self.fixed)


@pytest.fixture(scope="module")
def pointer():
    """The pointer sizing with its DC block brought inside what the cells draw."""
    return dict(tomllib.loads(POINTER.read_text())["sizing"], Cdc=5e-12)


def nominal(vtunes=(0.0, 0.9, 1.8), corners=("tt",)):
    return sizing.grid(corners=corners, mims=("typ",), codes=(0,), vtunes=vtunes)


def selected(sizing_values, variant, model, parts, where):
    return sizing.selected_roots(*sizing.solve_grid(sizing_values, variant, where, model, parts))


# reduction to the plain variant

@pytest.mark.parametrize("model", sizing.MODELS)
def test_a_vanishing_band_switch_gives_the_plain_variant(pointer, model, monkeypatch):
    monkeypatch.setattr(sizing, "MIM_UNITS", {})
    switched = dict(pointer, Cband=1e-18)
    plain = {name: value for name, value in switched.items() if name not in ("Cband", "switch_width")}
    plain["Cstep"] = 50e-15
    parts = Parts({"ron": 1.0, "coff": 1e-15, "loss": 0.0})
    where = nominal()
    ours = selected(switched, "switched", model, parts, where)
    theirs = selected(plain, "plain", model, parts, where)
    assert np.allclose(ours["gigahertz"], theirs["gigahertz"], rtol=1e-6)
    assert np.allclose(ours["growth"], theirs["growth"], rtol=1e-5, atol=1e-2)


# the switch's sense and its parts

def test_the_switch_loads_the_low_band_only(pointer):
    where = nominal(vtunes=(0.9,))
    light = selected(pointer, "switched", "lossy", Parts({"ron": 1.0, "coff": 100e-15, "loss": 0.0}), where)
    heavy = selected(dict(pointer, Cband=3.5e-12), "switched", "lossy",
                     Parts({"ron": 1.0, "coff": 100e-15, "loss": 0.0}), where)
    low, high = sizing.BANDS.index("low"), sizing.BANDS.index("high")
    assert heavy["gigahertz"][..., low, :, :].max() < light["gigahertz"][..., low, :, :].min()
    assert math.isclose(heavy["gigahertz"][..., high, :, :].item(), light["gigahertz"][..., high, :, :].item(),
                        rel_tol=0.01)


def test_on_resistance_and_off_loss_cost_growth(pointer):
    where = nominal(vtunes=(0.9,))
    low, high = sizing.BANDS.index("low"), sizing.BANDS.index("high")
    ideal = selected(pointer, "switched", "lossy", Parts({"ron": 0.01, "coff": 100e-15, "loss": 0.0}), where)
    resistive = selected(pointer, "switched", "lossy", Parts({"ron": 20.0, "coff": 100e-15, "loss": 0.0}), where)
    lossy = selected(pointer, "switched", "lossy", Parts({"ron": 0.01, "coff": 100e-15, "loss": 2e-3}), where)
    assert resistive["growth"][..., low, :, :].item() < ideal["growth"][..., low, :, :].item() - 5
    assert math.isclose(resistive["growth"][..., high, :, :].item(), ideal["growth"][..., high, :, :].item(),
                        rel_tol=1e-9)
    assert lossy["growth"][..., high, :, :].item() < ideal["growth"][..., high, :, :].item() - 5


def test_off_capacitance_is_in_series_with_cband(pointer):
    """Off, each side carries Cband in series with the terminal: a larger Coff lowers the high band."""
    where = nominal(vtunes=(0.9,))
    high = sizing.BANDS.index("high")
    small = sizing.elements(pointer, "switched", where, "plan", Parts({"ron": 1.0, "coff": 100e-15, "loss": 0.0}))
    large = sizing.elements(pointer, "switched", where, "plan", Parts({"ron": 1.0, "coff": 300e-15, "loss": 0.0}))
    added = large["C1"][..., high, :, :].item() - small["C1"][..., high, :, :].item()
    cband = pointer["Cband"] * sizing.library().mim("tt", "typ")
    expected = sizing.series(cband, 300e-15) - sizing.series(cband, 100e-15)
    assert math.isclose(added, expected, rel_tol=1e-9)


def test_wiring_loads_the_elements_it_sits_on(pointer):
    where = nominal(vtunes=(0.9,))
    switch = {"ron": 1.0, "coff": 100e-15, "loss": 0.0}
    bare = sizing.elements(pointer, "switched", where, "lossy", Parts(switch))
    wired = sizing.elements(pointer, "switched", where, "lossy", Parts(switch, dict(
        ZERO_WIRING, cv_fixed=10e-15, cv_per_finger=2e-15, band_top=7e-15, cb_gate=3e-15, cn_fixed=5e-15)))
    low = sizing.BANDS.index("low")
    out = wired["C1"][..., low, :, :].item() - bare["C1"][..., low, :, :].item()
    assert math.isclose(out, 10e-15 + 2e-15 * pointer["Cv_fingers"] + 7e-15, rel_tol=1e-9)
    assert math.isclose(wired["Cgd"].flat[0] - bare["Cgd"].flat[0], 3e-15, rel_tol=1e-9)
    assert math.isclose(wired["Cn"].flat[0] - bare["Cn"].flat[0], 5e-15, rel_tol=1e-9)


# entries and limits

@pytest.mark.parametrize("change, pattern", [
    ({"switch_width": 49.9e-6}, "switch width 49.9 um lies outside the device table's 50 to 1600 um"),
    ({"switch_width": 1600.1e-6}, "switch width 1600.1 um lies outside"),
    ({"Cdc": 5.46e-12}, "Cdc of 5.46 pF lies outside the 0.02774 to 5.454 pF that the cells draw"),
    ({"Cband": 27e-15}, "Cband of 0.027 pF lies outside"),
    ({"Cn": 1.82e-12}, "Cn of 1.82 pF lies outside"),
    ({"Cstep": 50e-15}, "unknown entry Cstep for the switched variant"),
])
def test_a_switched_sizing_past_a_limit_is_refused(pointer, change, pattern):
    with pytest.raises(SizingError, match=pattern):
        sizing.check(dict(pointer, **change), "switched")


@pytest.mark.parametrize("change", [{"switch_width": 50e-6}, {"switch_width": 1600e-6}, {"Cdc": 5.45e-12},
                                    {"Cband": 28e-15}, {"Cn": 1.81e-12}])
def test_a_switched_sizing_just_inside_a_limit_is_taken(pointer, change):
    sizing.check(dict(pointer, **change), "switched")


def test_a_switched_sizing_without_its_switch_is_refused(pointer):
    missing = {name: value for name, value in pointer.items() if name != "switch_width"}
    with pytest.raises(SizingError, match="switch_width missing from the sizing"):
        sizing.check(missing, "switched")


def test_the_switched_variant_has_no_code_axis():
    assert sizing.codes_of("switched") == (0,)
    assert sizing.codes_of("plain") == sizing.CODES


# marginal root

def test_the_marginal_factor_puts_the_root_on_the_axis(pointer):
    parts = Parts({"ron": 2.0, "coff": 100e-15, "loss": 0.0})
    where = nominal(vtunes=(0.9,))
    gigahertz, factor = sizing.marginal(pointer, "switched", where, parts)
    low = sizing.BANDS.index("low")
    values = sizing.elements(pointer, "switched", where, "lossy", parts)
    scaled = dict(values, gm=values["gm"] * factor)
    found, upper, kept = sizing.solve_elements(scaled, pointer, "switched", where, "lossy")
    root = sizing.nearest(found, kept, np.asarray(1j * gigahertz))
    assert abs(root[..., low, :, :].item().real * sizing.RADIANS * 1e-6) < 1.0
    assert 0.3 < factor[..., low, :, :].item() < 1.0
    growing = sizing.selected_roots(*sizing.solve_grid(pointer, "switched", where, "lossy", parts))
    assert gigahertz[..., low, :, :].item() < growing["gigahertz"][..., low, :, :].item()


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_picks_the_closest_kept_root(order):
    candidates = np.array([[1.0 + 2.0j, 0.5 + 2.3j][index] for index in order])[None, :]
    kept = np.array([[True, True]])
    assert sizing.nearest(candidates, kept, np.array([0.4 + 2.25j]))[0] == 0.5 + 2.3j
    kept = candidates == 1.0 + 2.0j
    assert sizing.nearest(candidates, kept, np.array([0.4 + 2.25j]))[0] == 1.0 + 2.0j


@pytest.mark.parametrize("band", sizing.BANDS)
def test_single_condition_solver_agrees_with_the_grid(pointer, band):
    parts = Parts({"ron": 2.0, "coff": 100e-15, "loss": 50e-6})
    where = nominal(vtunes=(0.9,))
    picked = selected(pointer, "switched", "lossy", parts, where)
    index = sizing.BANDS.index(band)
    found = sizing.solve_condition(pointer, "switched", "lossy", "tt", "typ", 0, band, sizing.FLAT[band][0], 0.9,
                                   parts=parts)
    assert math.isclose(found.roots[0].gigahertz, picked["gigahertz"][..., index, :, :].item(), rel_tol=1e-6)
    assert math.isclose(found.roots[0].growth, picked["growth"][..., index, :, :].item(), rel_tol=1e-4, abs_tol=0.1)


# committed chosen sizing

@pytest.fixture(scope="module")
def chosen_table():
    return sizing.load()


def test_committed_table_is_the_chosen_switched_sizing(chosen_table):
    choice = sizing.CHOSEN
    assert (chosen_table["variant"], chosen_table["status"]) == ("switched", "chosen")
    assert chosen_table["sizing"] == choice["sizing"]
    assessment = sizing.assessed(choice)
    assert chosen_table["passed"] is assessment.passed
    assert chosen_table["worst_margin"] == pytest.approx(assessment.worst, abs=1e-5)
    assert "settled" in assessment.results


def test_committed_switched_roots_recompute(chosen_table):
    errors = sizing.differences(chosen_table)
    assert errors and max(error for _, error in errors) <= sizing.TOLERANCE


def test_the_chosen_sizing_is_drawable():
    values = sizing.CHOSEN["sizing"]
    sizing.check(values, "switched")
    assert round(values["width"] * 1e6) % sizing.PAIR_STEP_UM == 0
    assert values["Cb_fingers"] % 2 == 0 and values["Cv_fingers"] % 2 == 0


@pytest.mark.parametrize("width, accepted", [(80e-6, True), (90e-6, False), (100e-6, True)])
def test_device_width_in_whole_pair_steps(pointer, width, accepted):
    if accepted:
        sizing.check(dict(pointer, width=width), "switched")
    else:
        with pytest.raises(SizingError, match="not a whole number of 20 um"):
            sizing.check(dict(pointer, width=width), "switched")


def test_band_faults_of_the_chosen_sizing():
    rows = {(row["fault"], row["selected"]): row for row in sizing.faulted(sizing.CHOSEN)}
    assert rows[("none", "low")]["windows"] == ["low"] and rows[("none", "high")]["windows"] == ["high"]
    assert rows[("band_input_inverted", "low")]["windows"] == ["high"]
    assert rows[("band_sense_inverted", "high")]["growing"] == 0

