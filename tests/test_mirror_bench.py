import math
import os
import re
import shutil
import statistics
import subprocess
from pathlib import Path

import pytest

from venro.layout import library
from test_pair_bench import figures as printed

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mirror_cc.sp"
CELL = ROOT / "cells" / "mirror_cc.spice"
DEVICE = "sky130_fd_pr__nfet_01v8"
UNITS = (1, 2, 4, 8, 16)
FIGURES = ("lsb_share", "ratio_err_pct", "err1_pct", "err2_pct", "err3_pct", "err4_pct", "err5_pct", "gain", "droop_pct")
REFERENCE = 153.7e-6
SEEDS = range(1, 31)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|unable to open|could not find|unknown subckt|no such vector")


def kit(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A/libs.tech/combined", *parts)
    assert path.is_file(), f"no kit file at {path}"
    return path


def section(name):
    """The lines of one section of the kit's model library, with its includes made absolute.

    ngspice takes seconds to find a section through .lib, and a fraction of one to read its files."""
    library_file = kit("sky130.lib.spice")
    text = library_file.read_text()
    found = re.search(rf"(?ms)^\.lib {name}\n(.*?)^\.endl {name}", text)
    assert found, f"the kit's library has no section {name}"
    lines = []
    for line in found[1].splitlines():
        if line.startswith(".include "):
            line = f".include {library_file.parent / line.split(None, 1)[1]}"
        lines.append(line)
    return "\n".join(lines)


def run(folder, name, header, body):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{header}\n.param vdd=1.8\n{body}\n.end\n")
    done = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


def simulate(folder, name, header, body):
    code, text = run(folder, name, header, body)
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    assert code == 0 and not errors, f"ngspice failed on {name} (exit {code}): {errors[:3]}"
    return text


def figures(text, names=FIGURES):
    return printed(text, names)


def bench(cell):
    return f".include {cell}\n" + BENCH.read_text().split("\n", 1)[1]


def stand_in(folder, errors, conductance=0.0):
    """A mirror of ideal current-controlled sources: group k carries its units times (1 + errors[k]) times the current
    into d0, and each output has the given conductance to s."""
    lines = [".subckt mirror_cc d0 d1 d2 d3 d4 d5 g s sub", "vdiode d0 s 0.8"]
    for group, (units, error) in enumerate(zip(UNITS, errors), 1):
        lines.append(f"f{group} d{group} s vdiode {units * (1 + error):.12g}")
        if conductance:
            lines.append(f"r{group} d{group} s {1 / conductance:.12g}")
    lines.append(".ends mirror_cc")
    path = folder / "stand_in.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def expected(errors, conductance=0.0):
    currents = [units * (1 + error) * REFERENCE + 0.9 * conductance for units, error in zip(UNITS, errors)]
    unit = sum(currents) / 31
    shares = [current / (units * unit) for current, units in zip(currents, UNITS)]
    found = {f"err{group}_pct": 100 * (share - 1) for group, share in enumerate(shares, 1)}
    found["lsb_share"] = shares[0]
    found["ratio_err_pct"] = max(abs(value) for key, value in found.items() if key.startswith("err"))
    found["gain"] = unit / REFERENCE
    low = UNITS[-1] * (1 + errors[-1]) * REFERENCE + 0.3 * conductance
    found["droop_pct"] = 100 * (1 - low / currents[-1])
    return found


def bench_of(tmp_path, errors, conductance=0.0):
    cell = stand_in(tmp_path, errors, conductance)
    return figures(simulate(tmp_path, "bench", "", bench(cell)))


CASES = [(0, 0, 0, 0, 0)]
CASES += [tuple(sign * 0.004 if group == index else 0 for group in range(5)) for index in range(5) for sign in (1, -1)]
CASES += [(0, 0.005, 0, -0.003, 0), (0, -0.003, 0, 0.005, 0), (0.002, 0, 0, 0, -0.001), (-0.001, 0, 0, 0, 0.002)]


@pytest.mark.parametrize("errors", CASES)
def test_figures_follow_the_group_currents(tmp_path, errors):
    found = bench_of(tmp_path, errors)
    for name, value in expected(errors).items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_droop_reads_the_msb_output_conductance(tmp_path):
    errors = (0, 0, 0, 0, 0)
    found = bench_of(tmp_path, errors, conductance=2e-5)
    assert found["droop_pct"] == pytest.approx(expected(errors, 2e-5)["droop_pct"], rel=1e-6)
    assert found["droop_pct"] > 0.4


@pytest.mark.parametrize("target, above", [(0.00321, True), (0.00319, False)])
def test_ratio_error_just_either_side_of_its_limit(tmp_path, target, above):
    # an LSB error e gives the LSB a share of 31 (1 + e) / (31 + e)
    error = 31 * target / (30 - target)
    found = bench_of(tmp_path, (error, 0, 0, 0, 0))
    assert found["ratio_err_pct"] == pytest.approx(100 * target, rel=1e-6)
    assert (found["ratio_err_pct"] > 0.32) is above


def test_dead_outputs_print_no_figure(tmp_path):
    cell = stand_in(tmp_path, (-1, -1, -1, -1, -1))
    code, text = run(tmp_path, "bench", "", bench(cell))
    assert any(ERROR.search(line) for line in text.splitlines())
    assert not re.search(r"(?m)^(lsb_share|ratio_err_pct) = ", text)


@pytest.mark.parametrize("cell_text", [None, ".subckt mirror_cc d0 d1 d2 g s sub\nvdiode d0 s 0.8\n.ends mirror_cc\n",
                                       ".subckt mirror_cc d0 d1 d2 d3 d4 d5 g s sub\nvdiode d0 s\n.ends mirror_cc\n"])
def test_missing_or_garbled_cell_fails(tmp_path, cell_text):
    cell = tmp_path / "cell.spice"
    if cell_text is not None:
        cell.write_text(cell_text)
    code, text = run(tmp_path, "bench", "", bench(cell))
    assert code != 0 or any(ERROR.search(line) for line in text.splitlines())
    assert not re.search(r"(?m)^lsb_share = \S+\s*$", text)


def test_bench_feeds_one_unit_into_the_reference():
    deck = BENCH.read_text()
    found = re.search(r"(?m)^iref vdd d0 (\S+)u$", deck)
    assert found and float(found[1]) * 1e-3 == pytest.approx(library.CELLS["mirror_cc"]["current"], rel=1e-9)
    assert float(found[1]) * 1e-6 == pytest.approx(REFERENCE, rel=1e-12)
    assert re.search(r"(?m)^xdut d0 d1 d2 d3 d4 d5 d0 s sub mirror_cc$", deck)
    assert len(re.findall(r"(?m)^vd[1-5] d[1-5] 0 0\.9$", deck)) == 5


def vth_sigma(width, length):
    """Sigma of one instance's threshold from the kit: its slope over the root of the area, times the geometry factor
    of the continuous model's delvto."""
    slope = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)", kit("continuous/models_global.spice").read_text())
    assert slope, "the kit gives no nfet_01v8 threshold mismatch"
    text = kit("continuous/models_fet.spice").read_text()
    block = text[text.index(f".subckt  {DEVICE}  d g s b"):]
    factor = re.search(r"delvto = \{swx_vth\*(.*)\}", block[:block.index(".model")])
    assert factor and re.fullmatch(r"[0-9.*/+()wl ]+", factor[1]), "the kit's delvto has an unexpected form"
    geometry = eval(factor[1], {"__builtins__": {}}, {"w": width, "l": length})
    return float(slope[1]) * geometry / math.sqrt(width * length)


def test_vth_sigma_reads_the_kit():
    # 3.356 mV um over the root of 24 um2, by 1.056, 0.9752 and 1.0013 for 24 um by 1 um
    assert vth_sigma(24.0, 1.0) * 1e3 == pytest.approx(0.7064, rel=1e-3)
    assert vth_sigma(6.0, 1.0) / vth_sigma(24.0, 1.0) == pytest.approx(2 * 1.0710 / 1.0312, rel=1e-3)


def test_unit_matching_against_the_kit(tmp_path):
    """The bench's sigma over mean of lsb_share, on the schematic at tt over the 30 seeds that signoff uses, against
    gm/Id times the kit's threshold sigma of one unit, by the share's factor sqrt(30/31).

    Sampled over 30 runs, the ratio of the two lies between 0.63 and 1.42 with a probability of 99.8 %, so the test
    asks for 0.65 to 1.4, which fails a factor of two either way."""
    assert CELL.is_file()
    sizes = library.CELLS["mirror_cc"]
    body = bench(CELL).replace(".control\nop\n", ".control\nop\nlet gm_id = @m.xdut.xu1_0.m{0}[gm] / @m.xdut.xu1_0.m{0}[id]\n"
                                                 "print gm_id\n".format(DEVICE), 1)
    nominal = simulate(tmp_path / "tt", "nominal", section("tt"), body)
    gm_id = figures(nominal, ["gm_id"])["gm_id"]
    assert 6 < gm_id < 12

    shares = []
    for seed in SEEDS:
        header = f"{section('tt_mm')}\n.option seed={seed}"
        shares.append(figures(simulate(tmp_path / f"seed{seed}", "bench", header, bench(CELL)), ["lsb_share"])["lsb_share"])
    measured = statistics.stdev(shares) / statistics.mean(shares)

    unit = vth_sigma(sizes["width"] * sizes["fingers"], sizes["length"])
    by_hand = math.sqrt(30 / 31) * gm_id * unit
    print(f"gm/Id {gm_id:.4f} /V, unit vth sigma {unit * 1e3:.4f} mV, sigma/mean of lsb_share: bench {measured:.5f}, "
          f"by hand {by_hand:.5f}, ratio {measured / by_hand:.3f}")

    # the extracted netlist holds each finger as an instance of its own
    fingers = vth_sigma(sizes["width"], sizes["length"]) / math.sqrt(sizes["fingers"])
    print(f"extracted fingers: unit vth sigma {fingers * 1e3:.4f} mV, sigma/mean of lsb_share by hand "
          f"{math.sqrt(30 / 31) * gm_id * fingers:.5f}")
    assert 0.65 < measured / by_hand < 1.4
    assert not 0.65 < measured / (2 * by_hand) < 1.4 and not 0.65 < measured / (by_hand / 2) < 1.4


@pytest.mark.parametrize("corner, temperature", [("tt", 27), ("ss", 27), ("ff", 27), ("tt", -40), ("tt", 85)])
def test_unit_saturates_behind_a_switch_at_the_lowest_tail_node(tmp_path, corner, temperature):
    """With ct at 0.4 V and 0.1 V across its steering switch, a unit sits at 0.3 V; its saturation voltage at the
    bench's operating point keeps 50 mV below that at every corner."""
    probe = f"@m.xdut.xu1_0.m{DEVICE}"
    body = bench(CELL).replace(".control\nop\n", f".control\nop\nlet vdsat_v = {probe}[vdsat]\nlet vov_v = {probe}[vgs] - "
                                                 f"{probe}[vth]\nprint vdsat_v vov_v\n", 1)
    found = figures(simulate(tmp_path, "corner", f"{section(corner)}\n.temp {temperature}", body), ["vdsat_v", "vov_v"])
    print(f"{corner} {temperature} C: vdsat {found['vdsat_v']:.4f} V, vgs - vth {found['vov_v']:.4f} V")
    assert 0.1 < found["vdsat_v"] <= 0.25
