import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from venro.layout import library

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "xschem" / "tail_dac.sch"
SYMBOL = ROOT / "xschem" / "tail_dac.sym"
PORTS = ["ct", "iref", "code0", "code1", "code2", "code3", "code4", "vdd", "vss"]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
BITS = 5


def netlist(folder, schematic=SCHEMATIC):
    """The LVS netlist that xschem writes of the schematic, as the Makefile asks for it."""
    program = shutil.which("xschem")
    assert program, "xschem is not on PATH"
    rcfile = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/xschem/xschemrc")
    assert rcfile.is_file(), f"no xschemrc of the kit at {rcfile}"
    done = subprocess.run([program, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                           "--tcl", f"set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :{schematic.parent}",
                           "-o", str(folder), str(schematic)],
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    path = folder / f"{schematic.stem}.spice"
    assert done.returncode == 0 and path.is_file(), f"xschem failed (exit {done.returncode}): {done.stderr[-500:]}"
    return path.read_text()


def parse(text):
    """The subcircuit's name and ports, and its devices as (model, drain, gate, source, body, W, L, nf)."""
    text = re.sub(r"\n\+", " ", text)
    header = re.findall(r"(?m)^\.subckt\s+(\S+)\s+(.*)$", text)
    assert len(header) == 1, f"{len(header)} subcircuits in the netlist"
    devices = Counter()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        assert len(words) >= 6, f"garbled device line: {line}"
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        assert values.get("m", "1") == "1", f"a multiplier on {words[0]}"
        devices[(words[5], *words[1:5], round(float(values["w"]), 3), round(float(values["l"]), 3),
                 int(values["nf"]))] += 1
    return header[0][0], header[0][1].split(), devices


def expected(sizes=library.CELLS["tail_dac"]):
    """The devices of the tail DAC from the library's sizes, with a dummy ring around the mirror's grid."""
    fingers = sizes["unit_fingers"]
    unit = (round(sizes["unit_width"] * fingers, 3), sizes["unit_length"], fingers)
    ratios = sizes["unit_ratios"]
    devices = Counter()
    devices[(NFET, "iref", "iref", "vss", "vss", *unit)] += ratios[0]
    for bit, units in enumerate(ratios[1:]):
        switch = (round(sizes["switch_width"] * units, 3), sizes["switch_length"], units)
        devices[(NFET, f"x{bit}", "iref", "vss", "vss", *unit)] += units
        devices[(NFET, "ct", f"code{bit}", f"x{bit}", "vss", *switch)] += 1
        devices[(NFET, "vdd", f"codeb{bit}", f"x{bit}", "vss", *switch)] += 1
        devices[(NFET, f"codeb{bit}", f"code{bit}", "vss", "vss", sizes["inverter_nfet_width"],
                 sizes["inverter_length"], 1)] += 1
        devices[(PFET, f"codeb{bit}", f"code{bit}", "vdd", "vdd", sizes["inverter_pfet_width"],
                 sizes["inverter_length"], 1)] += 1
    columns = sum(ratios) // sizes["unit_rows"]
    devices[(NFET, "vss", "vss", "vss", "vss", *unit)] += 2 * (columns + 2) + 2 * sizes["unit_rows"]
    return devices


def terminals(devices):
    """How many drains, gates, sources and bodies each net holds."""
    found = Counter()
    for device, count in devices.items():
        for kind, net in zip(("drain", "gate", "source", "body"), device[1:5]):
            found[(net, kind)] += count
    return found


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    return parse(netlist(tmp_path_factory.mktemp("xschem")))


def test_subcircuit_and_ports_in_order(schematic):
    name, ports, _ = schematic
    assert name == "tail_dac"
    assert ports == PORTS


def test_devices_and_sizes_of_the_library(schematic):
    _, _, devices = schematic
    want = expected()
    assert devices - want == Counter(), "devices the library does not give"
    assert want - devices == Counter(), "devices of the library missing"


def test_counts_per_net(schematic):
    _, _, devices = schematic
    found = terminals(devices)
    ratios = library.CELLS["tail_dac"]["unit_ratios"]
    assert found[("iref", "gate")] == sum(ratios)
    assert found[("iref", "drain")] == ratios[0]
    for bit in range(BITS):
        assert found[(f"x{bit}", "drain")] == ratios[bit + 1]
        assert found[(f"x{bit}", "source")] == 2
        assert found[(f"codeb{bit}", "drain")] == 2
        assert found[(f"code{bit}", "gate")] == 3
    assert found[("ct", "drain")] == BITS
    assert found == terminals(expected())


def test_units_match_mirror_cc():
    dac, mirror = library.CELLS["tail_dac"], library.CELLS["mirror_cc"]
    assert (dac["unit_width"], dac["unit_length"], dac["unit_fingers"]) == (mirror["width"], mirror["length"],
                                                                            mirror["fingers"])
    assert dac["unit_ratios"] == mirror["ratios"] and dac["unit_rows"] == mirror["rows"]


def test_msb_of_15_units_is_caught(tmp_path):
    folder = tmp_path / "planted"
    folder.mkdir()
    text = SCHEMATIC.read_text()
    assert text.count("name=Munit4[15:0]") == 1
    (folder / SCHEMATIC.name).write_text(text.replace("name=Munit4[15:0]", "name=Munit4[14:0]"))
    shutil.copy(SYMBOL, folder / SYMBOL.name)
    _, _, devices = parse(netlist(tmp_path / "out", folder / SCHEMATIC.name))
    missing = expected() - devices
    assert list(missing.items()) == [((NFET, "x4", "iref", "vss", "vss", 24.0, 1.0, 4), 1)]
    assert terminals(devices)[("x4", "drain")] == 15


@pytest.mark.parametrize("text, says", [
    ("* no subcircuit\n", "0 subcircuits"),
    (".subckt tail_dac ct vss\nXM1 ct vss vss\n.ends\n", "garbled device line"),
    (".subckt tail_dac ct vss\nXM1 ct vss vss vss sky130_fd_pr__nfet_01v8 L=1 W=24 nf=4 m=2\n.ends\n", "multiplier"),
])
def test_garbled_netlists_are_refused(text, says):
    with pytest.raises(AssertionError, match=says):
        parse(text)
