import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from venro.analysis import sizing
from venro.layout import library

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "primitives.toml"

# spreads that the sizing study must hold, as fractions of the assumed value
TANK = 0.11
CB = 0.15
CPRIME = 0.10

# V(c0) - V(c1) of the flat states and of the Cb states as the macro biases them
FLAT = (1.8, -1.8)
BAND = {"low": 0.9, "high": -0.9}
BANK_HERTZ = 2.6e9
# the low band, where the band switch is on
LOW_HERTZ = 1.8e9
# a series branch loses most at a Q of 1, so the search for the switch's need stays above it
SWITCH_Q_LEAST = 1.0
# a row may be rounded inward from its derived limit by this fraction, never outward
ROUNDING = 0.01
# JESD8-7 input levels of 1.8 V CMOS, low at most 0.35 vdd and high at least 0.65 vdd, so a gate threshold
# between them reads every level that a 1.8 V logic driver gives to band
LOGIC = (0.35, 0.65)


def kit_ratio(parts, corner):
    return parts.varactor(corner, FLAT[0]) / parts.varactor(corner, FLAT[1])


def cb_farads(parts, corner, volts, fingers, block):
    return sizing.series(block, fingers * parts.varactor(corner, volts))


def cb_fingers(parts, corner, volts, fingers, block):
    """The series value of the DC block and the varactor, in kit fingers at the same bias."""
    return cb_farads(parts, corner, volts, fingers, block) / parts.varactor(corner, volts)


def cb_quality_factor(parts, corner, volts, fingers, block):
    """Q of the series element over that of one finger: the block has no loss and takes no share of it."""
    return 1 + fingers * parts.varactor(corner, volts) / block


def greatest(values):
    """The largest of a corner's values, which a single lower limit must meet at every corner."""
    values = list(values)
    assert values, "no value to pick from"
    return max(values)


def common_band(centres, spread_low, spread_high):
    """The band that lies within the spreads of every corner's centre."""
    centres = list(centres)
    assert centres, "no centre to take the band from"
    low, high = max(centres) * (1 - spread_low), min(centres) * (1 + spread_high)
    assert low < high, f"the corners' bands do not overlap: {low:g} to {high:g}"
    return low, high


def growth(table, parts, corner, scale=1.0, switch_q=None, hertz=BANK_HERTZ):
    """Least growth per us of the selected root over every condition of one corner, in the lossy model.

    scale multiplies the Q of every varactor (both Rv and Rb divided by it). switch_q replaces the band
    switch's series resistance with the one that gives the on branch, Cband behind Rs, that Q at hertz.
    """
    variant, chosen = table["variant"], table["sizing"]
    if table["reading"] != "fixed":
        raise AssertionError(f"the Q need is derived for the fixed reading, and the table has {table['reading']!r}")
    if variant != "switched":
        raise AssertionError(f"the Q need is derived for the band switch, and the table's variant is {variant!r}")
    where = sizing.grid(corners=(corner,), codes=sizing.codes_of(variant))
    values = {name: np.array(value, dtype=float)
              for name, value in sizing.elements(chosen, variant, where, "lossy", parts).items()}
    values["Rv"] = values["Rv"] / scale
    values["Rb"] = values["Rb"] / scale
    if switch_q is not None:
        values["Rs"] = 1 / (2 * math.pi * hertz * values["Cs"] * switch_q)
    found, upper, kept = sizing.solve_elements(values, chosen, variant, where, "lossy")
    points, _, _ = sizing.margins(found, upper, kept, where)
    assert np.all(points["found"] > sizing.BROKEN), f"a condition at {corner} has no judged root"
    return (float(points["growth"].min()) + 1) * sizing.GROWTH


def crossing(function, low, high, target, steps=40, logarithmic=False):
    """The point between low and high where an increasing function reaches target, by bisection."""
    a, b = (math.log(low), math.log(high)) if logarithmic else (low, high)
    at = (lambda x: function(math.exp(x))) if logarithmic else function
    if not at(a) < target <= at(b):
        raise AssertionError(f"the target {target:g} is not crossed between {low:g} and {high:g}")
    for _ in range(steps):
        middle = (a + b) / 2
        if at(middle) < target:
            a = middle
        else:
            b = middle
    return math.exp(b) if logarithmic else b


def quality_needs(table, parts):
    """Per corner, the least varactor Q scale and band switch Q that each keep half the growth margin.

    The margin of the lossy model at the kit's values is the least growth less the bar of 40 per us. The
    varactors and the band switch each take half of it, so with both at their need the selected root still
    grows at about 40 per us. The switch's need is given as a Q at 2.6 GHz, the frequency of the bank's row,
    and at 1.8 GHz, where band_switch is on.
    """
    needs = {}
    for corner in parts.corners:
        start = growth(table, parts, corner)
        target = sizing.GROWTH + (start - sizing.GROWTH) / 2
        scale = crossing(lambda x: growth(table, parts, corner, scale=x), 0.4, 3.0, target)
        bank = crossing(lambda x: growth(table, parts, corner, switch_q=x), SWITCH_Q_LEAST, 1e4, target, logarithmic=True)
        band = crossing(lambda x: growth(table, parts, corner, switch_q=x, hertz=LOW_HERTZ), SWITCH_Q_LEAST, 1e4, target,
                        logarithmic=True)
        needs[corner] = {"growth": start, "target": target, "scale": scale, "bank_q": bank, "band_q": band}
    return needs


def derived(table, parts, needs):
    """Each row's figure and limits from the sizing, the device table and the Q needs."""
    chosen, corners = table["sizing"], parts.corners
    block, band_fingers = chosen["Cdc"], chosen["Cb_fingers"]
    scale = greatest(need["scale"] for need in needs.values())
    bank_q = greatest(need["bank_q"] for need in needs.values())
    ratio = greatest(kit_ratio(parts, corner) * (1 - TANK) / (1 + TANK) for corner in corners)
    cb_ratio = greatest(cb_farads(parts, corner, BAND["low"], band_fingers, block)
                        / cb_farads(parts, corner, BAND["high"], band_fingers, block) * (1 - CB) / (1 + CB)
                        for corner in corners)
    array = library.CELLS["varactor_array"]["fingers"]
    tune = chosen["Cv_fingers"]
    unit = library_unit_ff()
    rows = {}
    for name in ("cmax", "cmin"):
        rows[f"array_{name}"] = ("varactor_array", f"{name}_fingers", array * (1 - TANK), array * (1 + TANK))
    rows["array_ratio"] = ("varactor_array", "ratio", ratio, None)
    for name in ("qmax", "qmin"):
        rows[f"array_{name}"] = ("varactor_array", f"{name}_rel", scale, None)
    for name in ("vtune0", "vtune18", "cmax", "cmin"):
        rows[f"cv_{name}"] = ("cv_pair", f"{name}_fingers", tune * (1 - TANK), tune * (1 + TANK))
    rows["cv_ratio"] = ("cv_pair", "ratio", ratio, None)
    for name in ("qmax", "qmin"):
        rows[f"cv_{name}"] = ("cv_pair", f"{name}_rel", scale, None)
    for state, volts in BAND.items():
        low, high = common_band((cb_fingers(parts, corner, volts, band_fingers, block) for corner in corners), CB, CB)
        rows[f"cb_{state}"] = ("cb_varactor", f"{state}_fingers", low, high)
        rows[f"cb_q{state}"] = ("cb_varactor", f"q{state}_rel", greatest(
            needs[corner]["scale"] * cb_quality_factor(parts, corner, volts, band_fingers, block) for corner in corners), None)
    rows["cb_ratio"] = ("cb_varactor", "ratio", cb_ratio, None)
    for name in ("min", "max"):
        rows[f"bank_step_{name}"] = ("mim_bank", f"step_{name}_ff", unit * (1 - TANK), unit * (1 + TANK))
    rows["bank_q_on"] = ("mim_bank", "q_on", bank_q, None)
    rows.update(fixed_mim_rows(chosen))
    rows["band_cband"] = ("band_switch", "c_on_ff", chosen["Cband"] * 1e15 * (1 - TANK), chosen["Cband"] * 1e15 * (1 + TANK))
    rows["band_q_on"] = ("band_switch", "q_on", greatest(need["band_q"] for need in needs.values()), None)
    rows["band_c_off"] = ("band_switch", "c_off_ff", None, off_capacitance(chosen, parts) * 1e15)
    rows["band_loss_off"] = ("band_switch", "band_switch_loss.loss_off_uw", None, off_loss(chosen, parts) * 1e6)
    rows["band_threshold"] = ("band_switch", "threshold_v", *threshold_band(parts))
    return rows


def fixed_mim_rows(chosen):
    """Cn holds C' and takes its spread, and the MIMs of the tank take the tank's."""
    rows = {}
    for name, cell, figure, part, spread in (("cn_cap", "cn_mim", "cn_ff", "Cn", CPRIME),
                                             ("c1_cap", "c1_mim", "c1_ff", "C1_mim", TANK),
                                             ("c2_cap", "c2_mim", "c2_ff", "C2", TANK)):
        femtofarads = chosen[part] * 1e15
        rows[name] = (cell, figure, femtofarads * (1 - spread), femtofarads * (1 + spread))
    return rows


def off_capacitance(chosen, parts):
    """What the sizing puts at each output for the band switch when it is off, in farads.

    That is the top-plate wiring and Cband in series with an off terminal and its wiring, with the terminal of
    the worst corner from the switch rows and Cband at the typical MIM that the primitive corners hold.
    """
    wiring = parts.wires()
    switch = parts.switch(chosen["switch_width"])
    return wiring["band_top"] + sizing.series(chosen["Cband"], switch["coff"] + wiring["band_terminal"])


def off_loss(chosen, parts):
    """The sizing's off-state conductance of each side, the worst over the corners, as watts at the design swing."""
    return parts.switch(chosen["switch_width"])["loss"] * sizing.DESIGN_SWING**2 / 2


def threshold_band(parts):
    """Least and greatest gate threshold in volts from the logic levels of the corners' one supply."""
    supplies = {parts.vdd[corner] for corner in parts.corners}
    assert len(supplies) == 1, f"the corners have more than one supply: {sorted(supplies)}"
    vdd = supplies.pop()
    return LOGIC[0] * vdd, LOGIC[1] * vdd


def library_unit_ff():
    """The kit's typical 10 um MIM unit of the device table, which is the library bank's unit."""
    table = tomllib.loads((ROOT / "venro" / "analysis" / "data" / "devices.toml").read_text())["mim"]
    sizes = library.CELLS["mim_bank"]
    assert (table["width_um"], table["length_um"]) == (sizes["unit_width"], sizes["unit_length"]), \
        "the device table's MIM unit is not the library bank's"
    typical = [row["unit_ff"] for row in table["rows"] if row["corner"] == "tt" and row["cap"] == "typ"]
    assert len(typical) == 1, "the device table holds no single typical MIM unit"
    return typical[0]


def spec_rows(text):
    rows = {}
    for row in tomllib.loads(text).get("spec", []):
        assert row["name"] not in rows, f"row {row['name']} appears twice"
        rows[row["name"]] = row
    return rows


def judged(cell, figure):
    """The row's figure, from the bench named after the cell unless the figure names its bench."""
    return figure if "." in figure else f"{cell}.{figure}"


def mismatches(rows, wanted):
    """Every row that is missing, names another figure or cell, or is looser or much tighter than derived."""
    found = []
    for name, (cell, figure, low, high) in wanted.items():
        row = rows.get(name)
        if row is None:
            found.append(f"{name}: no such row")
            continue
        if row.get("figure") != judged(cell, figure) or row.get("cell") != cell:
            found.append(f"{name}: judges {row.get('figure')} of {row.get('cell')}, not {judged(cell, figure)}")
        for key, limit, inward in (("min", low, 1 + ROUNDING), ("max", high, 1 - ROUNDING)):
            value = row.get(key)
            if limit is None:
                if value is not None:
                    found.append(f"{name}: has a {key} of {value}, which nothing derives")
                continue
            if value is None:
                found.append(f"{name}: no {key}, derived {limit:.4g}")
            elif not min(limit, limit * inward) <= value <= max(limit, limit * inward):
                found.append(f"{name}: {key} {value} against the derived {limit:.4g}")
    return found


@pytest.fixture(scope="module")
def table():
    return sizing.load(sizing.TABLE)


@pytest.fixture(scope="module")
def needs(table):
    return quality_needs(table, sizing.library())


def test_the_rows_hold_the_derived_limits(table, needs):
    parts = sizing.library()
    wanted = derived(table, parts, needs)
    for corner, need in needs.items():
        print(f"\n{corner}: growth {need['growth']:.2f} per us, half margin at {need['target']:.2f}; "
              f"varactor Q scale {need['scale']:.4f}, band switch Q {need['bank_q']:.3f} at 2.6 GHz and "
              f"{need['band_q']:.3f} at 1.8 GHz", end="")
    print()
    for name, (cell, figure, low, high) in wanted.items():
        print(f"{name}: {judged(cell, figure)} " + (f"at least {low:.4g} " if low is not None else "")
              + (f"at most {high:.4g}" if high is not None else ""))
    assert CONFIG.is_file(), f"{CONFIG} does not exist"
    assert not (problems := mismatches(spec_rows(CONFIG.read_text()), wanted)), "\n".join(problems)


def test_both_quality_needs_together_keep_the_growth_bar(table, needs):
    parts = sizing.library()
    rows = spec_rows(CONFIG.read_text())
    missing = [name for name in ("cv_qmax", "cv_qmin", "cb_qlow", "cb_qhigh", "bank_q_on", "band_q_on")
               if "min" not in rows.get(name, {})]
    assert not missing, f"no lower limit in {CONFIG.name} for {', '.join(missing)}"
    scale = min(rows[f"cv_{name}"]["min"] for name in ("qmax", "qmin"))
    for row, hertz in (("bank_q_on", BANK_HERTZ), ("band_q_on", LOW_HERTZ)):
        switch_q = rows[row]["min"]
        for corner in parts.corners:
            both = growth(table, parts, corner, scale=scale, switch_q=switch_q, hertz=hertz)
            print(f"\n{corner}: growth {both:.2f} per us with the varactors at {scale:g} of the kit's Q and the band switch "
                  f"at Q {switch_q:g} at {hertz / 1e9:g} GHz", end="")
            assert both >= sizing.GROWTH


def test_the_switch_s_two_q_needs_are_one_resistance(needs):
    for corner, need in needs.items():
        assert need["band_q"] * LOW_HERTZ == pytest.approx(need["bank_q"] * BANK_HERTZ, rel=1e-9), corner


def test_the_off_state_limits_follow_the_switch_rows():
    class Parts:
        def wires(self):
            return {"band_top": 80e-15, "band_terminal": 20e-15}

        def switch(self, width):
            return {"ron": 3.0, "coff": 100e-15 * width / 200e-6, "loss": 60e-6 * width / 200e-6}

    chosen = {"Cband": 2e-12, "switch_width": 240e-6}
    assert off_capacitance(chosen, Parts()) == pytest.approx(80e-15 + 2e-12 * 140e-15 / 2.14e-12)
    assert off_loss(chosen, Parts()) == pytest.approx(72e-6 * sizing.DESIGN_SWING**2 / 2)


def test_the_threshold_band_takes_the_corners_one_supply():
    class Parts:
        corners = ("tt", "ss")
        vdd = {"tt": 1.8, "ss": 1.8}

    assert threshold_band(Parts()) == pytest.approx((0.63, 1.17))
    Parts.vdd = {"tt": 1.8, "ss": 1.62}
    with pytest.raises(AssertionError, match="more than one supply"):
        threshold_band(Parts())


def test_the_greatest_need_is_picked_in_either_order():
    assert greatest([0.97, 0.61, 0.88]) == 0.97
    assert greatest([0.61, 0.88, 0.97]) == 0.97
    with pytest.raises(AssertionError, match="no value"):
        greatest([])


def test_the_common_band_lies_inside_every_corner_s_band():
    for centres in ([3.64, 3.70, 3.67], [3.70, 3.67, 3.64]):
        low, high = common_band(centres, 0.15, 0.15)
        assert low == pytest.approx(3.70 * 0.85) and high == pytest.approx(3.64 * 1.15)
    with pytest.raises(AssertionError, match="do not overlap"):
        common_band([1.0, 2.0], 0.1, 0.1)


def test_the_crossing_is_found_and_a_missed_bracket_fails():
    assert crossing(lambda x: x * x, 0.0, 3.0, 4.0) == pytest.approx(2.0, abs=1e-9)
    assert crossing(lambda x: math.log10(x), 1.0, 1e4, 2.0, logarithmic=True) == pytest.approx(100.0, rel=1e-9)
    with pytest.raises(AssertionError, match="not crossed"):
        crossing(lambda x: x, 0.0, 1.0, 2.0)


def test_the_series_factors_follow_the_block():
    class Parts:
        def varactor(self, corner, volts):
            return 40e-15 if volts > 0 else 8e-15

    assert cb_fingers(Parts(), "tt", 0.9, 4, 1.6e-12) == pytest.approx(4 * 1.6e-12 / (1.6e-12 + 160e-15))
    assert cb_quality_factor(Parts(), "tt", -0.9, 4, 1.6e-12) == pytest.approx(1.02)


@pytest.mark.parametrize("change, says", [
    (lambda rows: rows.pop("cn_cap"), "cn_cap: no such row"),
    (lambda rows: rows["cn_cap"].update(min=233.0), "cn_cap: min 233.0"),
    (lambda rows: rows["cn_cap"].update(min=236.2), "cn_cap: min 236.2"),
    (lambda rows: rows["cn_cap"].update(max=286.0), "cn_cap: max 286.0"),
    (lambda rows: rows["cv_qmax"].pop("min"), "cv_qmax: no min"),
    (lambda rows: rows["cv_qmax"].update(max=2.0), "cv_qmax: has a max"),
    (lambda rows: rows["cv_ratio"].update(figure="cv_pair.cmax_ff"), "cv_ratio: judges cv_pair.cmax_ff"),
    (lambda rows: rows["band_loss_off"].update(figure="band_switch.loss_off_uw"), "band_loss_off: judges band_switch.loss"),
])
def test_a_row_off_its_derivation_is_reported(change, says):
    wanted = {"cn_cap": ("cn_mim", "cn_ff", 233.73, 285.67), "cv_qmax": ("cv_pair", "qmax_rel", 0.984, None),
              "cv_ratio": ("cv_pair", "ratio", 4.582, None),
              "band_loss_off": ("band_switch", "band_switch_loss.loss_off_uw", None, 28.73)}
    rows = {"cn_cap": {"name": "cn_cap", "figure": "cn_mim.cn_ff", "cell": "cn_mim", "min": 233.8, "max": 285.6},
            "cv_qmax": {"name": "cv_qmax", "figure": "cv_pair.qmax_rel", "cell": "cv_pair", "min": 0.99},
            "cv_ratio": {"name": "cv_ratio", "figure": "cv_pair.ratio", "cell": "cv_pair", "min": 4.59},
            "band_loss_off": {"name": "band_loss_off", "figure": "band_switch_loss.loss_off_uw", "cell": "band_switch",
                              "max": 28.73}}
    assert mismatches(rows, wanted) == []
    change(rows)
    assert any(problem.startswith(says) for problem in mismatches(rows, wanted)), mismatches(rows, wanted)


def test_the_tank_mims_take_the_tank_s_spread_and_cn_that_of_c_prime(table):
    wanted = fixed_mim_rows(table["sizing"])
    rows = spec_rows(CONFIG.read_text())
    assert mismatches(rows, wanted) == []
    assert wanted["c1_cap"][2:] == pytest.approx((50.38 * 0.89, 50.38 * 1.11), rel=1e-3)
    assert wanted["c2_cap"][2:] == pytest.approx((122.5 * 0.89, 122.5 * 1.11), rel=1e-3)
    for name, spread in (("c1_cap", CPRIME), ("c2_cap", CPRIME), ("cn_cap", TANK)):
        cell, figure, low, high = wanted[name]
        centre = (low + high) / 2
        swapped = {name: (cell, figure, centre * (1 - spread), centre * (1 + spread))}
        assert mismatches(rows, swapped), f"{name} held at +-{spread:.0%} is not reported"


def test_a_fixed_mim_row_just_past_its_limit_is_reported():
    wanted = {"c1_cap": ("c1_mim", "c1_ff", 44.84, 55.92)}
    row = {"name": "c1_cap", "figure": "c1_mim.c1_ff", "cell": "c1_mim", "min": 44.84, "max": 55.92}
    assert mismatches({"c1_cap": row}, wanted) == []
    for key, value in (("min", 44.83), ("max", 55.93), ("min", 45.30), ("max", 55.35)):
        assert mismatches({"c1_cap": dict(row, **{key: value})}, wanted) == [f"c1_cap: {key} {value} against the derived "
                                                                              f"{44.84 if key == 'min' else 55.92:.4g}"]
    assert mismatches({"c1_cap": dict(row, figure="c2_mim.c2_ff", cell="c2_mim")}, wanted)


def test_a_garbled_configuration_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        spec_rows("[[spec]\nname = 1")
    with pytest.raises(AssertionError, match="twice"):
        spec_rows('[[spec]]\nname = "a"\n[[spec]]\nname = "a"\n')


@pytest.mark.parametrize("change, says", [({"variant": "plain"}, "band switch"), ({"reading": "bias"}, "fixed reading")])
def test_a_table_without_the_band_switch_or_the_fixed_reading_is_refused(change, says):
    with pytest.raises(AssertionError, match=says):
        growth({"variant": "switched", "reading": "fixed", "sizing": {}} | change, None, "tt")
