import math
import os
import re
import shutil
import subprocess

import pytest

from venro.analysis import devices, roots, transient
from venro.measure import MeasureError

TABLE = devices.load()
SIZING = transient.checked_sizing(dict(transient.PROVISIONAL))
HERTZ = 2e9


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


def test_short_run_settles_near_the_root(tmp_path, capsys):
    run = transient.Run("tt", "low", "rest")
    result = transient.execute(SIZING, TABLE, run, tmp_path, stop=transient.T0 + 300e-9)
    root = result.figures["root"]
    assert result.figures["tone"].band == "low"
    assert result.figures["gigahertz"] == pytest.approx(root.gigahertz, rel=0.05)
    assert result.figures["amplitude"] > 0.1
    transient.print_results([result], "the provisional sizing")
    assert re.search(r"(?m)^tt +low +rest +\d\.\d{4} +low ", capsys.readouterr().out)


def test_linear_run_agrees_with_the_root(tmp_path, capsys):
    result = transient.execute(SIZING, TABLE, transient.Run("tt", "low", "linear"), tmp_path)
    assert result.figures["gigahertz"] == pytest.approx(result.figures["root"].gigahertz, rel=roots.TOLERANCE)
    assert result.figures["growth"] > 0
    transient.print_results([result], "the provisional sizing")
    assert "Linear check" in capsys.readouterr().out


def test_varactor_multiplier_and_mim_units_match_the_kit(tmp_path):
    # m = N on the kit varactor against N instances, at both flat states and mid-transition, and the
    # MIM built from table units against its asked value
    count = SIZING["Cb_fingers"]
    lines = [f"* varactor and mim check", f".lib {devices.library()} tt", ".temp 27"]
    lines += transient.varactor_subckt("many", TABLE, count)
    lines += transient.mim_subckt("tank", TABLE, "tt", SIZING["C1_mim"])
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
    assert printed(text, "mim_c") == pytest.approx(SIZING["C1_mim"], rel=5e-3)


def test_kick_at_the_kt_over_c_level():
    # sqrt(1.380649e-23 J/K * 300.15 K / 3 pF) = 37.17 uV
    assert transient.kick_volts({"C1": 3e-12}, 27.0) == pytest.approx(37.17e-6, rel=1e-3)


def test_run_include_follows_corner_and_band():
    cold = transient.include(SIZING, TABLE, transient.Run("cold", "high", "switch"))
    assert f".lib {devices.library()} tt" in cold and ".temp -40" in cold
    assert ".param band_from=0.0" in cold and ".param band_to=1.8" in cold
    assert ".param tchange=1.005e-06" in cold
    still = transient.include(SIZING, TABLE, transient.Run("ss", "low", "rest"))
    assert f".lib {devices.library()} ss" in still
    assert ".param band_from=0.0" in still and ".param band_to=0.0" in still
    assert "sclamp" not in still and "sclamp" in transient.include(SIZING, TABLE, transient.Run("tt", "low", "linear"))


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="ngspice is not on PATH"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "rest"), tmp_path)


def test_broken_deck_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(transient.BENCH.read_text().replace(".include run.inc", ".include nothing.inc"))
    with pytest.raises(RuntimeError, match="ngspice failed"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "linear"), tmp_path, deck=deck)
    with pytest.raises(RuntimeError, match="no bench deck"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "linear"), tmp_path, deck=tmp_path / "absent.sp")


def test_a_deck_without_the_waveform_fails(tmp_path):
    deck = tmp_path / "silent.sp"
    text = transient.BENCH.read_text()
    deck.write_text(re.sub(r"(?m)^wrdata .*$", "", text))
    with pytest.raises(MeasureError, match="no waveform file"):
        transient.execute(SIZING, TABLE, transient.Run("tt", "low", "linear"), tmp_path, deck=deck)


@pytest.mark.parametrize("change, message", [
    ({"Cdc": -1e-12}, "Cdc must be a positive number"),
    ({"L1": float("nan")}, "L1 must be a positive number"),
    ({"Cb_fingers": 12.5}, "Cb_fingers must be a whole number"),
    ({"Cv_fingers": 0}, "Cv_fingers must be a whole number"),
    ({"width": "160u"}, "width must be a positive number"),
])
def test_garbled_sizing_fails(change, message):
    with pytest.raises(ValueError, match=message):
        transient.checked_sizing(SIZING | change)


def test_missing_sizing_entries_fail():
    values = {name: value for name, value in SIZING.items() if name not in ("Lg", "Cstep")}
    with pytest.raises(ValueError, match="the sizing misses Lg, Cstep"):
        transient.checked_sizing(values)


def test_sizing_file_is_read_or_refused(tmp_path):
    good = tmp_path / "sizing.toml"
    good.write_text("\n".join(f"{name} = {value!r}" for name, value in SIZING.items()) + "\n")
    assert transient.read_sizing(good)[0] == SIZING
    table = tmp_path / "table.toml"
    table.write_text('status = "provisional"\nvariant = "plain"\n[sizing]\n'
                     + "\n".join(f"{name} = {value!r}" for name, value in SIZING.items()) + "\n")
    assert transient.read_sizing(table) == (SIZING, f"{table}, status provisional")
    bad = tmp_path / "bad.toml"
    bad.write_text("L1 = = 2e-9\n")
    with pytest.raises(ValueError, match="does not parse"):
        transient.read_sizing(bad)
    assert transient.read_sizing(tmp_path / "absent.toml")[1].startswith("the provisional sizing")
    assert transient.read_sizing(None)[0] == SIZING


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
        transient.execute(SIZING | {"width": 130e-6}, TABLE, transient.Run("tt", "low", "rest"), tmp_path)
    with pytest.raises(ValueError, match="lies outside the device table"):
        transient.elements(SIZING | {"current": 3.5e-3}, TABLE, "tt", "low")


def test_a_sizing_file_the_deck_cannot_hold_fails(tmp_path):
    entries = "\n".join(f"{name} = {value!r}" for name, value in SIZING.items())
    tapped = tmp_path / "tapped.toml"
    tapped.write_text(f'variant = "inductive"\n[sizing]\n{entries}\n')
    with pytest.raises(ValueError, match="of the inductive variant"):
        transient.read_sizing(tapped)
    biased = tmp_path / "biased.toml"
    biased.write_text(f"[sizing]\n{entries}\n[bias]\ncb_low_band_volts = 0.6\n")
    with pytest.raises(ValueError, match="at 0.6 V in the low band, and the deck at 0.9 V"):
        transient.read_sizing(biased)


def test_unknown_band_or_start_fails():
    with pytest.raises(ValueError, match="a band must be one of low, high"):
        transient.plan(["tt"], ["middle"], ["rest"])
    with pytest.raises(ValueError, match="a start must be one of rest, switch, linear"):
        transient.plan(["tt"], ["low"], ["warm"])


def test_device_values_interpolate_between_rows():
    row = devices.nfet(TABLE, "tt", 160, 2.35)
    exact = transient.device(TABLE, "tt", SIZING)
    assert exact["gm"] == pytest.approx(row["gm_ms"] * 1e-3, rel=1e-12)
    between = transient.device(TABLE, "tt", SIZING | {"current": 2.675e-3})
    upper = devices.nfet(TABLE, "tt", 160, 3.0)
    assert between["gm"] == pytest.approx((row["gm_ms"] + upper["gm_ms"]) / 2 * 1e-3, rel=1e-12)
    assert math.isclose(transient.pair_width(transient.CELL.read_text()), 160e-6, rel_tol=1e-12)
