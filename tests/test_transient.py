import math
import os
import re
import shutil
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

import venro.analysis
from venro.analysis import devices, roots, sizing, transient
from venro.measure import MeasureError

TABLE = devices.load()
POINTER = Path(__file__).parent / "cases" / "sizing" / "switched_pointer.toml"
SIZING = transient.read_sizing(POINTER)[0]
WIRING = {"cv_fixed": 5e-15, "cv_per_finger": 2e-15, "cb_gate": 19e-15, "cb_mid": 25e-15, "cn_fixed": 8e-15,
          "band_top": 80e-15, "band_terminal": 16e-15}
ZERO = {name: 0.0 for name in transient.WIRING}
HERTZ = 2e9
TONE = 2.5e9


def ngspice(folder, deck):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    (folder / ".spiceinit").write_text(transient.SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run([program, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = done.stdout + done.stderr
    errors = [match.group(0).strip() for match in devices.ERROR.finditer(text)]
    assert done.returncode == 0 and not errors, f"ngspice failed (exit {done.returncode}): {errors[:3]}"
    return text


def printed(text, name):
    values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def entries(values):
    return "\n".join(f"{name} = {value!r}" for name, value in values.items())


def netlist(run, wiring=WIRING, values=SIZING):
    """Element lines of the deck with the parameters of run.inc put in, by name: (nodes, value or model)."""
    include = transient.include(values, TABLE, run, wiring)
    parameters = {name: value for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", include)}
    found = {}
    for line in transient.BENCH.read_text().splitlines():
        if not line or line[0] in "*.+" or line[0].isspace():
            continue
        line = re.sub(r"\{(\w+)\}", lambda match: parameters[match.group(1)], line)
        fields = line.split()
        found[fields[0]] = fields[1:]
    return found, include


# sizing files

def test_the_pointer_sizing_is_read():
    values, source = transient.read_sizing(POINTER)
    assert values["Cband"] == 2.66e-12 and values["switch_width"] == 8e-4 and values["Cv_fingers"] == 32
    assert source.endswith("switched_pointer.toml, status pointer")


def test_a_variant_inside_the_sizing_table_is_read(tmp_path):
    path = tmp_path / "inside.toml"
    path.write_text(f'[sizing]\nvariant = "switched"\n{entries(SIZING)}\n')
    assert transient.read_sizing(path)[0] == SIZING


@pytest.mark.parametrize("head, message", [
    ('variant = "plain"\n', "holds a sizing of the plain variant, and the bench deck holds the switched one"),
    ('variant = "capacitive"\n', "of the capacitive variant"),
    ("", "holds no variant, and the bench deck holds the switched one"),
])
def test_a_sizing_file_of_another_variant_is_refused(tmp_path, head, message):
    path = tmp_path / "other.toml"
    path.write_text(f"{head}[sizing]\n{entries(SIZING)}\n")
    with pytest.raises(ValueError, match=message):
        transient.read_sizing(path)


def test_a_sizing_file_without_the_band_switch_is_refused(tmp_path):
    plain = {name: value for name, value in SIZING.items() if name not in ("Cband", "switch_width")}
    path = tmp_path / "unswitched.toml"
    path.write_text(f'variant = "switched"\n[sizing]\n{entries(plain)}\n')
    with pytest.raises(ValueError, match="the sizing misses Cband, switch_width, which the switched variant needs"):
        transient.read_sizing(path)
    path.write_text(f'variant = "switched"\n[sizing]\n{entries(SIZING | {"Cstep": 7e-14})}\n')
    with pytest.raises(ValueError, match="holds Cstep, which the switched variant does not have"):
        transient.read_sizing(path)


def test_a_garbled_absent_or_wrongly_biased_sizing_file_is_refused(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("L1 = = 2e-9\n")
    with pytest.raises(ValueError, match="does not parse"):
        transient.read_sizing(bad)
    with pytest.raises(ValueError, match="no sizing file at"):
        transient.read_sizing(tmp_path / "absent.toml")
    biased = tmp_path / "biased.toml"
    biased.write_text(f'variant = "switched"\n[sizing]\n{entries(SIZING)}\n[bias]\ncb_low_band_volts = 0.6\n')
    with pytest.raises(ValueError, match="at 0.6 V in the low band, and the deck at 0.9 V"):
        transient.read_sizing(biased)


@pytest.mark.parametrize("change, message", [
    ({"Cdc": -1e-12}, "Cdc must be a positive number"),
    ({"Cband": float("nan")}, "Cband must be a positive number"),
    ({"switch_width": 0.0}, "switch_width must be a positive number"),
    ({"switch_width": 802.5e-6}, "802.5 um band switch is not a whole number of 5 um fingers"),
    ({"Cb_fingers": 12.5}, "Cb_fingers must be a whole number"),
    ({"Cv_fingers": 0}, "Cv_fingers must be a whole number"),
    ({"width": "160u"}, "width must be a positive number"),
])
def test_garbled_sizing_fails(change, message):
    with pytest.raises(ValueError, match=message):
        transient.checked_sizing(SIZING | change)


# wiring

@pytest.mark.parametrize("change, message", [
    ({"band_top": None}, "the wiring misses band_top"),
    ({"cb_mid": -1e-15}, "wiring cb_mid must be a capacitance of 0 F or more"),
    ({"cn_fixed": float("inf")}, "wiring cn_fixed must be"),
    ({"cv_fixed": "5f"}, "wiring cv_fixed must be"),
])
def test_garbled_wiring_fails(change, message):
    wiring = {name: value for name, value in (WIRING | change).items() if value is not None}
    with pytest.raises(ValueError, match=message):
        transient.checked_wiring(wiring)


def test_zero_wiring_is_taken_and_other_figures_are_left():
    assert transient.checked_wiring(ZERO | {"cn_ratio": 1.05}) == ZERO


def test_missing_wiring_fails_with_a_message(monkeypatch, capsys):
    monkeypatch.delattr(venro.analysis, "parasitics", raising=False)
    monkeypatch.setitem(sys.modules, "venro.analysis.parasitics", None)
    with pytest.raises(ValueError, match="venro.analysis.parasitics does not import"):
        transient.load_wiring()
    assert transient.main(["--sizing", str(POINTER), "--corners", "tt"]) == 1
    assert "the extracted wiring cannot be read" in capsys.readouterr().err


def test_wiring_without_its_data_file_fails(monkeypatch, capsys):
    def load():
        raise FileNotFoundError("no file at data/wiring.toml")

    module = types.SimpleNamespace(load=load)
    monkeypatch.setattr(venro.analysis, "parasitics", module, raising=False)
    monkeypatch.setitem(sys.modules, "venro.analysis.parasitics", module)
    with pytest.raises(ValueError, match="the extracted wiring cannot be read: no file at data/wiring.toml"):
        transient.load_wiring()
    assert transient.main(["--sizing", str(POINTER)]) == 1
    assert "no file at data/wiring.toml" in capsys.readouterr().err


def test_a_plain_sizing_file_stops_main(tmp_path, capsys):
    path = tmp_path / "plain.toml"
    path.write_text(f'variant = "plain"\n[sizing]\n{entries(SIZING)}\n')
    assert transient.main(["--sizing", str(path)]) == 1
    assert "the bench deck holds the switched one" in capsys.readouterr().err


# deck

def test_the_deck_holds_the_switch_inverter_and_returns():
    found, include = netlist(transient.Run("tt", "high", "switch"))
    assert found["xcbandp"] == ["outp", "termp", "cband_side"] and found["xcbandn"] == ["outn", "termn", "cband_side"]
    assert found["xswitch"] == ["termp", "bandgate", "termn", "0", "sky130_fd_pr__nfet_01v8", "w=800.0", "l=0.15",
                                "nf=160"]
    assert found["xinvn"] == ["bandgate", "band", "0", "0", "sky130_fd_pr__nfet_01v8", "w=2", "l=0.15"]
    assert found["xinvp"] == ["bandgate", "band", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "w=4", "l=0.15"]
    assert found["rreturnp"] == ["termp", "band", "20000.0"] and found["rreturnn"] == ["termn", "band", "20000.0"]
    # the ideal tail sinks 1 - exp(-10) of its current with ct at 1 V and none at ground
    assert found["btail"] == ["ct", "0", "i", "=", "0.00464", "*", "v(tailon)", "*", "(1", "-",
                              "exp(-uramp(v(ct))", "/", "0.1))"]
    text = transient.BENCH.read_text() + include
    assert not re.search(r"(?i)cstep|coarse", text)

    # cband from the table's units, within the rounding of the remainder's side
    assert transient.mim_capacitance(TABLE, "tt", SIZING["Cband"]) == pytest.approx(SIZING["Cband"], rel=1e-3)
    assert "\n.subckt cband_side a b\n" in include


def test_the_deck_holds_the_wiring_at_its_nodes():
    found, _ = netlist(transient.Run("tt", "low", "rest", 0.0))
    expected = {
        "cwvp": ["outp", "0", 5e-15 + 2e-15 * 32], "cwvn": ["outn", "0", 5e-15 + 2e-15 * 32],
        "cwtp": ["outp", "0", 80e-15], "cwtn": ["outn", "0", 80e-15],
        "cwgp": ["gp", "0", 19e-15], "cwgn": ["gn", "0", 19e-15],
        "cwmp": ["cbp", "0", 25e-15], "cwmn": ["cbn", "0", 25e-15],
        "cwnp": ["gp", "outp", 8e-15], "cwnn": ["gn", "outn", 8e-15],
        "cwsp": ["termp", "0", 16e-15], "cwsn": ["termn", "0", 16e-15],
    }
    for name, (first, second, farads) in expected.items():
        assert found[name][:2] == [first, second], name
        assert float(found[name][2]) == pytest.approx(farads, rel=1e-12), name
    assert found["xcnp"] == ["gp", "outp", "cn_side"] and found["xcbp"] == ["cbp", "band", "0", "cb_side"]
    assert [name for name in found if name.startswith("cw")] == list(expected)


def test_run_include_follows_corner_band_and_start():
    cold = transient.include(SIZING, TABLE, transient.Run("cold", "high", "switch"), ZERO)
    assert f".lib {devices.library()} tt" in cold and ".temp -40" in cold
    assert ".param band_from=0.0" in cold and ".param band_to=1.8" in cold and ".param vtune=0.9" in cold
    assert ".param tchange=1.005e-06" in cold
    still = transient.include(SIZING, TABLE, transient.Run("ss", "low", "rest", 1.8), ZERO)
    assert f".lib {devices.library()} ss" in still and ".param vtune=1.8" in still
    assert ".param band_from=0.0" in still and ".param band_to=0.0" in still
    hot = transient.include(SIZING, TABLE, transient.Run("ff", "high", "codestep", 0.9, 85.0), ZERO)
    assert f".lib {devices.library()} ff" in hot and ".temp 85" in hot and ".param band_to=1.8" in hot
    linear = transient.include(SIZING, TABLE, transient.Run("tt", "low", "linear"), ZERO)
    assert "sclamp" not in still and "sclamp" in linear

    # the clamp holds five return time constants, 5 * 20 kOhm * 2.66 pF = 266 ns, after t0
    assert transient.timing(transient.Run("tt", "low", "linear"), SIZING)[0] == pytest.approx(271e-9, rel=1e-9)
    assert transient.timing(transient.Run("tt", "low", "linear"), SIZING | {"Cband": 0.1e-12})[0] == \
        pytest.approx(65e-9, rel=1e-9)


def test_the_inverter_turns_the_switch_on_in_the_low_band(tmp_path):
    # operating points of the whole deck with the band pin low and then high
    (tmp_path / "run.inc").write_text(transient.include(SIZING, TABLE, transient.Run("tt", "low", "rest"), WIRING,
                                                        stop=1e-9))
    (tmp_path / "pair_nr.spice").write_text(transient.pair_view(SIZING["width"])[0])
    control = [".control"]
    for state, volts in (("low", 0.0), ("high", 1.8)):
        control += [f"alter @vband[pwl] = [ 0 {volts} 1 {volts} ]", "op", f"let {state}_gate = v(bandgate)",
                    f"let {state}_termp = v(termp)", f"let {state}_termn = v(termn)",
                    f"print {state}_gate {state}_termp {state}_termn"]
    deck = re.sub(r"(?s)\.control.*\.endc", "\n".join(control + [".endc"]), transient.BENCH.read_text())
    text = ngspice(tmp_path, deck)
    for state, gate, terminal in (("low", 1.8, 0.0), ("high", 0.0, 1.8)):
        assert printed(text, f"{state}_gate") == pytest.approx(gate, abs=1e-3)
        assert printed(text, f"{state}_termp") == pytest.approx(terminal, abs=1e-3)
        assert printed(text, f"{state}_termn") == pytest.approx(terminal, abs=1e-3)


def test_varactor_multiplier_and_mim_units_match_the_kit(tmp_path):
    # m = N on the kit varactor against N instances, at both flat states and mid-transition, and the
    # MIM built from table units against its asked value
    count = SIZING["Cb_fingers"]
    lines = ["* varactor and mim check", f".lib {devices.library()} tt", ".temp 27"]
    lines += transient.varactor_subckt("many", TABLE, count)
    lines += transient.mim_subckt("tank", TABLE, "tt", SIZING["Cband"])
    width, length = TABLE["varactor"]["width_um"], TABLE["varactor"]["length_um"]
    for index, volts in enumerate((-0.9, 0.1, 0.9)):
        lines += [f"vrep{index} rep{index} 0 dc {volts} ac 1", f"vone{index} one{index} 0 dc {volts} ac 1",
                  f"xone{index} one{index} 0 0 many"]
        lines += [f"xrep{index}_{finger} rep{index} 0 0 {transient.VARACTOR} w={width:g} l={length:g}"
                  for finger in range(count)]
    lines += ["vmim mim 0 dc 0 ac 1", "xmim mim 0 tank", ".control", f"ac lin 1 {HERTZ:g} {HERTZ:g}"]
    for index in range(3):
        lines += [f"let rep{index}_y = -i(vrep{index})", f"let one{index}_y = -i(vone{index})",
                  f"print real(rep{index}_y) imag(rep{index}_y) real(one{index}_y) imag(one{index}_y)"]
    lines += [f"let mim_c = imag(-i(vmim)) / (2 * pi * {HERTZ:g})", "print mim_c", ".endc", ".end"]
    text = ngspice(tmp_path, "\n".join(lines) + "\n")

    for index in range(3):
        for part in ("real", "imag"):
            repeated = printed(text, f"{part}(rep{index}_y)")
            single = printed(text, f"{part}(one{index}_y)")
            assert single == pytest.approx(repeated, rel=1e-6)
    assert printed(text, "mim_c") == pytest.approx(SIZING["Cband"], rel=5e-3)


def test_kick_at_the_kt_over_c_level():
    # sqrt(1.380649e-23 J/K * 300.15 K / 3 pF) = 37.17 uV
    assert transient.kick_volts({"C1": 3e-12}, 27.0) == pytest.approx(37.17e-6, rel=1e-3)


def test_the_kick_sees_cband_only_where_the_switch_is_on():
    low = transient.elements(SIZING, TABLE, "tt", "low", 0.9, ZERO)
    high = transient.elements(SIZING, TABLE, "tt", "high", 0.9, ZERO)
    cband = transient.mim_capacitance(TABLE, "tt", SIZING["Cband"])
    assert low["C1"] - high["C1"] == pytest.approx(cband, rel=1e-9)
    wired = transient.elements(SIZING, TABLE, "tt", "high", 0.9, WIRING)
    terminal = cband * 16e-15 / (cband + 16e-15)
    assert wired["C1"] - high["C1"] == pytest.approx(5e-15 + 2e-15 * 32 + 80e-15 + terminal, rel=1e-9)
    assert wired["Cgd"] - high["Cgd"] == pytest.approx(19e-15, rel=1e-9)


# runs without a long simulation

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "rest"), tmp_path, ZERO)


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(transient.BENCH.read_text().replace(".include run.inc", ".include nothing.inc"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "linear"), tmp_path, ZERO, deck=deck)
    with pytest.raises(RuntimeError, match="no bench deck"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "linear"), tmp_path, ZERO,
                          deck=tmp_path / "absent.sp")


def test_a_deck_without_the_waveform_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    deck.write_text(re.sub(r"(?m)^wrdata .*$", "", transient.BENCH.read_text()))
    with pytest.raises(MeasureError, match="no waveform file"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "linear"), tmp_path, ZERO, deck=deck,
                          stop=2e-9)


def test_the_model_root_is_asked_of_the_sizing_study(monkeypatch):
    asked = []

    def stand_in(*arguments, parts=None):
        asked.append((arguments, parts))
        return roots.Solution((roots.Root(2.5, 300.0, 0.0),), ())

    monkeypatch.setattr(sizing, "solve_condition", stand_in)
    found = transient.model_root(SIZING, TABLE, WIRING, transient.Run("ss", "high", "rest", 1.8))
    assert found.roots[0].gigahertz == 2.5
    (arguments, parts), = asked
    assert arguments == (SIZING, "switched", "lossy", "ss", "typ", 0, "high", -0.9, 1.8)
    assert parts.wires() == WIRING and parts.table is TABLE


def record(run, gigahertz=2.0, amplitude=0.6, terminal=0.0, stop=None):
    """A synthetic record of a run: a tone growing from t0, the outputs about 1.09 V, constant terminals."""
    _, _, end = transient.timing(run, SIZING)
    time = np.arange(0.0, (stop or end) + 1e-12, 5e-12)
    grown = np.where(time > transient.T0, 1 - np.exp(-np.clip(time - transient.T0, 0, None) / 20e-9), 0.0)
    differential = amplitude * grown * np.sin(2 * np.pi * gigahertz * 1e9 * time)
    columns = {"v(outp,outn)": differential, "v(outp)": 1.09 + differential / 2, "v(outn)": 1.09 - differential / 2,
               "v(ct)": np.full(time.size, 1.08), "v(termp)": np.full(time.size, terminal),
               "v(termn)": np.full(time.size, terminal), "i(vdd)": np.full(time.size, -4.64e-3)}
    return time, columns


def test_a_run_is_measured_and_printed(monkeypatch, tmp_path, capsys):
    run = transient.Run("tt", "low", "rest", 0.9)
    monkeypatch.setattr(transient, "simulate", lambda *arguments, **keywords: (*record(run), 30.0))
    monkeypatch.setattr(transient, "model_root", lambda *arguments: roots.Solution((roots.Root(2.02, 450.0, 0.0),
                                                                                    roots.Root(3.1, -900.0, 0.0)), ()))
    result = transient.execute(SIZING, TABLE, run, tmp_path, ZERO)
    figures = result.figures
    assert figures["gigahertz"] == pytest.approx(2.0, rel=1e-4) and figures["tone"].band == "low"
    assert figures["amplitude"] == pytest.approx(0.6, rel=1e-3) and figures["t90_ns"] == pytest.approx(46, abs=1)
    assert figures["v(termp)"] == 0.0 and figures["ripple"] < 1e-3 and figures["sideband"].below > 50
    assert result.per_ns == pytest.approx(30.0 / 1005, rel=1e-6)
    assert transient.failures([result]) == []
    transient.print_results([result], TABLE, "pointer", "zero")
    out = capsys.readouterr().out
    assert re.search(r"(?m)^tt +low +rest +0\.9 +2\.0000 +low .* 2\.0200 +\+450\.0 +0\.000 +0\.000 ", out)
    assert "30 s for 1005 ns, 0.03 s per ns" in out


def test_a_run_without_its_model_root_fails(monkeypatch, tmp_path, capsys):
    run = transient.Run("tt", "high", "rest", 0.9)

    def refused(*arguments):
        raise sizing.SizingError("variant must be one of plain, inductive, capacitive, got 'switched'")

    monkeypatch.setattr(transient, "simulate", lambda *arguments, **keywords: (*record(run, 2.6), 30.0))
    monkeypatch.setattr(transient, "model_root", refused)
    result = transient.execute(SIZING, TABLE, run, tmp_path, ZERO)
    assert "root" not in result.figures and "got 'switched'" in result.reasons["root"]
    assert transient.failures([result]) == ["tt_high_rest_0.9v has no model root"]
    transient.print_results([result], TABLE, "pointer", "zero")
    assert re.search(r"(?m)^tt +high +rest .* - +- ", capsys.readouterr().out)


def test_a_code_step_below_ground_fails(monkeypatch, tmp_path, capsys):
    run = transient.Run("ff", "high", "codestep", 0.9, 85.0)
    time, columns = record(run, 2.6, terminal=1.8)
    dip = 1.0 * np.exp(-np.clip(time - transient.T0, 0, None) / 50e-9) * (time > transient.T0)
    columns["v(termp)"] = 1.8 - dip
    columns["v(termn)"] = 1.8 - 1.9 * dip
    monkeypatch.setattr(transient, "simulate", lambda *arguments, **keywords: (time, columns, 60.0))
    monkeypatch.setattr(transient, "model_root", lambda *arguments: roots.Solution((roots.Root(2.6, 400.0, 0.0),), ()))
    result = transient.execute(SIZING, TABLE, run, tmp_path, ZERO)
    step = result.figures["step"]
    assert step["v(termp)"].before == pytest.approx(1.8) and step["v(termp)"].lowest == pytest.approx(0.8, abs=1e-3)
    assert step["v(termn)"].lowest == pytest.approx(-0.1, abs=1e-3) and result.figures["reverse"] is False
    assert transient.failures([result]) == ["ff_85c_high_codestep_0.9v does not show its switch terminals above 0 V"]
    transient.print_results([result], TABLE, "pointer", "zero")
    out = capsys.readouterr().out
    assert re.search(r"(?m)^ff +85 high +v\(termp\) +1\.800 .* yes +2\.6000 GHz, 0\.600 V, tone 2\.6000 GHz in "
                     r"the high band$", out)
    assert re.search(r"(?m)^ff +85 high +v\(termn\) +1\.800 .* NO ", out)
    assert "model root at the table's 27 C, the run at 85 C" in out

    # the same step without an oscillation
    columns["v(outp,outn)"] = 1e-13 * np.sin(2 * np.pi * 2.6e9 * time)
    quiet = transient.execute(SIZING, TABLE, run, tmp_path, ZERO)
    transient.print_results([quiet], TABLE, "pointer", "zero")
    assert re.search(r"(?m)^ff +85 high +v\(termp\) .* yes +none, the amplitude is 1e-13 V, below 0.1 V$",
                      capsys.readouterr().out)


def test_plan_expands_vtune_and_keeps_the_temperature_to_the_code_step():
    runs = transient.plan(["tt"], ["low", "high"], ["rest", "switch"], (0.0, 0.9, 1.8))
    assert [run.name for run in runs] == ["tt_low_rest_0v", "tt_low_rest_0.9v", "tt_low_rest_1.8v",
                                          "tt_high_rest_0v", "tt_high_rest_0.9v", "tt_high_rest_1.8v",
                                          "tt_low_switch_0.9v", "tt_high_switch_0.9v"]
    assert transient.plan(["ff"], ["high"], ["codestep"], temp=85.0) == [transient.Run("ff", "high", "codestep",
                                                                                       0.9, 85.0)]
    with pytest.raises(ValueError, match="a temperature is given to codestep runs alone"):
        transient.plan(["ff"], ["high"], ["codestep", "rest"], temp=85.0)
    with pytest.raises(ValueError, match="vtune must lie from 0 to 1.8 V"):
        transient.plan(["tt"], ["low"], ["rest"], (1.9,))
    with pytest.raises(ValueError, match="a band must be one of low, high"):
        transient.plan(["tt"], ["middle"], ["rest"])
    with pytest.raises(ValueError, match="a start must be one of rest, switch, linear, codestep"):
        transient.plan(["tt"], ["low"], ["warm"])


# measurement helpers on synthetic records

def modulated(sidebands, amplitude=0.5, span=400e-9, step=5e-12):
    """A tone at TONE with sidebands given as (offset in Hz, level in dB below the tone)."""
    time = np.arange(0.0, span + step / 2, step)
    volts = amplitude * np.sin(2 * np.pi * TONE * time)
    for offset, below in sidebands:
        volts += amplitude * 10 ** (-below / 20) * np.sin(2 * np.pi * (TONE + offset) * time)
    return time, volts


@pytest.mark.parametrize("sidebands, offset, below", [
    ([(48e6, 20), (200e6, 40)], 200, 40),
    ([(52e6, 20), (200e6, 40)], 52, 20),
    ([(-398e6, 20), (200e6, 40)], -398, 20),
    ([(-402e6, 20), (200e6, 40)], 200, 40),
    ([(170e6, 25), (-170e6, 30)], 170, 25),
    ([(170e6, 30), (-170e6, 25)], -170, 25),
])
def test_the_strongest_sideband_within_its_span(sidebands, offset, below):
    time, volts = modulated(sidebands)
    found = transient.sideband(time, volts, 0.0, time[-1])
    assert found.tone == pytest.approx(TONE / 1e9, abs=1e-4)
    assert found.offset == pytest.approx(offset, abs=0.5)
    assert found.below == pytest.approx(below, abs=0.2)


def test_a_pure_tone_leaves_only_leakage_as_its_sideband():
    # the Hann sidelobes of a 100 ns window are 53 dB or more below the tone from 50 MHz on
    time, volts = modulated([], span=100e-9)
    assert transient.sideband(time, volts, 0.0, time[-1]).below > 50


@pytest.mark.parametrize("amplitude, oscillates", [(0.099, False), (0.101, True)])
def test_sideband_and_ripple_need_an_oscillation(amplitude, oscillates):
    time, volts = modulated([(170e6, 30)], amplitude=amplitude)
    if oscillates:
        assert transient.sideband(time, volts, 0.0, time[-1]).below == pytest.approx(30, abs=0.2)
        assert transient.ripple(time, volts, 0.0, time[-1]) < 0.1
    else:
        with pytest.raises(MeasureError, match="does not oscillate"):
            transient.sideband(time, volts, 0.0, time[-1])
        with pytest.raises(MeasureError, match="does not oscillate"):
            transient.ripple(time, volts, 0.0, time[-1])


def test_ripple_of_an_amplitude_modulated_tone():
    # 0.5 V (1 + 0.1 cos) swings 0.55 to 0.45 V, so its ripple is 0.1 V / 0.5 V = 20 %
    time = np.arange(0.0, 400e-9, 5e-12)
    volts = 0.5 * (1 + 0.1 * np.cos(2 * np.pi * 170e6 * time)) * np.sin(2 * np.pi * TONE * time)
    assert transient.ripple(time, volts, 0.0, time[-1]) == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("count, accepted", [(19, False), (20, True)])
def test_ripple_needs_twenty_half_cycles(count, accepted):
    half = 0.5 / TONE
    time = np.arange(0.0, 40 * half, 1e-12)
    volts = 0.5 * np.sin(2 * np.pi * TONE * time)
    start, stop = 0.5 * half, (count + 1.5) * half
    if accepted:
        assert transient.ripple(time, volts, start, stop) == pytest.approx(0.0, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="19 half cycles, fewer than 20"):
            transient.ripple(time, volts, start, stop)


def test_terminal_level_is_the_mean_over_the_window():
    time = np.arange(0.0, 100e-9 + 1e-13, 5e-12)
    volts = 1.2 + 0.5 * np.sin(2 * np.pi * TONE * time) + 0.1 * (time > 60e-9)
    assert transient.level(time, volts, 0.0, 100e-9) == pytest.approx(1.24, abs=1e-4)
    assert transient.level(time, volts, 80e-9, 100e-9) == pytest.approx(1.3, abs=1e-4)


def stepped(delay, width=3e-9, depth=0.6, swing=0.4, end=400e-9):
    """A switch terminal at 1.8 V that dips by depth, delay after t0, under a tone of swing from t0 on."""
    time = np.arange(0.0, end, 5e-12)
    after = time > transient.T0
    volts = 1.8 - depth * np.exp(-0.5 * ((time - transient.T0 - delay) / width) ** 2) * after
    return time, volts + swing * np.sin(2 * np.pi * TONE * time) * after


@pytest.mark.parametrize("delay, when, lowest", [(40e-9, 40e-9, 1.2043), (99e-9, 99e-9, 1.2043),
                                                 (101e-9, 100e-9, 1.2360)])
def test_step_levels_of_a_terminal(delay, when, lowest):
    # the 2 ns Hann taper (0.3615 ns rms) on a 3 ns gaussian keeps 3 / sqrt(3^2 + 0.3615^2) of its depth,
    # 0.5957 V of 0.6 V, and 1 ns before the dip's centre exp(-(1 / 3.0217)^2 / 2) of that
    time, volts = stepped(delay)
    found = transient.step_levels(time, volts, transient.T0, time[-1])
    assert found.before == pytest.approx(1.8, abs=1e-9)
    assert found.lowest_dc == pytest.approx(lowest, abs=1.5e-3)
    assert found.lowest_dc_after == pytest.approx(when, abs=0.05e-9)
    assert found.settled == pytest.approx(1.8, abs=1e-4)
    assert found.lowest == pytest.approx(1.8 - 0.6 - 0.4, abs=2e-3)


@pytest.mark.parametrize("depth, biased", [(1.401, False), (1.399, True)])
def test_reverse_bias_by_the_lowest_instantaneous_value(depth, biased):
    # the dip's centre on a trough of the tone
    time, volts = stepped(40.1e-9, depth=depth)
    found = transient.step_levels(time, volts, transient.T0, time[-1])
    assert found.lowest == pytest.approx(1.8 - depth - 0.4, abs=2e-5)
    assert transient.reverse_biased([found]) is biased
    other = transient.StepLevels(1.8, 1.5, 10e-9, 1.8, 0.5)
    assert transient.reverse_biased([found, other]) is biased
    assert transient.reverse_biased([other, found]) is biased


def test_missing_or_garbled_records_fail():
    time, volts = stepped(40e-9)
    garbled = volts.copy()
    garbled[1000] = math.nan
    for action in (lambda v: transient.sideband(time, v, 0.0, time[-1]),
                   lambda v: transient.ripple(time, v, 0.0, time[-1]),
                   lambda v: transient.level(time, v, 0.0, time[-1]),
                   lambda v: transient.step_levels(time, v, transient.T0, time[-1])):
        with pytest.raises(MeasureError, match="not finite"):
            action(garbled)
        with pytest.raises(MeasureError):
            action(volts[:0])
    with pytest.raises(MeasureError, match="does not lie inside"):
        transient.step_levels(time[time > 3e-9], volts[time > 3e-9], transient.T0, time[-1])


# the pair

def test_the_pair_follows_the_sizing_width():
    text, source = transient.pair_view(160e-6)
    assert source == "cells/pair_nr.spice" and text == transient.CELL.read_text()
    text, source = transient.pair_view(120e-6)
    assert "12 fingers" in source and transient.pair_width(text) == pytest.approx(120e-6, rel=1e-12)
    assert text.count("sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12") == 4


def test_the_template_reproduces_the_committed_pair():
    template = transient.jinja2.Environment(loader=transient.jinja2.FileSystemLoader(transient.TEMPLATES),
                                            undefined=transient.jinja2.StrictUndefined, keep_trailing_newline=True)
    rendered = template.get_template("pair_nr.spice.j2").render(**transient.library.sizes("pair_nr"))
    assert rendered == transient.CELL.read_text()


def test_a_sizing_that_the_pair_cannot_hold_fails(tmp_path):
    with pytest.raises(ValueError, match="a 130 um device is not an even number of 5 um fingers"):
        transient.execute(SIZING | {"width": 130e-6}, TABLE, transient.Run("tt", "low", "rest"), tmp_path, ZERO)
    with pytest.raises(ValueError, match="lies outside the device table"):
        transient.elements(SIZING | {"current": 3.5e-3}, TABLE, "tt", "low", 0.9, ZERO)


def test_device_values_interpolate_between_rows():
    values = SIZING | {"width": 160e-6, "current": 2.35e-3}
    row = devices.nfet(TABLE, "tt", 160, 2.35)
    exact = transient.device(TABLE, "tt", values)
    assert exact["gm"] == pytest.approx(row["gm_ms"] * 1e-3, rel=1e-12)
    between = transient.device(TABLE, "tt", values | {"current": 2.675e-3})
    upper = devices.nfet(TABLE, "tt", 160, 3.0)
    assert between["gm"] == pytest.approx((row["gm_ms"] + upper["gm_ms"]) / 2 * 1e-3, rel=1e-12)
    assert math.isclose(transient.pair_width(transient.CELL.read_text()), 160e-6, rel_tol=1e-12)


def test_the_switch_carries_its_drawn_diffusion():
    deck = transient.BENCH.read_text()
    assert "+ ad={adswitch} pd={pdswitch} as={asswitch} ps={psswitch}" in deck
    _, include = netlist(transient.Run("tt", "high", "rest"))
    for key, value in devices.switch_diffusion(800).items():
        assert f".param {key}switch={value!r}" in include


def settled_result(band, spread, ripple, start="rest", temp=None):
    result = transient.Result(transient.Run("tt", band, start, 0.9, temp))
    result.figures |= {"gigahertz": 2.0, "amplitude": 0.5, "ripple": ripple,
                       "settling": types.SimpleNamespace(spread=spread, final=0.5)}
    return result


@pytest.mark.parametrize("spread, ripple, kept", [(0.019, 0.001, True), (0.021, 0.001, False),
                                                  (0.001, 0.019, True), (0.001, 0.021, False)])
def test_records_keep_only_settled_runs(tmp_path, spread, ripple, kept):
    path = tmp_path / "records.csv"
    results = [settled_result("low", spread, ripple), settled_result("high", 0.0, 0.0, start="linear"),
               settled_result("high", 0.0, 0.0, start="codestep", temp=85.0)]
    transient.write_records(results, POINTER, path)
    lines = path.read_text().splitlines()
    assert lines[0] == "sizing,corner,band,vtune,settled_ghz,amplitude_v"
    assert len(lines) == 1 + kept
    if kept:
        assert lines[1].endswith(",tt,low,0.9,2.000000,0.50000")
