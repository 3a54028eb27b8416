import math

import numpy as np
import pytest

import tomllib
from pathlib import Path

from test_caps_bench_limits import BANK_HERTZ, CONFIG, crossing, greatest, mismatches, spec_rows
from test_res_bias_bench import TC1, TC2, TNOM
from venro.analysis import devices, sizing, transient

DEVICES = Path(__file__).resolve().parents[1] / "venro" / "analysis" / "data" / "devices.toml"

# Rg stands far above the reactance of the two gate inductors in parallel, which is all that the even mode
# finds between each gate and vb, at the higher band
FAR_ABOVE = 10.0
EVEN_MODE_HERTZ = 2.6e9
# the plan's settling time for the switch terminals is one time constant of its return on its terminal capacitance
SETTLE_SECONDS = 60e-9
SETTLE_CONSTANTS = 1
KOHM = 1e3
# the search for the least return stays within these resistances
RETURN_RANGE = (1e2, 1e7)
# a leg of the Cb divider may stray this far from twice the Cb bias of the sizing's transistor-level runs
MID_SPREAD = 0.2
TEMPERATURES = (-40.0, 27.0, 85.0)


def terminal_share(values, parts, chosen):
    """The part of an output's swing that an off switch's terminal carries, Cband over the terminal's capacitance."""
    switch = parts.switch(chosen["switch_width"])
    return values["Cs"] / (values["Cs"] + switch["coff"] + parts.wires()["band_terminal"])


def growth(table, parts, corner, ohms, scale, switch_q):
    """Least growth per us of the selected root at one corner, with the returns at ohms and the Q of the
    varactors and the band switch at their rows.

    The device table's off-state loss holds returns of devices.RETURN_OHM. Each return takes share^2 / R from
    its output in the high band, so the difference is added there."""
    variant, chosen = table["variant"], table["sizing"]
    if table["reading"] != "fixed":
        raise AssertionError(f"the return's need is derived for the fixed reading, and the table has {table['reading']!r}")
    if variant != "switched":
        raise AssertionError(f"the return's need is derived for the band switch, and the table's variant is {variant!r}")
    where = sizing.grid(corners=(corner,), codes=sizing.codes_of(variant))
    values = {name: np.array(value, dtype=float)
              for name, value in sizing.elements(chosen, variant, where, "lossy", parts).items()}
    values["Rv"] = values["Rv"] / scale
    values["Rb"] = values["Rb"] / scale
    values["Rs"] = 1 / (2 * math.pi * BANK_HERTZ * values["Cs"] * switch_q)
    high = sizing.shaped([band == "high" for band in where.bands], (3,))
    extra = terminal_share(values, parts, chosen) ** 2 * (1 / ohms - 1 / devices.RETURN_OHM)
    values["gds"] = values["gds"] + high * extra
    found, upper, kept = sizing.solve_elements(values, chosen, variant, where, "lossy")
    points, _, _ = sizing.margins(found, upper, kept, where)
    assert np.all(points["found"] > sizing.BROKEN), f"a condition at {corner} has no judged root"
    return (float(points["growth"].min()) + 1) * sizing.GROWTH


def least_returns(table, parts, scale, switch_q):
    """Per corner, the least return that keeps the selected root growing at the sizing's bar."""
    return {corner: crossing(lambda ohms: growth(table, parts, corner, ohms, scale, switch_q), *RETURN_RANGE,
                             sizing.GROWTH, logarithmic=True) for corner in parts.corners}


def terminal_farads(table, parts):
    """The largest capacitance from a switch terminal to ground over the corners and the MIM sections."""
    variant, chosen = table["variant"], table["sizing"]
    where = sizing.grid(codes=sizing.codes_of(variant))
    values = sizing.elements(chosen, variant, where, "lossy", parts)
    switch = parts.switch(chosen["switch_width"])
    return greatest(values["Cs"].ravel()) + switch["coff"] + parts.wires()["band_terminal"]


def derived(table, parts, returns):
    chosen = table["sizing"]
    even = FAR_ABOVE * 2 * math.pi * EVEN_MODE_HERTZ * chosen["Lg"] / 2
    settle = SETTLE_SECONDS / (SETTLE_CONSTANTS * terminal_farads(table, parts))
    return {"res_gate_kohm": ("res_bias_gate", "gate_kohm", even / KOHM, None),
            "res_band_loss": ("res_bias_band", "band_kohm", greatest(returns.values()) / KOHM, None),
            "res_band_settle": ("res_bias_band", "band_kohm", None, settle / KOHM)}


@pytest.fixture(scope="module")
def table():
    return sizing.load(sizing.TABLE)


def quality_rows():
    rows = spec_rows(CONFIG.read_text())
    missing = [name for name in ("cv_qmax", "cv_qmin", "bank_q_on") if "min" not in rows.get(name, {})]
    assert not missing, f"no lower limit in {CONFIG.name} for {', '.join(missing)}"
    return min(rows[f"cv_{name}"]["min"] for name in ("qmax", "qmin")), rows["bank_q_on"]["min"]


def test_the_rows_hold_the_derived_limits(table):
    parts = sizing.library()
    scale, switch_q = quality_rows()
    returns = least_returns(table, parts, scale, switch_q)
    for corner, ohms in returns.items():
        print(f"\n{corner}: least return {ohms / KOHM:.3f} kOhm", end="")
    print(f"\nterminal capacitance {terminal_farads(table, parts) * 1e12:.4f} pF")
    wanted = derived(table, parts, returns)
    for name, (cell, figure, low, high) in wanted.items():
        print(f"{name}: {cell}.{figure} " + (f"at least {low:.4g} " if low is not None else "")
              + (f"at most {high:.4g}" if high is not None else ""))
    assert not (problems := mismatches(spec_rows(CONFIG.read_text()), wanted)), "\n".join(problems)


def test_the_terminal_share_gives_the_loss_bench_s_returns():
    """The returns' power in the device table's loss bench against share^2 / R by hand, with the bench's Cband."""
    found = tomllib.loads(DEVICES.read_text())
    unit = [row["unit_ff"] for row in found["mim"]["rows"] if row["corner"] == "tt" and row["cap"] == "typ"]
    switch = [row for row in found["switch"]["rows"] if row["corner"] == "tt" and row["width_um"] == 200]
    loss = [row for row in found["switch_loss"]["rows"] if (row["corner"], row["width_um"], row["amplitude_v"],
                                                              row["return_v"]) == ("tt", 200, 0.9, 1.8)]
    assert len(unit) == len(switch) == len(loss) == 1, "the device table lacks the rows of the check"
    cband = devices.CBAND_UNITS * unit[0] * 1e-15
    share = cband / (cband + switch[0]["cdiff_ff"] * 1e-15)
    hand = 2 * share**2 * 0.9**2 / 2 / devices.RETURN_OHM
    print(f"\nreturns at 0.9 V, tt, 200 um: loss bench {loss[0]['returns_uw']:.3f} uW, by hand {hand * 1e6:.3f} uW")
    assert loss[0]["returns_uw"] * 1e-6 == pytest.approx(hand, rel=0.02)


def test_a_smaller_return_grows_less_and_none_is_refused(table):
    parts = sizing.library()
    values = [growth(table, parts, "hot", ohms, 1.0, 10.0) for ohms in (10e3, 20e3, 100e3)]
    assert values[0] < values[1] < values[2]
    with pytest.raises(AssertionError, match="not crossed"):
        crossing(lambda ohms: growth(table, parts, "hot", ohms, 1.0, 10.0), 30e3, 1e7, sizing.GROWTH, logarithmic=True)


def test_the_gate_and_settling_limits_by_hand(table):
    parts = sizing.library()
    wanted = derived(table, parts, {"tt": 5e3, "hot": 7e3})
    assert wanted["res_gate_kohm"][2] == pytest.approx(10 * 2 * math.pi * 2.6e9 * table["sizing"]["Lg"] / 2 / 1e3)
    assert wanted["res_band_loss"][2] == pytest.approx(7.0)
    farads = terminal_farads(table, parts)
    assert table["sizing"]["Cband"] < farads < 1.3 * table["sizing"]["Cband"]
    assert wanted["res_band_settle"][3] == pytest.approx(60e-9 / farads / 1e3)


@pytest.mark.parametrize("change, says", [({"variant": "plain"}, "band switch"), ({"reading": "bias"}, "fixed reading")])
def test_a_table_without_the_band_switch_or_the_fixed_reading_is_refused(change, says):
    with pytest.raises(AssertionError, match=says):
        growth({"variant": "switched", "reading": "fixed", "sizing": {}} | change, None, "tt", 20e3, 1.0, 10.0)


def mid_limits(bias=transient.RBIAS):
    leg = 2 * bias
    return {"res_mid_value": ("res_bias_mid", "mid_kohm", leg * (1 - MID_SPREAD) / KOHM, leg * (1 + MID_SPREAD) / KOHM)}


def body_factor(temp):
    rise = temp - TNOM
    return 1 + (TC1[0] + TC1[1] * 2000.0) * rise + TC2 * rise**2


def test_the_mid_row_holds_twice_the_cb_bias():
    wanted = mid_limits()
    print(f"\nres_mid_value: {wanted['res_mid_value'][2]:.4g} to {wanted['res_mid_value'][3]:.4g} kOhm")
    assert not (problems := mismatches(spec_rows(CONFIG.read_text()), wanted)), "\n".join(problems)


def test_the_body_s_temperature_spread_lies_inside_the_mid_spread():
    typical = body_factor(27.0)
    spread = [body_factor(temp) / typical - 1 for temp in TEMPERATURES]
    print(f"\nbody at -40, 27 and 85 C against 27 C: {', '.join(f'{value:+.2%}' for value in spread)}")
    assert min(spread) > -MID_SPREAD and max(spread) < MID_SPREAD
    assert spread[0] > 0 > spread[2]


@pytest.mark.parametrize("change, says", [({"min": 161.7}, "min"), ({"max": 237.5}, "max"),
                                          ({"min": 150.0}, "min"), ({"max": 250.0}, "max"),
                                          ({"figure": "res_bias_gate.gate_kohm"}, "judges")])
def test_a_mid_row_past_its_limits_or_on_another_figure_is_caught(change, says):
    row = {"name": "res_mid_value", "figure": "res_bias_mid.mid_kohm", "cell": "res_bias_mid", "min": 160, "max": 240}
    assert not mismatches({"res_mid_value": row}, mid_limits())
    problems = mismatches({"res_mid_value": row | change}, mid_limits())
    assert len(problems) == 1 and says in problems[0], problems
    assert mismatches({}, mid_limits()) == ["res_mid_value: no such row"]
