import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from venro.analysis import devices, sizing
from venro.layout import library, mim
from venro.measure import loss

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "band_switch.sp"
LOSS_BENCH = ROOT / "benches" / "band_switch_loss.sp"
CELLS = ROOT / "cells"
VDD = 1.8
ON_HERTZ = 1.8e9
OFF_HERTZ = 2.6e9
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|unable to open|could not find|unknown subckt|"
                   r"no such vector|can't evaluate|measure .* failed")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The hand figure leaves out the model's temperature terms (its tnom is 30 C), the smoothing of Vgsteff and
# the narrow-width and DIBL terms of Vth, which are each well under 1 % here, so 10 % catches a factor of 2.
RON_TOLERANCE = 0.10
VTH_TOLERANCE = 0.02
# On the schematic the one switch instance has ta as its drain, and the kit's model then splits the series
# resistance 1.52 to 1.64 ohm between the sides with the same sum, so each side's Q takes 8 % and the
# two sides together 1 %.
Q_SIDE = 0.08
Q_BOTH = 0.01
# the stand-in is linear, so only the transient's integration separates the bench from the nodal solution
STAND_IN_LOSS = 2e-3
# ideal parts of the stand-in cell, with unequal sides so that an exchange of the sides shows
STAND_IN = {"cp": 2.0e-12, "cn": 2.3e-12, "cterm": 120e-15, "ron": 3.0, "roff": 1e12, "ret": 20e3}

# corner shifts in the kit's parameter expressions, all zero at tt
AT_TT = {"sw_activecd": 0.0, "sw_polycd": 0.0}
BOLTZMANN_V = 8.617333e-5
INTRINSIC_CM3 = 1.45e10
VACUUM = 8.8541878e-12


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A", "libs.tech", "combined", *parts)
    assert path.is_file(), f"{path} does not exist"
    return path


def simulate(folder, body):
    """ngspice at tt and 27 C with the kit's models; the output, or a failure with its errors."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(f"* band switch\n.lib {kit_file('sky130.lib.spice')} tt\n.temp 27\n.param vdd={VDD}\n"
                                   f"{body}\n.end\n")
    done = subprocess.run([program, "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    assert done.returncode == 0 and not errors, f"ngspice failed (exit {done.returncode}): {errors[:3]}"
    return done.stdout


def printed(text):
    """Every value printed as 'name = number', by print or by meas, a list for each name in the order printed."""
    found = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})(?:\s|$)", text):
        found.setdefault(name, []).append(float(value))
    return found


def bench(folder, netlist, deck=BENCH):
    """The output of a band switch bench on a netlist that defines the cell."""
    return simulate(folder, netlist + "\n" + deck.read_text().split("\n", 1)[1])


def schematic(cell):
    """A cell's schematic with those of the project's cells that it instantiates."""
    path = CELLS / f"{cell}.spice"
    assert path.is_file(), f"{path} does not exist"
    text = path.read_text()
    parts = [text]
    for line in text.splitlines():
        if line[:1].lower() == "x":
            name = [token for token in line.split()[1:] if "=" not in token][-1]
            if name != cell and (CELLS / f"{name}.spice").is_file():
                parts.append(schematic(name))
    return "\n".join(parts)


def switch_line():
    """The series switch of the band_switch schematic as (model, parameters)."""
    lines = [line.split() for line in (CELLS / "band_switch.spice").read_text().splitlines()
             if line.lower().startswith("xswitch ")]
    assert len(lines) == 1, "the band_switch schematic has no single Xswitch"
    tokens = lines[0]
    return tokens[5], dict(token.split("=") for token in tokens[6:])


def kit_value(text):
    """A model parameter as a number; a kit expression may only add a corner shift that is zero at tt."""
    text = text.strip()
    if re.fullmatch(NUMBER, text):
        return float(text)
    match = re.fullmatch(rf"\{{({NUMBER})[-+](\w+)\}}", text)
    assert match and match[2] in AT_TT, f"the kit's value {text} is no number at tt"
    return float(match[1]) + AT_TT[match[2]]


def kit_bins(model):
    """The subcircuit of a kit device and the parameters of each of its .model bins, as text."""
    text = kit_file("continuous", "models_fet.spice").read_text()
    match = re.search(rf"(?ms)^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text)
    assert match, f"the kit has no subcircuit {model}"
    body = match.group(0)
    bins = []
    for block in re.split(r"(?m)^\.model\s+", body)[1:]:
        continued = " ".join(line[1:] for line in block.splitlines()[1:] if line.startswith("+"))
        bins.append({key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", continued)})
    assert bins, f"{model} holds no .model"
    return body, bins


def hand_on_resistance(model, width_um, length_um, fingers, vgs):
    """Ron at vds = 0 and vbs = 0 from the BSIM4 parameters of the kit's bin, in ohms, with the threshold.

    Ron = Leff / (nf Weff mueff Coxe Vgst) + Rds + 2 rsh nrd, with the binned parameters P0 + PL/Leff + PW/Weff
    + PP/(Leff Weff) in metres, Vth = VTH0 + K1 (sqrt(1 + LPE0/Leff) - 1) sqrt(phis) + K3 TOXE phis/(Weff + W0),
    mueff = U0 / (1 + UA E + UB E^2) with E = (Vgst + 2 Vth)/TOXE (mobMod 0), Rds = RDSW / (1 + PRWG Vgst)
    / (1e6 Weff)^WR / nf (rdsMod 0), and the diffusion's rsh and nrd from the kit's subcircuit.
    """
    body, bins = kit_bins(model)
    length, finger = length_um * 1e-6, width_um * 1e-6 / fingers
    chosen = [entry for entry in bins if kit_value(entry["lmin"]) <= length < kit_value(entry["lmax"])
              and kit_value(entry["wmin"]) <= finger < kit_value(entry["wmax"])]
    assert len(chosen) == 1, f"{len(chosen)} bins of {model} hold L {length_um} um and W {finger * 1e6} um"
    entry = chosen[0]
    leff = length - 2 * kit_value(entry["lint"])
    weff = finger - 2 * kit_value(entry["wint"])
    assert kit_value(entry["binunit"]) == 2 and int(kit_value(entry["mobmod"])) == 0 \
        and int(kit_value(entry["rdsmod"])) == 0, "the bin is not binned in metres with mobMod 0 and rdsMod 0"

    def binned(name):
        value = kit_value(entry[name])
        for prefix, scale in (("l", leff), ("w", weff), ("p", leff * weff)):
            value += kit_value(entry.get(prefix + name, "0")) / scale
        return value

    toxe = kit_value(entry["toxe"])
    thermal = BOLTZMANN_V * 300.15
    surface = 0.4 + thermal * math.log(kit_value(entry["ndep"]) / INTRINSIC_CM3)
    threshold = (binned("vth0") + binned("k1") * (math.sqrt(1 + kit_value(entry["lpe0"]) / leff) - 1) * math.sqrt(surface)
                 + kit_value(entry["k3"]) * toxe * surface / (weff + kit_value(entry["w0"])))
    overdrive = vgs - threshold
    field = (overdrive + 2 * threshold) / toxe
    mobility = binned("u0") / (1 + binned("ua") * field + binned("ub") * field**2)
    oxide = kit_value(entry["epsrox"]) * VACUUM / toxe
    channel = leff / (fingers * weff * mobility * oxide * overdrive)
    series = kit_value(entry["rdsw"]) / (1 + kit_value(entry["prwg"]) * overdrive) \
        / (1e6 * weff)**kit_value(entry["wr"]) / fingers

    sheet = re.search(rf"swx_nrds\s*=\s*\{{({NUMBER})\*nf/w\+({NUMBER})\}}", body)
    squares = re.search(rf"\bnrd\s*=\s*\{{({NUMBER})/w\}}", body)
    assert sheet and squares, f"the diffusion resistance of {model} was not found"
    diffusion = 2 * (float(sheet[1]) * fingers / width_um + float(sheet[2])) * float(squares[1]) / width_um
    return channel + series + diffusion, threshold


def mim_farads(width_um, length_um):
    """The kit's MIM capacitance from its nominal parameters, area with each side grown."""
    text = kit_file("continuous", "parameters_cap_nom.spice").read_text()
    area = re.search(rf"sw_cap_mim_ca\s*=\s*\{{\s*({NUMBER})", text)
    grow = re.search(rf"sw_cap_mim_dw\s*=\s*\{{\s*({NUMBER})", text)
    assert area and grow, "the kit's MIM parameters were not found"
    grown = float(grow[1]) * 1e6
    return float(area[1]) * (width_um + grown) * (length_um + grown)


@pytest.fixture(scope="module")
def simulated_on_resistance(tmp_path_factory):
    """Ron and Vth of the schematic's switch from the kit's model, gate at vdd, terminals at 0 V stepped by 1 mV."""
    model, parameters = switch_line()
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    body = "\n".join([f"vg g 0 {VDD:g}", "vd d 0 dc 0", "vs s 0 dc 0", f"xon d g s 0 {model} {values}", ".control",
                      "op", f"let vth = @m.xon.m{model}[vth]", "print vth",
                      "dc vd -1e-3 1e-3 2e-3", "let ron = 2e-3 / (i(vs)[1] - i(vs)[0])", "print ron", ".endc"])
    found = printed(simulate(tmp_path_factory.mktemp("ron"), body))
    return found["ron"][0], found["vth"][0]


def test_the_switch_on_resistance_follows_the_kit_s_parameters(simulated_on_resistance):
    model, parameters = switch_line()
    hand, threshold = hand_on_resistance(model, float(parameters["w"]), float(parameters["l"]), int(parameters["nf"]), VDD)
    ron, vth = simulated_on_resistance
    print(f"\nswitch at tt, vgs {VDD} V: Ron by hand {hand:.4f} ohm, simulated {ron:.4f} ohm ({hand / ron - 1:+.1%}); "
          f"Vth by hand {threshold:.4f} V, model {vth:.4f} V")
    assert hand == pytest.approx(ron, rel=RON_TOLERANCE)
    assert threshold == pytest.approx(vth, abs=VTH_TOLERANCE)


def test_the_bench_s_q_on_the_schematic_follows_ron_and_cband(tmp_path, simulated_on_resistance):
    sizes = library.CELLS["band_switch"]
    cband = (2 ** sizes["bits"] - 1) * mim_farads(sizes["unit_width"], sizes["unit_length"])
    ron, _ = simulated_on_resistance
    hand = 1 / (2 * math.pi * ON_HERTZ * cband * ron / 2)
    found = printed(bench(tmp_path, schematic("band_switch")))
    sides = found["q_on"]
    both = 1 / (2 * math.pi * ON_HERTZ * cband * sum(found["rs_on_ohm"]) / 2)
    print(f"\nschematic at tt, 1.8 GHz: Q {sides[0]:.3f} and {sides[1]:.3f}, Rs {found['rs_on_ohm'][0]:.4f} and "
          f"{found['rs_on_ohm'][1]:.4f} ohm, C {found['c_on_ff'][0]:.2f} fF; by hand from Ron {ron:.4f} ohm and "
          f"Cband {cband * 1e15:.2f} fF, Q {hand:.3f}; from both sides' Rs {both:.3f}")
    assert len(sides) == 2
    assert sides == pytest.approx([hand] * 2, rel=Q_SIDE)
    assert both == pytest.approx(hand, rel=Q_BOTH)
    assert found["c_on_ff"] == pytest.approx([cband * 1e15] * 2, rel=Q_BOTH)


def stand_in_netlist(values):
    """band_switch of ideal parts: a switch that is on below a band of 0.6 V, the gate falling 1.5 V per V of band.

    The switch is a conductance set by the gate, since ngspice's sw element stays open in AC after an operating point.
    """
    return "\n".join([
        ".subckt band_switch outp outn band vdd vss",
        f"cp outp ta {values['cp']:g}", f"cn outn tb {values['cn']:g}",
        f"cta ta vss {values['cterm']:g}", f"ctb tb vss {values['cterm']:g}",
        f"rreta ta band {values['ret']:g}", f"rretb tb band {values['ret']:g}",
        "bgate gate vss v = max(0, v(vdd) - 1.5 * v(band))",
        f"bswitch ta tb i = (v(ta) - v(tb)) * (v(gate) > {VDD / 2:g} ? {1 / values['ron']:.10g} : {1 / values['roff']:.10g})",
        ".ends band_switch"])


def stand_in_sides(values, hertz, switch_ohm):
    """Admittance into outp and outn, driven at +1 and -1 with band at AC ground, by nodal analysis."""
    s = 2j * math.pi * hertz
    ground = s * values["cterm"] + 1 / values["ret"]
    bridge = 1 / switch_ohm
    matrix = np.array([[s * values["cp"] + ground + bridge, -bridge], [-bridge, s * values["cn"] + ground + bridge]])
    drive = np.array([s * values["cp"] * 1.0, s * values["cn"] * -1.0])
    terminal_a, terminal_b = np.linalg.solve(matrix, drive)
    return s * values["cp"] * (1.0 - terminal_a) / 1.0, s * values["cn"] * (-1.0 - terminal_b) / -1.0


def test_the_bench_reads_an_ideal_stand_in_as_nodal_analysis_does(tmp_path):
    values = STAND_IN
    found = printed(bench(tmp_path / "ac", stand_in_netlist(values)))
    text = bench(tmp_path / "loss", stand_in_netlist(values), LOSS_BENCH)
    on = stand_in_sides(values, ON_HERTZ, values["ron"])
    off = stand_in_sides(values, OFF_HERTZ, values["roff"])
    omega_on, omega_off = 2 * math.pi * ON_HERTZ, 2 * math.pi * OFF_HERTZ
    impedance = [1 / admittance for admittance in on]
    wanted = {"c_on_ff": [-1e15 / (omega_on * z.imag) for z in impedance],
              "q_on": [-z.imag / z.real for z in impedance],
              "rs_on_ohm": [z.real for z in impedance],
              "c_off_ff": [1e15 * y.imag / omega_off for y in off],
              "loss_off_uw": [1e6 * sizing.DESIGN_SWING**2 / 2 * y.real for y in off]}
    sides = loss.losses(text)
    power = [sides[side] * 1e6 for side in loss.SIDES]
    print(f"\nstand-in: c_on {found['c_on_ff']} fF, q_on {found['q_on']}, c_off {found['c_off_ff']} fF, "
          f"loss {power} uW, threshold {found['threshold_v']} V; by hand {wanted}")
    for name in ("c_on_ff", "q_on", "rs_on_ohm", "c_off_ff"):
        assert found[name] == pytest.approx(wanted[name], rel=1e-4), name
    assert power == pytest.approx(wanted["loss_off_uw"], rel=STAND_IN_LOSS)
    assert found["threshold_v"] == pytest.approx([VDD / 2 / 1.5], abs=2e-3)


def test_the_deck_drives_the_sizing_s_swing_about_the_loss_table_s_level():
    text = LOSS_BENCH.read_text()
    sources = {name: [float(value) for value in found] for name, *found in re.findall(
        rf"(?m)^(v[pn]) out[pn] 0 dc ({NUMBER}) sin\(({NUMBER}) ({NUMBER}) ({NUMBER})g\)$", text)}
    level, swing, hertz = devices.LOSS_LEVEL_V, sizing.DESIGN_SWING, devices.LOSS_HERTZ
    assert sources == {"vp": pytest.approx([level, level, swing, hertz / 1e9]),
                       "vn": pytest.approx([level, level, -swing, hertz / 1e9])}
    span = devices.WINDOW_CYCLES / hertz
    windows = re.findall(r"integ power_[pn] from=(\d+)n to=(\d+)n", text)
    assert len(windows) == 4
    for start, stop in windows:
        assert (int(stop) - int(start)) * 1e-9 == pytest.approx(span)
    assert [float(value) for value in re.findall(r"energy_[pn]_\d / (\S+)", text)] == pytest.approx([span] * 4)
    assert "vband band 0 {vdd}" in text
    text = BENCH.read_text()
    assert f"ac lin 1 {ON_HERTZ / 1e9:g}g" in text and f"ac lin 1 {OFF_HERTZ / 1e9:g}g" in text


def divider_ratio():
    upper, lower = (leg.ohms for leg in mim.divider_sizes())
    return lower / (upper + lower), upper + lower


@pytest.mark.parametrize("band", [0.0, VDD])
def test_the_terminals_sit_at_the_divider_s_tap(tmp_path, band):
    # operating point of the schematic against the divider's ratio and current from the kit's sheet and head values
    ratio, ohms = divider_ratio()
    text = simulate(tmp_path, schematic("band_switch") + "\n" + "\n".join([
        "vp outp 0 1.0", "vn outn 0 1.0", f"vband band 0 {band:g}", "vsupply vdd 0 {vdd}",
        "xdut outp outn band vdd 0 band_switch", ".control", "op",
        "let level_a = v(xdut.ta)", "let level_b = v(xdut.tb)", "let level_tap = v(xdut.tap)", "let band_a = -i(vband)",
        "print level_a level_b level_tap band_a", ".endc"]))
    found = printed(text)
    level = band * ratio
    print(f"\nband {band:g} V: ta {found['level_a']} V, tb {found['level_b']} V, by hand {level:.4f} V; "
          f"band current {found['band_a'][0] * 1e6:.2f} uA, by hand {band / ohms * 1e6:.2f} uA")
    for name in ("level_a", "level_b", "level_tap"):
        assert found[name] == [pytest.approx(level, abs=0.02 * VDD)]
    assert found["band_a"] == [pytest.approx(band / ohms, rel=0.05, abs=1e-7)]


def test_the_tap_keeps_the_off_terminals_inside_the_device_s_range():
    # each off terminal carries about 0.9 of its output's swing; at the sizing's design swing it stays above ground and
    # within the 1.95 V that the kit states for a 1.8 V device
    ratio, _ = divider_ratio()
    level, swing = VDD * ratio, 0.9 * sizing.DESIGN_SWING
    assert level - swing > 0.1
    assert level + swing < 1.95 - 0.1
