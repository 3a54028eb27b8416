import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from venro.layout import library

ROOT = Path(__file__).resolve().parents[1]
HERTZ = 2.6e9
Q_MIN = 40
# the kit's section with typical transistors and the highest MIM capacitance
MIM_HIGH = "hh"
BANKS = ["mim_bank"]


def corners():
    found = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())["corner"]
    assert len(found) == 5
    return found


def run(tmp_path, name, section, temp, body, names, analysis="op"):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    deck = tmp_path / f"{name}.sp"
    deck.write_text("\n".join([f"* {name}", f'.lib "{root}/sky130A/libs.tech/combined/sky130.lib.spice" {section}', f".temp {temp:g}",
                               *body, ".control", analysis, *[f"print {value}" for value in names.values()],
                               ".endc", ".end", ""]))
    done = subprocess.run([program, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
    found = {}
    for key, value in names.items():
        match = re.search(rf"^{re.escape(value)} = (\S+)", done.stdout, re.M)
        assert match, f"ngspice printed no {value}: {done.stdout[-1500:]}{done.stderr[-1500:]}"
        found[key] = float(match[1])
    return found


def switch_lines(switches):
    lines = []
    for name, (cell, fingers) in switches.items():
        sizes = library.CELLS[cell]
        lines += [f"vg_{name} g_{name} 0 dc {{vdd}}", f"vd_{name} d_{name} 0 dc 0.01",
                  f"x_{name} d_{name} g_{name} 0 0 sky130_fd_pr__nfet_01v8 w={sizes['switch_width'] * fingers:g} "
                  f"l={sizes['switch_length']:g} nf={fingers}"]
    return lines


@pytest.fixture(scope="module")
def on_resistance(tmp_path_factory):
    """Ohms of each bank's LSB switch at each corner, as drawn and with two fingers fewer, at 10 mV across it."""
    folder = tmp_path_factory.mktemp("switch")
    counts = {(cell, label): library.CELLS[cell]["switch_fingers"] - (2 if label == "fewer" else 0) for cell in BANKS for label in ("drawn", "fewer")}
    found = {}
    for corner in corners():
        body = [f".param vdd={corner['vdd']:g}", *switch_lines({f"{cell}_{label}": (cell, fingers) for (cell, label), fingers in counts.items()})]
        names = {key: f"0.01/(-i(vd_{key[0]}_{key[1]}))" for key in counts}
        for (cell, label), ohms in run(folder, corner["name"], corner["process"], corner["temp"], body, names).items():
            found[(cell, label, corner["name"])] = ohms
    return found


@pytest.fixture(scope="module")
def unit_farads(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mim")
    body, names = [], {}
    for cell in BANKS:
        sizes = library.CELLS[cell]
        body += [f"v_{cell} a_{cell} 0 dc 0 ac 1", f"x_{cell} a_{cell} 0 sky130_fd_pr__cap_mim_m3_1 w={sizes['unit_width']:g} l={sizes['unit_length']:g}"]
        names[cell] = f"imag(-i(v_{cell}))/(2*pi*1e7)"
    return {section: run(folder, f"mim_{section}", section, 27, body, names, "ac lin 1 10meg 10meg") for section in ("tt", MIM_HIGH)}


def quality(ohms, farads):
    return 1 / (2 * math.pi * HERTZ * ohms * farads)


@pytest.mark.parametrize("cell", BANKS)
def test_every_branch_keeps_q_40_at_every_corner(cell, on_resistance, unit_farads):
    # branch n has 2^n units behind 2^n times the LSB's fingers, so each branch has the LSB's Q
    worst = max(on_resistance[(cell, "drawn", corner["name"])] for corner in corners())
    ohms = " ".join(f"{corner['name']} {on_resistance[(cell, 'drawn', corner['name'])]:.2f}" for corner in corners())
    print(f"\n{cell}: LSB switch ohms {ohms}; unit fF tt {unit_farads['tt'][cell] * 1e15:.2f} {MIM_HIGH} "
          f"{unit_farads[MIM_HIGH][cell] * 1e15:.2f}; worst Q {quality(worst, unit_farads[MIM_HIGH][cell]):.1f}, "
          f"tt Q {quality(on_resistance[(cell, 'drawn', 'tt')], unit_farads['tt'][cell]):.1f}")
    assert quality(worst, unit_farads[MIM_HIGH][cell]) >= Q_MIN
    assert unit_farads[MIM_HIGH][cell] > unit_farads["tt"][cell]


@pytest.mark.parametrize("cell", BANKS)
def test_two_fingers_fewer_would_miss_q_40(cell, on_resistance, unit_farads):
    worst = max(on_resistance[(cell, "fewer", corner["name"])] for corner in corners())
    print(f"\n{cell}: {library.CELLS[cell]['switch_fingers'] - 2} fingers, worst Q {quality(worst, unit_farads[MIM_HIGH][cell]):.1f}")
    assert quality(worst, unit_farads[MIM_HIGH][cell]) < Q_MIN


def test_the_worst_corner_is_found_in_either_order():
    values = {"tt": 12.7, "hot": 14.9, "cold": 9.8}
    for ordered in (values, dict(reversed(values.items()))):
        assert max(ordered.values()) == 14.9
        assert quality(max(ordered.values()), 86.97e-15) < quality(min(ordered.values()), 86.97e-15)


def test_the_mim_unit_matches_the_device_table(unit_farads):
    # the device table holds a 10 um by 10 um unit at the kit's high section
    table = tomllib.loads((ROOT / "venro" / "analysis" / "data" / "devices.toml").read_text())["mim"]
    assert (table["width_um"], table["length_um"]) == (10, 10)
    sizes = library.CELLS["mim_bank"]
    assert (sizes["unit_width"], sizes["unit_length"]) == (10, 10)
    high = next(row for row in table["rows"] if row["cap"] == "high")
    assert unit_farads[MIM_HIGH]["mim_bank"] * 1e15 == pytest.approx(high["unit_ff"], rel=1e-4)


def test_a_missing_ngspice_result_fails(tmp_path):
    with pytest.raises(AssertionError, match="printed no"):
        run(tmp_path, "broken", "tt", 27, ["v1 a 0 dc 1", "r1 a 0 1k"], {"missing": "v(nowhere)"})
