import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pair_nr.sp"
CELL = ROOT / "cells" / "pair_nr.spice"
DEVICE = "sky130_fd_pr__nfet_01v8"
FIGURES = ("vgs_a_v", "vgs_b_v", "offset_mv", "gm_a_ms", "gm_b_ms")
SIDES = {"a": ("gp", "outp"), "b": ("gn", "outn")}
CURRENT = 2.35e-3
VDD = 1.8
STEP = 0.002
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|unable to open|could not find|unknown subckt|no such vector")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    assert path.is_file(), f"no kit model library at {path}"
    return path


def run(folder, name, body):
    """Runs a deck at tt and 27 C with the kit's models, and returns (exit code, output)."""
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.lib {kit_library()} tt\n.temp 27\n.param vdd={VDD}\n{body}\n.end\n")
    done = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


def simulate(folder, name, body):
    code, text = run(folder, name, body)
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    assert code == 0 and not errors, f"ngspice failed on {name} (exit {code}): {errors[:3]}"
    return text


def figures(text, names):
    """The value of each 'name = number' line, which must be printed once and be finite."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        found[name] = float(values[0])
        assert math.isfinite(found[name]), f"{name} is {values[0]}"
    return found


def cards(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def kit_instances(text, cell, nodes, device=DEVICE):
    """Names of the kit nfets of cell whose nodes are the given ones, in order, none with a multiplier."""
    inside, found = False, []
    for card in cards(text):
        words = re.sub(r"\s*=\s*", "=", card).split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            plain = [word.lower() for word in words if "=" not in word]
            parameters = {word.split("=")[0].lower() for word in words if "=" in word}
            if plain[-1] == device and plain[1:-1] == list(nodes):
                assert not parameters & {"m", "mult"}, f"{words[0]} carries a multiplier, which this test does not sum"
                found.append(head)
    assert found, f"{cell} holds no {device} on {' '.join(nodes)}"
    return found


def instances(cell_text, side):
    """Names of the kit nfets of one side of pair_nr, with drain d and the side's gate, source and body."""
    gate, source = SIDES[side]
    return kit_instances(cell_text, "pair_nr", ["d", gate, source, source])


def resized(cell_text, side, factor):
    """The cell with the widths of one side's devices scaled."""
    names = set(instances(cell_text, side))

    def scale(card):
        words = card.split()
        if not words or words[0].lower() not in names:
            return card
        return re.sub(r"(?i)(\bw\s*=\s*)([0-9.eE+-]+)", lambda match: f"{match[1]}{float(match[2]) * factor:g}", card)

    return "\n".join(map(scale, cards(cell_text))) + "\n"


def bench_body(cell):
    bench = BENCH.read_text().split("\n", 1)[1]
    return f".include {cell}\n{bench}"


def cell_text():
    assert CELL.is_file(), f"{CELL} does not exist yet"
    return CELL.read_text()


def hand_deck(cell, names, source_volts):
    """Device A held at the bench's source voltage, its gate stepped by -STEP, 0 and +STEP."""
    lines = [f".include {cell}", "vdd d 0 {vdd}", "vgp gp d 0", "vgn gn d 0", "xdut d gp gn outp outn d pair_nr",
             f"vhold_a outp 0 {source_volts:.12g}", f"vhold_b outn 0 {source_volts:.12g}", ".control"]
    for label, step in (("lo", -STEP), ("mid", 0.0), ("hi", STEP)):
        lines += [f"alter vgp {step:.6g}", "op", f"let {label}_vgs = v(gp) - v(outp)", f"let {label}_id = i(vhold_a)"]
        wanted = [f"{label}_vgs", f"{label}_id"]
        for index, name in enumerate(names):
            for quantity in ("id", "vgs", "gm", "vth", "gds"):
                lines.append(f"let {label}_{quantity}_{index} = @m.xdut.{name}.m{DEVICE}[{quantity}]")
                wanted.append(f"{label}_{quantity}_{index}")
        lines.append("print " + " ".join(wanted))
    return "\n".join(lines + [".endc"])


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    cell_text()
    folder = tmp_path_factory.mktemp("pair_nr_tt")
    return figures(simulate(folder, "bench", bench_body(CELL)), FIGURES)


def test_equal_devices_read_alike(nominal):
    assert nominal["gm_a_ms"] == pytest.approx(nominal["gm_b_ms"], rel=1e-6)
    assert nominal["vgs_a_v"] == pytest.approx(nominal["vgs_b_v"], abs=1e-9)
    assert 0 <= nominal["offset_mv"] < 1e-6


def test_gm_by_hand(tmp_path, nominal):
    names = instances(cell_text(), "a")
    text = simulate(tmp_path, "hand", hand_deck(CELL, names, VDD - nominal["vgs_a_v"]))
    count = len(names)
    wanted = [f"{label}_{quantity}" for label in ("lo", "mid", "hi") for quantity in ("vgs", "id")]
    wanted += [f"{label}_{quantity}_{index}" for label in ("lo", "mid", "hi")
               for quantity in ("id", "vgs", "gm", "vth", "gds") for index in range(count)]
    value = figures(text, wanted)

    def summed(label, quantity):
        return sum(value[f"{label}_{quantity}_{index}"] for index in range(count))

    # hold point and device current
    assert value["mid_vgs"] == pytest.approx(nominal["vgs_a_v"], abs=1e-9)
    assert value["mid_id"] == pytest.approx(CURRENT, rel=1e-3)
    assert summed("mid", "id") == pytest.approx(CURRENT, rel=1e-3)

    # terminal gm, from the two operating points
    by_hand = (summed("hi", "id") - summed("lo", "id")) / (value["hi_vgs"] - value["lo_vgs"]) * 1e3
    assert value["hi_vgs"] - value["lo_vgs"] == pytest.approx(2 * STEP, rel=1e-6)

    # intrinsic gm of each finger group, against the model's own
    intrinsic = sum((value[f"hi_id_{index}"] - value[f"lo_id_{index}"]) / (value[f"hi_vgs_{index}"] - value[f"lo_vgs_{index}"])
                    for index in range(count)) * 1e3
    model = summed("mid", "gm") * 1e3

    # the kit's source resistance sits outside the model's vgs, so the terminal gm is the model's
    # gm degenerated by it; the resistance is read back from the terminal and model voltages
    degenerated = 0.0
    for index in range(count):
        gm, current = value[f"mid_gm_{index}"], value[f"mid_id_{index}"]
        resistance = (value["mid_vgs"] - value[f"mid_vgs_{index}"]) / current
        degenerated += gm / (1 + gm * resistance) * 1e3

    overdrive = value["mid_vgs_0"] - value["mid_vth_0"]
    print(f"\ngm by hand {by_hand:.4f} mS, bench {nominal['gm_a_ms']:.4f} mS, model {model:.4f} mS, "
          f"model degenerated {degenerated:.4f} mS, intrinsic by hand {intrinsic:.4f} mS, "
          f"vth {value['mid_vth_0']:.4f} V, overdrive {overdrive * 1e3:.1f} mV, gm/id {by_hand / CURRENT * 1e-3:.2f} /V")
    assert by_hand == pytest.approx(nominal["gm_a_ms"], rel=0.005)
    assert intrinsic == pytest.approx(model, rel=0.01)
    assert degenerated == pytest.approx(nominal["gm_a_ms"], rel=0.01)
    assert nominal["gm_a_ms"] == pytest.approx(model, rel=0.03)


def unequal_sides(tmp_path, name, text, body, side):
    """The bench's figures on a cell whose side carries half the width of the other, checked to follow that side."""
    other = "b" if side == "a" else "a"
    cell = tmp_path / f"{name}_unequal.spice"
    cell.write_text(text)
    found = figures(simulate(tmp_path, "bench", body(cell)), FIGURES)
    assert found["offset_mv"] == pytest.approx(abs(found["vgs_a_v"] - found["vgs_b_v"]) * 1e3, rel=1e-6)
    assert found["offset_mv"] > 10
    assert found[f"vgs_{side}_v"] > found[f"vgs_{other}_v"]
    assert found[f"gm_{side}_ms"] < found[f"gm_{other}_ms"]
    return cell, found


@pytest.mark.parametrize("side", ["a", "b"])
def test_unequal_devices(tmp_path, side):
    text = resized(cell_text(), side, 0.5)
    cell, found = unequal_sides(tmp_path, "pair_nr", text, bench_body, side)

    # each gm figure belongs to its own side
    names = {one: instances(text, one) for one in SIDES}
    lines = [f".include {cell}", "vdd d 0 {vdd}", "vgp gp d 0", "vgn gn d 0", "xdut d gp gn outp outn d pair_nr",
             f"vhold_a outp 0 {VDD - found['vgs_a_v']:.12g}", f"vhold_b outn 0 {VDD - found['vgs_b_v']:.12g}", ".control", "op"]
    wanted = []
    for one in SIDES:
        for index, name in enumerate(names[one]):
            lines.append(f"let gm_{one}_{index} = @m.xdut.{name}.m{DEVICE}[gm]")
            wanted.append(f"gm_{one}_{index}")
    value = figures(simulate(tmp_path, "model", "\n".join(lines + ["print " + " ".join(wanted), ".endc"])), wanted)
    for one in SIDES:
        model = sum(value[f"gm_{one}_{index}"] for index in range(len(names[one]))) * 1e3
        assert found[f"gm_{one}_ms"] == pytest.approx(model, rel=0.03)


def test_missing_cell_prints_no_figure(tmp_path):
    cell = tmp_path / "pair_nr_missing.spice"
    cell.write_text(cell_text().replace("pair_nr", "pair_nr_renamed"))
    code, text = run(tmp_path, "bench", bench_body(cell))
    assert code != 0 or ERROR.search(text)
    for name in FIGURES:
        assert not re.search(rf"(?m)^{name} = ", text), f"{name} printed without its cell"


def test_garbled_output_is_refused():
    with pytest.raises(AssertionError):
        figures("gm_a_ms = 29.5\ngm_a_ms = 29.6\n", ["gm_a_ms"])
    with pytest.raises(AssertionError):
        figures("gm_a_ms = nan\n", ["gm_a_ms"])
    with pytest.raises(AssertionError):
        figures("gm_b_ms = 29.5\n", ["gm_a_ms"])
    with pytest.raises(ValueError):
        figures("gm_a_ms = 29.5x\n", ["gm_a_ms"])
