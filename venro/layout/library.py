"""Sizes of the library's cells, shared by the layout generators and the schematic templates. Lengths are in um, currents in mA."""

import math
import tomllib
from pathlib import Path

from .magic import GeneratorError

# width of a guard ring's tap, li and metal1 track
RING_TRACK = 0.29

# the chosen sizing that the capacitive cells are drawn from, per side, in SI units and whole varactor fingers
SIZING = Path(__file__).resolve().parents[1] / "analysis" / "data" / "sizing.toml"
# the kit's typical MIM model: fF per um2 on the drawn sides, each grown by 0.15 um
MIM_PER_AREA = 2.0
MIM_GROWTH = 0.15
# sides of a square MIM unit that the kit's Magic generator draws
MIM_SIDES = (2.0, 30.0)
# the Cb DC block and each side of Cband are three equal units, a fixed bank of two bits
BLOCK_BITS = 2
BAND_BITS = 2
# the band switch is drawn in fingers of this width, as the sizing study models it
SWITCH_FINGER = 5.0
# the VCO device of the sizing study, in fingers of this width
DEVICE_FINGER = 5.0


def mim_side(farads):
    """The side of the square MIM unit, to 0.01 um, that the typical model gives farads for."""
    side = round(math.sqrt(farads * 1e15 / MIM_PER_AREA) - MIM_GROWTH, 2)
    if not MIM_SIDES[0] <= side <= MIM_SIDES[1]:
        raise GeneratorError(f"sizing: a MIM unit of {farads * 1e15:.4g} fF needs a side of {side:g} um, outside the "
                             f"{MIM_SIDES[0]:g} to {MIM_SIDES[1]:g} um that the kit's generator draws")
    return side


def sizing(path=SIZING):
    """The sized entries of the sizing study's table, or a GeneratorError that names what is wrong with it."""
    try:
        table = tomllib.loads(Path(path).read_text())["sizing"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise GeneratorError(f"sizing: {path} gives no [sizing] table ({error})") from None
    found = {}
    for name in ("Cv_fingers", "Cb_fingers", "Cdc", "Cn", "C1_mim", "C2", "Cband", "switch_width", "width", "current"):
        value = table.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise GeneratorError(f"sizing: {name} in {path} is {value!r}, not a positive number")
        found[name] = value
    return found


def fixed_mim(farads):
    """A fixed bank of one square unit that the typical model gives farads for, with its two plates as ports."""
    side = mim_side(farads)
    return {"unit_width": side, "unit_length": side, "bits": 1, "switched": 0, "dummies": 0,
            "switch_width": 5.0, "switch_length": 0.15, "switch_fingers": 2}


_SIZED = sizing()


def tail_unit_ma(path=SIZING, units=31):
    """One unit of the tail DAC in mA: the sizing's device current flows in both devices, and the DAC's units share it."""
    try:
        current = tomllib.loads(Path(path).read_text())["sizing"]["current"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise GeneratorError(f"sizing: {path} gives no current in its [sizing] table ({error})") from None
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not current > 0:
        raise GeneratorError(f"sizing: current in {path} is {current!r}, not a positive number")
    return round(2 * current * 1e3 / units, 4)

CELLS = {
    "ring_ptap": {"width": 5.0, "height": 5.0},
    "ring_ntap": {"width": 5.0, "height": 5.0},
    "ring_dnw": {"width": 5.0, "height": 5.0},
    # current is the DC current of each device, which the wiring is sized for
    "pair_nr": {"width": 5.0, "length": 0.15, "fingers": 16, "islands": 4, "dummies": 1, "current": 2.35},
    # a cross-coupled pair at the sizing's device current, fingers per device; current is the tail, which the pair
    # can steer whole into either device, so each device's wiring is sized for all of it. The devices are low-threshold
    # and longer than the sizing's, with 7.5 times its gate area, to meet the pair's Vgs and offset rows at the sizing's gm
    "pair_cc": {"width": DEVICE_FINGER, "length": 0.45, "fingers": 40, "dummies": 1,
                "current": round(2 * _SIZED["current"] * 1e3, 4), "model": "nfet_01v8_lvt"},
    # varactors: finger width and length, fingers per half, dummy fingers at each end, and the net of each half's
    # gate (c0) and well (c1); halves with one well net share an n-well
    "varactor_array": {"width": 10.0, "length": 0.5, "fingers": 4, "dummies": 1,
                       "c0a": "c0a", "c1a": "c1a", "c0b": "c0b", "c1b": "c1b"},
    # MIM banks: unit size, bits, whether each branch has a switch, dummy rings, and the switch of the LSB branch
    # (finger width and length, fingers), doubled for each bit above it
    "mim_bank": {"unit_width": 10.0, "unit_length": 10.0, "bits": 2, "switched": 1, "dummies": 1,
                 "switch_width": 5.0, "switch_length": 0.15, "switch_fingers": 28},
    # the macro's varactors and MIMs, sized by the sizing study
    "cv_pair": {"width": 10.0, "length": 0.5, "fingers": _SIZED["Cv_fingers"], "dummies": 1,
                "c0a": "outp", "c1a": "vtune", "c0b": "outn", "c1b": "vtune"},
    "cb_varactor": {"width": 10.0, "length": 0.5, "fingers": _SIZED["Cb_fingers"], "dummies": 1,
                    "c0a": "cbp", "c1a": "band", "c0b": "cbn", "c1b": "band",
                    "block_unit_width": mim_side(_SIZED["Cdc"] / (2 ** BLOCK_BITS - 1)),
                    "block_unit_length": mim_side(_SIZED["Cdc"] / (2 ** BLOCK_BITS - 1)), "block_bits": BLOCK_BITS},
    # the band switch: each side's Cband, the switch in fingers, the inverter that drives its gate from band, and the
    # divider from band to whose tap the returns tie the terminals, in ohms of xhigh_po at the kit's body width
    "band_switch": {"unit_width": mim_side(_SIZED["Cband"] / (2 ** BAND_BITS - 1)),
                    "unit_length": mim_side(_SIZED["Cband"] / (2 ** BAND_BITS - 1)), "bits": BAND_BITS,
                    "switch_width": SWITCH_FINGER, "switch_length": 0.15,
                    "switch_fingers": round(_SIZED["switch_width"] * 1e6 / SWITCH_FINGER),
                    "inverter_nfet_width": 1.0, "inverter_pfet_width": 2.0, "inverter_length": 0.15,
                    "divider_upper": 8e3, "divider_lower": 10e3, "divider_width": 0.69},
    # bias resistors: value in ohms and the kit's body width; the gate bias Rg, the band switch's returns with a high_po
    # trim of trim ohms in series, which flattens their temperature curve, and a leg of the dividers that hold cbp and
    # cbn at mid-supply
    "res_bias_gate": {"ohms": 10e3, "width": 0.69},
    "res_bias_band": {"ohms": 16.6e3, "width": 0.69, "trim": 4.3e3},
    "res_bias_mid": {"ohms": 200e3, "width": 0.69},
    "cn_mim": fixed_mim(_SIZED["Cn"]),
    "c1_mim": fixed_mim(_SIZED["C1_mim"]),
    "c2_mim": fixed_mim(_SIZED["C2"]),
    # the tail DAC: its mirror array as mirror_cc, an on and a dump switch a bit of switch_width a finger and a finger an
    # LSB unit, and an inverter a bit for the dump switch's gate
    "tail_dac": {"unit_width": 6.0, "unit_length": 1.0, "unit_fingers": 4, "unit_ratios": [1, 1, 2, 4, 8, 16],
                 "unit_rows": 4, "unit_pattern": "centroid", "unit_current": tail_unit_ma(),
                 "switch_width": 3.0, "switch_length": 0.15,
                 "inverter_nfet_width": 1.0, "inverter_pfet_width": 2.0, "inverter_length": 0.15},
    # the tail DAC's mirror: a unit of fingers of width by length, the units of each group with the reference first,
    # active rows, the placement rule or a grid of groups, and the unit current in mA
    "mirror_cc": {"width": 6.0, "length": 1.0, "fingers": 4, "ratios": [1, 1, 2, 4, 8, 16], "rows": 4, "pattern": "centroid",
                  "current": tail_unit_ma()},
}


def sizes(cell, overrides=None):
    """The cell's sizes, with overrides applied. An unknown name is refused."""
    found = dict(CELLS[cell])
    for key, value in (overrides or {}).items():
        if key not in found:
            raise GeneratorError(f"{key}: {cell} has no such size (it has {', '.join(found)})")
        found[key] = value
    return found


def length_nm(name, value, minimum=0):
    """A length in um as whole nanometres on the manufacturing grid."""
    number = _number(name, value)
    nm = round(number * 1000)
    if abs(nm - number * 1000) > 1e-6 or nm % 5:
        raise GeneratorError(f"{name}: {value} um is off the 5 nm grid")
    if nm < minimum:
        raise GeneratorError(f"{name}: {value} um is below the minimum of {minimum / 1000:g} um")
    return nm


def count(name, value, minimum=0):
    number = _number(name, value)
    if number != int(number):
        raise GeneratorError(f"{name}: {value} is not a whole number")
    if number < minimum:
        raise GeneratorError(f"{name}: {value} is below the minimum of {minimum}")
    return int(number)


def current_ma(name, value):
    return float(_number(name, value))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise GeneratorError(f"{name}: {value!r} is not a number")
    if value != value or value in (float("inf"), float("-inf")):
        raise GeneratorError(f"{name}: {value!r} is not a finite number")
    if value < 0:
        raise GeneratorError(f"{name}: {value} is negative")
    return value
