import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from venro.layout import library
from venro.measure import MeasureError, dac

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dac.sp"
CASE = ROOT / "tests" / "cases" / "dac" / "tt_sample_9"
UNIT = 150e-6
WEIGHTS = (1, 2, 4, 8, 16)
REFERENCE = 153.7e-6
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|unable to open|could not find|unknown subckt|no such vector|failed")


def stand_in(folder, weights=WEIGHTS, knee=0.5):
    """A DAC of ideal sources: bit n sinks weights[n] units from ct when its code is high, less below a ct of knee
    in proportion, and from vdd when it is low; the reference flows through 1 kOhm to vss."""
    lines = [".subckt tail_dac ct iref code0 code1 code2 code3 code4 vdd vss", "rref iref vss 1k"]
    for bit, weight in enumerate(weights):
        on = f"(v(code{bit}, vss) > 0.9 ? 1 : 0)"
        lines.append(f"bon{bit} ct vss i = {weight * UNIT:.12g} * {on} * min(1, v(ct, vss) / {knee:g})")
        lines.append(f"bdump{bit} vdd vss i = {weight * UNIT:.12g} * (1 - {on})")
    lines.append(".ends tail_dac")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "stand_in.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, cell):
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    (folder / ".spiceinit").write_text(SPICEINIT)
    body = BENCH.read_text().split("\n", 1)[1]
    (folder / "bench.sp").write_text(f"* dac\n.include {cell}\n.param vdd=1.8\n{body}\n.end\n")
    done = subprocess.run([program, "-b", "bench.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    return done.returncode, done.stdout + done.stderr


def printed(text, name):
    values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def bench_of(folder, weights=WEIGHTS, knee=0.5):
    code, text = run(folder, stand_in(folder, weights, knee))
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    assert code == 0 and not errors, f"ngspice failed (exit {code}): {errors[:3]}"
    found = dac.report(text)
    for name in ("compliance_v", "vdd_ma", "supply_ma"):
        found[name] = printed(text, name)
    return found


def test_ideal_stand_in(tmp_path):
    found = bench_of(tmp_path)
    assert found["dnl_abs_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["inl_abs_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["step_min_lsb"] == pytest.approx(1, abs=1e-6)
    for level in ("ct900", "ct1100"):
        assert found[f"{level}_full_scale_ma"] == pytest.approx(31 * UNIT * 1e3, rel=1e-6)
        assert found[f"{level}_lsb_ua"] == pytest.approx(UNIT * 1e6, rel=1e-6)
    # at code 31 nothing is dumped, so vdd carries the reference alone
    assert found["vdd_ma"] == pytest.approx(REFERENCE * 1e3, rel=1e-6)
    assert found["supply_ma"] == pytest.approx((REFERENCE + 31 * UNIT) * 1e3, rel=1e-6)


@pytest.mark.parametrize("knee", [0.5, 1.0])
def test_compliance_at_half_an_lsb_below_the_settled_current(tmp_path, knee):
    # below the knee the current falls in proportion to ct, so half an LSB of 31 is lost at knee (1 - 1/62)
    found = bench_of(tmp_path, knee=knee)
    assert found["compliance_v"] == pytest.approx(knee * (1 - 1 / 62), rel=1e-4)


def test_knee_above_the_low_level_lowers_its_full_scale(tmp_path):
    found = bench_of(tmp_path, knee=1.0)
    assert found["ct900_full_scale_ma"] == pytest.approx(0.9 * found["ct1100_full_scale_ma"], rel=1e-6)
    assert found["dnl_abs_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("msb, dnl", [(16.2, 1.2 * 31 / 31.2 - 1), (15.8, 1 - 0.8 * 31 / 30.8)])
def test_msb_error_read_at_midscale(tmp_path, msb, dnl):
    # the step into code 16 is msb - 15 units, against an end-point LSB of (15 + msb) / 31 units
    found = bench_of(tmp_path, WEIGHTS[:-1] + (msb,))
    assert found["dnl_abs_lsb"] == pytest.approx(dnl, rel=1e-5)
    assert found["dnl_code"] == 16


def test_msb_of_15_units_gives_a_flat_step(tmp_path):
    found = bench_of(tmp_path, WEIGHTS[:-1] + (15,))
    assert found["step_min_lsb"] == pytest.approx(0, abs=1e-6)
    assert found["dnl_abs_lsb"] == pytest.approx(1, rel=1e-5)
    assert found["dnl_abs_lsb"] > 0.5


def test_dead_outputs_give_no_figure(tmp_path):
    code, text = run(tmp_path, stand_in(tmp_path, (0, 0, 0, 0, 0)))
    with pytest.raises(MeasureError, match="no LSB"):
        dac.report(text)


@pytest.mark.parametrize("cell_text", [None, ".subckt tail_dac ct iref vdd vss\nrref iref vss 1k\n.ends tail_dac\n"])
def test_missing_or_garbled_cell_fails(tmp_path, cell_text):
    cell = tmp_path / "cell.spice"
    if cell_text is not None:
        cell.write_text(cell_text)
    code, text = run(tmp_path, cell)
    assert code != 0 or any(ERROR.search(line) for line in text.splitlines())
    assert not re.search(r"(?m)^ct1100_code_31 = \S+\s*$", text)


def test_bench_feeds_one_unit_into_the_reference():
    deck = BENCH.read_text()
    found = re.search(r"(?m)^iref vdd iref (\S+)u$", deck)
    assert found and float(found[1]) * 1e-3 == pytest.approx(library.CELLS["tail_dac"]["unit_current"], rel=1e-9)
    assert re.search(r"(?m)^xdut ct iref code0 code1 code2 code3 code4 vdd 0 tail_dac$", deck)
    assert re.search(r"(?m)^foreach millivolts 900 1100$", deck)


def code_currents(text):
    found = {}
    for level, code, value in re.findall(r"(?m)^(ct\d+)_code_(\d+) = (\S+)$", text):
        found.setdefault(level, {})[int(code)] = float(value)
    return found


def test_dnl_by_hand_from_a_printout():
    """Sample 9 of signoff sim signoff/vco.toml dac --schematic, which gave the worst DNL of the 30, worked again
    from its printed code currents by plain arithmetic."""
    levels = code_currents((CASE / "printed.txt").read_text())
    figures = {name: float(value) for name, value in
               re.findall(r"(?m)^(\w+) = (\S+)$", (CASE / "figures.txt").read_text())}
    assert sorted(levels) == ["ct1100", "ct900"]
    for level, currents in levels.items():
        assert sorted(currents) == list(range(32))
        lsb = (currents[31] - currents[0]) / 31
        steps = [(currents[code] - currents[code - 1]) / lsb for code in range(1, 32)]
        dnl = max(abs(step - 1) for step in steps)
        inl = max(abs((currents[code] - currents[0]) / lsb - code) for code in range(32))
        assert figures[f"{level}_dnl_abs_lsb"] == pytest.approx(dnl, rel=1e-4)
        assert figures[f"{level}_inl_abs_lsb"] == pytest.approx(inl, rel=1e-4)
        assert figures[f"{level}_step_min_lsb"] == pytest.approx(min(steps), rel=1e-4)
        assert figures[f"{level}_lsb_ua"] == pytest.approx(lsb * 1e6, rel=1e-4)

        # the worst step is the midscale one, where the 16 units of bit 4 take over from the 15 below
        midscale = (currents[16] - currents[15]) / lsb - 1
        assert figures[f"{level}_dnl_code"] == 16
        assert figures[f"{level}_dnl_abs_lsb"] == pytest.approx(abs(midscale), rel=1e-4)
    assert figures["dnl_abs_lsb"] == max(figures["ct900_dnl_abs_lsb"], figures["ct1100_dnl_abs_lsb"])
